* Constant-gm bias with start-up, clamp replicas and vcm divider
.subckt bias vcm vbn vgn vgp vdd vss

* core pair, K = 8, 0.1 uA a branch
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, weak inversion at 0.1 uA
xpwidea ngate pgate degen vdd sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; four units
xpwideb ngate pgate degen vdd sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; four units
xrcell vdd degen vss rhigh w=0.5u l=210u ; 0.62 Mohm sets 0.20 uA in the vbn diode at tt

* nmos mirror
* Long and narrow so that ngate sits near 0.4 V at every corner, which gives
* xsense the drive to short the start-up segment.
xndiode ngate ngate vss vss sg13_lv_nmos w=0.3u l=24u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; high vgs
xnmirror pgate ngate vss vss sg13_lv_nmos w=0.3u l=24u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the diode

* start-up
* Fourteen extra units, 4 Mohm, sit below the 3.7 Mohm main divider. While
* the cell is off, start_tap rests above vdd/2 and the xstart pair pulls
* pgate down; seven units gave 46 us start-up at slow_cold once extracted. Once
* ngate rises, xsense shorts those units and xstart is left with a few mV of
* gate drive. The pair is stacked to cut its leakage at fast_hot.
xstarta pgate start_tap stack vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and stacked for low leakage
xstartb stack start_tap vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and stacked for low leakage
xsense start_tap ngate vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; few mV drop at the divider current

* vbn output, twice the branch current
xpvbna vbn pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit
xpvbnb vbn pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit
xnvbn vbn vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the amplifiers' mirror unit

* clamp replicas, 0.1 uA each
* The replica currents flow into the divider, so their flicker noise reaches
* vcm. Each feed is a two by two composite of units for four times the area.
xpfeeda feed_a pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two by two units, one unit of current
xpfeedb vgn pgate feed_a vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; at a quarter of the flicker noise
xpfeedc feed_c pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two by two units
xpfeedd vgn pgate feed_c vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two by two units
xnreplica vgn vgn knee_n vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; copy of the nmos clamp
xnsinka vgp ngate sink_a vss sg13_lv_nmos w=0.3u l=24u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two by two units, like the feed
xnsinkb sink_a ngate vss vss sg13_lv_nmos w=0.3u l=24u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two by two units
xnsinkc vgp ngate sink_c vss sg13_lv_nmos w=0.3u l=24u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two by two units
xnsinkd sink_c ngate vss vss sg13_lv_nmos w=0.3u l=24u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two by two units
xpreplica vgp vgp knee_p vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; copy of the pmos clamp

