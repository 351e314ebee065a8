Phase margin of the drawn amplifier in each of its loops, by Tian's method
* The core configuration does not list the trim array, so its schematic comes
* from this include there.
.include cells/trim_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vsupply vdd 0 {vdd}
xbias vcm vbn vgn vgp vdd 0 bias

* Loads return to a buffered copy of vcm, as the filter's resistors return to
* virtual grounds. Returned to vcm itself, they loaded the divider and closed a
* positive loop through the amplifiers' plus inputs.
eground ground 0 vcm 0 1

* Each loop is opened at the amplifier output by vtN (series) and itN
* (shunt). The 1 GH inductors hold the integrators at vcm for the operating
* point, as the filter's outer loop does, and are open above 1 Hz.

* Integrator at code 0, the trim array with its kit drivers, and the band-pass
* output's 2 pF pin load
xota1 vcm sum1 drive1 vbn vdd 0 ota
vt1 drive1 out1 dc 0 ac 0
it1 0 drive1 dc 0 ac 0
xclamp1 out1 sum1 vgn vgp vdd 0 clamp
xtrim1 out1 sum1 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 vdd 0 trim_array
xdt1_0 b1_0 0 vdd 0 sg13g2_buf_1
xdt1_1 b1_1 0 vdd 0 sg13g2_buf_1
xdt1_2 b1_2 0 vdd 0 sg13g2_buf_1
xdt1_3 b1_3 0 vdd 0 sg13g2_buf_1
xdt1_4 b1_4 0 vdd 0 sg13g2_buf_1
xdt1_5 b1_5 0 vdd 0 sg13g2_buf_1
xdn1_0 bn1_0 0 vdd 0 sg13g2_inv_1
xdn1_1 bn1_1 0 vdd 0 sg13g2_inv_1
xdn1_2 bn1_2 0 vdd 0 sg13g2_inv_1
xdn1_3 bn1_3 0 vdd 0 sg13g2_inv_1
xdn1_4 bn1_4 0 vdd 0 sg13g2_inv_1
xdn1_5 bn1_5 0 vdd 0 sg13g2_inv_1
xlead1 sum1 ground cap_cmim w=18.2u l=18.2u
xrin1a sum1 rin1_1 0 rhigh w=1u l=169u
xrin1b rin1_1 rin1_2 0 rhigh w=1u l=169u
xrin1c rin1_2 rin1_3 0 rhigh w=1u l=169u
xrin1d rin1_3 ground 0 rhigh w=1u l=169u
xrout1a out1 rout1_1 0 rhigh w=1u l=169u
xrout1b rout1_1 rout1_2 0 rhigh w=1u l=169u
xrout1c rout1_2 rout1_3 0 rhigh w=1u l=169u
xrout1d rout1_3 ground 0 rhigh w=1u l=169u
cpin1 out1 0 2p
ldc1 out1 sum1 1g

* Integrator at code 63, the same array and drivers with every bit on
xota2 vcm sum2 drive2 vbn vdd 0 ota
vt2 drive2 out2 dc 0 ac 0
it2 0 drive2 dc 0 ac 0
xclamp2 out2 sum2 vgn vgp vdd 0 clamp
xtrim2 out2 sum2 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 vdd 0 trim_array
xdt2_0 b2_0 vdd vdd 0 sg13g2_buf_1
xdt2_1 b2_1 vdd vdd 0 sg13g2_buf_1
xdt2_2 b2_2 vdd vdd 0 sg13g2_buf_1
xdt2_3 b2_3 vdd vdd 0 sg13g2_buf_1
xdt2_4 b2_4 vdd vdd 0 sg13g2_buf_1
xdt2_5 b2_5 vdd vdd 0 sg13g2_buf_1
xdn2_0 bn2_0 vdd vdd 0 sg13g2_inv_1
xdn2_1 bn2_1 vdd vdd 0 sg13g2_inv_1
xdn2_2 bn2_2 vdd vdd 0 sg13g2_inv_1
xdn2_3 bn2_3 vdd vdd 0 sg13g2_inv_1
xdn2_4 bn2_4 vdd vdd 0 sg13g2_inv_1
xdn2_5 bn2_5 vdd vdd 0 sg13g2_inv_1
xlead2 sum2 ground cap_cmim w=18.2u l=18.2u
xrin2a sum2 rin2_1 0 rhigh w=1u l=169u
xrin2b rin2_1 rin2_2 0 rhigh w=1u l=169u
xrin2c rin2_2 rin2_3 0 rhigh w=1u l=169u
xrin2d rin2_3 ground 0 rhigh w=1u l=169u
xrout2a out2 rout2_1 0 rhigh w=1u l=169u
xrout2b rout2_1 rout2_2 0 rhigh w=1u l=169u
xrout2c rout2_2 rout2_3 0 rhigh w=1u l=169u
xrout2d rout2_3 ground 0 rhigh w=1u l=169u
cpin2 out2 0 2p
ldc2 out2 sum2 1g

