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