* divider, 52 units of 71 kohm
* Taps at 11/52 and 41/52 of vdd. The replica currents pull them about 50 mV
* towards vcm, which leaves the knee at 0.30 V at tt. The knee follows vdd.
* Units are 1 um wide to keep their flicker noise off vcm, and 52 of them keep
* the divider at 0.33 uA.
xdiv1 start_tap tap1 vss rhigh w=1u l=50u ; unit
xdiv2 tap1 tap2 vss rhigh w=1u l=50u ; unit
xdiv3 tap2 tap3 vss rhigh w=1u l=50u ; unit
xdiv4 tap3 tap4 vss rhigh w=1u l=50u ; unit
xdiv5 tap4 tap5 vss rhigh w=1u l=50u ; unit
xdiv6 tap5 tap6 vss rhigh w=1u l=50u ; unit
xdiv7 tap6 tap7 vss rhigh w=1u l=50u ; unit
xdiv8 tap7 tap8 vss rhigh w=1u l=50u ; unit
xdiv9 tap8 tap9 vss rhigh w=1u l=50u ; unit
xdiv10 tap9 tap10 vss rhigh w=1u l=50u ; unit
xdiv11 tap10 knee_n vss rhigh w=1u l=50u ; unit
xdiv12 knee_n tap12 vss rhigh w=1u l=50u ; unit
xdiv13 tap12 tap13 vss rhigh w=1u l=50u ; unit
xdiv14 tap13 tap14 vss rhigh w=1u l=50u ; unit
xdiv15 tap14 tap15 vss rhigh w=1u l=50u ; unit
xdiv16 tap15 tap16 vss rhigh w=1u l=50u ; unit
xdiv17 tap16 tap17 vss rhigh w=1u l=50u ; unit
xdiv18 tap17 tap18 vss rhigh w=1u l=50u ; unit
xdiv19 tap18 tap19 vss rhigh w=1u l=50u ; unit
xdiv20 tap19 tap20 vss rhigh w=1u l=50u ; unit
xdiv21 tap20 tap21 vss rhigh w=1u l=50u ; unit
xdiv22 tap21 tap22 vss rhigh w=1u l=50u ; unit
xdiv23 tap22 tap23 vss rhigh w=1u l=50u ; unit
xdiv24 tap23 tap24 vss rhigh w=1u l=50u ; unit
xdiv25 tap24 tap25 vss rhigh w=1u l=50u ; unit
xdiv26 tap25 vcm vss rhigh w=1u l=50u ; unit
xdiv27 vcm tap27 vss rhigh w=1u l=50u ; unit
xdiv28 tap27 tap28 vss rhigh w=1u l=50u ; unit
xdiv29 tap28 tap29 vss rhigh w=1u l=50u ; unit
xdiv30 tap29 tap30 vss rhigh w=1u l=50u ; unit
xdiv31 tap30 tap31 vss rhigh w=1u l=50u ; unit
xdiv32 tap31 tap32 vss rhigh w=1u l=50u ; unit
xdiv33 tap32 tap33 vss rhigh w=1u l=50u ; unit
xdiv34 tap33 tap34 vss rhigh w=1u l=50u ; unit
xdiv35 tap34 tap35 vss rhigh w=1u l=50u ; unit
xdiv36 tap35 tap36 vss rhigh w=1u l=50u ; unit
xdiv37 tap36 tap37 vss rhigh w=1u l=50u ; unit
xdiv38 tap37 tap38 vss rhigh w=1u l=50u ; unit
xdiv39 tap38 tap39 vss rhigh w=1u l=50u ; unit
xdiv40 tap39 tap40 vss rhigh w=1u l=50u ; unit
xdiv41 tap40 knee_p vss rhigh w=1u l=50u ; unit
xdiv42 knee_p tap42 vss rhigh w=1u l=50u ; unit
xdiv43 tap42 tap43 vss rhigh w=1u l=50u ; unit
xdiv44 tap43 tap44 vss rhigh w=1u l=50u ; unit
xdiv45 tap44 tap45 vss rhigh w=1u l=50u ; unit
xdiv46 tap45 tap46 vss rhigh w=1u l=50u ; unit
xdiv47 tap46 tap47 vss rhigh w=1u l=50u ; unit
xdiv48 tap47 tap48 vss rhigh w=1u l=50u ; unit
xdiv49 tap48 tap49 vss rhigh w=1u l=50u ; unit
xdiv50 tap49 tap50 vss rhigh w=1u l=50u ; unit
xdiv51 tap50 tap51 vss rhigh w=1u l=50u ; unit
xdiv52 tap51 vdd vss rhigh w=1u l=50u ; unit

* start-up segment
xoff1 vss off1 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff2 off1 off2 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff3 off2 off3 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff4 off3 off4 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff5 off4 off5 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff6 off5 off6 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff7 off6 off7 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff8 off7 off8 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff9 off8 off9 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff10 off9 off10 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff11 off10 off11 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff12 off11 off12 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff13 off12 off13 vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off
xoff14 off13 start_tap vss rhigh w=0.5u l=99u ; 0.29 Mohm, only carries current while the cell is off

* vcm decoupling, 20 pF split between the rails
xcvcm1 vcm vss cap_cmim w=36.5u l=36.5u ; 2 pF unit
xcvcm2 vcm vss cap_cmim w=36.5u l=36.5u ; 2 pF unit
xcvcm3 vcm vss cap_cmim w=36.5u l=36.5u ; 2 pF unit
xcvcm4 vcm vss cap_cmim w=36.5u l=36.5u ; 2 pF unit
xcvcm5 vcm vss cap_cmim w=36.5u l=36.5u ; 2 pF unit
xcvcm6 vdd vcm cap_cmim w=36.5u l=36.5u ; 2 pF unit
xcvcm7 vdd vcm cap_cmim w=36.5u l=36.5u ; 2 pF unit
xcvcm8 vdd vcm cap_cmim w=36.5u l=36.5u ; 2 pF unit
xcvcm9 vdd vcm cap_cmim w=36.5u l=36.5u ; 2 pF unit
xcvcm10 vdd vcm cap_cmim w=36.5u l=36.5u ; 2 pF unit

* clamp gate decoupling
xcvgn vgn vss cap_cmim w=36.5u l=36.5u ; 2 pF against clamp gate coupling
xcvgp vdd vgp cap_cmim w=36.5u l=36.5u ; 2 pF against clamp gate coupling
.ends bias
