# Design failures met on the way

Each entry: what failed, in which run, its cause and its fix. Runs are schematic-level
ngspice runs at the typical corner unless stated.

## 1. Whole deck: no operating point (singular matrix at the thru arm)
- Seen: `signoff sim signoff/filter.toml whole --corner tt`: "singular matrix: check node
  tp", then gmin and source stepping failed and the transient op gave up.
- Cause: the thru arm's line node is joined only through capacitors (1 nF, 0.3 pF, 20 pF),
  so it has no DC path; ngspice cannot solve its DC level.
- Fix: 1 Gohm from each thru-arm line node to ground in the bench (outside the IP).

## 2. RF lines sat 70 mV below vcm before done
- Seen: the whole deck's operating point and first 0.2 us: V(rfp) = 0.22 to 0.23 V against
  vcm = 0.303 V, with the phases off.
- Cause: the lines are AC-coupled on both sides (source and LNA) and, with the phases off
  until done, only switch leakage sets their DC. When the phases start, the shared CMFB
  would have to recharge 2 x 1 nF of coupling capacitance through the switches, far beyond
  its 0.1 us settling budget, and the R3 check |V(rfp) - vcm| < 10 mV would fail.
- Tried: 20 kohm rhigh from each line to vcm in filter_core (no DC current; 0.25 % of
  signal and noise beside the 50 ohm source). Not enough: the next whole run at tt still
  read 43.3 mV off vcm in the tone window and printed no figure.
- Fix: still open (signoff/pending, function_tt). The lines' DC must be right before the
  phases start, or the phases must run during calibration.

## 3. Whole deck too slow: XSPICE forces trtol = 1
- Seen: 0.2 us of the whole deck took 186 s (62 to 100 time points per ns); the log says
  "Reducing trtol to 1 for xspice 'A' devices".
- Cause: ngspice cuts the truncation-error tolerance to 1 as soon as the deck holds a
  d_cosim (A) device, which shortens every step of the analog part.
- Fix: `set xtrtol=7` (ngspice's default trtol) before `run`: the same 0.2 us took 97 s.

## 4. Replica common mode below vcm (calibration loop, block deck)
- Seen: a cal_loop block run with the replica's own cmfb: replica output CM 0.247 V
  against vcm 0.303 V, test legs at 0.305/0.203 V instead of vcm +- 50 mV.
- Cause: under investigation in this first cut; the legs' divider was sized for a load
  near vcm, and the switched-capacitor resistors pull the legs toward the output CM.
- Fix: pending (see signoff/pending); the mean of the two chopped searches still balances
  G_rep against f_ref C_ref, since the comparison is differential.

## 5. Phase generator's divide-by-two never toggled
- Seen: first whole run at tt: power_drivers_mw = 3e-5, insertion loss 17.4 dB, attenuation
  -0.02 dB; a phase_path block run showed g1 high for good after en and g2..g4 low.
- Cause: each latch of the divider was written through 1 um transmission gates from the
  other latch's keepers, which were the same size as its own keepers: a 1:1 fight that
  never flipped.
- Fix: each latch is now written from the other latch's 2 um output gates (Il, Ibl, Ql,
  Qbl) and its keepers are weak (0.3/0.5 um). The phase_path block run then showed all
  four gates switching (duty about 21 to 26 % by sample count); not yet judged by the
  whole bench.

## 6. The peak fit printed an offset for a filter that did not filter
- Seen: the same first whole run printed offset_mhz = 4.84 (inside 4.25..5.75) while the
  response was flat (attenuation -0.02 dB) because the phases were stuck.
- Cause: meas.tones fits a parabola to 1/|H|^2 and accepts any vertex inside its tones; on a
  nearly flat response the vertex is noise.
- Fix: meas.tones.peak_fit now also fails (no figure) unless 1/|H|^2 rises by 2 % or more
  from the vertex to the highest tone of the fit; tests: a flat response with a slight bowl
  inside the tones fails, a single-pole peak of 22 MHz half-width passes and one of 40 MHz
  fails.

## 7. The b nodes were 0.1 V above vcm at done, and dragged the RF lines 38 mV off
- Seen: whole at tt (schematic, run with the b nodes and vctl saved, 1.6 us, KLU): the
  RF lines sat 38.5 mV above vcm in the tone window, so the bench printed no figure. The
  b nodes' mean rose from 0.29 V to 0.45..0.53 V after the first code step and was still
  0.41 V at done (0.95 us); when the phases started, the lines' 1 nF couplings shared that
  charge and the cmfb then pulled all of it back only slowly.
- Cause: the cmfb's output slewed at 9 uA into its 60 pF (0.15 V/us) and its mid-band gain
  gm RZ was 0.36, while each code step of the search moves the slices' tails by up to a
  third and vctl must follow by up to 0.1 V. A block run of filter_core with bias_dac
  stepping through a 14-step search (phases off) showed the b nodes 66 mV below vcm and
  still 11 mV off 1.1 us later.
- Fix: cmfb tails 36 uA, degeneration 10 kohm, RZ 6 kohm, CZ 30 pF (slew 1.2 V/us, gain
  0.85, zero 0.9 MHz). The same block run: 30 mV at worst, within 2 to 5 mV by 1.1 us.
  cmfb bench: PM 66 to 73 deg at the four corners (was 79 to 93). The mirror was then
  narrowed to 5.5 um so that its two drains sit alike (static CM offset within 5 mV of vcm
  at the corners, +9 mV at slow_cold before). In the sign-off run the RF lines sat 0.4 to
  8.3 mV from vcm in every whole run.
- Also seen: the operating point of the whole bench is solved before the SAR's reset
  code reaches the DAC (the co-simulated outputs read 0 there), so the analog part starts
  settled at code 0 and steps to code 32 at 1 ns.

## 8. The calibrated passband sits 1.2 MHz too close to f0
- Seen: whole at tt, 0.9 GHz (schematic, after fixes 7 and the reset-state operating
  point): done 0.956 us, code 30, RF lines 5.2 mV off vcm, offset_mhz = 3.78 against
  4.25..5.75, insertion loss 2.55 dB, attenuation 7.96 dB, power 7.71 mW.
- Checked: an operating-point run of one shift cell at code 30 with its outputs held at
  vcm gives G_m = 3.14 mS a cell (0.392 mS a slice, within 0.1 % of f_ref C_ref, and
  within 2 % up to 100 mV differential); an AC run of bb_cap gives 97.9 pF. So the
  calibration lands where it should, and G_m/(2 pi C_BB) = 5.1 MHz.
