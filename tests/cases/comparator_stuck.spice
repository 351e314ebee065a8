* Stand-in comparator whose output never moves
.subckt comparator inp inn out en vbn vdd vss
bout out vss v = 0
bsupply vdd vss i = 0.5u
.ends comparator
