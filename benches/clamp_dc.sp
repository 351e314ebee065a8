clamp DC sweep across the integrator capacitor

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* gate replicas, 100 nA each, sources 0.30 V from vcm
vrn rn cm -0.3
irn vdd vgn 100n
xrn vgn vgn rn 0 sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
vrp rp cm 0.3
irp vgp 0 100n
xrp vgp vgp rp vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* clamp with the summing node held at vcm and the output swept
* The current is taken at the summing node, since junction leakage at the output goes to the rails and never reaches the capacitor.
vsum sum cm 0
vx out cm 0
xdut out sum vgn vgp vdd 0 clamp

.control
save i(vsum)
dc vx -0.5 0.5 0.001
let iclamp = i(vsum)

* knees at 100 nA
meas dc knee_p when iclamp=100n
meas dc knee_n when iclamp=-100n
let clamp_knee_p_v = knee_p
let clamp_knee_n_v = -knee_n
echo "clamp_knee_p_v = $&clamp_knee_p_v"
echo "clamp_knee_n_v = $&clamp_knee_n_v"
echo "clamp_knee_v = $&clamp_knee_p_v"
echo "clamp_knee_v = $&clamp_knee_n_v"

* leakage at 0.10 V, worst polarity
meas dc ip010 find iclamp at=0.1
meas dc in010 find iclamp at=-0.1
let clamp_i_010_na = 1e9*max(abs(ip010), abs(in010))
echo "clamp_i_010_na = $&clamp_i_010_na"

* conductance at rest
meas dc ip001 find iclamp at=0.001
meas dc in001 find iclamp at=-0.001
let clamp_g0_ns = 1e9*(ip001-in001)/0.002
echo "clamp_g0_ns = $&clamp_g0_ns"

* strength at 0.9 uA and at 0.39 V, worst polarity
meas dc vp09 when iclamp=0.9u
meas dc vn09 when iclamp=-0.9u
let clamp_v_09ua_v = max(vp09, -vn09)
echo "clamp_v_09ua_v = $&clamp_v_09ua_v"
meas dc ip039 find iclamp at=0.39
meas dc in039 find iclamp at=-0.39
let clamp_i_039_ua = 1e6*min(ip039, -in039)
echo "clamp_i_039_ua = $&clamp_i_039_ua"
.endc
.end
