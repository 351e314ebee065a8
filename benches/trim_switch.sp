trim_switch: series switch Ron, array capacitance and summing-node load
.csparam vcm = {vdd/2}
.csparam vhigh = {vdd}

vdd vdd 0 {vdd}

* Code lines for the capacitance runs
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vbn0 bn0 0 {vdd}
vbn1 bn1 0 {vdd}
vbn2 bn2 0 {vdd}
vbn3 bn3 0 {vdd}
vbn4 bn4 0 {vdd}
vbn5 bn5 0 {vdd}

* Array capacitance, out driven and sum held at vcm
vout_c out_c 0 {vdd/2} ac 1
vsum_c sum_c 0 {vdd/2}
xcap out_c sum_c b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vdd 0 trim_array

* Summing-node load, out and sum driven together
vout_s out_s 0 {vdd/2} ac 1
vsum_s sum_s 0 {vdd/2} ac 1
xload out_s sum_s b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vdd 0 trim_array

* On-resistance, every bit selected and 100 nA pushed into each x
vsum_r sum_r 0 {vdd/2}
vout_r out_r sum_r 0
xron out_r sum_r vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd 0 trim_array
ir0 0 xron.x0 100n
ir1 0 xron.x1 100n
ir2 0 xron.x2 100n
ir3 0 xron.x3 100n
ir4 0 xron.x4 100n
ir5 0 xron.x5 100n

* Known parts measured by the same expressions
vout_k out_k 0 {vdd/2} ac 1
vsum_k sum_k 0 {vdd/2}
ck out_k sum_k 10p
vload_k load_k 0 {vdd/2} ac 1
cload_k load_k 0 100f
irk 0 res_k 100n
rk res_k sum_r 10k

.control
set noaskquit
let fail = 0
let hertz = 10k
let omega = 2*pi*hertz

* Ron sweep around vcm
let low = vcm - 0.1
let high = vcm + 0.1
dc vsum_r $&low $&high 0.01
let mid = 10
if abs(v(sum_r)[mid] - vcm) > 1u
  echo "trim_switch error: sweep point does not sit at vcm"
  let fail = 1
end
let ron_known = (v(res_k)[mid] - v(sum_r)[mid])/100n
if abs(ron_known/10k - 1) > 1m
  echo "trim_switch error: 10 k reference reads $&ron_known"
  let fail = 1
end
let ron0 = (v(xron.x0)[mid] - v(sum_r)[mid])/100n
let ron1 = (v(xron.x1)[mid] - v(sum_r)[mid])/100n
let ron2 = (v(xron.x2)[mid] - v(sum_r)[mid])/100n
let ron3 = (v(xron.x3)[mid] - v(sum_r)[mid])/100n
let ron4 = (v(xron.x4)[mid] - v(sum_r)[mid])/100n
let ron5 = (v(xron.x5)[mid] - v(sum_r)[mid])/100n
let ron5_low = (v(xron.x5)[0] - v(sum_r)[0])/100n
let ron5_high = (v(xron.x5)[20] - v(sum_r)[20])/100n
echo "MSB switch Ron at vcm -0.1, 0 and +0.1 V: $&ron5_low $&ron5 $&ron5_high ohm"
set ron0 = "$&ron0"
set ron1 = "$&ron1"
set ron2 = "$&ron2"
set ron3 = "$&ron3"
set ron4 = "$&ron4"
set ron5 = "$&ron5"

* Capacitance at each code
* The 1 Hz point gives the rest conductance, the 10 kHz point the capacitance.
foreach code 0 21 63 1 2 4 8 16 32
  let k = 0
  repeat 6
    let bit = floor($code/2^k) - 2*floor($code/2^(k+1))
    let level = bit*vhigh
    let inverse = vhigh - level
    alter vb$&k dc = $&level
    alter vbn$&k dc = $&inverse
    let k = k + 1
  end
  ac dec 1 1 10k
  let c = imag(i(vsum_c)[4])/omega
  let csum = -imag(i(vsum_s)[4])/omega
  let g = real(i(vsum_c)[0])
  let c_known = imag(i(vsum_k)[4])/omega
  let load_known = -imag(i(vload_k)[4])/omega
  if abs(c_known/10p - 1) > 1m
    echo "trim_switch error: 10 pF reference reads $&c_known at code $code"
    let fail = 1
  end
  if abs(load_known/100f - 1) > 1m
    echo "trim_switch error: 100 fF reference reads $&load_known at code $code"
    let fail = 1
  end
  set c_$code = "$&c"
  set csum_$code = "$&csum"
  set g_$code = "$&g"
end

* Worst Ron x C over the bits
let rc = vector(6)
let rc[0] = $ron0*($c_1 - $c_0)
let rc[1] = $ron1*($c_2 - $c_0)
let rc[2] = $ron2*($c_4 - $c_0)
let rc[3] = $ron3*($c_8 - $c_0)
let rc[4] = $ron4*($c_16 - $c_0)
let rc[5] = $ron5*($c_32 - $c_0)
let rc_worst = vecmax(rc)
if vecmin(rc) <= 0
  echo "trim_switch error: a bit reads no capacitance or no resistance"
  let fail = 1
end
echo "Ron x C by bit, s: $&rc"
echo "Rest conductance from out to sum at codes 0 and 63, S: $g_0 $g_63"

* Figures
if fail = 0
  let ron_kohm = $ron5/1k
  let ron_c_ns = rc_worst/1n
  let c_code0_pf = $c_0/1p
  let c_code21_pf = $c_21/1p
  let c_code63_pf = $c_63/1p
  let csum_code0_ff = $csum_0/1f
  let csum_code63_ff = $csum_63/1f
  echo "ron_kohm = $&ron_kohm"
  echo "ron_c_ns = $&ron_c_ns"
  echo "c_code0_pf = $&c_code0_pf"
  echo "c_code21_pf = $&c_code21_pf"
  echo "c_code63_pf = $&c_code63_pf"
  echo "csum_code0_ff = $&csum_code0_ff"
  echo "csum_code63_ff = $&csum_code63_ff"
else
  echo "trim_switch error: no figures printed"
end
.endc
.end
