Design review table
===================

Every finding of the reviews of the plan and of the first circuit, with its failing case,
severity, fix, the test or run that covers it, and where it stands. R1 to R10: the review
of the plan; S1 to S4: the second review of the plan; C1 to C10: the review of the first
circuit; P1 to P5: the review of the revised plan; D1, D2: the review of the drawn core. Severity: *high* breaks a binding row
or the function, *medium* costs margin or hides a fault, *low* is a record or a tool.
Figures are schematic ngspice runs unless a row says otherwise, and each names its run;
"open" items stand in ``signoff/pending``.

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
     - met at every corner: 8.63 (tt), 8.48 (slow_cold), 8.17 (slow_hot), 8.11 (fast_cold) dB at 0.9 GHz (whole, schematic, CI run of 23 December 2026)
   * - R2
     - passband moved up, not down
     - I and Q cells wired so the baseband rotates the wrong way: peak at f0 + 5 MHz
     - high
     - I: (b4, b2) -> (b1, b3); Q: (b1, b3) -> (b2, b4); sign convention pinned
     - signed ``offset`` rows; ``tests/test_meas_tones.py::test_peak_fit_signed_offset``
       and ``test_sign_of_the_offset_follows_the_peak``; the reversed-cell deck
     - signs held: offsets +4.58 to +5.55 MHz at every corner and both f0 (whole, schematic, CI run of 23 December 2026); fit tests pass; the Q cell reversed (``make cases``, open_loop on a patched copy, tt): no peak below f0, the fit's vertex at f0 + 2.1 MHz, the baseband pairs split by under 1 uV, so the passband moved above f0 rather than latching at DC
   * - R3
     - RF line DC fought the CMFB
     - a DC-coupled LNA pulls b_k 0.2 V off through the switches
     - high
     - source and LNA AC-coupled; lines at vcm
     - every filter transient fails at ``rf_dc_mv`` >= 10 (meas.whole, meas.open_loop,
       meas.blocker; ``tests/test_meas_benches.py::test_rf_dc_*``)
     - met: 0.9 to 8.5 mV at every corner and both f0 (whole, schematic, CI run of 23 December 2026); the margin at fast_cold and slow_hot is small (doc/failures.md 16)
   * - R4
     - phase power could not fit 5 mW
     - 4.15 mW in the gates alone at 0.9 GHz
     - medium
     - 6.5 mW for the phase path, 11 mW in all
     - ``power`` row at tt; power by block printed by whole
     - met: 9.28 mW at tt, 0.9 GHz (core 7.79, phase generator 1.04, bias and calibration 0.45); the phase path alone 6.54 mW against its 6.5 mW budget (listed)
   * - R5
     - CMFB bench measured a frozen state; two CMFBs fought
     - AC freezes the switches; two loops joined through 32 ohm push 0.1 to 0.2 mA
     - high
     - one cmfb owns b1..b4, the replica has its own; AC with switches off and one
       phase on; a CM step while filtering
     - ``cmfb_pm`` row; ``make cases`` (cm_step)
     - cmfb_pm met, 58.4 to 69.1 deg (cmfb bench, four corners); CM step while filtering: 50 mV on both EMFs, 31 mV peak at the lines, back within 1 mV in 0.97 us (cm_step, tt, with the cmfb before its last change)
   * - R6
     - DAC could not reach slow_hot
     - code 63 buys +16 % against +23 % needed
     - high
     - rppd degeneration, offset DAC I_u (code + k)
     - code printed by whole, open_loop and blocker at every corner; ``make crossings``
     - codes 26 (tt), 34 (slow_cold), 55 (slow_hot), 9 (fast_cold): inside 4..59 (cal bench); crossings not run (listed)
   * - R7
     - comparator offset swamped the signal
     - 1 % of G_m is 0.5 mV at the comparator against a few mV of offset
     - high
     - two searches with the test polarity chopped, mean code kept
     - ``offset_mismatch`` row; logic bench; ``case_cmp_offset`` deck
     - logic bench met; forced 3-sigma comparator offset: kept code within 1 LSB of the offset-free one at every corner, both searches inside 1..62 (cal_offset rows)
   * - R8
     - SAR stopped its clock at done
     - ``clk & ~done`` cuts the last pulse; a stopped clock never sees the next reset
     - high
     - state frozen by an enable; asynchronous assert, two-flop release
     - ``logic_reset`` row (Icarus); ``make cases`` (reset_mid_cal, ngspice)
     - Icarus met; ngspice: a reset 0.5 us into the search restarts it, done 1.431 us after the second release with 12 decisions (reset_mid_cal, tt, before the last cmfb change)
   * - R9
     - RF-line capacitance shifts the passband with f0
     - f0 C_p/(pi C_BB): 1.4 MHz at 0.9 GHz, 0.5 MHz at 0.3 GHz
     - high
     - two compensation nodes commutated in reverse order
     - ``offset`` rows at 0.3 and 0.9 GHz; ``make cases`` (no_compensation)
     - offset at 0.3 and 0.9 GHz within 4.58 to 5.55 MHz at every corner after C_c was resized to 18.6 um (doc/failures.md 18). Without the compensation nodes (``make cases``, patch on a copy, open_loop at code 32, tt, schematic): 5.58 MHz at 0.3 GHz and 6.99 MHz at 0.9 GHz, a drift of +1.41 MHz (f0 C_p/(pi C_BB) with C_p = 0.74 pF); with them 4.99 and 5.23 MHz, +0.24 MHz (open_loop, tt, runs of 23 December 2026)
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
     - fixed; shown in the logic bench and the cal_offset rows
   * - S2
     - a code frozen at start-up does not hold over temperature
     - calibrated cold and run hot: 3.99 to 4.20 MHz
     - high
     - constant-G_m reference for the DAC's unit current
     - open_loop at one end with the other end's code
     - open: G_m at a fixed code falls 13.5 to 13.8 % from -40 to 85 C (cal_temp); no constant-G_m reference yet (listed)
   * - S3
     - a fit tone at f0 picks up the cells' offset
     - DC offsets mixed up to f0 move the fitted peak
     - medium
     - no tone at f0; f0 itself on the window's grid
     - ``test_whole_offset_leak_at_f0_ignored``; ``test_f0_off_the_grid_fails``
     - fixed (tests pass)
   * - S4
     - averaging fails when one search clips at a rail
     - one search stops at 0 or 63
     - medium
     - both codes inside 1..62 at every corner and crossing, printed
     - calibration block bench (``cal``) prints both codes
     - met: both searches' codes printed, inside 1..62 at every corner, also with the forced offset (cal rows)
   * - C1
     - the SAR took some decisions early
     - a clock edge crossing the adc_bridge's unknown band counted twice
     - high
     - adc_bridge with one threshold; the co-simulation wrapper reads only a clean 1 as 1; tests/logic/tb_cosim.sv drives every edge through x
     - whole prints ``decisions`` and ``done_edge``
     - fixed: 58 logic edges and 12 decisions to done at every corner, done at 1.431 us (whole, schematic, CI run of 23 December 2026; cal bench: 64 edges in 64 reference periods, no slip)
   * - C2
     - blocker did not test the calibrated filter
     - code 32 against code 13 at fast_cold
     - high
     - blocker runs from reset through calibration and prints its code
     - ``blocker`` row; its ``code`` against whole's
     - fixed: blocker ran at codes 26, 35, 55 and 9, the codes whole finds at those corners; compression 0.016, -0.112, no figure (line DC, listed), 0.067 dB (blocker, CI run)
   * - C3
     - bench time four times its budget
     - whole 22.9 min, 56,000 points before done
     - medium
     - clk2x from 50 ns before done, 1/3 us window on a 3 MHz grid, 60 ns settling,
       0.2 ns max step
     - README speed table
     - whole 7.9 min, blocker 9.7 min, open_loop about 7 min at tt against 6, 5 and 4 (listed under speed); README speed table
   * - C4
     - the calibrated peak moved with the corner
     - 0.85 to 1.05 of G_m/(2 pi C_BB)
     - high
     - calibration error and mapping error printed apart and mended at their causes
     - ``offset`` rows; the calibration block bench's G_m
     - calibration error +0.78 (tt), +0.34 (slow_cold), -0.43 (slow_hot), +4.33 % (fast_cold, listed) (cal bench); mapping error, offset over G_m/(2 pi C_BB) with C_BB taken at C_ref's corner: 1.00, 0.93, 0.92, 1.07 at 0.9 GHz and 0.97, 0.96, 0.96, 0.98 at 0.3 GHz; offsets 4.58 to 5.55 MHz, the aim of 4.5 to 5.5 MHz missed at fast_cold, 0.9 GHz
   * - C5
     - attenuation tracks switch resistance
     - 6.76 / 6.93 dB at the slow corners
     - high
     - duty 25 +- 1 %, gaps <= 1 %, switch width for the best slow_hot attenuation
     - ``attenuation`` row; phase path bench
     - met: attenuation 8.11 to 8.63 dB at 0.9 GHz over the corners (whole, schematic, CI run of 23 December 2026); phase path duty error 0.65 to 0.85 %, gaps and overlaps under 0.7 % of the period, edges 59.2 ps at slow_hot
   * - C6
     - vcm sagged at start-up
     - the lines' 1 nF couplings charged through 20 kohm from vcm
     - high
     - ``line_pre``: a switched vdd/4 copy precharges the lines while done is low
     - ``startup`` row (lists V(rfp) and V(rfn)); ``make whole-empty``
     - vcm no longer sags; startup figures 1.015 us (tt), 1.391 us (slow_cold), 1.419 us (slow_hot), 0.707 us (fast_cold): missed (listed); whole from empty not run (listed)
   * - C7
     - the replica ran at another operating point
     - replica output CM 0.25 V against vcm 0.30 V
     - medium
     - explained: the two SC resistors tie the replica outputs to the test legs' CM far harder than its cmfb does
     - calibration block bench prints both
     - replica CM -0.1 (tt), +0.5, +13.8, -11.2 mV from vcm; its effect on G_m under 0.08 % at every corner (cal bench)
   * - C8
     - copies and a deck that did not run
     - cmfb and blocker benches copied filter_core, cal_loop and open_loop
     - low
     - benches share ``benches/fixture.sp``, ``tones.sp``, ``held.sp`` and
       ``spice/npath_analog.spice``; the phase path deck mended
     - the benches themselves
     - fixed for every bench: cmfb and noise include views written from spice/ by tools/derive_views.py; the phase path deck runs in the sign-off
   * - C9
     - two review tables and two document folders
     - ``docs/`` and ``doc/``
     - low
     - one folder and this one table
     - this table
     - fixed
   * - C10
     - the main command failed on a fresh machine
     - ``make sim`` ran 44 min, then lacked matplotlib
     - medium
     - the README's set-up installs the Python packages; ``make sim`` checks its tools first
     - ``make sim`` after the set-up
     - ``make sim`` checks its tools before its run; the README set-up installs the Python packages; not yet run on a clean machine
   * - P1
     - the phase lines contradicted each other
     - overlap at 0.4 V plus gap at 0.65 V is 33 ps whatever the timing
     - high
     - duty, gap and overlap at one level, V_on
     - phase path bench with its known-answer tests
     - met at the four corners, 0.3 and 0.9 GHz (phase_path rows; V_on = 0.90 V from the kit switch at ss)
   * - P2
     - attenuation and 11 mW did not close at the slow corners
     - 7.8 dB at 12 ohm with the line charge
     - high
     - one R_on limit from slow_hot attenuation; least line capacitance
     - whole at slow_hot and tt; the phase path bench prints R_on and capacitances
     - switch width kept at 160 um: 130, 160, 200 um gave 8.23, 8.65, 8.98 dB at slow_hot (open_loop, code 32, schematic), 200 um over the power and line budgets; on the drawn core 160 um gave 7.98 dB at slow_hot, so 168 um (doc/failures.md 32): 8.09 dB (whole, extracted core, CI run of 23 December 2026, commit 5d64740)
   * - P3
     - a permanent line bias cannot charge the couplings by done
     - 3.6 kohm charges 1 nF with tau 3.7 us
     - high
     - switched precharge of about 55 ohm Thevenin from a vdd/4 copy while done is low
     - ``startup`` row; ``make whole-empty``
     - line_pre built (switches 24 um since doc/failures.md 29); startup 0.64 to 0.85 us at the four corners (startup, extracted core, CI run of 23 December 2026, commit 5d64740); whole from empty at slow_cold (schematic, run of 23 December 2026): code 55 in both searches, as from an operating point (before the cmfb's zero capacitor went half to vdd: 51 against 56)
   * - P4
     - the offset drifts as the chip warms
     - calibrated cold, run hot: 3.99 to 4.20 MHz
     - high
     - constant-G_m reference for the DAC: a beta multiplier inside bias_dac against the slices' own rppd units, started by iref (doc/failures.md 24)
     - ``cal_gm_drift`` row (cal_temp bench); ``cgm_overshoot`` and ``cgm_start`` rows (cgm_ref bench); ``make cases`` (frozen_code)
     - drift -1.3 to +0.2 % at code 28 over the four corners' processes, against -13.6 % before (cal_temp, schematic, run of 23 December 2026); the reference starts from off within 0.84 us with no overshoot; frozen_code (``make cases``, extracted core, 0.9 GHz, run of 23 December 2026, with the DAC offset of 14 units): 4.53 MHz at slow_hot holding slow_cold's code 57, 4.26 MHz at slow_cold holding slow_hot's code 55 (limit 4.25..5.75); with the offset of 17 units the cal bench finds code 55 at both ends (CI run, commit 5d64740), so a held code is the calibrated one; the case was not rerun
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
     - tt 5.12 / 5.11, slow_cold 4.54 / 4.91, slow_hot 4.72 / 5.01, fast_cold 5.62 / 5.37 MHz at 0.9 / 0.3 GHz (whole, extracted core, CI run of 23 December 2026, commit 5d64740)
   * - D2
     - the drawn gate wiring slows the phase edges
     - phase_path with the drawn wire loads: 63.5 ps at slow_hot
     - medium
     - the schematic's wire estimates carry the drawn figures; three driver sizings tried (doc/failures.md 22)
     - ``phase_edge``, ``phase_power``, ``phase_line_cap`` rows
     - open (listed): 64.4 ps, 7.01 mW, 0.80 pF with the 168 um switches (phase_path, CI run of 23 December 2026, commit 5d64740)
   * - D3
     - the RF lines sat 10 to 13.5 mV off vcm at slow_hot
     - whole and blocker, extracted core, slow_hot: 10.1 and 13.5 mV (limit 10)
     - high
     - the cmfb's error amplifier as a folded cascode (gain 100 to 190 against 14 to 20), drawn in the core (doc/failures.md 25)
     - the whole and blocker decks' RF-line DC check
     - lines 0.001 to 6.2 mV from vcm in whole, 1.2 to 8.0 mV in blocker at the four corners (extracted core, CI run of 23 December 2026, commit 5d64740); mismatch: two of four draws 11.5 and 12.0 mV (listed)
   * - D4
     - a 3-sigma comparator offset took a search out of the DAC's range
     - cal_offset, slow_cold: second search at code 63
     - medium
     - DAC offset 17 units in place of 14, the LSB unchanged (doc/failures.md 27)
     - ``cal_search_offset_a`` and ``_b`` rows
     - met: 8 to 59 at the four corners (cal_offset, CI run of 23 December 2026, commit 5d64740)
   * - D5
     - start-up missed 1 us at the slow corners
     - startup, schematic: 1.54 us (slow_cold), 1.42 us (slow_hot)
     - high
     - half of each cmfb's zero capacitor on vdd; line_pre's switches 24 um (doc/failures.md 29)
     - ``startup`` row; ``make whole-empty``
     - met: 0.64, 0.85, 0.78, 0.54 us (startup, extracted core, CI run of 23 December 2026, commit 5d64740)
   * - D6
     - the model saw the schematic's lines
     - model_range 0.84 MHz at fast_cold
     - medium
     - capacitance matrix and gate windows from the drawn core (doc/failures.md 28); the planted fault now in the model
     - ``model_match`` and ``model_range`` rows; fault model_cc_left_out
     - tt 0.116 / 0.146, slow_hot 0.113 / 0.159, fast_cold 0.116 / 0.570 MHz (model bench, CI run of 23 December 2026, commit 5d64740); slow_cold gave no figure there; with the node set of doc/failures.md 33: 0.228 / 0.158 MHz (model bench, signoff sim run)
