OTA open-loop gain, GBW, loop phase margin in place, slew rate and supply current

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* bias reference
* The bias block's current goes as T/R, so we scale it from a 1 Mohm rhigh sense resistor and the temperature.
vsense sense 0 0.1
xrsense sense 0 0 rhigh w=0.5u l=308.7u
bref vdd vbn i = 0.2u*((temper+273.15)/300.15)*(-i(vsense))*1e7
vibias vbn vbd 0
xmbias vbd vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MIM sense capacitor, 15.016 pF at the typical corner
vcsense csense 0 dc 0 ac 1
xcsense csense 0 cap_cmim w=100u l=100u

* clamp gate replicas
vrn rn cm -0.3
irn vdd vgn 100n
xrn vgn vgn rn 0 sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
vrp rp cm 0.3
irp vgp 0 100n
xrp vgp vgp rp vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* open loop under the heaviest load (R33, R31, R_neg and 2.5 pF)
* The inductor closes the loop at DC only, so the AC drive sees the open-loop gain.
vddol vddol 0 {vdd}
xol olp oln olout vbn vddol 0 ota
vol olp cm dc 0 ac 1
lol olout oln 1e9
col oln 0 1
xrola olout cm 0 rhigh w=0.5u l=308.7u
xrolb olout cm 0 rhigh w=0.5u l=308.7u
xrolc olout cm 0 rhigh w=0.5u l=3087.8u
cola olout 0 2.5p

* open loop under the OTA1 load (R12, RQ and 2 pF)
xoi oip oin oiout vbn vdd 0 ota
voi oip cm dc 0 ac 1
loi oiout oin 1e9
coi oin 0 1
xroia oiout cm 0 rhigh w=0.5u l=308.7u
xroib oiout cm 0 rhigh w=0.5u l=1544u
coia oiout 0 2p

* Each in-place loop is broken at the inverting input for Tian's method.
* vt* injects voltage from the summing node n* to the gate g*, it* injects current into g*.

* loop 1, OTA1 lossy integrator at 9.9 pF
xo1 cm g1 o1 vbn vdd 0 ota
vt1 g1 n1 dc 0 ac 1
it1 0 g1 dc 0 ac 0
xc1 o1 n1 cap_cmim w=81.2u l=81.2u
xk1 o1 n1 vgn vgp vdd 0 clamp
xr31a n1 cm 0 rhigh w=0.5u l=308.7u
xcl1 n1 cm cap_cmim w=18.2u l=18.2u
xrq1 o1 n1 0 rhigh w=0.5u l=1544u
xrin1 n1 cm 0 rhigh w=0.5u l=1544u
xr12a o1 cm 0 rhigh w=0.5u l=308.7u
cw1 n1 0 0.2p
co1 o1 0 2p

* loop 2, OTA1 lossy integrator at 27.5 pF
xo2 cm g2 o2 vbn vdd 0 ota
vt2 g2 n2 dc 0 ac 1
it2 0 g2 dc 0 ac 0
xc2 o2 n2 cap_cmim w=135.4u l=135.4u
xk2 o2 n2 vgn vgp vdd 0 clamp
xr31b n2 cm 0 rhigh w=0.5u l=308.7u
xcl2 n2 cm cap_cmim w=18.2u l=18.2u
xrq2 o2 n2 0 rhigh w=0.5u l=1544u
xrin2 n2 cm 0 rhigh w=0.5u l=1544u
xr12b o2 cm 0 rhigh w=0.5u l=308.7u
cw2 n2 0 0.2p
co2 o2 0 2p

* loop 3, OTA2 integrator at 9.9 pF
* The 10 Mohm resistor across the capacitor only sets the DC point, which the filter loop sets in place.
xo3 cm g3 o3 vbn vdd 0 ota
vt3 g3 n3 dc 0 ac 1
it3 0 g3 dc 0 ac 0
xc3 o3 n3 cap_cmim w=81.2u l=81.2u
xk3 o3 n3 vgn vgp vdd 0 clamp
rdc3 o3 n3 10meg
xr12c n3 cm 0 rhigh w=0.5u l=308.7u
xrneg3 n3 cm 0 rhigh w=0.5u l=3087.8u
ck3 n3 0 0.5p
xr23a o3 cm 0 rhigh w=0.5u l=308.7u
cw3 n3 0 0.2p
co3 o3 0 0.1p