- Checked: filter_core alone at code 30 with phases from pulse sources through 50 ohm
  (0.6 us, tt): offset 3.63 MHz with the compensation nodes, 5.51 MHz with their
  capacitors cut to 1 um x 1 um. The compensation removes 1.9 MHz, close to
  f0 C_p/(pi C_BB) = 2.0 MHz for C_p = 0.71 pF, so it works as drawn; what remains is a
  peak at 0.73 of G_m/(2 pi C_BB). The response is broad (2.4 dB down 14 MHz from its
  peak; the far tone at f0 - 60 MHz 7.5 dB down), so the peak of |H| is not pinned to
  the rotation frequency.
- Cause: not yet found. Open leads: the skirt that the switch resistance, the shift
  cells' output resistance and the doubled line loss of the compensation add under the
  peak; the phase gaps of the drivers.
- Fix: see the follow-up below (compensation resized); function, offset and attenuation stay in
  signoff/pending with these figures.

## 9. At tt the search took some decisions one or two reference cycles early
- Seen: whole at tt (schematic): the DAC code changed 126, 226, 326, 426, 476, 551, 626,
  701, 751, 826, 901 and 951 ns after the start, and done rose at 0.956 us; the logic
  takes every decision 4 clk cycles (100 ns) after the previous one, and at slow_cold the
  same bench showed exactly that (151, 251, ... 1101 ns, done at 1.201 us).
- Cause: not yet found. The logic counts edges of sclk (clkref through a kit inverter,
  then the adc_bridge at vdd/2 +- 10 mV); an early decision means extra edges reached the
  logic at tt. The calibrated code (30) was still a sensible one.
- Fix: not yet made; the benches now place their windows for done at 1.2 us (whole
  records 1.9 us for done at up to 1.25 us; the blocker bench no longer calibrates), and the case stands in signoff/pending
  (sar_clock_tt).
- Follow-up (entry 8): the line's own charge moves the passband 1.5 MHz per pF (a run
  with the LNA's 0.3 pF taken off the lines: 3.63 -> 3.18 MHz), the compensation nodes'
  -2.5 to -2.9 MHz per pF (C_c cut: 5.51 MHz; C_c 27.7 um: 2.39 MHz): a line hangs on the
  50 ohm source through 1 nF and hands on only part of its charge, the isolated
  compensation node all of it. With C_c equal to C_p the compensation took back twice what
  the line added. Fix: C_c drawn 14.6 um (0.38 pF with its switch drains, 0.53 C_p). The
  same filter_core run (pulse phases, code 30, tt): 4.58 MHz at 0.9 GHz and 4.72 MHz at
  0.3 GHz, attenuation 7.92 and 10.05 dB, insertion loss 1.88 and 1.78 dB. Whole bench
  at tt with this change: see the README's results.

## 10. The planted RZ fault gave no value at slow_cold
- Seen: CI sign-off: the fault cmfb_zero_resistor_short failed as a check because the
  cmfb bench's operating point at slow_cold failed (Newton, gmin and source stepping,
  then the transient fallback), so cmfb_pm had no value to go from pass to fail.
- Cause: the RF lines and baseband nodes have no DC path but the switches and the cmfb
  loop; the three cases in one deck made the operating point marginal (the nominal
  circuit landed only through the transient fallback).
- Fix: `.options rshunt=1e12` (1 pA per volt) in the cmfb and noise benches; source
  stepping then converges in 6 s, and the faulted copy gives PM 16 to 22 deg.

## 11. Whole and blocker records placed for done at 0.96 us
- Seen: with the record cut to 1.6 us for done at 0.96 us (tt), whole at slow_cold
  printed no figure (done at 1.20 us, window from 1.1 us); cut to 1.85 us, the 0.3 GHz
  runs at slow_cold, slow_hot and fast_cold ended done at 1.25 us, 0.099 us before the
  window. The from-reset blocker record (1.95 us) did not finish in 30 minutes.
- Cause: the early done at tt (entry 9) was taken for the design's timing; the logic
  takes 48 to 50 reference edges.
- Fix: whole records 1.9 us (window from 1.4 us); the blocker bench holds the DAC at
  code 32 and records 0.75 us.

## 12. vcm sags at start-up from empty
- Seen: startup bench at every corner after the cross-case check of meas.startup: vcm
  ends at 0.237 V from empty against 0.301 V from charged at tt, still creeping; the
  earlier settle figures had taken the sagging value for the final one.
- Cause: the 20 kohm line-bias resistors hang on vcm (7.5 kohm, vdd/4 divider) and the
  lines' 1 nF couplings charge through them with a 20 us time constant.
