* two-stage Miller OTA
.subckt ota inp inn out vbn vdd vss

* input pair, each side split in two for a common-centroid quad
* 4u/4u: weak to moderate inversion at 0.15 uA, 16 um2 each against flicker, and enough VGS to leave cascode headroom at 85 C and 1.08 V
xm1a sp inp tail vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1b sp inp tail vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2a sn inn tail vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2b sn inn tail vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascodes
* The lv NMOS reaches a gm*ro of only 30 to 80 in weak inversion at any length, so the pair is cascoded to reach 70 dB.
* 16u/2u: deep weak inversion, so a small VGS and a wide drain window
xm8 y vgc sp vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm9 x vgc sn vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* cascode bias
* The diode sits on the tail, so the pair's VDS is set by a density ratio (about 0.12 V cold, 0.21 V hot) and follows the input common mode.
* 0.5u/40u: about 50 times the current density of the cascodes
xmd vgc vgc tail vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1u/4u pair: a 1:1 PMOS mirror of the stacked sink
xmpb vgc vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* eight bias units in series: about 0.025 uA at tt
xm10a vbp vbn s10a vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10b s10a vbn s10b vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10c s10b vbn s10c vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10d s10c vbn s10d vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10e s10d vbn s10e vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10f s10e vbn s10f vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10g s10f vbn s10g vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10h s10g vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror load
* 4u/4u: VSG of about 0.40 V at tt and 0.45 V cold, low enough to keep the cascodes saturated at 1.08 V
xm3 x x vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 y x vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail, two bias units
* 1u/2u: copies of the bias diode, 0.4 uA at tt
xm5a tail vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5b tail vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage
* 24u/1u in four fingers: weak inversion at about 2 uA for the most gm, so the output pole sits well above GBW
xm6 out y vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* sink, nine bias units
* 1u/2u: copies of the bias diode. Nine are needed to sink 1.3 times the clamped load at vcm - 0.40 V, slow and cold.
xm7a out vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7b out vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7c out vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7d out vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7e out vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7f out vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7g out vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7h out vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7i out vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Miller compensation
* rhigh 0.5u/45u, about 145 kohm: puts the zero on the output pole for the most margin, and tracks 1/gm6 because the bias goes as 1/R
xrz y z vss rhigh w=0.5u l=45u
* 20.8u square MIM, 0.65 pF: GBW of 1.45 MHz with the pair gm at tt, which centres GBW times RC over the corners
xcc z out cap_cmim w=20.8u l=20.8u

.ends ota
