* Stand-in clamp with a 0.30 V knee on the positive side and a weaker 0.32 V knee on the negative side
.subckt clamp out sum vgn vgp vdd vss
bclamp out sum i = v(out, sum) > 0 ? 100n * (exp((v(out, sum) - 0.30) / 0.04) - exp(-0.30 / 0.04))
+ : -100n * (exp((-v(out, sum) - 0.32) / 0.06) - exp(-0.32 / 0.06))
.ends clamp
