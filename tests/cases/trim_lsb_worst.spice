* Stand-in trim array with ideal switches, Ron x C 11.2 ns on bit 0 and 5.6 ns on bits 1 to 5
.subckt trim_array out sum b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vdd vss
.param r0=40k r1=10k r2=5k r3=2.5k r4=1.25k r5=625
cfixed out sum 9.9p
csum sum vss 30f

* series switches, x to sum
bs0 x0 sum i = v(b0, vss) > v(vdd, vss) / 2 ? v(x0, sum) / r0 : 1e-15 * v(x0, sum)
bs1 x1 sum i = v(b1, vss) > v(vdd, vss) / 2 ? v(x1, sum) / r1 : 1e-15 * v(x1, sum)
bs2 x2 sum i = v(b2, vss) > v(vdd, vss) / 2 ? v(x2, sum) / r2 : 1e-15 * v(x2, sum)
bs3 x3 sum i = v(b3, vss) > v(vdd, vss) / 2 ? v(x3, sum) / r3 : 1e-15 * v(x3, sum)
bs4 x4 sum i = v(b4, vss) > v(vdd, vss) / 2 ? v(x4, sum) / r4 : 1e-15 * v(x4, sum)
bs5 x5 sum i = v(b5, vss) > v(vdd, vss) / 2 ? v(x5, sum) / r5 : 1e-15 * v(x5, sum)

* shorting switches, x to out
bn0 x0 out i = v(bn0, vss) > v(vdd, vss) / 2 ? v(x0, out) / 1k : 1e-15 * v(x0, out)
bn1 x1 out i = v(bn1, vss) > v(vdd, vss) / 2 ? v(x1, out) / 1k : 1e-15 * v(x1, out)
bn2 x2 out i = v(bn2, vss) > v(vdd, vss) / 2 ? v(x2, out) / 1k : 1e-15 * v(x2, out)
bn3 x3 out i = v(bn3, vss) > v(vdd, vss) / 2 ? v(x3, out) / 1k : 1e-15 * v(x3, out)
bn4 x4 out i = v(bn4, vss) > v(vdd, vss) / 2 ? v(x4, out) / 1k : 1e-15 * v(x4, out)
bn5 x5 out i = v(bn5, vss) > v(vdd, vss) / 2 ? v(x5, out) / 1k : 1e-15 * v(x5, out)

* binary capacitors and their load on x
c0 x0 out 0.28p
c1 x1 out 0.56p
c2 x2 out 1.12p
c3 x3 out 2.24p
c4 x4 out 4.48p
c5 x5 out 8.96p
cx0 x0 vss 2f
cx1 x1 vss 4f
cx2 x2 vss 6f
cx3 x3 vss 8f
cx4 x4 vss 10f
cx5 x5 vss 12f
.ends trim_array
