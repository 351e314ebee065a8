bias start-up from a supply ramp
* A tramp set by the run is placed after this default and wins.
.param tramp=10u
.csparam tramp={tramp}

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
xbias vcm vbn vgn vgp vdd 0 bias

* vbn load, three amplifiers (two tail and nine sink units each) and the comparator
.subckt amplifier_mirrors vbn drain vss
x1 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x3 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x4 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x5 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x6 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x7 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x8 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x9 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x10 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x11 drain vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends amplifier_mirrors
vload load 0 {vdd/2}
xota1 vbn load 0 amplifier_mirrors
xota2 vbn load 0 amplifier_mirrors
xota3 vbn load 0 amplifier_mirrors
xcmp1 load vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmp2 load vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clamps at rest
xclampn1 vcm vgn vcm 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclampn2 vcm vgn vcm 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclampp1 vcm vgp vcm vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclampp2 vcm vgp vcm vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* observers
* The unit carries about 25 % more at vdd/2 than at its own vgs (DIBL), so the
* reference copy has its drain held at vbn and reads the diode current. The
* second copy shows what an amplifier mirror at vdd/2 carries.
eobserve observe_drain 0 vbn 0 1
vobserve observe_drain observe 0
xobserve observe vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmirror mirror 0 {vdd/2}
xmirror mirror vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(vdd) i(vsupply) i(vobserve) i(vmirror) v(vcm) v(xbias.knee_n) v(xbias.knee_p)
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
let idd = 1
let iearlier = -1
let tavg = tstop - 20u
let tcheck = tstop - 50u
meas tran t90 when v(vdd)=$&level90 rise=1
meas tran tlast when deviation=0.02 cross=last
meas tran idd avg i(vsupply) from=$&tavg to=$&tstop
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
if idd > 0
  echo "error: supply current measure failed"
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
let idd_ua = -idd * 1e6
let vcm_v = v(vcm)[points - 1]
let knee_n_v = vcm_v - v(xbias.knee_n)[points - 1]
let knee_p_v = v(xbias.knee_p)[points - 1] - vcm_v
let mirror_ua = -i(vmirror)[points - 1] * 1e6
echo "settle_us = $&settle_us"
echo "bias_iref_ua = $&ifinal_ua"
echo "bias_idd_ua = $&idd_ua"
echo "vcm_v = $&vcm_v"
echo "knee_n_v = $&knee_n_v"
echo "knee_p_v = $&knee_p_v"
echo "bias_mirror_ua = $&mirror_ua"
.endc
.end
