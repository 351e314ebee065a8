# Clamp stand-ins in the first integrator, with the real bias, amplifier and trim array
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
clamp = "tests/cases/clamp_lopsided.spice"
deck = "benches/clamp_dc.sp"

[library]
cells = ["bias", "ota", "trim_array"]
schematic = "cells/{cell}.spice"
reason = "the clamp's real neighbours around a stand-in clamp"

[[cell]]
name = "clamp"
schematic = "$clamp"
bench = "clamp_lopsided"
reason = "a stand-in with a known current on each side"

[[bench]]
name = "clamp_lopsided"
deck = "benches/clamp_dc.sp"

[[bench]]
name = "clamp_mirrored"
deck = "benches/clamp_dc.sp"

[[bench]]
name = "clamp_weak"
deck = "benches/clamp_dc.sp"

[[bench]]
name = "clamp_missing"
deck = "$deck"
