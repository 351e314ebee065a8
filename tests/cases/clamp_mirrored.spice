* Stand-in clamp with the two sides of clamp_lopsided swapped
.subckt clamp out sum vgn vgp vdd vss
bclamp out sum i = v(out, sum) > 0 ? 100n * (exp((v(out, sum) - 0.32) / 0.06) - exp(-0.32 / 0.06))
+ : -100n * (exp((-v(out, sum) - 0.30) / 0.04) - exp(-0.30 / 0.04))
.ends clamp
