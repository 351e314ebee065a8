# Comparator stand-ins under the comparator deck, the cell set by -D comparator=FILE
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[models]
no_liberty = "stand-in cells for the bench tests, with no Liberty of their own"

[spice]
options = "reltol=1e-4 method=gear"

[vars]
comparator = "tests/cases/comparator_schmitt.spice"

[[cell]]
name = "bias"
schematic = "tests/cases/bias_vcm_100k.spice"
bench = "comparator_schmitt"
reason = "stand-in with a known vcm source resistance"

[[cell]]
name = "comparator"
schematic = "$comparator"
bench = "comparator_schmitt"
reason = "stand-in with known trip points"

[[bench]]
name = "comparator_schmitt"
deck = "benches/comparator.sp"

[[bench]]
name = "comparator_early_rise"
deck = "benches/comparator.sp"

[[bench]]
name = "comparator_late_fall"
deck = "benches/comparator.sp"

[[bench]]
name = "comparator_stuck"
deck = "benches/comparator.sp"
