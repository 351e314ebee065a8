* Stand-in comparator that trips at +4 mV and -2 mV with no delay
.subckt comparator inp inn out en vbn vdd vss
bstate state vss v = v(inp, inn) > (v(held, vss) > 0.5 ? -2m : 4m) ? 1 : 0
rhold state held 1k
chold held vss 1f
bout out vss v = v(en, vss) > v(vdd, vss) / 2 ? v(held, vss) * v(vdd, vss) : 0

* supply current grows with the input, kickback of 10 nS into inn
bsupply vdd vss i = v(en, vss) > v(vdd, vss) / 2 ? 0.5u + 1u * abs(v(inp, inn)) : 2n
bkick inn vss i = v(en, vss) > v(vdd, vss) / 2 ? 10n * v(inp, inn) : 0
.ends comparator
