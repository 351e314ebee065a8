* Stand-in bias whose vbn current steps 5 % up at 5 us, before the supply reaches 90 %
.subckt bias vcm vbn vgn vgp vdd vss
bvcm vcm vss v = v(vdd, vss) / 2
bknee_n knee_n vss v = v(vcm, vss) - 0.3
bknee_p knee_p vss v = v(vcm, vss) + 0.25
bvgn vgn vss v = v(vcm, vss) - 0.3
bvgp vgp vss v = v(vcm, vss) + 0.3
bvbn vdd vbn i = 0.2u + 0.01u * min(max((time - 5u) / 10n, 0), 1)
xdiode vbn vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
bstart_tap start_tap vss v = 0
bstack stack vss v = 0
.ends bias
