* Stand-in bias with vcm at vdd/2 through 100 kohm and 1 pF
.subckt bias vcm vbn vgn vgp vdd vss
bmid mid vss v = v(vdd, vss) / 2
rsource mid vcm 100k
cload vcm vss 1p
.ends bias
