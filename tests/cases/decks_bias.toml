# Bias stand-ins under the start-up and vcm noise decks, the cell set by -D bias=FILE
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
bias = "tests/cases/bias_settle_21us.spice"

[[cell]]
name = "bias"
schematic = "$bias"
bench = "startup_settle"
reason = "stand-in with a known answer"

[[bench]]
name = "startup_settle"
deck = "benches/startup.sp"

[[bench]]
name = "startup_early"
deck = "benches/startup.sp"

[[bench]]
name = "startup_dead"
deck = "benches/startup.sp"

[[bench]]
name = "startup_off"
deck = "benches/startup.sp"

[[bench]]
name = "startup_held"
deck = "benches/startup.sp"

[[bench]]
name = "startup_no_pair"
deck = "benches/startup.sp"

[[bench]]
name = "bias_noise_resistor"
deck = "benches/bias_noise.sp"

[[bench]]
name = "bias_noise_corner"
deck = "benches/bias_noise.sp"

[[bench]]
name = "bias_noise_quiet"
deck = "benches/bias_noise.sp"
