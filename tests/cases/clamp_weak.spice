* Stand-in clamp that saturates at 50 nA on each side, so it never reaches a knee
.subckt clamp out sum vgn vgp vdd vss
bclamp out sum i = 50n * tanh(v(out, sum) / 0.1)
.ends clamp
