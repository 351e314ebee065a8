* Stand-in bias with a noiseless vcm source
.subckt bias vcm vbn vgn vgp vdd vss
bmid mid vss v = v(vdd, vss) / 2
rsource mid vcm 100k noisy=0
cload vcm vss 1p
.ends bias
