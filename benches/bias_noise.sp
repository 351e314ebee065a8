vcm noise of the bias block
vsupply vdd 0 {vdd} ac 1
xbias vcm vbn vgn vgp vdd 0 bias

.control
noise v(vcm) vsupply dec 20 10 100k
setplot noise2
let vcm_noise_uvrms = onoise_total * 1e6

* 20 points a decade from 10 Hz, so 10 kHz is point 60
setplot noise1
if abs(frequency[60] / 10k - 1) > 0.01 | noise2.vcm_noise_uvrms <= 0
  echo "error: noise analysis gave no usable spectrum"
  quit 1
end
let vcm_density_10_nv = onoise_spectrum[0] * 1e9
let vcm_density_10k_nv = onoise_spectrum[60] * 1e9
echo "vcm_noise_uvrms = $&noise2.vcm_noise_uvrms"
echo "vcm_density_10_nv = $&vcm_density_10_nv"
echo "vcm_density_10k_nv = $&vcm_density_10k_nv"
.endc
.end
