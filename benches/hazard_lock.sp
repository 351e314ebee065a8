Lock check of the damped filter after a preload, for the map of the oscillatory mode
.include cells/biquad_core.spice
.csparam vsup={vdd}
.param preload=1 code=21
.csparam fraction={preload}
.csparam trial={code}

vdd vdd 0 {vdd}
xdut vin vout vcm t0 t1 t2 t3 t4 t5 in_on q_on neg_on cmp_en kick cmp vdd 0 biquad_core

* Input at signal ground: vcm buffered, 10 k source impedance
ebuf vsrc 0 vcm 0 1
vsig vsig vsrc dc 0 ac 1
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

* Preload to opposite rails, or a fraction of the way there, with both
* summing nodes at vcm
.ic v(vout)={vdd/2*(1+preload)} v(xdut.n1)={vdd/2} v(xdut.v2)={vdd/2*(1-preload)} v(xdut.n2)={vdd/2}

.control
* The code found at full bias; with the bias divided an AC trim search may
* find no resonance to trim on
.include trim_code.inc
echo "trim_code = $&trial"

tran 2u 8m
let dc1 = v(vout)[0] - v(xdut.n1)[0]
let dc2 = v(xdut.v2)[0] - v(xdut.n2)[0]
echo "preload1_v = $&dc1"
echo "preload2_v = $&dc2"
if abs(dc1 - fraction*vsup/2) > 20m
  echo "error: integrator 1 does not start at its preload"
  quit 1
end

* Largest excursion of v2 in each of the last two milliseconds, and its
* highest and lowest value in the last, which tell a held output from an
* oscillation
let deviation = v(xdut.v2) - v(vcm)
let swing = abs(deviation)
let early = -1
let late = -1
let high = -10
let low = 10
meas tran early max swing from=6m to=7m
meas tran late max swing from=7m to=8m
meas tran high max deviation from=7m to=8m
meas tran low min deviation from=7m to=8m
if early < 0 | late < 0 | high < -5 | low > 5
  echo "error: no swing measured"
  quit 1
end
let early_mv = early*1000
let late_mv = late*1000
let high_mv = high*1000
let low_mv = low*1000
echo "swing_6_7ms_mv = $&early_mv"
echo "swing_7_8ms_mv = $&late_mv"
echo "highest_7_8ms_mv = $&high_mv"
echo "lowest_7_8ms_mv = $&low_mv"
.endc
.end
