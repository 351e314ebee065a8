comparator hysteresis, delay and supply current
.param amp=0 freq=3.8k ramp=20m enable=1
.csparam supply={vdd}

* supplies, one each so the comparator current is seen alone
vbias vdd_bias 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vlogic vdd_logic 0 {vdd}

xbias vcm vbn vgn vgp vdd_bias 0 bias

* inp is the integrator output, a slow ramp for the trip points and a sine
* for the delays, through the amplifier's output resistance
vramp ramp_node vcm pwl(0 {-ramp} 100u {-ramp} 500u {ramp} 900u {-ramp})
vsine drive ramp_node sin(0 {amp} {freq} 0 0 -90)
rsource drive inp 10k

* en from a kit cell, out into a kit cell
venable enable_in 0 {enable*vdd}
xenable en enable_in vdd_logic 0 sg13g2_buf_1
xdut inp vcm out en vbn vdd_cmp 0 comparator
xload load out vdd_logic 0 sg13g2_buf_1

.control
save v(inp) v(vcm) v(out) i(vcmp)
let vhalf = supply / 2
let failed = 0

* trip points from the slow ramp
tran 0.1u 900u
let difference = v(inp) - v(vcm)
let trip_time_up = -1
let trip_time_down = -1
meas tran trip_time_up when v(out)=$&vhalf rise=1
meas tran trip_time_down when v(out)=$&vhalf fall=1
if trip_time_up < 0
  echo "error: no rising trip on the ramp"
  let failed = 1
end
if trip_time_down < 0
  echo "error: no falling trip on the ramp"
  let failed = 1
end
if failed > 0
  quit 1
end
let trip_up = 10
let trip_down = 10
meas tran trip_up find difference at=$&trip_time_up
meas tran trip_down find difference at=$&trip_time_down
if trip_up > 5 | trip_down > 5
  echo "error: no input level at the trips"
  quit 1
end
let cmp_hysteresis_mv = (trip_up - trip_down) * 1e3
let cmp_offset_mv = (trip_up + trip_down) / 2 * 1e3
let cmp_voh_v = maximum(v(out))
let cmp_vol_v = minimum(v(out))
echo "cmp_hysteresis_mv = $&cmp_hysteresis_mv"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_voh_v = $&cmp_voh_v"
echo "cmp_vol_v = $&cmp_vol_v"

* delays, second period of each sine
* Delay runs from the sine crossing vcm to out at half supply, so it holds
* half the hysteresis divided by the input slope.
setplot const
let delays_rise = vector(4)
let delays_fall = vector(4)
let ripples = vector(4)
let currents = vector(4)
compose amplitudes values 35m 35m 300m 300m
compose frequencies values 3.8k 15k 3.8k 15k
let run = 0
while run < 4
  let amplitude_now = amplitudes[run]
  let frequency_now = frequencies[run]
  alterparam amp = $&amplitude_now
  alterparam freq = $&frequency_now
  alterparam ramp = 0
  reset
  let tstop = 2.5 / frequency_now
  let tstep = tstop / 20000
  tran $&tstep $&tstop
  let difference = v(inp) - v(vcm)
  let cross_rise = -1
  let cross_fall = -1
  let out_rise = -1
  let out_fall = -1
  meas tran cross_rise when difference=0 rise=2
  meas tran cross_fall when difference=0 fall=2
  meas tran out_rise when v(out)=$&vhalf rise=2
  meas tran out_fall when v(out)=$&vhalf fall=2
  if cross_rise < 0 | cross_fall < 0 | out_rise < 0 | out_fall < 0
    echo "error: missing crossing at $&amplitude_now V, $&frequency_now Hz"
    quit 1
  end
  let delays_rise[run] = (out_rise - cross_rise) * 1e6
  let delays_fall[run] = (out_fall - cross_fall) * 1e6
  let power_mean = 1
  meas tran power_mean avg i(vcmp) from=0 to=$&tstop
  if power_mean > 0
    echo "error: supply current measure failed"
    quit 1
  end
  let currents[run] = -power_mean * 1e6
  let tripple = tstop / 2
  let vcm_top = -1
  let vcm_bottom = -1
  meas tran vcm_top max v(vcm) from=$&tripple to=$&tstop
  meas tran vcm_bottom min v(vcm) from=$&tripple to=$&tstop
  if vcm_top < 0 | vcm_bottom < 0
    echo "error: vcm ripple measure failed"
    quit 1
  end
  let ripples[run] = (vcm_top - vcm_bottom) * 1e6
  let run = run + 1
end
let cmp_delay_small_slow_us = delays_rise[0]
let cmp_delay_small_fast_us = delays_rise[1]
let cmp_delay_large_slow_us = delays_rise[2]
let cmp_delay_large_fast_us = delays_rise[3]
let cmp_delay_spread_us = maximum(delays_rise) - minimum(delays_rise)
let cmp_delay_fall_max_us = maximum(delays_fall)
let cmp_delay_fall_min_us = minimum(delays_fall)
echo "cmp_delay_small_slow_us = $&cmp_delay_small_slow_us"
echo "cmp_delay_small_fast_us = $&cmp_delay_small_fast_us"
echo "cmp_delay_large_slow_us = $&cmp_delay_large_slow_us"
echo "cmp_delay_large_fast_us = $&cmp_delay_large_fast_us"
echo "cmp_delay_spread_us = $&cmp_delay_spread_us"
echo "cmp_delay_fall_max_us = $&cmp_delay_fall_max_us"
echo "cmp_delay_fall_min_us = $&cmp_delay_fall_min_us"
let cmp_vcm_ripple_uv = maximum(ripples)
let cmp_idd_on_ua = maximum(currents)
echo "cmp_idd_on_ua = $&cmp_idd_on_ua"
echo "cmp_vcm_ripple_uv = $&cmp_vcm_ripple_uv"

* disabled, with a large input still swinging
alterparam enable = 0
alterparam amp = 0.3
alterparam freq = 15k
reset
tran 0.05u 200u
let off_mean = 1
let off_high = -1
let vcm_top = -1
let vcm_bottom = -1
meas tran off_mean avg i(vcmp) from=100u to=200u
meas tran off_high max v(out) from=100u to=200u
meas tran vcm_top max v(vcm) from=100u to=200u
meas tran vcm_bottom min v(vcm) from=100u to=200u
if off_mean > 0 | off_high < 0 | vcm_top < 0 | vcm_bottom < 0
  echo "error: disabled measures failed"
  quit 1
end
let cmp_vcm_ripple_off_uv = (vcm_top - vcm_bottom) * 1e6
let cmp_idd_off_na = -off_mean * 1e9
let cmp_out_off_v = off_high
echo "cmp_idd_off_na = $&cmp_idd_off_na"
echo "cmp_out_off_v = $&cmp_out_off_v"
echo "cmp_vcm_ripple_off_uv = $&cmp_vcm_ripple_off_uv"
.endc
.end
