* Stand-in bias whose start-up pair never lets go and carries 50 nA
.subckt bias vcm vbn vgn vgp vdd vss
bvcm vcm vss v = v(vdd, vss) / 2
bknee_n knee_n vss v = v(vcm, vss) - 0.3
bknee_p knee_p vss v = v(vcm, vss) + 0.25
bvgn vgn vss v = v(vcm, vss) - 0.3
bvgp vgp vss v = v(vcm, vss) + 0.3
ivbn vdd vbn 0.2u
xdiode vbn vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The lower start-up device as a diode, so its gate and drain sit where 50 nA puts them
istart vdd stack 50n
vtie stack start_tap 0
xstartb stack start_tap vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias
