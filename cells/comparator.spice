* Zero-crossing comparator with internal hysteresis
.subckt comparator inp inn out en vbn vdd vss

* tail, 0.4 uA at tt
xtaila tail vbn foot vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror unit
xtailb tail vbn foot vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror unit
xenable foot en vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow for low leakage, 5 mV drop

* input pair
xinp left inp tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion, few mV offset
xinn right inn tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xinp

* loads with positive feedback
* The cross-coupled pair is 5/4 of the diodes, which trips the stage at
* n UT ln(1.25) either side of zero, about 7 mV of hysteresis at tt.
xdiodel left left vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u ; four 0.5 um fingers
xdioder right right vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u ; four 0.5 um fingers
xcrossl left right vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; five fingers set the hysteresis
xcrossr right left vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; five fingers set the hysteresis

* output stage
* The sinks return through xenable as well, so a single off device limits
* the leakage when en is low.
xoutl mirror left vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u ; copies the diode current
xoutr decision right vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u ; copies the diode current
xsinkl mirror mirror foot vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long for low leakage
xsinkr decision mirror foot vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long for low leakage

* disable
xoffl left en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small pull-up
xoffr right en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small pull-up
xoffd decision en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds out low

* output inverter
xinvn out decision vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one cell input
xinvp out decision vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long for low leakage
.ends comparator
