# Design-review findings: the test or run that shows each, and its status

The findings R1 to R10 come from the design review of the plan (one round, on paper).
This table names, for each, the project's test or run and where it stands now. Figures
are schematic-level ngspice runs at the typical corner unless the row says otherwise;
the run that made each figure is named.

| id | finding (short) | test or run | status |
|---|---|---|---|
| R1 | bandwidth twice the budget with a 50 ohm LNA load | `attenuation` row (whole bench, every corner); LNA gate load in every bench fixture | R1_STATUS |
| R2 | passband moved up, not down | `offset` rows (signed offset_mhz); `tests/test_meas_tones.py::test_peak_fit_signed_offset` (peaks 5 MHz below, 3 MHz above, 1.3 MHz above: signs held) | fit test: met. Rows: R2_STATUS. Deck with one cell reversed (latch): not built yet (`case_reversed_cell`) |
| R3 | RF line DC fought the CMFB | meas.whole and meas.open_loop print rf_dc_mv and fail the run when \|V(rfp or rfn) - vcm\| >= 10 mV; tests `test_rf_dc_*` | R3_STATUS |
| R4 | phase power could not fit | `power` row at typical; per-block power (power_<block>_mw) printed by the whole bench | R4_STATUS |
| R5 | CMFB bench measured a frozen state; two CMFBs fought | one cmfb owns b1..b4 (spice/filter_core.spice), the replica has its own (spice/cal_loop.spice); `cmfb` bench with switches off and one phase on, worst taken | R5_STATUS. CM step while filtering: not built yet (`case_cm_step`) |
| R6 | DAC could not reach slow_hot | code printed by whole and open_loop at every corner | R6_STATUS. Crossings not run (`case_crossings`) |
| R7 | comparator offset swamped the signal | two chopped searches, chop swapping only the test polarity, mean code kept; `offset_mismatch` row; logic bench with a signed loop offset | logic bench: met (failures = 0). offset_mismatch: R7_STATUS. Deck with a forced comparator offset: not built yet (`case_cmp_offset_deck`) |
| R8 | SAR stopped its clock at done | done freezes the state by an enable, no clock gating; Icarus reset test `tests/logic/tb_reset.sv` (reset mid-search and after done; logic_reset row) | Icarus: met (reset_unknowns = 0, failures = 0; `signoff sim signoff/filter.toml logic`). ngspice reset-mid-calibration deck: not built yet (`case_reset_mid_cal`) |
| R9 | RF-line capacitance shifts the passband with f0 | two compensation nodes in switch_bank commutated in reverse order; `offset` row at 0.3 and 0.9 GHz | R9_STATUS. Deck without compensation and the model's f0 term: not built yet (`case_no_compensation`, `model`) |
| R10 | CI time did not add up | `.ci/run` prints each step's wall time; README speed table | R10_STATUS |