- Fix: the 20 kohm resistors are gone; `line_pre` precharges the lines from a switched
  vdd/4 copy while done is low (entry 13). startup at tt then settles in 1.04 us from
  empty (the replica's cmfb the slowest node) and 0.46 us charged; V(rfp) within 1 % by
  0.86 us (startup bench, schematic).

## 13. The first line precharge sat 50 mV above vcm
- Seen: startup at tt (schematic): V(rfp) ended at 0.344 V (empty) and 0.351 V
  (charged) against vcm 0.302 V; whole at tt then started the phases with the lines 50 mV
  high and its RF lines drifted 12 mV below vcm through the window.
- Cause: the copy divider's PMOS header (48 um) and NMOS footer (16 um) were 45 and 44 ohm,
  not the few ohm assumed, beside 100 ohm rppd units.
- Fix: no header; a 128 um footer (5 ohm) counted in the bottom unit (7.16 um long
  against 7.6 um): the copy lies within 2.5 mV of vcm at the four corners (operating-point
  runs of the divider beside bias_dac's), and the lines start at vcm.

## 14. The bench's first tone window did not see a settled filter
- Seen: whole at tt with clk2x from 1.2 us and a 1.9 us record (schematic, precharge of
  entry 13 still high): the fitted offset wandered 4.38 to 4.77 MHz as the 1/3 us window
  moved from 15 to 315 ns after done, with the lines' DC.
- Cause: the lines' common mode, precharged 50 mV high, settled with the cmfb in about
  0.15 us.
- Fix: entry 13. With the lines precharged to vcm, the same sweep of the window gave
  4.726 to 4.735 MHz from 55 to 195 ns after done (within 0.04 MHz to 315 ns): the
  benches now start the window 60 ns after the phases do.

## 15. A strap shared by the drivers and the shift cells
- Seen: whole at fast_cold (schematic): RF lines 11.7 mV below vcm, so no figure.
- Cause, in part: filter_core lost its internal straps (ideal resistors cannot be drawn);
  one 0.5 ohm strap then fed the drivers' 1.8 GHz current pulses and the shift cells
  and cmfb together.
- Fix: filter_core sits on vdd itself; the bench takes its current as the rest of the
  supply current. The next fast_cold run read 10.4 mV: the larger part of the error is
  entry 16.

## 16. The b nodes' common mode follows the DAC code
- Seen: open_loop at fast_cold with the DAC held at code 9 (the code whole finds there):
  b nodes 9.2 mV below vcm; at slow_hot with code 55: 9.5 mV above (schematic). At code
  32 the same corners read -3 and about 0 mV.
- Cause: the cmfb's error amplifier is a five-transistor stage whose output, vctl, moves
  from 0.40 V (code 9) to 0.61 V (code 55) while its diode side stays near 0.45 V; with a
  DC gain of a few tens, that swing is an input error of several mV, and at the high end
  the input pair's drain nears its source.
- Tried (open_loop at code 9, fast_cold, and code 55, slow_hot; cmfb bench for the phase
  margin): degeneration halved, -6.3 / +9.4 mV, PM 59 deg; mirror L 4 um, -5.0 mV at code
  9; both, -5.0 / +9.4 mV, PM 56.7 deg; both with the pair at 32/1 um, PM 47 deg (fails
  the 50 deg row).
- Then: pair 32/1 um and mirror 11/4 um with the degeneration kept: -4.0 / +8.0 mV in
  open_loop, PM 58 to 68 deg; but whole at slow_hot (code 54) read 10.5 mV, and a
  mirror of 6.6/4 um (diode higher) moved it to 5.5 mV while fast_cold went to 10.1 mV.
  Loads twice as wide halve vctl's swing but cost phase margin (46 deg at fast_cold;
  51 to 54 deg with RZ halved).
- Fix: pair 32/1 um, mirror 8.7/4 um (the error split evenly): whole at 0.3 and 0.9 GHz
  reads 7.8 mV (fast_cold), 8.5 mV (slow_hot), 0.9 to 2.6 mV (tt, slow_cold); cmfb PM 58
  to 69 deg. Little margin remains against the 10 mV check; wider loads or a
  code-tracking share of the load current would take the error further down.

## 18. The new phases moved the passband 0.5 MHz further from f0 at 0.9 GHz
- Seen: whole with the phase path of entry 17 (schematic): 5.56 MHz at 0.9 GHz and
  5.08 MHz at 0.3 GHz at tt; 6.04 MHz at fast_cold, 0.9 GHz (over 5.75).
- Cause: the line charge and the compensation charge no longer balanced: with gaps near
  zero the lines hand on their charge differently, and C_c (0.38 pF) was tuned for the
  first circuit's phases.
- Fix: C_c 18.6 um (0.52 pF drawn): 5.04 / 4.90 MHz at tt and 4.58 to 5.55 MHz over the
  four corners at both f0 (whole, schematic).

## 17. Phase path (phase_gen, phase_driver): seven failures on the way
- No operating point at slow_cold in the phase_path deck: nodes between two off devices
  see only leakage at -40 C, ss. Fix: `.options rshunt=1e12` in the deck.
- Divider race at slow_cold: the latches shared the loaded NOR clock pair, whose slow
  edges opened both latches at once. Fix: the latches get their own light clock pair.
- Divider too slow at slow_cold: 4 to 5 stages in the data path, about 300 ps against a
  278 ps quarter period. Fix: the enables moved onto the clock NANDs; differential
  latches give I and Ib in one stage.
- Divider stuck half-way at fast_cold: the symmetric latch sat at its balanced point.
  Fix: latch B is cleared while en is low.
- Clear released too slowly at slow_hot (enI rose in 400 ps). Fix: larger enable-latch
  outputs, enIb inverter and clear devices.
- I/Q duty split: the pass-gate path ran 17 ps behind the inverter path. Fix: pass gate
  and inverters resized; hand-overs match within 0.03 V, split 0.1 to 1.0 %.
- Gates crossed near vdd/2, leaving 20 to 52 ps gaps at V_on = 0.90 V. Fix: drivers
  skewed toward the rising edge; edges 59.2 ps at slow_hot against 60, and the phase
  path's power 6.54 mW at tt against its 6.5 mW budget (still missed, listed).

## 19. Drawing the core (layout/filter_core.tcl): failures on the way
- Last drain column open: Magic's MOS generator labels every contact column but the
  last. Fix: columns taken from the label pitch and the finger count.
- Inputs left open: device bars ran only rightward, so lanes left of a device's first
  contact were never reached (p1..p4 had no gates). Fix: bars span lane to terminal.
- Every track tap open: lanes started 0.5 um above the column bottom. Fix: lanes meet
  their extensions exactly.
- No resistors in LVS: Magic writes rppd and rhigh without EXTBlock, rhigh without nSD.
  Fix: layout/res_layers.py adds them over the resistor poly grown 0.18 um.
- KLayout rules on the generators' output (M2.b, pSD.i/j, M2.d, M3.e, M3.c1) and TM1.b in a
  tiled capacitor. Fix: via and spacing settings of the generators, Metal2 pads, a pitch
  of side + 1.9 um for abutted capacitor units.
- A phase pulse lost at slow_hot in the extracted core: the drivers' internal lanes ran
  the full column height beside opposite-phase nets (10 to 12 fF a neighbour); stage 2
  swung 0 to 0.71 V and the filter was flat. Fix: each lane spans only its own bars.
- Selectivity lost to the wiring at first: 3.15 dB at f0 - 60 MHz with the 88 um driver;
  8.56 dB with the 146 um driver of entry 17 (core bench, tt).
- The core bench ran 21.7 min finger by finger. Fix: layout/merge_fingers.py merges the
  fingers of each device of the flat extraction (7.6 min, the same insertion loss).
- Own extraction: hierarchical extraction lumped junctions and lost the resistors
  (flattened first); flattening dropped the port labels (re-added); a shorted dummy
  resistor's body came out as a floating net (capacitors on nets reaching no device are
  dropped, 85 fF in all).
- LVS against schematics that hold estimated wire capacitors. Fix: the drawn leaves'
  netlists without them (build/netlist_drawn, `make layout`) for signoff/core.toml.
- MIM.g: the cmfb's zero capacitor was two 100 um units (the kit allows 5,625 um2 a
  MIM). Fix: eight 50 um units, the same 30 pF.
- MIM.gR, the recommended total MIM area per chip (174,800 um2), stays unmet: the four
  100 pF nodes alone are 260,100 um2 (listed).
- The extracted wiring is far above the schematic estimates: 267 fF on each RF line
  against 30 fF (about 51 fF of it to each b node, between the switches' interleaved
  fingers) and 178 to 226 fF on each gate line against 20 fF.

