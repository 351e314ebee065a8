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
let dbdrop = 20*log10(sqrt(2))
let found = 0
let pass = 0

.include trim_search.inc

* Q and gain at the found code, then at the two ends of the range
let found = code
repeat 3
  if pass = 1
    let trial = 0
    .include trim_code.inc
    ac dec 400 3k 30k
  end
  if pass = 2
    let trial = 63
    .include trim_code.inc
    ac dec 400 3k 30k
  end

  let vi = imag(v(vout))
  let vmag = vdb(vout)
  let fx = -1
  meas ac fx when vi=0
  if fx < 0
    echo "error: no f0 crossing in pass $&pass"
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
    echo "error: no lower -3 dB edge in pass $&pass"
    quit 1
  end
  if fhigh < 0
    echo "error: no upper -3 dB edge in pass $&pass"
    quit 1
  end
  let qx = fx/(fhigh - flow)
  let f0k = fx/1000

  if pass = 0
    echo "q = $&qx"
    echo "peak_gain_db = $&peak"
  end
  if pass = 1
    echo "q_code0 = $&qx"
    echo "f0_code0_khz = $&f0k"
  end
  if pass = 2
    echo "q_code63 = $&qx"
    echo "f0_code63_khz = $&f0k"
  end
  let pass = pass + 1
end
.endc
.end
