Second review of the plan: cases and how each stands
=====================================================

Cases found by reading the plan and the specification (nothing was simulated in the
review). Each entry says what the case is, in the project's words, and what now stands
for it. Runs named here are schematic-level ngspice runs unless stated.

1. Chopping left the comparator's offset in the calibrated shift
-----------------------------------------------------------------
If chop swapped both the test polarity and the comparator inputs, the latch would decide
on e + Vr + Vc and then e - Vr + Vc: the mean of the two codes removes the replica's
offset Vr but keeps all of the comparator's Vc, and 1 mV at the comparator is 1 % of G_m.

Status: fixed in the design. In ``spice/cal_loop.spice`` chop drives only the test-input
mux (tp/tn); the comparator's inputs are fixed, and ``rtl/sar_cal.sv`` inverts cmp while
chop is high (``clear = cmp ^ chop``). Both offsets then move the two codes in opposite
directions and the mean cancels them. Shown so far in the logic bench
(``tests/logic/tb_sar_cal.sv``: a behavioural loop with a signed offset, mean code equal to
the target). Not built yet: the transistor deck with a forced comparator offset; it
stands in ``signoff/pending`` (key ``case_cmp_offset_deck``).

2. A code frozen at start-up does not hold the shift over temperature
----------------------------------------------------------------------
Calibrated cold and then warmed to 85 C with no new reset, a constant tail current lets
the pair's g_m fall by about 30 % and G_m by about 20 %: the passband would sit near
4 MHz below f0, outside 4.25 to 5.75 MHz; started hot and cooled, it errs the other way.
Every row calibrates and measures at one temperature.

Status: still open, and listed. Rule for the part: iref (and so the DAC's unit current)
needs a temperature law, near PTAT, that keeps a frozen code inside 4.25 to 5.75 MHz from
-40 to 85 C. The cross-temperature case (each extreme's code run at the other extreme)
stands in ``signoff/pending`` (key ``case_frozen_code_temperature``).

3. A fit tone at f0 picks up the shift cells' offset
-----------------------------------------------------
The cells' DC offsets on b1..b4 are mixed up to f0 and add to a tone placed exactly at
f0; a few percent there moves the fitted peak by tenths of a MHz either way.

Status: fixed. The tones are now f0 + 2k MHz for k = -9..-1 (``meas/tones.py`` GRID and
``benches/whole.sp``): none at f0 and none on another tone's image about f0. The test
``tests/test_meas_benches.py::test_whole_offset_leak_at_f0_ignored`` adds a 1 mV tone at
f0 and checks that the fitted offset stays at 5.0 MHz within 0.05 MHz.

4. Averaging fails when one search clips at a rail
---------------------------------------------------
A chopped offset moves the two searches apart; if the true code lies near a rail, one
search stops at 0 or 63 and the mean is off by several codes.

Status: still open, and listed. Rule for the part: with a 3-sigma offset, both searches
must end inside 1..62 at every corner and crossing, and both codes are printed. The logic
does not yet bring out the first search's code, and no deck checks the rails; the case
stands in ``signoff/pending`` (key ``case_search_clip``).
