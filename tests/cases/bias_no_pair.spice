* Stand-in bias that runs but has no start-up pair to probe
.subckt bias vcm vbn vgn vgp vdd vss
bvcm vcm vss v = v(vdd, vss) / 2
bknee_n knee_n vss v = v(vcm, vss) - 0.3
bknee_p knee_p vss v = v(vcm, vss) + 0.25
ivbn vdd vbn 0.2u
xdiode vbn vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
bvgn vgn vss v = v(vcm, vss) - 0.3
bvgp vgp vss v = v(vcm, vss) + 0.3
.ends bias
