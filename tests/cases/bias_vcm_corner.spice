* Stand-in bias with vcm at vdd/2 through 100 kohm and 100 pF, a corner at 15.9 kHz
.subckt bias vcm vbn vgn vgp vdd vss
bmid mid vss v = v(vdd, vss) / 2
rsource mid vcm 100k
cload vcm vss 100p
.ends bias
