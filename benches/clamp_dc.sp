clamp_dc: clamp of the first integrator in place, gates from the bias cell
.csparam supply={vdd}

vdd vdd 0 {vdd}
xbias vcm vbn vgn vgp vdd 0 bias

* Buffered vcm
* The loads return here as the filter's resistors return to virtual grounds.
* A follower of the filter's own amplifier does it without loading vcm.
xbuffer vcm ground ground vbn vdd 0 ota

* First integrator at the reset code 21
xota1 vcm n1 vout vbn vdd 0 ota
xtrim1 vout n1 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vdd 0 trim_array
* The clamp's own current is read by vsense at its summing-node pin, so the
* leakage of the off switches, the amplifier and RQ into n1 stays out of it.
vsense clamp_sum n1 0
xclamp1 vout clamp_sum vgn vgp vdd 0 clamp
cpin vout 0 2p

* Second clamp at rest on the same gate lines
xclamp2 ground ground vgn vgp vdd 0 clamp

* R31 from v3 at rest, R12 to the second summing node
xr31a ground r31_1 0 rhigh w=1u l=169u
xr31b r31_1 r31_2 0 rhigh w=1u l=169u
xr31c r31_2 r31_3 0 rhigh w=1u l=169u
xr31d r31_3 n1 0 rhigh w=1u l=169u
xr12a vout r12_1 0 rhigh w=1u l=169u
xr12b r12_1 r12_2 0 rhigh w=1u l=169u
xr12c r12_2 r12_3 0 rhigh w=1u l=169u
xr12d r12_3 ground 0 rhigh w=1u l=169u

* RQ through S_Q, closed
xrq1 vout rq_1 0 rhigh w=1u l=169u
xrq2 rq_1 rq_2 0 rhigh w=1u l=169u
xrq3 rq_2 rq_3 0 rhigh w=1u l=169u
xrq4 rq_3 rq_4 0 rhigh w=1u l=169u
xrq5 rq_4 rq_5 0 rhigh w=1u l=169u
xrq6 rq_5 rq_6 0 rhigh w=1u l=169u
xrq7 rq_6 rq_7 0 rhigh w=1u l=169u
xrq8 rq_7 rq_8 0 rhigh w=1u l=169u
xrq9 rq_8 rq_9 0 rhigh w=1u l=169u
xrq10 rq_9 rq_10 0 rhigh w=1u l=169u
xrq11 rq_10 rq_11 0 rhigh w=1u l=169u
xrq12 rq_11 rq_12 0 rhigh w=1u l=169u
xrq13 rq_12 rq_13 0 rhigh w=1u l=169u
xrq14 rq_13 rq_14 0 rhigh w=1u l=169u
xrq15 rq_14 rq_15 0 rhigh w=1u l=169u
xrq16 rq_15 rq_16 0 rhigh w=1u l=169u
xrq17 rq_16 rq_17 0 rhigh w=1u l=169u
xrq18 rq_17 rq_18 0 rhigh w=1u l=169u
xrq19 rq_18 rq_19 0 rhigh w=1u l=169u
xrq20 rq_19 rq_sw 0 rhigh w=1u l=169u
xsq rq_sw q_g n1 0 sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Drive, a bench source through four 250 k units in parallel
* RQ maps the drive onto the capacitor at 80 V/V below the knee, and the
* low source resistance carries the clamp past 0.39 V at every corner.
vdrive drive 0 {vdd/2}
xrdrive1 drive n1 0 rhigh w=1u l=169u
xrdrive2 drive n1 0 rhigh w=1u l=169u
xrdrive3 drive n1 0 rhigh w=1u l=169u
xrdrive4 drive n1 0 rhigh w=1u l=169u

* Logic levels through the kit cells
vt_high t_high 0 {vdd}
vt_low t_low 0 0
xdt0 b0 t_high vdd 0 sg13g2_buf_1
xdt1 b1 t_low vdd 0 sg13g2_buf_1
xdt2 b2 t_high vdd 0 sg13g2_buf_1
xdt3 b3 t_low vdd 0 sg13g2_buf_1
xdt4 b4 t_high vdd 0 sg13g2_buf_1
xdt5 b5 t_low vdd 0 sg13g2_buf_1
xdn0 bn0 t_high vdd 0 sg13g2_inv_1
xdn1 bn1 t_low vdd 0 sg13g2_inv_1
xdn2 bn2 t_high vdd 0 sg13g2_inv_1
xdn3 bn3 t_low vdd 0 sg13g2_inv_1
xdn4 bn4 t_high vdd 0 sg13g2_inv_1
xdn5 bn5 t_low vdd 0 sg13g2_inv_1
xdq q_g t_high vdd 0 sg13g2_buf_1

