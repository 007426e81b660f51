Design review table
===================

Every finding of the reviews of the plan and of the first circuit, with its failing case,
severity, fix, the test or run that covers it, and where it stands. R1 to R10: the review
of the plan; S1 to S4: the second review of the plan; C1 to C10: the review of the first
circuit; P1 to P5: the review of the revised plan; D1 to D6: the review of the drawn core;
E1 to E8: the review of the drawn core and the model; V1 to V5: the review of the capacitor
revision. Severity: *high* breaks a binding row or the function, *medium* costs margin or
hides a fault, *low* is a record or a tool. Each status names the run it comes from, most
the CI run of 25 December 2026 at commit 7a964e9 (a clean clone, an empty HOME); items
marked listed or open stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 22 18 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - bandwidth twice the budget
     - a 50 ohm LNA load halves the bandwidth: 6.5 to 7 dB at f0 - 60 MHz
     - high
     - the LNA's gate input as the load (R_th = 50 ohm per side)
     - ``attenuation`` row at every corner
     - met at every corner: 8.88 (tt), 8.41 (slow_cold), 8.16 (slow_hot), 8.59 (fast_cold) dB at 0.9 GHz (whole, extracted core, CI run of 25 December 2026, commit 7a964e9)
   * - R2
     - passband moved up, not down
     - I and Q cells wired so the baseband rotates the wrong way: peak at f0 + 5 MHz
     - high
     - I: (b4, b2) -> (b1, b3); Q: (b1, b3) -> (b2, b4); sign convention pinned
     - signed ``offset`` rows; ``tests/test_meas_tones.py::test_peak_fit_signed_offset``
       and ``test_sign_of_the_offset_follows_the_peak``; the reversed-cell deck
     - signs held: offsets +4.42 to +5.50 MHz at every corner and both f0 (whole, extracted core, CI run of 25 December 2026, commit 7a964e9); fit tests pass; the reversed-cell case (``make cases``) was last run on 23 December 2026 on the core before the floating pairs (no peak below f0) and not rerun
   * - R3
     - RF line DC fought the CMFB
     - a DC-coupled LNA pulls b_k 0.2 V off through the switches
     - high
     - source and LNA AC-coupled; lines at vcm
     - every filter transient fails at ``rf_dc_mv`` >= 10 (meas.whole, meas.open_loop,
       meas.blocker; ``tests/test_meas_benches.py::test_rf_dc_*``)
     - met: 0.3 to 2.3 mV at every corner and both f0 in whole, 0.7 to 1.5 mV in open_loop, 2.2 to 5.3 mV in blocker (extracted core, CI run of 25 December 2026, commit 7a964e9); not met in mismatch draws (E4, listed)
   * - R4
     - phase power could not fit 5 mW
     - 4.15 mW in the gates alone at 0.9 GHz
     - medium
     - 6.5 mW for the phase path, 11 mW in all
     - ``power`` row at tt; power by block printed by whole
     - met: 8.75 mW at tt, 0.9 GHz (whole, extracted core, CI run of 25 December 2026, commit 7a964e9); the phase path alone 7.00 mW against its 6.5 mW budget (out of reach, listed)
   * - R5
     - CMFB bench measured a frozen state; two CMFBs fought
     - AC freezes the switches; two loops joined through 32 ohm push 0.1 to 0.2 mA
     - high
     - one cmfb owns b1..b4, the replica has its own; AC with switches off, one
       phase on and all four on (the running average); a CM step while filtering
     - ``cmfb_pm`` and ``cmfb_pm_running`` rows; ``make cases`` (cm_step)
     - cmfb_pm met, 61.5 to 72.9 deg (cmfb bench, both loops, four corners, schematic, runs of 25 December 2026); cm_step alone at tt (schematic, 25 December 2026): a 50 mV step peaks at 39.2 mV and is back within 1 mV in 0.89 us, undershoot 5.5 mV; the other cases of ``make cases`` not rerun
   * - R6
     - DAC could not reach slow_hot
     - code 63 buys +16 % against +23 % needed
     - high
     - rppd degeneration, offset DAC I_u (code + k)
     - code printed by whole, open_loop and blocker at every corner; ``make crossings``
     - codes 26 (tt), 53 (slow_cold), 52 (slow_hot), 11 (fast_cold), inside 4..59 (cal bench, CI run of 25 December 2026, commit 7a964e9); crossings 14 to 42 (``make crossings``, doc/crossings.md)
   * - R7
     - comparator offset swamped the signal
     - 1 % of G_m is 0.5 mV at the comparator against a few mV of offset
     - high
     - two searches with the test polarity chopped, mean code kept
     - ``offset_mismatch`` row; logic bench; ``case_cmp_offset`` deck
     - logic bench met; forced 3-sigma comparator offset: searches 10 to 55, inside 1..62 (cal_offset, CI run of 25 December 2026, commit 7a964e9)
   * - R8
     - SAR stopped its clock at done
     - ``clk & ~done`` cuts the last pulse; a stopped clock never sees the next reset
     - high
     - state frozen by an enable; asynchronous assert, two-flop release
     - ``logic_reset`` row (Icarus); ``make cases`` (reset_mid_cal, ngspice)
     - Icarus reset test met (CI run of 25 December 2026, commit 7a964e9); the ngspice reset-mid-calibration case (``make cases``) was last run before cmfb_core and not rerun
   * - R9
     - RF-line capacitance shifts the passband with f0
     - f0 C_p/(pi C_BB): 1.4 MHz at 0.9 GHz, 0.5 MHz at 0.3 GHz
     - high
     - two compensation nodes commutated in reverse order
     - ``offset`` rows at 0.3 and 0.9 GHz; ``make cases`` (no_compensation)
     - offset within 4.42 to 5.50 MHz at 0.3 and 0.9 GHz at every corner (whole, extracted core, CI run of 25 December 2026, commit 7a964e9); drift from 0.3 to 0.9 GHz -0.07 (tt), -0.38 (slow_cold), -0.30 (slow_hot), +0.26 MHz (fast_cold): the +-0.25 MHz aim is missed at three corners (listed); the no-compensation case was last run on the old core
   * - R10
     - CI time did not add up
     - 232 core-minutes of benches
     - medium
     - shorter records (see C3, P5)
     - ``.ci/run`` prints each step's time; README speed table
     - see C3
   * - S1
     - chopping left the comparator's offset in the shift
     - swapping both the test polarity and the comparator inputs keeps the comparator's offset
     - high
     - chop swaps only the test polarity; the logic inverts cmp while chop is high
     - logic bench with a signed offset; ``case_cmp_offset`` deck
     - fixed; shown in the logic bench and the cal_offset rows (CI run of 25 December 2026, commit 7a964e9)
   * - S2
     - a code frozen at start-up does not hold over temperature
     - calibrated cold and run hot: 3.99 to 4.20 MHz
     - high
     - constant-G_m reference for the DAC's unit current
     - open_loop at one end with the other end's code
     - fixed by the constant-G_m reference (P4): G_m at a held code moves -1.35 to +0.15 % from -40 to 85 C (cal_temp, CI run of 25 December 2026, commit 7a964e9)
   * - S3
     - a fit tone at f0 picks up the cells' offset
     - DC offsets mixed up to f0 move the fitted peak
     - medium
     - no tone at f0; f0 itself on the window's grid
     - ``test_whole_offset_leak_at_f0_ignored``; ``test_f0_off_the_grid_fails``
     - fixed (tests pass, CI run of 25 December 2026, commit 7a964e9)
   * - S4
     - averaging fails when one search clips at a rail
     - one search stops at 0 or 63
     - medium
     - both codes inside 1..62 at every corner and crossing, printed
     - calibration block bench (``cal``) prints both codes
     - met: both searches' codes printed, inside 1..62 at every corner, also with the forced offset (cal rows, CI run of 25 December 2026, commit 7a964e9)
   * - C1
     - the SAR took some decisions early
     - a clock edge crossing the adc_bridge's unknown band counted twice
     - high
     - adc_bridge with one threshold; the co-simulation wrapper reads only a clean 1 as 1; tests/logic/tb_cosim.sv drives every edge through x
     - whole prints ``decisions`` and ``done_edge``
     - fixed: 58 logic edges and 12 decisions to done at every corner, done at 1.431 us (whole, CI run of 25 December 2026, commit 7a964e9); no clock slip in the cal bench
   * - C2
     - blocker did not test the calibrated filter
     - code 32 against code 13 at fast_cold
     - high
     - blocker runs from reset through calibration and prints its code
     - ``blocker`` row; its ``code`` against whole's
     - partly: blocker runs from reset at codes 26, 53, 49, 12 against whole's 26, 51, 49, 12 (tt, slow_cold, slow_hot, fast_cold): at slow_cold, where G_m moves only about 0.55 % a code, the two benches' searches land 2 codes apart; compression 0.017, -0.062, -0.038, -0.004 dB (blocker, extracted core, CI run of 25 December 2026, commit 7a964e9)
   * - C3
     - bench time four times its budget
     - whole 22.9 min, 56,000 points before done
     - medium
     - clk2x from 50 ns before done, 1/3 us window on a 3 MHz grid, 60 ns settling,
       0.2 ns max step
     - README speed table
     - open (listed under speed): single runs at tt on the extracted core take whole 15 min, blocker 19 min, open_loop 12 min, model 17 min (``signoff sim``, six at once; README speed table); CI within 60 min missed (V5)
   * - C4
     - the calibrated peak moved with the corner
     - 0.85 to 1.05 of G_m/(2 pi C_BB)
     - high
     - calibration error and mapping error printed apart and mended at their causes
     - ``offset`` rows; the calibration block bench's G_m
     - calibration error -0.56 (tt), -1.64 (slow_cold), -1.53 (slow_hot), +2.00 % (fast_cold) (cal bench, CI run of 25 December 2026, commit 7a964e9); offsets 4.42 to 5.50 MHz: the aim of 5.0 +- 0.4 MHz is missed at slow_cold, slow_hot and fast_cold, 0.9 GHz (listed)
   * - C5
     - attenuation tracks switch resistance
     - 6.76 / 6.93 dB at the slow corners
     - high
     - duty 25 +- 1 %, gaps <= 1 %, switch width for the best slow_hot attenuation
     - ``attenuation`` row; phase path bench
     - met: attenuation 8.16 to 8.88 dB at 0.9 GHz over the corners (whole, extracted core, CI run of 25 December 2026, commit 7a964e9); phase path duty error 0.17 to 0.92 %, gaps and overlaps under 0.72 % of the period (phase_path, CI run of 25 December 2026, commit 7a964e9)
   * - C6
     - vcm sagged at start-up
     - the lines' 1 nF couplings charged through 20 kohm from vcm
     - high
     - ``line_pre``: a switched vdd/4 copy precharges the lines while done is low
     - ``startup`` row (lists V(rfp) and V(rfn)); ``make whole-empty``
     - met: startup 0.64, 0.78, 0.78, 0.69 us (startup, extracted core, CI run of 25 December 2026, commit 7a964e9); at the crossing ff_cold_pwcs 1.097 us (listed)
   * - C7
     - the replica ran at another operating point
     - replica output CM 0.25 V against vcm 0.30 V
     - medium
     - explained: the two SC resistors tie the replica outputs to the test legs' CM far harder than its cmfb does
     - calibration block bench prints both
     - replica CM +0.4 (tt), +3.9 (slow_cold), +4.3 (slow_hot), -5.6 mV (fast_cold) from vcm (cal bench, CI run of 25 December 2026, commit 7a964e9)
   * - C8
     - copies and a deck that did not run
     - cmfb and blocker benches copied filter_core, cal_loop and open_loop
     - low
     - benches share ``benches/fixture.sp``, ``tones.sp``, ``held.sp`` and
       ``spice/npath_analog.spice``; the phase path deck mended
     - the benches themselves
     - fixed for every bench: cmfb and noise include views written from spice/ by tools/derive_views.py; the phase path deck runs in the sign-off (CI run of 25 December 2026, commit 7a964e9)
   * - C9
     - two review tables and two document folders
     - ``docs/`` and ``doc/``
     - low
     - one folder and this one table
     - this table
     - fixed; statuses name their run
   * - C10
     - the main command failed on a fresh machine
     - ``make sim`` ran 44 min, then lacked matplotlib
     - medium
     - the README's set-up installs the Python packages; ``make sim`` checks its tools first
     - ``make sim`` after the set-up
     - ``make sim`` checks its tools before its run; ``.ci/run`` installs the Python packages and passes on a clean clone with an empty HOME (CI run of 25 December 2026, commit 7a964e9); ``make sim`` itself was not run on a clean machine
   * - P1
     - the phase lines contradicted each other
     - overlap at 0.4 V plus gap at 0.65 V is 33 ps whatever the timing
     - high
     - duty, gap and overlap at one level, V_on
     - phase path bench with its known-answer tests
     - met at the four corners, 0.3 and 0.9 GHz (phase_path, CI run of 25 December 2026, commit 7a964e9), and at the crossings and sf, fs (``make crossings``)
   * - P2
     - attenuation and 11 mW did not close at the slow corners
     - 7.8 dB at 12 ohm with the line charge
     - high
     - one R_on limit from slow_hot attenuation; least line capacitance
     - whole at slow_hot and tt; the phase path bench prints R_on and capacitances
     - 168 um switches: attenuation 8.16 dB at slow_hot (whole, extracted core, CI run of 25 December 2026, commit 7a964e9); the aim of 8.5 dB at every corner is missed at slow_cold and slow_hot (listed)
   * - P3
     - a permanent line bias cannot charge the couplings by done
     - 3.6 kohm charges 1 nF with tau 3.7 us
     - high
     - switched precharge of about 55 ohm Thevenin from a vdd/4 copy while done is low
     - ``startup`` row; ``make whole-empty``
     - met: startup 0.64 to 0.78 us at the four corners (startup, extracted core, CI run of 25 December 2026, commit 7a964e9); the whole-from-empty case was last run on 23 December 2026 on the old core and not rerun
   * - P4
     - the offset drifts as the chip warms
     - calibrated cold, run hot: 3.99 to 4.20 MHz
     - high
     - constant-G_m reference for the DAC: a beta multiplier inside bias_dac against the slices' own rppd units, started by iref (doc/failures.md 24)
     - ``cal_gm_drift`` row (cal_temp bench); ``cgm_overshoot`` and ``cgm_start`` rows (cgm_ref bench); ``make cases`` (frozen_code)
     - met: drift -1.35 to +0.15 % at a held code (cal_temp, CI run of 25 December 2026, commit 7a964e9); the reference starts within 805 ns with overshoot under 0.001 % (cgm_ref, CI run of 25 December 2026, commit 7a964e9)
   * - P5
     - the bench time could not be met at the measured cost per period
     - 1.2 s of CPU a period
     - medium
     - cut periods, not accuracy (C3)
     - README speed table
     - see C3
   * - D1
     - the drawn core puts the passband 0.5 MHz closer to f0 than the schematic
     - core bench, code 32, tt: 4.73 against 5.23 MHz at 0.9 GHz (extracted against schematic)
     - high
     - C_ref 11 units (10.8 pF) instead of 10, with the DAC's reference 21 % stronger (R_B 10 units) so the slow corners keep codes below 59: the b nodes carry about 5 pF of wiring and the N-path sits a few % below G_m/(2 pi C_BB) (doc/failures.md 23, 24); the specification names C_ref "about 9.8 pF"
     - ``function`` and ``offset`` rows on the extracted core
     - tt 4.94 / 5.01, slow_cold 4.42 / 4.80, slow_hot 4.48 / 4.78, fast_cold 5.50 / 5.24 MHz at 0.9 / 0.3 GHz (whole, extracted core, floating pairs, CI run of 25 December 2026, commit 7a964e9)
   * - D2
     - the drawn gate wiring slows the phase edges
     - phase_path with the drawn wire loads: 63.5 ps at slow_hot
     - medium
     - the schematic's wire estimates carry the drawn figures; three driver sizings tried (doc/failures.md 22)
     - ``phase_edge``, ``phase_power``, ``phase_line_cap`` rows
     - out of reach (three attempts, listed): 64.3 ps at slow_hot, 7.00 mW at tt, 0.80 pF a line (phase_path, CI run of 25 December 2026, commit 7a964e9)
   * - D3
     - the RF lines sat 10 to 13.5 mV off vcm at slow_hot
     - whole and blocker, extracted core, slow_hot: 10.1 and 13.5 mV (limit 10)
     - high
     - the cmfb's error amplifier as a folded cascode (gain 100 to 190 against 14 to 20), drawn in the core (doc/failures.md 25)
     - the whole and blocker decks' RF-line DC check
     - met at the four corners (R3); mismatch: see E4 (listed)
   * - D4
     - a 3-sigma comparator offset took a search out of the DAC's range
     - cal_offset, slow_cold: second search at code 63
     - medium
     - DAC offset 17 units in place of 14, the LSB unchanged (doc/failures.md 27)
     - ``cal_search_offset_a`` and ``_b`` rows
     - met: 10 to 55 at the four corners (cal_offset, CI run of 25 December 2026, commit 7a964e9)
   * - D5
     - start-up missed 1 us at the slow corners
     - startup, schematic: 1.54 us (slow_cold), 1.42 us (slow_hot)
     - high
     - half of each cmfb's zero capacitor on vdd; line_pre's switches 24 um (doc/failures.md 29)
     - ``startup`` row; ``make whole-empty``
     - met: 0.64, 0.78, 0.78, 0.69 us (startup, extracted core, CI run of 25 December 2026, commit 7a964e9)
   * - D6
     - the model saw the schematic's lines
     - model_range 0.84 MHz at fast_cold
     - medium
     - capacitance matrix and gate windows from the drawn core (doc/failures.md 28); the planted fault now in the model
     - ``model_match`` and ``model_range`` rows; fault model_cc_left_out
     - met: model_match 0.071, 0.184, 0.053, 0.026 MHz and model_range 0.148, 0.473, 0.464, 0.327 MHz (tt, slow_cold, slow_hot, fast_cold; model, CI run of 25 December 2026, commit 7a964e9); the model-code fault model_cc_left_out was replaced by the circuit fault cref_units_short (E8)
   * - E1
     - the IP broke the kit's MIM area rule
     - the core drew 334,112 um2 of MIM against 174,800 per chip (MIM.gR); the calibration loop's 130 x 130 um reservoirs would break MIM.g
     - high
     - floating baseband pairs (bb_pair: C_f 44 units between opposite nodes, C_g 10 units a node), array redrawn 22 x 6 with dummy strips; reservoirs, both cmfbs' zero capacitors and the DAC's decoupling as MOS (doc/failures.md 34, 35, 37)
     - the core's DRC (MIM.gR and MIM.g included); the datasheet's MIM count; ``ip_mim_area`` pending line
     - met: the core's DRC has no violation with MIM.gR and MIM.g, LVS matches 343 devices (signoff/core.toml SIGNOFF PASS, CI run of 25 December 2026, commit 7a964e9); the IP's MIM 109,949 um2 by its netlists, largest device 650 um2 (``make mim-area``); the per-chip check on a drawn top cell stays listed
   * - E2
     - the core's row was not judged on the drawn block
     - the core bench was the open_loop rig with undrawn replica, DAC, precharge and phase generator
     - high
     - ``benches/core.sp``: filter_core alone, phases through sg13g2_buf_4, vtail from a kit diode at code 28's current, vcm through 7.5 kohm, lines held at vdd/4 by 1 Mohm (doc/failures.md 36)
     - ``insertion_loss_extracted`` in signoff/core.toml
     - met: insertion_loss_extracted 3.29, 2.94, 3.03, 3.36 dB, counted as extracted (core, CI run of 25 December 2026, commit 7a964e9); its operating point converges by gmin stepping, without the transient fallback
   * - E3
     - the model's agreement left out the calibration
     - model_match compared at the model's own code; calibrated against calibrated slow_cold missed by 0.31 MHz
     - high
     - the model bench runs the calibration block and the multitone at the transistors' code; the model's search takes C_ref's sampled feed against the replica's mean input from the loop held at the code it looks at, settled (doc/failures.md 40); both codes and the two parts printed
     - ``model_match`` (calibrated against calibrated) at every corner; ``code``, ``code_transistor``, ``offset_code_part_mhz``, ``offset_map_part_mhz``
     - met: model_match calibrated against calibrated 0.071, 0.184, 0.053, 0.026 MHz; code parts -0.05 to -0.10 MHz, mapping parts +0.12 to +0.27 MHz (model, CI run of 25 December 2026, commit 7a964e9); the model's code 1 to 3 below the transistors' (25/26, 50/53, 49/52, 10/11): the 1 LSB aim is missed at the slow corners (listed)
   * - E4
     - offset_mismatch failed on a check that was not its own
     - draws 3 and 4 voided by the lines' DC (12.0, 11.5 mV)
     - high
     - rf_dc_mv voids nothing; rows rf_dc, rf_dc_open_loop, rf_dc_blocker and rf_dc_mismatch in signoff/filter.toml; the core's own cmfb (cmfb_core) with its input-referred sigma about 0.4 to 0.5 mV and margins of 61.9 to 66.2 deg (cmfb bench, 16 draws at tt, 25 December 2026); the lines' DC in mismatch draws not mended (doc/failures.md 42)
     - ``offset_mismatch`` and the rf_dc rows; ``make mismatch``
     - offset_mismatch met (4.93 to 5.16 MHz; 16 draws at 0.9 GHz: sigma 0.086 MHz, worst 4.85, ``make mismatch`` of 25 December 2026); rf_dc_mismatch not met: 2.2, 19.6, 9.8, 17.2 mV (whole, extracted core, CI run of 25 December 2026, commit 7a964e9) and 8 of 16 ``make mismatch`` draws over 10 mV (listed): the kept code, applied at done after chopped searches that split by up to 28 codes, steps the cells' current as the lines join the CM loop (doc/failures.md 42)
   * - E5
     - the margins were thin
     - attenuation 8.09 dB at slow_hot; offset 5.62 (fast_cold), 4.54 MHz (slow_cold); NF 5.97 dB
     - medium
     - not mended in this revision beyond the new core and its calibration; the aims (attenuation >= 8.5 dB, offset 5.0 +- 0.4 MHz, drift over f0 within +-0.25 MHz) are not reached
     - ``attenuation``, ``offset``, ``noise_figure`` rows
     - partly: attenuation 8.41 and 8.16 dB at the slow corners against the 8.5 dB aim, offsets 4.42, 4.48 and 5.50 MHz against 5.0 +- 0.4, the offset's move from 0.3 to 0.9 GHz from -0.38 to +0.26 MHz against +-0.25 (whole, CI run of 25 December 2026, commit 7a964e9); NF 5.23 to 5.75 dB printed at every corner (noise, CI run of 25 December 2026, commit 7a964e9); listed
   * - E6
     - CI was at 70 % of its hard limit
     - CI took 87 min on 8 cores, 28 of them the planted faults; later 113 min (doc/failures.md 44)
     - medium
     - both configurations run at once in ``make test`` with 1.5 runs a core, so signoff, which shares -j among the faults, runs the model fault's four corners at once; the model bench runs the transistors' calibration and multitone beside its own block runs; the model-code fault gone
     - .ci/run's times per configuration (build/test/times.txt)
     - partly: CI time per configuration and fault in ``build/test/times.txt`` (README speed table); 60 min not reached (listed under speed)
   * - E7
     - the review table's statuses lagged the design
     - R1, S2, C6, R6 cited older runs
     - low
     - every status below names the run it comes from
     - this table
     - fixed: every status in this table names its run (CI run of 25 December 2026, commit 7a964e9 unless said)
   * - E8
     - the model-moving fault was not in a circuit
     - model_cc_left_out patched model/npath.py
     - medium
     - fault cref_units_short: C_ref drawn as 8 units (the replica's vector range typed for its own), a slip in the balance block that the model reads
     - the fault entry in signoff/filter.toml (fails model_range)
     - met: cref_units_short is caught by model_range, 0.83 to 1.38 MHz at the four corners against 0.75 (CI run of 25 December 2026, commit 7a964e9); the circuit fault cmfb_zero_resistor_short by cmfb_pm (-47.5 to -27.5 deg at the four corners) in the same run
   * - V1
     - the CM loop lost its integrating capacitor
     - 4 (C_g + C_par) about 53 pF in place of 400 pF: crossover 21 to 52 MHz
     - high
     - cmfb_core: PI zero near 0.9 MHz (RZ 1.2 kohm, 150 pF MOS), undegenerated pair, a 0.25 pF MIM across each sense resistor; the replica keeps cmfb with MOS zero capacitors
     - ``cmfb_pm`` (switches off, p1 on, all phases on, at the calibrated code) and ``cmfb_pm_running``; ``startup``
     - met: 61.5 to 72.9 deg, the running case 63.0 to 72.9 deg at 0.69 to 1.03 MHz, which the loop once missed at 37 to 42 deg (cmfb, schematic, runs of 25 December 2026; doc/failures.md 46); switches-off crossover above the 10 MHz budget (listed)
   * - V2
     - the switches' overlap charge moves the lines' DC
     - a step of C_ov V_on / (C_g + C_par) while a node is off the lines
     - medium
     - C_g of 10 units a node; open_loop prints the pairs' common-mode step (b_cm_step_mv)
     - rf_dc rows; ``b_cm_step_mv`` in open_loop
     - the pairs' common-mode step printed by open_loop: 6.67, 5.98, 5.88, 8.11 mV; rf_dc met at every corner, not in mismatch draws (E4; CI run of 25 December 2026, commit 7a964e9)
   * - V3
     - the calibrated comparison missed at slow_cold with the old model
     - model code 61 against the transistors' 54
     - high
     - as E3
     - ``model_match``; both codes
     - as E3
   * - V4
     - the per-chip MIM rule for the IP as a whole
     - 114,900 um2 outside the core
     - medium
     - the IP's MIM budget 120,000 um2; only ratio capacitors MIM
     - the datasheet's count; ``ip_mim_area`` pending line
     - the IP's MIM 109,949 um2 by its netlists (``make mim-area``); the per-chip rule on a drawn top cell listed
   * - V5
     - CI does not close at 60 min as planned
     - about 85 min projected
     - medium
     - as E6; where 60 min is not reached the figure stands under ``speed``
     - ``speed`` in signoff/pending
     - as E6
