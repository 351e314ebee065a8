Recovery of the wrapsafe biquad from integrators preloaded to opposite rails
.include cells/biquad_core.spice
.csparam vsup={vdd}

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

* Preload, v1 at vdd and v2 at 0 with both summing nodes at vcm, so the
* capacitors start at +vdd/2 and -vdd/2. Without the summing nodes the DC
* solution leaves the capacitors almost uncharged.
.ic v(vout)={vdd} v(xdut.n1)={vdd/2} v(xdut.v2)=0 v(xdut.n2)={vdd/2}

.control
let rest = 0
let band = 10m

.include trim_search.inc

op
let rest = v(vout)
echo "rest_v = $&rest"

tran 1u 3m
let dc1 = v(vout)[0] - v(xdut.n1)[0]
let dc2 = v(xdut.v2)[0] - v(xdut.n2)[0]
echo "preload1_v = $&dc1"
echo "preload2_v = $&dc2"
if abs(dc1 - vsup/2) > 20m
  echo "error: integrator 1 does not start at +vdd/2"
  quit 1
end
if abs(dc2 + vsup/2) > 20m
  echo "error: integrator 2 does not start at -vdd/2"
  quit 1
end

let error = abs(v(vout) - rest)
let last = length(error) - 1
let tail = -1
meas tran tail max error from=2.5m to=3m
if tail < 0
  echo "error: no output in the last 0.5 ms"
  quit 1
end
let tail_mv = tail*1000
echo "tail_mv = $&tail_mv"
if error[last] > band
  echo "note: output still outside 10 mV of rest at 3 ms"
  echo "settle_ms = 3"
else
  let tsettle = -1
  meas tran tsettle when error=band fall=last
  if tsettle < 0
    echo "error: no settling edge found"
    quit 1
  end
  let settle_ms = tsettle*1000
  echo "settle_ms = $&settle_ms"
end
.endc
.end
