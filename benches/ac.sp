AC trim search and pole Q of the wrapsafe biquad
.include cells/biquad_core.spice
.csparam vsup={vdd}

vdd vdd 0 {vdd}
xdut vin vout vcm t0 t1 t2 t3 t4 t5 in_on q_on neg_on cmp_en kick cmp vdd 0 biquad_core

* Source buffered from vcm, 10 k source impedance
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

.control
save vout
let target = 10e3
let dbdrop = 20*log10(sqrt(2))

* Jobs 0 to 5 are SAR trials from the MSB, f0 falls as the code rises.
* Jobs 6 and 7 take the nearer of code and code + 1, job 8 measures the
* found code, jobs 9 and 10 the two ends of the range. Vectors carried
* from job to job are made before the first analysis, in the const plot.
let code = 0
let bit = 32
let job = 0
let errlow = 0
let errhigh = 0
repeat 11
  if job < 6
    let trial = code + bit
  end
  if job = 6
    let trial = code
  end
  if job = 7
    let trial = code + 1
  end
  if job = 8
    let trial = code
  end
  if job = 9
    let trial = 0
  end
  if job = 10
    let trial = 63
  end
  if trial > 63
    let trial = 63
  end

  let rest = trial
  let k = 5
  let weight = 32
  repeat 6
    let level = floor(rest/weight)
    let rest = rest - weight*level
    let level = level*vsup
    alter vt$&k dc = $&level
    let k = k - 1
    let weight = weight/2
  end

  ac dec 400 3k 30k
  let vi = imag(v(vout))
  let vmag = vdb(vout)
  let fx = -1
  meas ac fx when vi=0
  if fx < 0
    echo "error: no f0 crossing at code $&trial"
    quit 1
  end
  let peak = -1000
  meas ac peak max vmag
  let edge = peak - dbdrop
  let flow = -1
  let fhigh = -1
  meas ac flow when vmag=edge rise=1
  meas ac fhigh when vmag=edge fall=1
  if flow < 0
    echo "error: no lower -3 dB edge at code $&trial"
    quit 1
  end
  if fhigh < 0
    echo "error: no upper -3 dB edge at code $&trial"
    quit 1
  end
  let qx = fx/(fhigh - flow)

  if job < 6
    if fx > target
      let code = trial
    end
    let bit = bit/2
  end
  if job = 6
    let errlow = abs(fx - target)
  end
  if job = 7
    let errhigh = abs(fx - target)
    if errhigh < errlow
      let code = trial
    end
  end
  if job = 8
    echo "trim_code = $&code"
    let f0k = fx/1000
    echo "f0_khz = $&f0k"
    echo "q = $&qx"
    echo "peak_gain_db = $&peak"
  end
  if job = 9
    echo "q_code0 = $&qx"
    let f0k = fx/1000
    echo "f0_code0_khz = $&f0k"
  end
  if job = 10
    echo "q_code63 = $&qx"
    let f0k = fx/1000
    echo "f0_code63_khz = $&f0k"
  end
  let job = job + 1
end
.endc
.end
