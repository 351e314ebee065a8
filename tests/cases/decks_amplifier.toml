# Amplifier loops, edited decks set by -D deck=FILE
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
deck = "benches/ota_open_loop.sp"

[[cell]]
name = "ota"
schematic = "cells/ota.spice"
bench = "ota_forward"
reason = "the loops differ in margin, and the deck carries its own known loop"

[[cell]]
name = "clamp"
schematic = "cells/clamp.spice"
bench = "ota_forward"
reason = "the real clamp inside the amplifier loops"

[[bench]]
name = "ota_forward"
deck = "benches/ota_open_loop.sp"

[[bench]]
name = "ota_reversed"
deck = "$deck"

[[bench]]
name = "ota_open_loop5"
deck = "$deck"
