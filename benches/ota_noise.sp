OTA input-referred noise

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* bias reference
* The bias block's current goes as T/R, so we scale it from a 1 Mohm rhigh sense resistor and the temperature.
* The bias diode is fed by an ideal source here, so its noise does not reach vbn as it would from the bias block.
vsense sense 0 0.1
xrsense sense 0 0 rhigh w=0.5u l=308.7u
bref vdd vbn i = 0.2u*((temper+273.15)/300.15)*(-i(vsense))*1e7
xmbias vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* open loop, closed at DC through the inductor
xdut inp inn out vbn vdd 0 ota
vin inp cm dc 0 ac 1
lfb out inn 1e9
cfb inn 0 1
xrla out cm 0 rhigh w=0.5u l=308.7u
cla out 0 2.5p

.control
* spot densities, 10 points a decade from 10 Hz
noise v(out) vin dec 10 10 100k
set totplot = $curplot
let ota_noise_total_uv = 1e6*inoise_total
echo "ota_noise_total_uv = $&ota_noise_total_uv"
setplot previous
let density = 1e9*inoise_spectrum
let n10 = density[0]
let n100 = density[10]
let n1k = density[20]
let n10k = density[30]
let n100k = density[40]
echo "ota_noise_10hz_nv = $&n10"
echo "ota_noise_100hz_nv = $&n100"
echo "ota_noise_1khz_nv = $&n1k"
echo "ota_noise_10khz_nv = $&n10k"
echo "ota_noise_100khz_nv = $&n100k"

* flicker band
noise v(out) vin dec 10 10 1k
let ota_noise_flicker_uv = 1e6*inoise_total
echo "ota_noise_flicker_uv = $&ota_noise_flicker_uv"
.endc
.end