.control
save v(vout) v(n1) i(vsense)

* Summing-node level at rest, the centre of the drive windows
* Each analysis opens a plot of its own, so results pass between them as strings.
op
let low = v(n1) - 0.03
let high = v(n1) + 0.03
let near_low = v(n1) - 0.5m
let near_high = v(n1) + 0.5m
set rest = "$&v(n1)"
set low = "$&low"
set high = "$&high"

* Rest conductance
* A step of 1 uV moves the capacitor voltage by about 80 uV here. The window
* spans about 40 mV each way, because rest sits off zero by the first
* amplifier's offset times RQ/R31 (11 mV at fast_hot with the replica on a
* wrong tap).
dc vdrive $&near_low $&near_high 1u
let vclamp = v(vout) - v(n1)
let iclamp = i(vsense)
let ip001 = 1
let in001 = 1
meas dc ip001 find iclamp when vclamp=1m
meas dc in001 find iclamp when vclamp=-1m
if ip001 = 1 | in001 = 1
  echo "clamp_dc error: the sweep about rest does not reach 1 mV on both sides"
  quit 1
end
let clamp_g0_ns = 1e9*(ip001 - in001)/2m
set conductance = "$&clamp_g0_ns"

* Knees and leakage
* A step of 30 uV moves the capacitor voltage by about 2.4 mV below the knee.
dc vdrive $low $high 30u
let vclamp = v(vout) - v(n1)
let iclamp = i(vsense)
let knee_pos = -1
let knee_neg = 1
let ip010 = 1
let in010 = 1
meas dc knee_pos find vclamp when iclamp=100n
meas dc knee_neg find vclamp when iclamp=-100n
meas dc ip010 find iclamp when vclamp=0.1
meas dc in010 find iclamp when vclamp=-0.1
if knee_pos < 0
  echo "clamp_dc error: the clamp never passes +100 nA"
  quit 1
end
if knee_neg > 0
  echo "clamp_dc error: the clamp never passes -100 nA"
  quit 1
end
if ip010 = 1 | in010 = 1
  echo "clamp_dc error: the sweep does not reach 0.10 V on both sides"
  quit 1
end
let clamp_knee_neg_v = -knee_neg
let clamp_i_010_na = 1e9*max(abs(ip010), abs(in010))
set knee_pos = "$&knee_pos"
set knee_neg = "$&clamp_knee_neg_v"
set leakage = "$&clamp_i_010_na"

* Strength at 0.39 V, drive from rail to rail
dc vdrive 0 $&supply 2m
let vclamp = v(vout) - v(n1)
let iclamp = i(vsense)
let ip039 = -1
let in039 = 1
let sp039 = 0
let sn039 = 0
meas dc ip039 find iclamp when vclamp=0.39
meas dc in039 find iclamp when vclamp=-0.39
meas dc sp039 find v(n1) when vclamp=0.39
meas dc sn039 find v(n1) when vclamp=-0.39
if ip039 < 0 | in039 > 0 | sp039 = 0 | sn039 = 0
  echo "clamp_dc error: the clamp does not reach 0.39 V on both sides"
  quit 1
end

* The current at 0.39 V is the clamp's only while the amplifier holds n1.
let shift_pos_mv = 1000*(sp039 - $rest)
let shift_neg_mv = 1000*(sn039 - $rest)
echo "n1 moves from rest by $&shift_pos_mv mV at +0.39 V and $&shift_neg_mv mV at -0.39 V"
if abs(shift_pos_mv) > 5 | abs(shift_neg_mv) > 5
  echo "note: the amplifier runs out of output current before the clamp reaches 0.39 V"
end

* Figures
echo "clamp_knee_pos_v = $knee_pos"
echo "clamp_knee_neg_v = $knee_neg"
echo "clamp_knee_v = $knee_pos"
echo "clamp_knee_v = $knee_neg"
let clamp_i_039_pos_ua = 1e6*ip039
let clamp_i_039_neg_ua = -1e6*in039
let clamp_i_039_ua = min(clamp_i_039_pos_ua, clamp_i_039_neg_ua)
echo "clamp_i_039_pos_ua = $&clamp_i_039_pos_ua"
echo "clamp_i_039_neg_ua = $&clamp_i_039_neg_ua"
echo "clamp_i_039_ua = $&clamp_i_039_ua"
echo "clamp_i_010_na = $leakage"
echo "clamp_g0_ns = $conductance"
.endc
.end
