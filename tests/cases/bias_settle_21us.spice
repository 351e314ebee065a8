* Stand-in bias whose vbn steps at 30 us, so settle_us is 21 with a 10 us ramp
.subckt bias vcm vbn vgn vgp vdd vss
bvcm vcm vss v = v(vdd, vss) / 2
bknee_n knee_n vss v = v(vcm, vss) - 0.3
bknee_p knee_p vss v = v(vcm, vss) + 0.25
bvbn vbn vss v = 0.15 + 0.1 * min(max((time - 30u) / 10n, 0), 1)
bvgn vgn vss v = 0.5
bvgp vgp vss v = 0.5
bsupply vdd vss i = 1u
.ends bias
