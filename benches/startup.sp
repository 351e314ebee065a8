Bias start-up in the filter core from a supply ramp
* A tramp set by the run is placed after this default and wins.
.param tramp=10u
.csparam tramp={tramp}
.include cells/biquad_core.spice
.include cells/ota.spice
.include cells/clamp.spice
.include cells/bias.spice
.include cells/trim_array.spice
.include cells/comparator.spice

* The op takes the dc value, and the transient starts from the ramp at 0 V.
vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* Core with the logic's reset levels: code 21, input and damping on, kick high
xdut vin vout vcm vdd 0 vdd 0 vdd 0 vdd vdd 0 0 vdd cmp vdd 0 biquad_core
ebuf vsrc 0 vcm 0 1
rsrc vsrc vin 10k
cload vout 0 2p

* bias current observer
* The unit carries about 25 % more at vdd/2 than at its own vgs (DIBL), so its
* drain is held at vbn and it reads the diode current.
eobserve observe_drain 0 xdut.vbn 0 1
vobserve observe_drain observe 0
xobserve observe xdut.vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up pair current
* A copy of the lower device at its gate and drain voltages carries the pair's
* current. Probing by net keeps the reading valid on the extracted cell, where
* the devices are renumbered. A net that the cell lacks would float at 0 V and
* read as a released pair, so both nets are pulled weakly to vdd (1 fA) and the
* deck refuses one found there.
rfloat_tap xdut.xbias.start_tap vdd 1e15
rfloat_stack xdut.xbias.stack vdd 1e15
erelease_gate release_gate 0 xdut.xbias.start_tap 0 1
erelease_drain release_node 0 xdut.xbias.stack 0 1
vrelease release_node release_drain 0
xrelease release_drain release_gate 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* running state for the op
.nodeset v(xdut.vbn)=0.25 v(xdut.xbias.start_tap)=0 v(xdut.xbias.stack)=0.02 v(vcm)={vdd/2}
.nodeset v(vout)={vdd/2} v(xdut.v2)={vdd/2} v(xdut.v3)={vdd/2}
.nodeset v(xdut.n1)={vdd/2} v(xdut.n2)={vdd/2} v(xdut.n3)={vdd/2}

.control
save v(vdd) i(vobserve) i(vrelease) v(vcm) v(xdut.xbias.knee_n) v(xdut.xbias.knee_p) v(xdut.xbias.start_tap) v(xdut.xbias.stack)

* intended operating point
* A failed op falls back to a transient one, which can land in the off state,
* so the op must show the cell running.
op
let iop = i(vobserve)
let iop_ua = iop * 1e6
if iop < 50n
  echo "error: bias current $&iop_ua uA at the operating point, which found the cell off"
  quit 1
end
if v(xdut.xbias.start_tap) > v(vdd) - 10m | v(xdut.xbias.stack) > v(vdd) - 10m
  echo "error: the start-up pair's nets float at vdd, so the cell lacks them"
  quit 1
end
set op_run = $curplot

* start-up
let tstop = tramp + 200u
let tstep = tstop / 4000
tran $&tstep $&tstop

* final values
let points = length(time)
let vfinal = v(vdd)[points - 1]
let level90 = 0.9 * vfinal
let iobserve = i(vobserve)
let ifinal = iobserve[points - 1]
let ifinal_ua = ifinal * 1e6
if ifinal < 10n
  echo "error: bias current $&ifinal_ua uA at the end, the cell did not start"
  quit 1
end
let deviation = abs(iobserve / ifinal - 1)

* A failed measure keeps its old value, so each starts from one it cannot take.
let t90 = -1
let tlast = -1
let iearlier = -1
let tcheck = time[points - 1] - 50u
meas tran t90 when v(vdd)=$&level90 rise=1
meas tran tlast when deviation=0.02 cross=last
meas tran iearlier find iobserve at=$&tcheck

let failed = 0
if t90 < 0
  echo "error: supply never reached 90 %"
  let failed = 1
end
if tlast < 0
  echo "error: no exit from the 2 % band found"
  let failed = 1
end
if abs(iearlier / ifinal - 1) > 0.002
  echo "error: bias current still moving 50 us before the end"
  let failed = 1
end
if failed > 0
  quit 1
end

let settle = tlast - t90
if settle < 0
  let settle = 0
end
let settle_us = settle * 1e6
let iop_ua = {$op_run}.iop * 1e6
let error_pct = 100 * (ifinal / {$op_run}.iop - 1)
let release_na = i(vrelease)[points - 1] * 1e9
let vcm_v = v(vcm)[points - 1]
let knee_n_v = vcm_v - v(xdut.xbias.knee_n)[points - 1]
let knee_p_v = v(xdut.xbias.knee_p)[points - 1] - vcm_v
echo "settle_us = $&settle_us"
echo "bias_iref_ua = $&ifinal_ua"
echo "bias_op_ua = $&iop_ua"
echo "bias_final_error_pct = $&error_pct"
echo "startup_release_na = $&release_na"
echo "vcm_v = $&vcm_v"
echo "knee_n_v = $&knee_n_v"
echo "knee_p_v = $&knee_p_v"
.endc
.end
