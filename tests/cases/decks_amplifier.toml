# Amplifier loops and clamp stand-ins, edited decks set by -D deck=FILE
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
clamp = "cells/clamp.spice"
deck = "benches/ota_open_loop.sp"

[[cell]]
name = "ota"
schematic = "cells/ota.spice"
bench = "ota_forward"
reason = "the loops differ in margin, and the deck carries its own known loop"

[[cell]]
name = "clamp"
schematic = "$clamp"
bench = "clamp_lopsided"
reason = "a stand-in with a known current, or the real clamp inside the amplifier loops"

[[bench]]
name = "ota_forward"
deck = "benches/ota_open_loop.sp"

[[bench]]
name = "ota_reversed"
deck = "$deck"

[[bench]]
name = "ota_open_loop5"
deck = "$deck"

[[bench]]
name = "clamp_lopsided"
deck = "benches/clamp_dc.sp"

[[bench]]
name = "clamp_mirrored"
deck = "benches/clamp_dc.sp"

[[bench]]
name = "clamp_missing"
deck = "$deck"