* loop 4, OTA2 integrator at 27.5 pF
xo4 cm g4 o4 vbn vdd 0 ota
vt4 g4 n4 dc 0 ac 1
it4 0 g4 dc 0 ac 0
xc4 o4 n4 cap_cmim w=135.4u l=135.4u
xk4 o4 n4 vgn vgp vdd 0 clamp
rdc4 o4 n4 10meg
xr12d n4 cm 0 rhigh w=0.5u l=308.7u
xrneg4 n4 cm 0 rhigh w=0.5u l=3087.8u
ck4 n4 0 0.5p
xr23b o4 cm 0 rhigh w=0.5u l=308.7u
cw4 n4 0 0.2p
co4 o4 0 0.1p

* loop 5, OTA3 unity inverter
xo5 cm g5 o5 vbn vdd 0 ota
vt5 g5 n5 dc 0 ac 1
it5 0 g5 dc 0 ac 0
xr23c n5 cm 0 rhigh w=0.5u l=308.7u
xr33 o5 n5 0 rhigh w=0.5u l=308.7u
xr31c o5 cm 0 rhigh w=0.5u l=308.7u
xcl5 o5 cm cap_cmim w=18.2u l=18.2u
xrneg5 o5 cm 0 rhigh w=0.5u l=3087.8u
cw5 n5 0 0.1p
co5 o5 0 0.1p

* reference loop with a known answer for the loop-gain arithmetic
* T = 1000/((1+jf/100)(1+jf/1e6)) after a 10k/10k split, so the margin is 84.37 deg at 99.51 kHz.
eref1 h1 0 rb 0 -2000
rref1 h1 h2 1k
cref1 h2 0 1.59155u
eref2 h3 0 h2 0 1
rref2 h3 h4 1k
cref2 h4 0 159.155p
eref3 h5 0 h4 0 1
rrefs h5 ra 10k
rrefl rb 0 10k
vtr rb ra dc 0 ac 1
itr 0 rb dc 0 ac 0

* slew step on the unity inverter with the heaviest load
vddsr vddsr 0 {vdd}
vstep step cm dc 0 pwl(0 -0.3 1u -0.3 1.01u 0.3 21u 0.3 21.01u -0.3)
xsr cm srn srout vbn vddsr 0 ota
xrsri step srn 0 rhigh w=0.5u l=308.7u
xrsrf srout srn 0 rhigh w=0.5u l=308.7u
xrsra srout cm 0 rhigh w=0.5u l=308.7u
xrsrb srout cm 0 rhigh w=0.5u l=3087.8u
csr srout 0 2.5p

.control
save olout oiout vsense#branch vddol#branch vcsense#branch vibias#branch vbn
save g1 n1 g2 n2 g3 n3 g4 n4 g5 n5 ra rb
save vt1#branch vt2#branch vt3#branch vt4#branch vt5#branch vtr#branch
save srout cm xol.tail xol.sp xol.sn xol.x xol.y

* operating point
op
let ota_idd_ua = -1e6*i(vddol)
let ota_iref_ua = 1e6*i(vibias)
let rsense = 0.1/(-i(vsense))
let ota_rfactor = rsense/1e6
echo "ota_idd_ua = $&ota_idd_ua"
echo "ota_rfactor = $&ota_rfactor"
echo "ota_iref_ua = $&ota_iref_ua"
echo "ota_vbn_v = $&v(vbn)"
let ota_offset_mv = 1e3*(v(olout) - v(cm))
let ota_tail_vds_v = v(xol.tail)
let ota_pair_vds_v = min(v(xol.sp), v(xol.sn)) - v(xol.tail)
let ota_cascode_vds_v = min(v(xol.y) - v(xol.sp), v(xol.x) - v(xol.sn))
echo "ota_offset_mv = $&ota_offset_mv"
echo "ota_tail_vds_v = $&ota_tail_vds_v"
echo "ota_pair_vds_v = $&ota_pair_vds_v"
echo "ota_cascode_vds_v = $&ota_cascode_vds_v"
set opplot = $curplot