* Unity inverter, 1 Mohm in and back, 1 Mohm and the 0.5 pF lead as load
xota3 vcm sum3 drive3 vbn vdd 0 ota
vt3 drive3 out3 dc 0 ac 0
it3 0 drive3 dc 0 ac 0
xrin3a ground rin3_1 0 rhigh w=1u l=169u
xrin3b rin3_1 rin3_2 0 rhigh w=1u l=169u
xrin3c rin3_2 rin3_3 0 rhigh w=1u l=169u
xrin3d rin3_3 sum3 0 rhigh w=1u l=169u
xrfb3a sum3 rfb3_1 0 rhigh w=1u l=169u
xrfb3b rfb3_1 rfb3_2 0 rhigh w=1u l=169u
xrfb3c rfb3_2 rfb3_3 0 rhigh w=1u l=169u
xrfb3d rfb3_3 out3 0 rhigh w=1u l=169u
xrout3a out3 rout3_1 0 rhigh w=1u l=169u
xrout3b rout3_1 rout3_2 0 rhigh w=1u l=169u
xrout3c rout3_2 rout3_3 0 rhigh w=1u l=169u
xrout3d rout3_3 ground 0 rhigh w=1u l=169u
xlead3 out3 ground cap_cmim w=18.2u l=18.2u

* Reference loop for the arithmetic, opened the same way
* T = 1e4/((1 + jf/100)(1 + jf/2meg)), so the margin is 65.53 deg at 0.910 MHz.
eref1 ref1 0 out4 0 -2e4
rref1 ref1 ref2 1k
cref1 ref2 0 1.59155u
eref2 ref3 0 ref2 0 1
rref2 ref3 ref4 1k
cref2 ref4 0 79.5775p
eref3 ref5 0 ref4 0 1
rrefs ref5 drive4 10k
vt4 drive4 out4 dc 0 ac 0
it4 0 drive4 dc 0 ac 0
rrefl out4 0 10k

.control
let loop = 1
save vcm drive1 drive2 drive3 drive4 vt1#branch vt2#branch vt3#branch vt4#branch out1 out2 out3
op
let dc1 = 1000*(v(out1) - v(vcm))
let dc2 = 1000*(v(out2) - v(vcm))
let dc3 = 1000*(v(out3) - v(vcm))
echo "rest_mv_loop1 = $&dc1"
echo "rest_mv_loop2 = $&dc2"
echo "rest_mv_loop3 = $&dc3"
if abs(dc1) > 20 | abs(dc2) > 20 | abs(dc3) > 20
  echo "error: an amplifier output rests more than 20 mV from vcm"
  quit 1
end

* Two runs a loop, from ten times f0, where the integrators' feedback
* factor is close to one. Loop 4 is the reference.
repeat 4
  alter vt$&loop acmag = 1
  alter it$&loop acmag = 0
  ac dec 40 100k 100meg
  let first_v = v(drive$&loop)
  let first_i = i(vt$&loop)
  set voltage_run = $curplot
  alter vt$&loop acmag = 0
  alter it$&loop acmag = 1
  ac dec 40 100k 100meg
  alter it$&loop acmag = 0

  let v1 = {$voltage_run}.first_v
  let i1 = {$voltage_run}.first_i
  let v2 = v(drive$&loop)
  let i2 = i(vt$&loop)
  let ratio = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let magnitude = mag(ratio)
  let phase = 180/pi*cph(ratio)
  if magnitude[0] <= 1
    echo "error: loop $&loop has a loop gain below 1 at 100 kHz"
    quit 1
  end
  if phase[0] < -135 | phase[0] > 45
    echo "error: loop $&loop is not negative feedback at 100 kHz"
    quit 1
  end
  let crossing = -1
  meas ac crossing when magnitude=1 fall=1
  if crossing < 0
    echo "error: loop $&loop never falls through a gain of 1"
    quit 1
  end
  let margin = 0
  meas ac margin find phase at=crossing
  let margin = 180 + margin
  let crossing_mhz = crossing/1e6
  if loop < 4
    echo "pm_deg_loop$&loop = $&margin"
    echo "crossover_mhz_loop$&loop = $&crossing_mhz"
    echo "pm_deg = $&margin"
  else
    echo "reference_pm_deg = $&margin"
    if abs(margin - 65.53) > 0.3 | abs(crossing_mhz - 0.910) > 0.01
      echo "error: the reference loop reads $&margin deg at $&crossing_mhz MHz"
      quit 1
    end
  end
  let loop = loop + 1
end
.endc
.end