## 20. Mismatch draws fail the line DC check
- Seen: the sign-off's four fixed-seed draws of whole at tt, 0.3 GHz (schematic): the RF
  lines sat 3.7, 3.2, 14.8 and 10.7 mV from vcm (limit 10), so two draws gave no figure;
  their fitted offsets were 4.90, 4.84, 4.90 and 4.94 MHz.
- Cause: the b nodes' common mode carries the cmfb's input offset; with mismatch that
  adds to the systematic error of entry 16, which already uses most of the 10 mV.
- Fix: not made; it needs more loop gain in the cmfb or a load that tracks the code
  (listed: offset_mismatch).

## 21. The drawn core's wiring was far above its estimates
- Seen: the first drawing's extraction put 268 fF of wiring on each RF line and 179 to 228 fF
  on each gate line, against 30 and 20 fF estimated; the core bench at code 32 gave 7.83 /
  7.92 dB attenuation at slow_cold / slow_hot (extracted).
- Cause: Metal2 over the whole of each switch finger faced the next finger's other terminal,
  and the RF and gate lanes ran the full column height beside opposite-phase and b-node wiring.
- Fix: Metal2 only on the drains' lower and the sources' upper 30 %, contacts on the middle
  70 %, source bars beside the gate bars, the switch and driver columns right at the channel,
  the compensation capacitors above their switch columns, gate tracks spread 1.53 um apart:
  103 fF a line (79 fF of it the switches' own finger metal), 83 to 92 fF a gate line; 8.42 /
  8.49 dB at slow_cold / slow_hot against the schematic's 8.49 / 8.45 (core bench, code 32).
  The schematic's wire estimates now carry the drawn figures (100, 40 and 90 fF).

## 22. With the drawn wire loads the gate edges miss 60 ps at slow_hot
- Seen: phase_path with the switch bank's new estimates (schematic, 0.9 GHz): slowest edge
  63.5 ps at slow_hot (57.1 at slow_cold), power 6.91 mW at tt, line 0.78 pF; duty, gap and
  overlap stay within 1 %.
- Cause: 90 fF of wiring on each gate line where 20 fF was estimated.
- Tried: the last stage 8 % wider (60.67/13 and 160.6/33 um): 64.0 ps, 7.15 mW; stage 3 20 %
  wider (19.4/5 and 32.7/7 um): 60.4 ps, but the duty error reaches 1.008 % at fast_cold; both:
  60.6 ps, duty error 1.09 % at fast_cold, 7.26 mW. The edge then sits at the gate line's own
  load; the committed driver is kept and phase_edge, phase_power and phase_line_cap are listed.

## 23. The extracted core puts the passband 0.5 MHz closer to f0
- Seen: core bench at code 32, tt (extracted): 4.76 MHz at 0.3 GHz and 4.73 MHz at 0.9 GHz,
  against 4.99 and 5.23 MHz on the schematic. With the extraction's capacitors removed (its
  devices kept): 4.94 MHz at 0.9 GHz.
- Cause: the difference fits 0.11 MHz + 0.43 MHz per GHz of f0: the b nodes carry 2.5 to
  2.7 pF of wiring beside their 97.9 pF (about 2.6 % more C_BB), and the drawn switches'
  shared drains leave less junction capacitance on the lines than the schematic's devices,
  so the compensation nodes now balance the lines (drift -0.02 MHz from 0.3 to 0.9 GHz,
  +0.24 on the schematic).

## 24. A flat iref let the calibrated G_m drift 13.6 % over temperature; the centring after it
- Seen: cal_temp (schematic): a slice's G_m at code 28 fell 13.5 to 13.8 % from -40 to 85 C.
- Fix: a constant-G_m reference in bias_dac (beta multiplier, K = 9, MP1 one finger of a slice
  input, R_B of the slice's own rppd units; iref starts it through a diode that a sense device
  then turns off): drift -1.3 to +0.2 % at code 28. Tried on the way (figures in the cal and
  startup benches, schematic): a kick start-up (startup 1.14 / 1.72 us at tt / slow_cold,
  replaced); 7-unit diode with R_B 7 and K 8 (met, more power); 4 units with R_B 10 (the cal
  bench stopped at fast_cold, timestep too small at reltol 1e-3); R_B 11 with K 8 (slow codes
  52 to 53). Kept: K 9, R_B 11, codes 23 / 49 / 47 / 10.
