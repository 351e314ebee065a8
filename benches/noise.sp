Output noise of the wrapsafe biquad at its f0 trim code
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

* Noise check of rhigh, one unit with and one without DC current
xrmeasure rmeasure 0 0 rhigh w=1u l=169u
imeasure 0 rmeasure dc 1u
xrcheck rcheck 0 0 rhigh w=1u l=169u
icheck 0 rcheck dc 0 ac 1
rtemperature tsense 0 1k

.control
let boltzmann = 1.380649e-23
let runit = 0
let kelvin = 0

.include trim_search.inc

* rhigh must make its thermal noise, or the total below means nothing
op
let runit = v(rmeasure)/1u
let kelvin = @rtemperature[temp] + 273.15
noise v(rcheck) icheck dec 10 10 100k
let thermal = sqrt(4*boltzmann*kelvin*runit*(1e5 - 10))
let ratio = onoise_total/thermal
echo "rhigh_noise_ratio = $&ratio"
if ratio < 0.9
  echo "error: rhigh is silent in .noise"
  quit 1
end

noise v(vout) vsig dec 200 10 100k
let out_uvrms = onoise_total*1e6
echo "out_uvrms = $&out_uvrms"
.endc
.end
