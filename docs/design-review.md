# Design-review findings: the test or run that shows each, and its status

The findings R1 to R10 come from the design review of the plan (one round, on paper).
This table names, for each, the project's test or run and where it stands now. Figures
are schematic-level ngspice runs at the typical corner unless the row says otherwise;
the run that made each figure is named.

| id | finding (short) | test or run | status |
|---|---|---|---|
| R1 | bandwidth twice the budget with a 50 ohm LNA load | `attenuation` row (whole bench, every corner); LNA gate load in every bench fixture | not measured: the whole run at tt printed no figure (RF line DC 43 mV off vcm); see signoff/pending |
| R2 | passband moved up, not down | `offset` rows (signed offset_mhz); `tests/test_meas_tones.py::test_peak_fit_signed_offset` (peaks 5 MHz below, 3 MHz above, 1.3 MHz above: signs held) | fit test: met. Rows: not measured yet (same whole run). Deck with one cell reversed (latch): not built yet (`case_reversed_cell`) |
| R3 | RF line DC fought the CMFB | meas.whole and meas.open_loop print rf_dc_mv and fail the run when \|V(rfp or rfn) - vcm\| >= 10 mV; tests `test_rf_dc_*` | check in place and failing: 43.3 mV at tt (whole, schematic), 55 mV (open_loop, schematic, before the phase_gen fix) |
| R4 | phase power could not fit | `power` row at typical; per-block power (power_<block>_mw) printed by the whole bench | not measured yet: the whole run that prints it failed the R3 check; an earlier run with the phases stuck read 2.8 mW, not valid |
| R5 | CMFB bench measured a frozen state; two CMFBs fought | one cmfb owns b1..b4 (spice/filter_core.spice), the replica has its own (spice/cal_loop.spice); `cmfb` bench with switches off and one phase on, worst taken | cmfb_pm met: 84.6 / 92.5 / 92.9 / 79.0 deg at tt / slow_cold / slow_hot / fast_cold (cmfb bench, schematic). CM step while filtering: not built yet (`case_cm_step`) |
| R6 | DAC could not reach slow_hot | code printed by whole and open_loop at every corner | code 31 seen at tt in the first whole run (phases stuck, so not a valid filter run); other corners not run. Crossings not run (`case_crossings`) |
| R7 | comparator offset swamped the signal | two chopped searches, chop swapping only the test polarity, mean code kept; `offset_mismatch` row; logic bench with a signed loop offset | logic bench: met (failures = 0). offset_mismatch: not measured yet (whole bench failing R3). Deck with a forced comparator offset: not built yet (`case_cmp_offset_deck`) |
| R8 | SAR stopped its clock at done | done freezes the state by an enable, no clock gating; Icarus reset test `tests/logic/tb_reset.sv` (reset mid-search and after done; logic_reset row) | Icarus: met (reset_unknowns = 0, failures = 0; `signoff sim signoff/filter.toml logic`). ngspice reset-mid-calibration deck: not built yet (`case_reset_mid_cal`) |
| R9 | RF-line capacitance shifts the passband with f0 | two compensation nodes in switch_bank commutated in reverse order; `offset` row at 0.3 and 0.9 GHz | not measured yet (whole bench failing R3). Deck without compensation and the model's f0 term: not built yet (`case_no_compensation`, `model`) |
| R10 | CI time did not add up | `.ci/run` prints each step's wall time; README speed table | missed: whole 29 min against 6, blocker over 30 min against 5, open_loop about 10 min against 4 (tt, one thread, schematic); README speed table |