- Then the extracted core (entry 23) put the calibrated passband near 4.1 MHz at the slow
  corners. C_ref 11 units instead of 10 (+10 % G_m): whole on the extracted core 5.02 / 5.08
  MHz (tt, 0.9 / 0.3 GHz) and 5.45 / 5.26 MHz (fast_cold), but the slow corners ran out of
  code (63; slow_cold 4.39 MHz at 0.9 GHz, slow_hot's lines 12.4 mV off vcm): a slice's G_m
  grows slowly with current, so +10 % G_m takes about +20 % current. R_B 10 units (+21 %
  current): codes 29 / 57 / 55 / 11; the comparator's regeneration then stopped the fast_cold
  cal run at reltol 1e-3, which the cal decks now run at 1e-4 (fast_cold +2.59 %).

## 25. The cmfb's own error; the folded-cascode amplifier
- Seen: entries 16 and 20; in open_loop (tt, code 26, 4 draws) the lines sat within 0.4 mV of
  the amplifier's input error in every draw, so the error is the cmfb's: its tails (sigma
  about 1.7 mV at the input) and mirror (1.7 mV), both referred through the degenerated pair's
  low G_m, and a DC gain of only 14 to 20.
- Tried (schematic, open_loop copies at the corners' codes): a cascoded mirror, gain 40 to 65,
  error -2.6 to +3.1 mV; a load share in the shift cells that tracks the code (6 of 8 slice
  currents), vctl's range cut by only a third and its level 0.1 V lower, error -12.9 to
  -0.5 mV. A folded cascode (gain 100 to 190; 13 devices added: PMOS 24/1 tail, 24/4 NMOS
  sinks, 20/1 NMOS and 16/0.5 PMOS cascodes, an 8/1 PMOS mirror, rppd and rhigh biases; 90 uA
  more): lines 0.5 to 2.4 mV from vcm at codes 9 / 26 / 35 / 55 of the four corners, 0.1 to
  3.3 mV in four mismatch draws, cmfb_pm 57.1 to 69.1 deg, 2.35 mW with the shift cells.
- Adopted: the folded cascode, drawn in the core (five columns beside the gm row; the nets
  between them on short Metal5 straps, so the channel lost its sc, t1, t2 and d1 tracks;
  LVS match, DRC but MIM.gR). whole at 0.9 GHz on the extracted core (no mismatch): lines
  2.2 (tt), 6.2 (slow_hot), 3.2 mV (fast_cold) from vcm, against 10.1 mV at slow_hot with
  the old amplifier; of slow_hot's 6.2 mV about 4 mV come only once the switches run
  (2.2 mV before the clock arrives, schematic). The whole and blocker decks reached their
  operating points without node sets.

## 26. Two long runs that could not give their record
- whole from empty nodes (`make whole-empty`, slow_cold): the deck written from whole.sp
  put the tone window 46 ns after done (done at 2.451 us: reset held 1 us, then the 58th
  clkref edge), and the measurement wants 60 ns. Fix: t_ck 2.4 us and t_stop 2.85 us.
- `make mismatch`: `signoff sim` prints one summary line for a bench's samples, so the
  report found no sample figures. Fix: tools/runs_report.py reads each sample's own run
  folder; a sample that fails its checks is kept in the table with what it printed.
- The planted logic fault's patch stopped applying when sar_cal.sv's comments moved (the
  CI run's faults check failed on it). Fix: the patch regenerated against the file as it is.

## 27. A 3-sigma comparator offset pushed the slow_cold search out of the DAC's range
- Seen: cal_offset at slow_cold (schematic): searches 53 / 63 with the forced offset, the
  second at the DAC's top (code 63 is outside 1..62); fast_cold 10 / 12. The corners' codes
  ran from 12 to 56, off the middle of 0..63, and at slow_cold one code is only 1.4 % of
  G_m, so the offset is worth 6 codes there.
- Fix: bias_dac's always-on offset from 14 to 17 units (I_tail = I_u (code + 17)); the LSB
  is unchanged, so the quantisation is too. cal_offset (schematic, folded-cascode cmfb):
  slow_cold 47 / 59, fast_cold 8 / 9; cal: slow_cold code 55, cal_error -2.11 %; fast_cold
  code 8, +2.32 %.

## 28. The model saw the schematic's lines while the filter runs on the drawn core
- Seen: model_range 0.84 MHz at fast_cold (limit 0.75): the model took the line capacitance
  from the schematic phase path (0.478 pF with the wire estimate) and C_BB, C_c from the
  schematic blocks, while every filter row runs on the extraction (line 0.346 pF to ground,
  plus couplings: b1-b3 1.1 pF, 19 fF from each line to each b node).
- Tried: the capacitance matrix of the drawn core (benches/model/core_caps.sp: phases off,
  the DAC at the model's code, each model node driven in turn at 100 MHz; the symmetric part,
  as the cells' lagging G_m adds an antisymmetric 0.07 pF), couplings stamped into the model:
  model_match 0.434 MHz at slow_cold (limit 0.3). The gates' windows still came from the
  schematic drivers (25.5 % of a period, overlapping); the drawn ones give 23.6 to 25.0 %
  with gaps.
- Fix: benches/model/core_gates.sp (phase_gen into the drawn core) gives the windows too.
  Model bench on the extraction (cmfb before its last change): model_match 0.119 to 0.273,
  model_range 0.080 to 0.407 MHz. The model still reads 0.12 to 0.27 MHz above the
  transistors at every corner (the on switches' channel charge is not in the matrix; R_on
  comes from the schematic phase path).
- The planted fault model_cc_left_out removed C_c from the switch bank's schematic, which the
  model no longer reads; it now leaves C_c out of the model's network.

## 29. Start-up: the cmfbs slewed their zero capacitor from 0 V; slow line precharge
- Seen: startup 1.54 us (slow_cold) and 1.42 us (slow_hot) from empty nodes (schematic,
  folded-cascode cmfb): the replica's vctlr settled last, then the b nodes' common mode
  (1.18 / 1.32 us), then the lines (1.05 / 1.06 us); the bias was settled at the ramp's end.
  Each cmfb's output had to slew CZ (30 pF) from 0 to 0.53..0.59 V at about 0.7 V/us; the
  lines charge their 1 nF through line_pre's switches, which conduct only above about 0.68 V
  of supply.
- The same lag set the cold-start code (whole from empty, slow_cold: 51 against 56 from an
  operating point): at the first search's MSB decision (1.35 us) the replica's held
  difference was +2.0..+4.7 mV where the settled replica gives -4.5 mV (code 48), so the
  first search alone went low and the mean of the two searches did not cancel it.
- Tried: half of CZ with its bottom plates on vdd (the loop is unchanged, as vdd and vss are
  both ground for AC; a supply ramp carries z to about vdd/2): 1.05 / 1.06 us, now set by the
  lines; the replica's held difference had the right sign from 1.30 us on.
- Fix: that, and line_pre's switches 24/0.13 um (were 12): startup 0.64 (tt), 0.85
  (slow_cold), 0.78 (slow_hot), 0.54 us (fast_cold); cmfb_pm 56.1 to 75.2 deg; whole from
  empty at slow_cold: code 55 in both searches, as from its operating point (schematic,
  4.99 MHz). Cost: about 10 fF more junction on each RF line. CZ's vdd half is drawn as its
  own Metal5 plate to the vdd track.

## 30. The blocker deck stopped at slow_hot during the calibration
- Seen: blocker at slow_hot on the extracted core with the folded-cascode cmfb: "timestep too
  small" at 1.039 us, while the whole deck (the same circuit and calibration, other tones)
  ran through.
- Tried: reltol 1e-4 in place of 1e-3 (run not finished in 35 min, dropped for time).
- Fix: maximum step 0.1 ns in place of 0.2 ns: the run completes (compression -0.009 dB,
  lines 8.2 mV from vcm, code 55; slow_hot, 0.9 GHz, extracted core before the zero
  capacitor's split); the deck runs longer (see the README's speed table).

## 31. The start-up deck's operating point failed at slow_cold on the extracted core
- Seen: startup at slow_cold (extracted core, zero capacitor half on vdd, line_pre's 24 um
  switches): the charged rig's operating point failed (gmin and source stepping; singular
  matrix at line_pre's foot node f); tt, slow_hot and fast_cold ran (0.64, 0.78, 0.54 us).
- Tried: itl1 1000 with 100 gmin and source steps; rshunt 1e10; gmin 1e-11: each failed the
  same way.
- Fix: a node set of 0 V on that node (it sits at the foot switch's drain, on while done
  is low): 0.848 us (charged; 0.778 us from empty).

## 32. Attenuation at slow_hot 0.02 dB short
- Seen: whole at slow_hot, 0.9 GHz, extracted core: attenuation at f0 - 60 MHz 7.98 dB
  (limit 8.0; tt 8.99). Not the capacitors (C_BB is 109 pF at the slow corners). The model
  at slow_cold's parameters: 8.72 dB at R_on, 9.12 dB at 0.85 R_on, 9.53 dB at 0.7 R_on,
  while halving or raising the cells' output conductance by half moves it by 0.05 dB: the
  switches' R_on (10.7 ohm at slow_cold, 7.3 at tt) sets the far-out floor.
- Fix: RF switches 168/0.13 um (were 160, same 32 fingers), drawn: 8.09 dB at slow_hot
  (offset 4.72 MHz, insertion loss 3.18 dB). Cost, phase_path with the drawn wire loads
  (schematic): edges 64.4 ps at slow_hot (was 63.5), power 7.01 mW at tt (was 6.91), line
  0.80 pF (was 0.78); the drawn RF line's wiring 107 fF (was 103).

## 33. The model bench's multitone failed its operating point at slow_cold
- Seen: in the CI run at commit 5d64740 the model bench's open_loop at the model's code 61,
  slow_cold, extracted core, stopped at the operating point (gmin and source stepping;
  singular matrix at line_pre's foot node f), as the startup deck had (entry 31); the
  sign-off's own open_loop runs at code 32 converged.
- Fix: the same node set in benches/open_loop.sp: open_loop at slow_cold, code 61, ran
  (4.61 MHz, lines 1.06 mV from vcm; signoff sim run), and the model bench at slow_cold gives
  model_match 0.228, model_range 0.158 MHz.

## 34. The new array's first drawing coupled b1 to b2 more than to b4
- Seen: first drawing of the floating pairs (strips b1 b2 _ b3 b4 in every column, top plates
  alternating at every place, buses b4..b1 from the bottom; `make layout` extraction):
  b1-b2 557 fF, b1-b4 309, b2-b3 417, b3-b4 500; the I/Q term C12 + C34 - C14 - C23 331 fF.
- Cause: the strips put b1 beside b2 and b3 beside b4 in every column, the units met only
  (b1, b4) and (b2, b3) vertically, and the gm lanes inp inn outp outn put b2 beside b1 and
  b3, with outn beside vtail (66 fF on b3 and b4 only).
- Fix: a strip order that meets each node once over two columns, top plates alternating at
  every second place, each bus between its partner and a vss shield, gm lanes vdd inp outp
  outn inn vss: 426 / 419 / 472 / 455 fF, I/Q term -11 fF.

## 35. TopMetal2 jumpers under the minimum width
- Seen: DRC TM2.a at the array's four corners: the jumpers that tie the dummy strips' top
  plates to vss were 1.9 um wide (the TopVia2 landing), against a 2.0 um minimum.
- Fix: jumpers at the strips' 2.5 um.

## 36. The core bench alone: line DC, phase overlap, operating point
- Seen (schematic core with bb_pair, tt, 0.9 GHz, code 28's tail current): with
  sg13g2_buf_2 on p1..p4 and nothing holding the lines' DC, insertion loss 4.92 dB and
  offset 8.74 MHz, where open_loop at code 32 on the same core gives 3.57 dB and 5.90 MHz.
- Cause 1: with all phases low only the switches' leakage set the RF lines, 0.228 V against
  b nodes at 0.300 V, and the 1 nF couplings recharged in the tone window; at slow_cold
  there was no operating point. Fix: 1 Mohm from each line to vdd/4 in line_pre's place:
  4.69 dB, 6.08 MHz.
- Cause 2: buf_2's 25.5 % pulses widened to 26.6 % at the switch gates (at 0.9 V) through
  drivers skewed for phase_gen's NORs (phase_gen: 25.1 to 25.6 %); the overlap cost 1.0 dB.
  Fix: sg13g2_buf_4, whose windows lie within phase_gen's I-Q spread at every corner: 3.70 dB,
  5.99 MHz.
- Then, on the extracted core at slow_cold: the operating point came only from the
  transient fallback (singular at the compensation node cp), lines 39.8 mV off vcm. Fix:
  rshunt 1e12 as in open_loop: 2.96 dB, 0.94 mV. Every corner now converges by dynamic gmin
  stepping, with no transient fallback.

## 37. MOS test-leg reservoirs moved fast_cold's calibration by one code
- Seen (cal bench, schematic): the two 25 pF MIM reservoirs a leg as PMOS capacitors of
  400/5 um put fast_cold's code at 9 (+4.09 %, limit 3) where MIM gave 8 (+2.32 %). Sizes
  tried, fast_cold / slow_cold code (error): 300 um 8 / 53 (+2.32 / -3.16 %); 330 and 350 um
  the same; 380 um 8 / 54 (+2.32 / -2.71 %); 390 um 9 / 54; 400 um 9 / 54 (+4.09 / -2.71 %);
  560 um 9 / 55; 800 um 9 / 57 (searches 55 and 59); 800 um with the test legs 0.7 as far
  apart 9 / 55; the divider's resistors halved 10 / 55 (+5.64 / -2.11 %).
- Cause: the loop's errors spread with the corner: C_ref takes its leg 1.5 % (fast_cold) to
  3.6 % (slow_cold) below the mean that the replica sees, the replica's compression at the
  test voltage adds 0.4 % (slow_hot) to 2.7 % (fast_cold), and the search lands about one
  code above the held loop's balance (fast_cold: held difference -0.72 mV at code 8, +1.18 mV
  at 9); a MOS reservoir tracks the process, not the MIM corner of C_ref, and with 1.5 to
  1.9 % a code at fast_cold one code is the margin.
- Fix: the test legs 6 kohm apart in place of 10 (about +-30 mV), which cuts the replica's
  compression where it is largest, with 380/5 um reservoirs: with C_ref 10 units and the DAC
  offset 11, tt -1.21, slow_cold -1.26, slow_hot -0.82, fast_cold +2.72 % (the legs 8 kohm
  apart: fast_cold still 10, +4.84 %); with C_ref 10.5 units (entry 39) -0.56, -1.64,
  -1.53, +2.00 %; the forced 3-sigma comparator offset keeps both searches inside 10..55.

## 38. The calibration decks' operating point at slow_cold
- Seen: cal at slow_cold with the MOS reservoirs: no operating point (singular at a chop
  mux switch and at a DAC resistor's inner node, then source stepping failed).
- Fix: rshunt 1e12 (1 pA per volt at every node), as the filter's decks have, in the cal,
  cal_offset and the model's balance decks: slow_cold calibrates (code 45, -1.26 % then).

## 39. C_ref and the DAC offset for the floating pairs
- Seen: the floating pairs with the drawn wiring show about 99 pF a node to the differential
  signal, against 105 pF for the old core; with C_ref of 11 units the schematic core at tt
  gave 5.62 MHz (open_loop at the calibrated code). With 10 units whole on the drawn core at
  tt gave 4.74 MHz (0.9 GHz), and the codes fell to 10 (fast_cold) .. 45 (slow_cold) with the
  DAC offset of 17.
- Fix: C_ref 10.5 units (ten and a half unit, 10.3 pF; the half unit's perimeter adds about
  1 % of 0.49 pF) and the DAC offset 11 units: codes 11 (fast_cold), 26 (tt), 52 to 53 (slow)
  in the cal bench.

## 40. The model's balance record lay in the replica's start-up
- Seen: the model's balance deck read the test legs and C_ref over 0.1 to 0.3 us; the
  replica's outputs sit at their operating point's CM (288 mV at slow_cold) until the clock
  starts, then drop to 228 mV and recover to vcm only by about 0.9 us. The model's plain
  search (G at the mean test voltage against f_ref C_ref) found 61, 26, 8, 57 where the
  transistors found 54, 26, 9, 53 (slow_cold, tt, fast_cold, slow_hot, previous C_ref).
- Cause: besides the record's place, C_ref takes hi - lo 1.5 to 3.6 % below the mean that the
  replica sees (entry 37); the hold's lag (held copy 1.7 to 2.0 mV below the output where
  ck2 opens) matches C_ref's own lag by design and cancels in the balance.
- Fix: the balance deck holds the DAC at a code, runs 1.25 us and reads over 0.9 to 1.1 us;
  the model's search takes the replica's G at its mean input against f_ref C_ref times
  v_sc / v_rep, read at code 32 and again at the code that it finds.

## 41. The filter decks' operating points with the core's new cmfb
- Seen: on the extracted core with cmfb_core (CI run on a clean clone at commit 88d0d9c):
  whole at fast_cold, open_loop at slow_cold, slow_hot and fast_cold, startup at slow_cold
  and two of four whole mismatch draws (tt, 0.3 GHz) had no operating point: KLU finds the
  matrix singular (at line_pre's nodes f and vcp, the cmfb's sense node, a chop switch)
  from the zero start; gmin and source stepping fail, then the transient fallback stops.
- Tried: 100 gmin and source steps (the same); node sets on line_pre's f (0 V) and vcp
  (vdd/4): whole's fast_cold converged, open_loop's three corners still failed.
- Fix: Sparse 1.3 in place of KLU in whole, open_loop, blocker and startup, with the node
  set on f kept: every corner and the four draws converge (dynamic gmin or source
  stepping, checked on each deck with a 0.2 ns record). The decks run about 1.2 times
  longer. Still open: line_pre should start well-posed without a node set (pending).

## 42. The lines leave vcm after done in two mismatch draws
- Seen: whole at tt, 0.3 GHz, extracted core with cmfb_core, draws 2 and 4: lines 33.6 and
  25.7 mV above vcm over the tone window (nominal 2.1 mV). Recorded with the b nodes and
  vctl (draw 2): before done the pairs' CMs sit at 297 and 318 mV (vcm 300); from done the
  b nodes rise to 326 to 335 mV while vctl climbs from 474 to 510 mV and has not settled at
  1.84 us. open_loop's draws (code held, phases from 5 ns) keep the lines within 1 mV.
- Cause (partly found): once the switches run the core's CM loop sees the lines' 2 nF as
  well, and the cmfb bench's running case crosses near 0.7 MHz with 37 to 44 deg, so a
  common-mode step at done settles over microseconds; what sets the step's size in these
  draws is not found yet.
- `make mismatch` (16 draws of whole at 0.9 GHz, tt, run of 24 December 2026): the offset
  holds (mean 5.037 MHz, sigma 0.131, worst 5.300), but 10 of the 16 draws put the lines
  more than 10 mV above vcm over the window (worst 54.5 mV, draw 8). In draws 8 and 13 the
  lines' common mode sits within 4 mV of vcm until done, rises 28 to 29 mV in the next
  70 ns and 50 to 60 mV by 1.7 us, then falls slowly; the differential DC stays under
  0.3 mV; in draw 10 it moves by under 7 mV. A rise of 60 mV on the lines' 2 nF in 0.27 us
  is about 0.4 mA of common-mode current once the phases run.
- Cause, from a record of both pairs, vctl, vtail and the DAC code (draws 8 and 10 of
  `make mismatch` rerun with those saved, tt, 0.9 GHz): the two chopped searches split
  widely in draw 8 (43 and 15; draw 10: 27 and 25), so the DAC drives the second search's
  code until the kept mean (29) is applied just after done, 20 ns after the phases start.
  vtail steps from 681 to 631 mV there (draw 10: 649 to 648 mV), the cells' current rises
  at once, and the core's CM loop, which now sees the lines' 2 nF, takes it up slowly: the
  pairs and the lines rise together to +60 mV by 1.7 us while vctl climbs from 459 to
  512 mV. During the searches the pairs' common mode also swings by up to 85 mV as the
  code steps, but the lines are held by the precharge then.
- The split itself is far wider than the forced 3-sigma comparator offset gives (2 to 9
  codes, cal_offset): the calibration loop's own mismatch (replica slice, test legs,
  hold) is larger than the comparator's. The chopping cancels it in the kept code (offset
  sigma 0.131 MHz), so only the step at done shows it.
- Tried outside main (one `signoff sim` run, tt, 0.9 GHz, nominal and draws 1 to 8): the
  logic applies the kept code four clkref periods before done (done at the 62nd edge,
  1.531 us; the benches' clk2x start and windows moved with it): lines 0.4 mV from vcm
  nominal, 0.8 to 26.3 mV in the draws, one of eight over 10 mV (draw 8, was 54.5; five of
  these eight were over before); offsets 4.93 to 5.14 MHz. Not merged: the other draws,
  the corners and a full CI are not run on it. A replica less sensitive to mismatch
  would narrow the split itself.
- Not fixed: rf_dc_mismatch stands in signoff/pending.

## 43. The cmfb fault's build stopped in CI
- Seen: CI run on a clean clone at commit c8a0f8c: the planted fault
  cmfb_zero_resistor_short could not be judged, because its build (`make netlists` on the
  patched copy) stopped: xschem exits with 10 and an empty log on cmfb.sch when the label
  on RZ's lower pin is renamed (vctl, vss, vcm or a new name alike); renaming the label of
  the zero capacitor's gate, or RZ's upper pin, netlists cleanly. Why xschem refuses that
  one pin was not found.
- Fix: the patch names RZ's upper pin z in place of vctl: RZ is shorted and the zero
  capacitor sits on z, away from vctl, as before. The patched copy's cmfb bench (signoff
  sim, schematic) gives cmfb_pm -41.8 deg at tt (caught) and 59.0 deg at slow_hot, where
  the replica's loop stays stable without its zero. In the CI run at commit e044bb9 the
  fault was caught at three corners (worst -43.6 deg at fast_cold).

## 44. CI took 113 minutes
- Seen: `.ci/run` on a clean clone at commit c8a0f8c: 6757 s, of which signoff/filter.toml
  6700 s (its faults 2304 s, after everything else) and signoff/core.toml 430 s. One run
  each here (`signoff sim`, six at once on eight cores, extracted core, Sparse): whole
  907 s (tt) and 921 s (slow_cold) at 0.9 GHz, blocker 1141 s, open_loop 717 s, model
  1020 s (tt) and 1039 s (slow_cold), of which its transistor multitone took 733 s.
- Cause: signoff gives each planted fault -j divided by the number of faults: two cores
  each with three faults on eight, so the model fault's four corners ran two at a time
  after the sign-off's own runs. A run costs about 15.5 ms of CPU a time point on the
  extracted core (about 114 points an f0 period after done, 5 Newton iterations a point).
- Tried on open_loop at tt (0.15 us and whole runs): KLU 258 s against Sparse 264 s;
  max step 200 ps against 50 ps: the same; vntol 1e-5 with abstol 1e-10: 4 % fewer
  iterations, the same figures; trapezoidal integration: 27 % fewer iterations and 29 %
  fewer points, offset 5.179 against 5.154 MHz, insertion loss 3.19 against 3.16 dB,
  attenuation 8.81 against 8.82 dB (not taken yet: untried at the other corners and in the
  draws, where gear was chosen for the switches' edges).
- Fix: `make test` starts 1.5 signoff runs a core (so each fault gets four with three
  faults); the model bench runs the transistors' calibration and multitone beside its
  own block runs, so the multitone starts about 2 min in rather than 5.

## 45. The out-of-reach rows named no records
- Seen: CI run at commit e044bb9: phase_edge, phase_power and phase_line_cap stood as
  errors rather than as unmet rows out of reach, since their out_of_reach lists held
  sentences where signoff reads the files of three different attempts' records.
- Fix: the attempts of doc/failures.md 22, 29 and 32 are written as records in
  doc/attempts/ and the rows name them; a run of those rows alone (signoff run --only spec
  on the phase_path rows) now reports each as unmet and recorded as out of reach.

## 46. The core's CM loop rang while the phases ran
- Seen: the cmfb bench, run at the calibration block's code of each corner (26, 53, 52,
  11), with all four phases on (every b node on both loaded lines): 38.4 deg at tt, 42.4
  at slow_cold, 57.4 at slow_hot and 36.7 at fast_cold, crossing at 0.54 to 0.72 MHz. The
  bench had printed this case apart from its worst, and its worst took only the switches-off
  and p1-on cases (53.8 to 109 deg), which the filter is never in while it filters.
- Cause: while the phases run, every b node is on a line a quarter period at a time, so at
  the loop's frequencies the b nodes' common mode carries the lines' 2 nF (the 1 nF
  couplings behind 25 ohm) beside their own 55 pF. cmfb_core's zero (near 1 MHz) and lag
  (1.1 to 6.5 MHz) were sized for the 55 pF alone; with the 2 nF the crossover falls onto
  the zero.
- Bench: the running case now counts in phase_margin_deg (row cmfb_pm) and has its own
  row, cmfb_pm_running; the bench (meas/cmfb_bench.py) runs the calibration block from
  reset first and holds the DAC at the code it reaches.
- What bounds the fix: the b nodes' common mode is resistive (about 0.6 kohm, the slices'
  outputs) up to about 4 MHz with the switches off, but the lines' 2 nF make it capacitive
  from about 0.12 to 3 MHz while the phases run, so at equal gain the two loops cross a
  factor of about 20 apart. A PI zero low enough for the running loop alone (0.1 to 0.3
  MHz) would leave the start-up row without margin: the start-up bench showed the b nodes'
  common mode 137 mV off at the end of the ramp, and that error decays at the zero's rate
  (a step response computed from the measured loop gains put it 100 to 300 times higher
  1 us after the ramp; no start-up transient was run with such a zero).
  So the zero stays near 1 MHz and one flat gain has to span both crossovers, which put the
  switches-off crossover near 20 MHz, onto the sense resistors' pole (25 MHz).
- Fix (first attempt, met): cmfb_core's lag branch (RZB, CZB) removed; RZ 2.0 -> 1.2 kohm
  with CZ 80 -> 150 pF (13 + 13 MOS units, the lag's units and one more pair), zero 0.9
  MHz; the pair undegenerated (RD removed, G_m 0.3 -> 0.5 mS); 0.25 pF MIM (CS1..CS4) across
  each sense resistor, which carries the sense past its pole. Without CS the switches-off
  loop kept 22 to 30 deg. cmfb bench (schematic, codes 26, 53, 52, 11, with the drawn sense
  node's 72 fF as its wire estimate): 63.0, 67.5, 72.9 and 61.5 deg at tt, slow_cold,
  slow_hot, fast_cold, the running case 63.0 to 72.9 deg at 0.69 to 1.03 MHz, switches off
  61.5 to 122.8 deg at 6.6 to 22.3 MHz. The start-up bench (schematic) is unchanged: 0.64,
  0.78, 0.78, 0.68 us. The four CS sit in one row below the b buses, each fed by a strip of
  its own node from the array; LVS matched, DRC clean.
- In the time domain (cm_step case, schematic, tt, code 32, 50 mV of common mode on the
  source while the phases run): the lines' common mode peaks at 39.2 mV and is back within
  1 mV of its level 0.89 us after the step, with 5.5 mV of undershoot; before the fix it
  swung 11.6 mV past and was not back within the 1 us record.
- CI run at commit 7a964e9 (extracted core): every row that held still holds (offset 4.42
  to 5.50 MHz, attenuation 8.16 to 8.88 dB, insertion loss 2.75 to 3.29 dB, start-up 0.64
  to 0.78 us, power 8.75 mW); the lines' DC in the four mismatch draws 2.2, 19.6, 9.8, 17.2
  mV (were 7.3, 33.6, 19.4, 25.7; still listed, 42). Over 16 mismatch draws at tt (cmfb
  bench) the loop keeps 61.9 to 66.2 deg, its input-referred error sigma 0.40 mV with the
  switches off and 0.47 mV running.
- The architecture's budget of at most 10 MHz for the switches-off crossover no longer
  holds (6.6 to 22.3 MHz, listed under aim_cmfb_crossover): with the running case it can
  only hold with a zero that the start-up row does not allow.
