Design review table
===================

Every finding of the reviews of the plan and of the first circuit, with its failing case,
severity, fix, the test or run that covers it, and where it stands. R1 to R10: the review
of the plan; S1 to S4: the second review of the plan; C1 to C10: the review of the first
circuit; P1 to P5: the review of the revised plan. Severity: *high* breaks a binding row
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
     - STATUS_R1
   * - R2
     - passband moved up, not down
     - I and Q cells wired so the baseband rotates the wrong way: peak at f0 + 5 MHz
     - high
     - I: (b4, b2) -> (b1, b3); Q: (b1, b3) -> (b2, b4); sign convention pinned
     - signed ``offset`` rows; ``tests/test_meas_tones.py::test_peak_fit_signed_offset``
       and ``test_sign_of_the_offset_follows_the_peak``; the reversed-cell deck
     - STATUS_R2
   * - R3
     - RF line DC fought the CMFB
     - a DC-coupled LNA pulls b_k 0.2 V off through the switches
     - high
     - source and LNA AC-coupled; lines at vcm
     - every filter transient fails at ``rf_dc_mv`` >= 10 (meas.whole, meas.open_loop,
       meas.blocker; ``tests/test_meas_benches.py::test_rf_dc_*``)
     - STATUS_R3
   * - R4
     - phase power could not fit 5 mW
     - 4.15 mW in the gates alone at 0.9 GHz
     - medium
     - 6.5 mW for the phase path, 11 mW in all
     - ``power`` row at tt; power by block printed by whole
     - STATUS_R4
   * - R5
     - CMFB bench measured a frozen state; two CMFBs fought
     - AC freezes the switches; two loops joined through 32 ohm push 0.1 to 0.2 mA
     - high
     - one cmfb owns b1..b4, the replica has its own; AC with switches off and one
       phase on; a CM step while filtering
     - ``cmfb_pm`` row; ``make cases`` (cm_step)
     - STATUS_R5
   * - R6
     - DAC could not reach slow_hot
     - code 63 buys +16 % against +23 % needed
     - high
     - rppd degeneration, offset DAC I_u (code + k)
     - code printed by whole, open_loop and blocker at every corner; ``make crossings``
     - STATUS_R6
   * - R7
     - comparator offset swamped the signal
     - 1 % of G_m is 0.5 mV at the comparator against a few mV of offset
     - high
     - two searches with the test polarity chopped, mean code kept
     - ``offset_mismatch`` row; logic bench; ``case_cmp_offset`` deck
     - STATUS_R7
   * - R8
     - SAR stopped its clock at done
     - ``clk & ~done`` cuts the last pulse; a stopped clock never sees the next reset
     - high
     - state frozen by an enable; asynchronous assert, two-flop release
     - ``logic_reset`` row (Icarus); ``make cases`` (reset_mid_cal, ngspice)
     - STATUS_R8
   * - R9
     - RF-line capacitance shifts the passband with f0
     - f0 C_p/(pi C_BB): 1.4 MHz at 0.9 GHz, 0.5 MHz at 0.3 GHz
     - high
     - two compensation nodes commutated in reverse order
     - ``offset`` rows at 0.3 and 0.9 GHz
     - STATUS_R9
   * - R10
     - CI time did not add up
     - 232 core-minutes of benches
     - medium
     - shorter records (see C3, P5)
     - ``.ci/run`` prints each step's time; README speed table
     - STATUS_R10
   * - S1
     - chopping left the comparator's offset in the shift
     - swapping both the test polarity and the comparator inputs keeps the comparator's offset
     - high
     - chop swaps only the test polarity; the logic inverts cmp while chop is high
     - logic bench with a signed offset; ``case_cmp_offset`` deck
     - STATUS_S1
   * - S2
     - a code frozen at start-up does not hold over temperature
     - calibrated cold and run hot: 3.99 to 4.20 MHz
     - high
     - constant-G_m reference for the DAC's unit current
     - open_loop at one end with the other end's code
     - STATUS_S2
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
     - STATUS_S4
   * - C1
     - the SAR took some decisions early
     - a clock edge crossing the adc_bridge's unknown band counted twice
     - high
     - STATUS_C1_FIX
     - whole prints ``decisions`` and ``done_edge``
     - STATUS_C1
   * - C2
     - blocker did not test the calibrated filter
     - code 32 against code 13 at fast_cold
     - high
     - blocker runs from reset through calibration and prints its code
     - ``blocker`` row; its ``code`` against whole's
     - STATUS_C2
   * - C3
     - bench time four times its budget
     - whole 22.9 min, 56,000 points before done
     - medium
     - clk2x from 50 ns before done, 1/3 us window on a 3 MHz grid, 60 ns settling,
       0.2 ns max step
     - README speed table
     - STATUS_C3
   * - C4
     - the calibrated peak moved with the corner
     - 0.85 to 1.05 of G_m/(2 pi C_BB)
     - high
     - calibration error and mapping error printed apart and mended at their causes
     - ``offset`` rows; the calibration block bench's G_m
     - STATUS_C4
   * - C5
     - attenuation tracks switch resistance
     - 6.76 / 6.93 dB at the slow corners
     - high
     - duty 25 +- 1 %, gaps <= 1 %, switch width for the best slow_hot attenuation
     - ``attenuation`` row; phase path bench
     - STATUS_C5
   * - C6
     - vcm sagged at start-up
     - the lines' 1 nF couplings charged through 20 kohm from vcm
     - high
     - ``line_pre``: a switched vdd/4 copy precharges the lines while done is low
     - ``startup`` row (lists V(rfp) and V(rfn)); ``make whole-empty``
     - STATUS_C6
   * - C7
     - the replica ran at another operating point
     - replica output CM 0.25 V against vcm 0.30 V
     - medium
     - STATUS_C7_FIX
     - calibration block bench prints both
     - STATUS_C7
   * - C8
     - copies and a deck that did not run
     - cmfb and blocker benches copied filter_core, cal_loop and open_loop
     - low
     - benches share ``benches/fixture.sp``, ``tones.sp``, ``held.sp`` and
       ``spice/npath_analog.spice``; the phase path deck mended
     - the benches themselves
     - STATUS_C8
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
     - STATUS_C10
   * - P1
     - the phase lines contradicted each other
     - overlap at 0.4 V plus gap at 0.65 V is 33 ps whatever the timing
     - high
     - duty, gap and overlap at one level, V_on
     - phase path bench with its known-answer tests
     - STATUS_P1
   * - P2
     - attenuation and 11 mW did not close at the slow corners
     - 7.8 dB at 12 ohm with the line charge
     - high
     - one R_on limit from slow_hot attenuation; least line capacitance
     - whole at slow_hot and tt; the phase path bench prints R_on and capacitances
     - STATUS_P2
   * - P3
     - a permanent line bias cannot charge the couplings by done
     - 3.6 kohm charges 1 nF with tau 3.7 us
     - high
     - switched precharge of about 55 ohm Thevenin from a vdd/4 copy while done is low
     - ``startup`` row; ``make whole-empty``
     - STATUS_P3
   * - P4
     - the offset drifts as the chip warms
     - calibrated cold, run hot: 3.99 to 4.20 MHz
     - high
     - constant-G_m reference for the DAC
     - open_loop cross-temperature runs
     - STATUS_P4
   * - P5
     - the bench time could not be met at the measured cost per period
     - 1.2 s of CPU a period
     - medium
     - cut periods, not accuracy (C3)
     - README speed table
     - STATUS_P5
