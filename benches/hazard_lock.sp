Lock check of the damped filter after a trigger, for the map of the oscillatory mode
* Runs on the map's copies of the netlists, which divide the bias, name each
* amplifier's output legs and put a 0 V source in series with each clamp.
.include cells/biquad_core.spice
.csparam vsup={vdd}
.param preload=1 burst=0 nudge=0 code=21
.csparam fraction={preload}
.csparam trial={code}

vdd vdd 0 {vdd}
xdut vin vout vcm t0 t1 t2 t3 t4 t5 in_on q_on neg_on cmp_en kick cmp vdd 0 biquad_core

* Input at signal ground, a burst of 20 cycles at f0, or a 5 us nudge at 10 us
* that puts about 30 mV on the first capacitor through R_in (0.56 V)
ebuf vsrc 0 vcm 0 1
bburst vsig vsrc v={burst}*sin(2*3.14159265359*10k*time)*u(2m-time) + {nudge}*(u(time-10u)-u(time-15u))
rsrc vsig vin 10k
cload vout 0 2p

* Logic levels, filter damped and connected
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc 0
vin_on in_on 0 dc {vdd}
vq_on q_on 0 dc {vdd}
vneg_on neg_on 0 dc 0
vcmp_en cmp_en 0 dc 0
vkick kick 0 dc {vdd}

* The operating point under the preload stopped at slow_cold, on the bias
* cell's divider, or fell back to source stepping and missed the preload.
* More iterations and 1 Tohm to ground from every node let it converge.
.options itl1=1000 rshunt=1e12

* Preload to opposite rails, or a fraction of the way there, with both
* summing nodes at vcm. The burst and the nudge start from rest, because .ic
* leaves each amplifier's first stage far from its rest and its release kicks
* the loop by up to 0.2 V.
.if (preload > 0)
.ic v(vout)={vdd/2*(1+preload)} v(xdut.n1)={vdd/2} v(xdut.v2)={vdd/2*(1-preload)} v(xdut.n2)={vdd/2}
.endif

.control
* The code found at full bias; with the bias divided an AC trim search may
* find no resonance to trim on
.include trim_code.inc
echo "trim_code = $&trial"

save vout xdut.v2 xdut.v3 vcm vin xdut.n1 xdut.n2 xdut.n3 i(vdd)
save xdut.xota1.y xdut.xota2.y xdut.xota3.y xdut.xota1.z xdut.xota2.z xdut.xota3.z
save v.xdut.vclamp1#branch v.xdut.vclamp2#branch
.include hazard_legs.inc
tran 2u 8m
let dc1 = v(vout)[0] - v(xdut.n1)[0]
let dc2 = v(xdut.v2)[0] - v(xdut.n2)[0]
echo "preload1_v = $&dc1"
echo "preload2_v = $&dc2"
if abs(dc1 - fraction*vsup/2) > 20m
  echo "error: integrator 1 does not start at its preload"
  quit 1
end
let across1 = v(vout) - v(xdut.n1)
let nudged = 0
meas tran nudged find across1 at=20u
let nudged_mv = 1000*(nudged - dc1)
echo "nudged_mv = $&nudged_mv"

* Waveforms on a 2 us grid for the map's own measures
.include hazard_currents.inc
linearize
set wr_vecnames
set wr_singlescale
let v1 = v(vout)
let v2 = v(xdut.v2)
let v3 = v(xdut.v3)
let n1 = v(xdut.n1)
let n2 = v(xdut.n2)
let n3 = v(xdut.n3)
let y1 = v(xdut.xota1.y)
let y2 = v(xdut.xota2.y)
let y3 = v(xdut.xota3.y)
let z1 = v(xdut.xota1.z)
let z2 = v(xdut.xota2.z)
let z3 = v(xdut.xota3.z)
let clamp1 = i(v.xdut.vclamp1)
let clamp2 = i(v.xdut.vclamp2)
let idd = -i(vdd)
wrdata hazard_lock.txt v(vcm) v(vin) v1 v2 v3 n1 n2 n3 y1 y2 y3 z1 z2 z3 source1 source2 source3 sink1 sink2 sink3 clamp1 clamp2 idd
.endc
.end