* open loop
ac dec 40 1 100meg
let gain = db(v(olout))
meas ac ota_gain_db find gain at=1
let gainint = db(v(oiout))
meas ac ota_gain_int_db find gainint at=1
meas ac fgbw when gain=0 fall=1
let phol = 180/pi*cph(v(olout))
meas ac ota_phase_gbw_deg find phol at=fgbw
let csense_i = mag(i(vcsense))
meas ac csense_mag find csense_i at=1k
let ota_cfactor = csense_mag/(2*pi*1k*15.016p)
let ota_gbw_mhz = fgbw/1e6
let ota_gbw_rc_mhz = ota_gbw_mhz*{$opplot}.ota_rfactor*ota_cfactor
echo "ota_gbw_mhz = $&ota_gbw_mhz"
echo "ota_cfactor = $&ota_cfactor"
echo "ota_gbw_rc_mhz = $&ota_gbw_rc_mhz"
set vplot = $curplot

* current injection
alter vt1 acmag = 0
alter vt2 acmag = 0
alter vt3 acmag = 0
alter vt4 acmag = 0
alter vt5 acmag = 0
alter vtr acmag = 0
alter it1 acmag = 1
alter it2 acmag = 1
alter it3 acmag = 1
alter it4 acmag = 1
alter it5 acmag = 1
alter itr acmag = 1
ac dec 40 1 100meg

* loop gain T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(n)/v(g), Ti = i(vt)/(1 - i(vt))
let pm_min = 180
foreach k 1 2 3 4 5
  unlet fc phc
  let fc = -1
  let tv = -{$vplot}.v(n$k)/{$vplot}.v(g$k)
  let ti = i(vt$k)/(1 - i(vt$k))
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fc when tdb=0 fall=1
  if fc < 0
    echo "error: loop {$k} never crosses 0 dB"
    quit 1
  end
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let fc_mhz = fc/1e6
  echo "ota_pm_loop{$k}_deg = $&pm"
  echo "ota_fc_loop{$k}_mhz = $&fc_mhz"
  if pm < pm_min
    let pm_min = pm
  end
end
let ota_pm_deg = pm_min
echo "ota_pm_deg = $&ota_pm_deg"

let tv = -{$vplot}.v(ra)/{$vplot}.v(rb)
let ti = i(vtr)/(1 - i(vtr))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fcref when tdb=0 fall=1
meas ac phref find tph at=fcref
let loop_check_pm_deg = 180 + phref
let loop_check_fc_khz = fcref/1e3
echo "loop_check_pm_deg = $&loop_check_pm_deg"
echo "loop_check_fc_khz = $&loop_check_fc_khz"

* slew rate, 20 % to 80 % of the 0.6 V output step
tran 5n 40u
let vo = v(srout)
meas tran vhi find vo at=0.9u
meas tran vlo find vo at=20.9u
let v20f = vhi - 0.2*(vhi - vlo)
let v80f = vhi - 0.8*(vhi - vlo)
let v20r = vlo + 0.2*(vhi - vlo)
let v80r = vlo + 0.8*(vhi - vlo)
meas tran tf20 when vo=v20f fall=1
meas tran tf80 when vo=v80f fall=1
meas tran tr20 when vo=v20r rise=1 from=20u
meas tran tr80 when vo=v80r rise=1 from=20u
let srf = 0.6*(vhi - vlo)/(tf80 - tf20)/1e6
let srr = 0.6*(vhi - vlo)/(tr80 - tr20)/1e6
let ota_slew_vus = min(srf, srr)
echo "ota_slew_fall_vus = $&srf"
echo "ota_slew_rise_vus = $&srr"
echo "ota_slew_vus = $&ota_slew_vus"
.endc
.end
