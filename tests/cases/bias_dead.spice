* Stand-in bias that never starts
.subckt bias vcm vbn vgn vgp vdd vss
bvcm vcm vss v = v(vdd, vss) / 2
bknee_n knee_n vss v = v(vcm, vss) - 0.3
bknee_p knee_p vss v = v(vcm, vss) + 0.25
bvbn vbn vss v = 0
bvgn vgn vss v = 0.5
bvgp vgp vss v = 0.5
bsupply vdd vss i = 1u
.ends bias
