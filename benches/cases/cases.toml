# Review cases: short decks run by `make cases`, outside CI; each prints its result.
include = "signoff/filter.toml"

[[bench]]
name = "reset_mid_cal"
deck = "benches/cases/reset_mid_cal.sp"
post = "python3 -m meas.reset_mid_cal"
minutes = 20

[[bench]]
name = "no_clkref"
deck = "benches/cases/no_clkref.sp"
minutes = 20

[[bench]]
name = "cm_step"
deck = "benches/cases/cm_step.sp"
post = "python3 -m meas.cm_step"
minutes = 20

# whole from empty nodes (no operating point), reset held for 1 us: `make whole-empty`
# writes this deck from benches/whole.sp into build/cases/.
[[bench]]
name = "whole_empty"
deck = "build/cases/whole_empty.sp"
post = "python3 -m meas.whole"
minutes = 40

# whole with clk2x from the start: `make sim` writes this deck from benches/whole.sp.
[[bench]]
name = "whole_clock"
deck = "build/sim/whole_clock.sp"
post = "python3 -m meas.whole"
minutes = 40
