# Filter decks on the ideal core, each run given its own copy of the deck by -D deck=FILE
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
deck = "benches/ac.sp"

[[bench]]
name = "ac_trial_code"
deck = "$deck"

[[bench]]
name = "ac_next_code"
deck = "$deck"

[[bench]]
name = "ac_no_resonance"
deck = "$deck"

[[bench]]
name = "noise_low_q"
deck = "$deck"

[[bench]]
name = "noise_peaked"
deck = "$deck"

[[bench]]
name = "noise_silent_rhigh"
deck = "$deck"

[[bench]]
name = "recovery_settle"
deck = "$deck"

[[bench]]
name = "recovery_ringing"
deck = "$deck"

[[bench]]
name = "recovery_stiff"
deck = "$deck"
