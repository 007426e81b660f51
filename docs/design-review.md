# Design-review findings: the test or run that shows each, and its status

The findings R1 to R10 come from the design review of the plan (one round, on paper).
This table names, for each, the project's test or run and where it stands now. Figures
are schematic-level ngspice runs at the typical corner unless the row says otherwise;
the run that made each figure is named.

| id | finding (short) | test or run | status |
|---|---|---|---|
| R1 | bandwidth twice the budget with a 50 ohm LNA load | `attenuation` row (whole bench, every corner); LNA gate load in every bench fixture | missed at the slow corners: 6.76 dB (slow_cold) and 6.93 dB (slow_hot) against 8; met at tt 8.40 and fast_cold 8.79 (whole, schematic, sign-off run of 22 December 2026) |
| R2 | passband moved up, not down | `offset` rows (signed offset_mhz); `tests/test_meas_tones.py::test_peak_fit_signed_offset` (peaks 5 MHz below, 3 MHz above, 1.3 MHz above: signs held) | fit test: met. Sign held on transistors at every corner and both f0: offset_mhz +4.22 to +5.25 (whole, schematic, sign-off run); slow_cold at 0.9 GHz misses 4.25 by 0.03 MHz. Deck with one cell reversed (latch): not built yet (`case_reversed_cell`) |
| R3 | RF line DC fought the CMFB | meas.whole, meas.open_loop and the blocker deck print rf_dc_mv and fail the run when \|V(rfp or rfn) - vcm\| >= 10 mV; tests `test_rf_dc_*` | met in every whole run of the sign-off: 0.4 to 8.3 mV (worst fast_cold, 0.9 GHz), after the faster cmfb, its mirror fix and the reset-state operating point (docs/failures.md entry 7) |
| R4 | phase power could not fit | `power` row at typical; per-block power (power_<block>_mw) printed by the whole bench | met at tt: 7.71 mW (limit 11): phase drivers 4.60, shift cells with cmfb 2.16, phase generator 0.51, bias and calibration 0.44 mW (whole, schematic). Phase path 5.11 mW against its 6.5 mW budget |
| R5 | CMFB bench measured a frozen state; two CMFBs fought | one cmfb owns b1..b4 (spice/filter_core.spice), the replica has its own (spice/cal_loop.spice); `cmfb` bench with switches off and one phase on, worst taken | cmfb_pm met: 69.4 / 71.7 / 72.5 / 66.1 deg at tt / slow_cold / slow_hot / fast_cold (cmfb bench, schematic, after the cmfb was made faster). CM step while filtering: not built yet (`case_cm_step`); a block run of filter_core with bias_dac stepping through a search (phases off) is recorded in docs/failures.md entry 7 |
| R6 | DAC could not reach slow_hot | code printed by whole and open_loop at every corner | codes 30 (tt), 31 (slow_cold), 53 (slow_hot), 13 (fast_cold): inside 4..59 (whole, schematic, sign-off run). Crossings not run (`case_crossings`) |
| R7 | comparator offset swamped the signal | two chopped searches, chop swapping only the test polarity, mean code kept; `offset_mismatch` row; logic bench with a signed loop offset | logic bench: met (failures = 0). offset_mismatch: not run by hand yet. Deck with a forced comparator offset: not built yet (`case_cmp_offset_deck`) |
| R8 | SAR stopped its clock at done | done freezes the state by an enable, no clock gating; Icarus reset test `tests/logic/tb_reset.sv` (reset mid-search and after done; logic_reset row) | Icarus: met (reset_unknowns = 0, failures = 0; `signoff sim signoff/filter.toml logic`). ngspice reset-mid-calibration deck: not built yet (`case_reset_mid_cal`) |
| R9 | RF-line capacitance shifts the passband with f0 | two compensation nodes in switch_bank commutated in reverse order; `offset` row at 0.3 and 0.9 GHz | filter_core with pulse phases, tt, code 30: the line moves the passband 1.5 MHz per pF and the compensation nodes -2.5 to -2.9 MHz per pF, so C_c = C_p overcompensated (3.63 MHz); C_c is now 0.53 C_p (14.6 um): 4.58 MHz at 0.9 GHz and 4.72 MHz at 0.3 GHz (docs/failures.md entry 8). Whole at 0.3 and 0.9 GHz: from the sign-off run. Deck in the product's benches and the model's f0 term: not built yet (`case_no_compensation`, `model`) |
| R10 | CI time did not add up | `.ci/run` prints each step's wall time; README speed table | per run missed: whole 22.9 min at 0.9 GHz against 6, blocker 13.8 against 5, open_loop 11.7 against 4 (tt, one thread, in the sign-off run). The whole sign-off took 2290 s with eight runs at a time; CI in all 2303 s |
