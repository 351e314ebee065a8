OTA output swing and output stage drive

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* bias reference
* The bias block's current goes as T/R, so we scale it from a 1 Mohm rhigh sense resistor and the temperature.
vsense sense 0 0.1
xrsense sense 0 0 rhigh w=0.5u l=308.7u
bref vdd vbn i = 0.2u*((temper+273.15)/300.15)*(-i(vsense))*1e7
xmbias vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Three unity inverters under the OTA3 load hold the output at vcm + 0.40 V, vcm and vcm - 0.40 V.
* Each is broken at its gate by vt*, so the AC run reads the open-loop gain at that output level.
vinh inh cm -0.4
xoh cm gh oh vbn vdd 0 ota
vth gh nh dc 0 ac 1
xrih inh nh 0 rhigh w=0.5u l=308.7u
xrfh oh nh 0 rhigh w=0.5u l=308.7u
xrlh oh cm 0 rhigh w=0.5u l=308.7u
xrnh oh cm 0 rhigh w=0.5u l=3087.8u
coh oh 0 0.6p

vinm inm cm 0
xom cm gm om vbn vdd 0 ota
vtm gm nm dc 0 ac 1
xrim inm nm 0 rhigh w=0.5u l=308.7u
xrfm om nm 0 rhigh w=0.5u l=308.7u
xrlm om cm 0 rhigh w=0.5u l=308.7u
xrnm om cm 0 rhigh w=0.5u l=3087.8u
com om 0 0.6p

vinl inl cm 0.4
xol cm gl ol vbn vdd 0 ota
vtl gl nl dc 0 ac 1
xril inl nl 0 rhigh w=0.5u l=308.7u
xrfl ol nl 0 rhigh w=0.5u l=308.7u
xrll ol cm 0 rhigh w=0.5u l=308.7u
xrnl ol cm 0 rhigh w=0.5u l=3087.8u
col ol 0 0.6p

* drive at the swing limits, input overdriven by 0.2 V
vpsk psk cm -0.2
xosk psk cm osk vbn vdd 0 ota
vosk osk cm -0.4
vpsr psr cm 0.2
xosr psr cm osr vbn vdd 0 ota
vosr osr cm 0.4

.control
save vdd oh om ol nh nm nl gh gm gl vsense#branch vosk#branch vosr#branch

* drive against the load of OTA1 in the clamped state
* v3 at a rail drives R31 into the summing node, vin adds 0.1 V over R_in, and R12 takes 0.40 V.
op
let rsense = 0.1/(-i(vsense))
let iload = (v(vdd)/2 + 0.1/5 + 0.4)/rsense
let isink = -i(vosk)
let isource = i(vosr)
let ota_isink_ua = 1e6*isink
let ota_isource_ua = 1e6*isource
let ota_iload_ua = 1e6*iload
let ota_sink_ratio = isink/iload
let ota_source_ratio = isource/iload
echo "ota_isink_ua = $&ota_isink_ua"
echo "ota_isource_ua = $&ota_isource_ua"
echo "ota_iload_ua = $&ota_iload_ua"
echo "ota_sink_ratio = $&ota_sink_ratio"
echo "ota_source_ratio = $&ota_source_ratio"
let swing_hi = v(oh) - v(vdd)/2
let swing_lo = v(vdd)/2 - v(ol)
echo "ota_out_hi_v = $&swing_hi"
echo "ota_out_lo_v = $&swing_lo"
set opplot = $curplot

* open-loop gain at the three output levels
ac lin 1 1 1
let ah = db(-v(oh)/v(gh))
let am = db(-v(om)/v(gm))
let al = db(-v(ol)/v(gl))
let ota_gain_hi_db = ah
let ota_gain_mid_db = am
let ota_gain_lo_db = al
let ota_gain_swing_db = min(ota_gain_hi_db, ota_gain_lo_db)
let ota_gain_drop_db = ota_gain_mid_db - ota_gain_swing_db
echo "ota_gain_hi_db = $&ota_gain_hi_db"
echo "ota_gain_mid_db = $&ota_gain_mid_db"
echo "ota_gain_lo_db = $&ota_gain_lo_db"
echo "ota_gain_swing_db = $&ota_gain_swing_db"
echo "ota_gain_drop_db = $&ota_gain_drop_db"
.endc
.end
