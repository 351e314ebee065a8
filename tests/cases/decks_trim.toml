# Trim array stand-ins under the switch deck, the cell set by -D trim_array=FILE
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
trim_array = "tests/cases/trim_msb_worst.spice"
deck = "benches/trim_switch.sp"

[[cell]]
name = "trim_array"
schematic = "$trim_array"
bench = "trim_msb_worst"
reason = "stand-in with known Ron and C for each bit"

[[bench]]
name = "trim_msb_worst"
deck = "benches/trim_switch.sp"

[[bench]]
name = "trim_lsb_worst"
deck = "benches/trim_switch.sp"

[[bench]]
name = "trim_reference_off"
deck = "$deck"

[[bench]]
name = "trim_capacitor_off"
deck = "$deck"
