avert-blocker: 4-path shifted channel-select filter
===================================================

A differential 4-path (N-path) channel-select filter for sub-GHz receivers on IHP SG13G2
(sg13_lv devices, 1.2 V). It sits between a 50 ohm antenna-side source and the LNA's
gate input. Its passband lies about 5.0 MHz below the clock-set centre f0 anywhere from
0.3 to 0.9 GHz; a start-up calibration against a switched-capacitor resistor on a fixed
40 MHz reference sets the shift, so no bias is trimmed by hand at any corner.

Figures here come from ngspice runs of the project's own benches through ``signoff``;
each table row says whether it is the extracted core, the schematic or the model, and
which run. What is not met is said in the last section and stands in
``signoff/pending``.

Block diagram
-------------

::

    rfp/rfn ─┬─ line_pre (precharge to vcm while done is low)
             └─ filter_core (drawn): switch_bank + 4 phase_driver, 4 x bb_cap,
                  shift_cell I and Q (8 gm_slice each), cmfb
    clk2x ─> phase_gen (starts at done) ─> p1..p4 ─> drivers ─> switch gates
    clkref ─> cal_loop: replica slice, 2 SC resistors (C_ref), hold, StrongARM ─> cmp
    rst_n ─> sar_cal (two chopped searches) ─> d[5:0] ─> bias_dac ─> vtail; done
    iref ─> starts bias_dac's constant-G_m reference; vcm = vdd/4

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - use
   * - rfp, rfn
     - analog
     - the differential RF line, AC-coupled (1 nF a side) from the source and to the LNA gate; DC at vcm, set by the filter
   * - clk2x
     - clock in
     - 2 f0 (0.6 to 1.8 GHz), rail to rail; may start any time before done
   * - clkref
     - clock in
     - 40 MHz reference, rail to rail, running from reset release until done
   * - rst_n
     - digital in
     - low resets the calibration (code 32, done low, phases off); release starts it
   * - done
     - digital out
     - high once the code is kept; the phases start at done
   * - iref
     - current in
     - 10 uA into the pin (a source of 1 Mohm or more); it starts the bias reference
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply
     - 1.14 to 1.26 V
   * - temperature
     - -40 to 85 C
   * - f0
     - 0.3 to 0.9 GHz (clk2x at 2 f0)
   * - source, load
     - 50 ohm a side through 1 nF; LNA gate 0.3 pF beside 20 pF in series with 5 kohm

Calibration and start-up
------------------------

After rst_n rises the logic waits two clkref edges, then runs two six-bit searches of
the DAC code, the second with the test polarity reversed, and keeps their rounded mean,
which cancels the comparator's and the replica's offsets. done rises at the 58th
clkref edge after the release, 1.431 us, at every corner; the phases start on the next
clk2x edges. While done is low, line_pre holds both RF lines at vcm so that the
couplings are charged when the filter starts. The calibrated G_m equals 8 f_ref C_ref;
the bias reference keeps it within 1.3 % from -40 to 85 C at a held code.

Application notes
-----------------

- Clocks: clk2x sets the centre; the shift does not follow it, since the calibration
  runs on clkref. clk2x may arrive late (the benches start it 50 ns before done).
- iref only starts the bias reference: its value does not set the shift.
- Reset: a reset during or after calibration restarts it from code 32 (the logic's
  reset test and the reset-mid-calibration case).
- Recalibration: pulse rst_n low; the filter stops (phases low) until done.

Electrical characteristics
--------------------------

Figures from the sign-off run of 23 December 2026 (``.ci/run`` on a clean clone;
``signoff run signoff/filter.toml`` and ``signoff/core.toml``). Source: *extracted* is the
drawn core's extraction inside the schematic rig; *schematic* the blocks' schematics;
*model* the Python model with its parameters from schematic block runs of the same
corner. A starred figure was printed by a run that then failed its own RF-line DC check
(lines 10.1 to 13.5 mV from vcm against 10), so it does not count as met.

.. list-table::
   :header-rows: 1

   * - characteristic
     - limit
     - typical (tt)
     - worst over the corners
     - source, bench
   * - passband offset below f0 after calibration, 0.9 GHz
     - 4.25 to 5.75 MHz
     - 5.05
     - 4.43 (slow_cold); 4.53* (slow_hot); 5.54 (fast_cold)
     - extracted, whole
   * - passband offset, 0.3 GHz
     - 4.25 to 5.75 MHz
     - 5.14
     - 4.86 (slow_cold); 4.93* (slow_hot); 5.35 (fast_cold)
     - extracted, whole
   * - offset before calibration (code 32), 0.9 GHz
     - reported
     - 5.07
     - 3.50 (slow_cold) to 6.75 (fast_cold)
     - extracted, open_loop
   * - insertion loss, 0.9 GHz
     - at most 5 dB
     - 3.10
     - 3.26 (fast_cold); 3.03* (slow_hot)
     - extracted, whole
   * - attenuation at f0 - 60 MHz, 0.9 GHz
     - at least 8 dB
     - 8.97
     - 8.37 (slow_cold); 8.01* (slow_hot)
     - extracted, whole
   * - compression by a -5 dBm blocker at f0 + 80 MHz
     - at most 1 dB
     - 0.000
     - -0.017 (fast_cold); -0.063* (slow_hot)
     - extracted, blocker
   * - CMFB phase margin
     - at least 50 deg
     - 63.5
     - 57.9 (fast_cold)
     - schematic, cmfb
   * - calibration time (done after reset release)
     - at most 2 us
     - 1.431
     - 1.431 (58th clkref edge at every corner)
     - extracted, whole
   * - supply power, 0.9 GHz
     - at most 11 mW
     - 8.86
     - -
     - extracted, whole
   * - start-up of every bias and loop
     - at most 1 us
     - 0.99
     - 1.54 (slow_cold), 1.39 (slow_hot): missed
     - schematic, startup
   * - noise figure (estimate from .noise)
     - at most 6 dB (stretch)
     - 5.40
     - 5.93 (slow_hot)
     - schematic, noise
   * - model against transistors, 0.9 GHz
     - at most 0.3 MHz
     - 0.11
     - 0.19 (slow_cold)
     - model and schematic, model
   * - model's worst distance from 5.0 MHz, 0.3 to 0.9 GHz
     - at most 0.75 MHz
     - 0.55
     - 0.84 (fast_cold): missed
     - model, model
   * - routed SAR logic: violations, setup and hold slack
     - 0, at least 0, at least 0 ns
     - 0, 17.19, 0.097 ns
     - worst of the slow and fast libraries, 5 % derate
     - OpenROAD, flow

Main curves
-----------

The plots are written by ``tools/datasheet_plots.py`` from a sign-off run
(``build/signoff/filter``): the response after calibration at tt (the model's curves at
0.3, 0.6 and 0.9 GHz with the transistors' tones at 0.3 and 0.9 GHz), the offset against
f0 at each corner (model, with the transistor points on the extracted core) and the
power split at tt, 0.9 GHz.

.. image:: datasheet_hf.png
.. image:: datasheet_offset.png
.. image:: datasheet_power.png
.. image:: layout.png

Not met
-------

Each of these stands in ``signoff/pending`` with its figures.

- At slow_hot the RF lines sit 10.1 to 13.5 mV from vcm (limit 10) once the filter runs:
  the cmfb's error amplifier has too little gain for the control swing that the DAC's code
  range asks of it. A folded-cascode amplifier that holds the lines within 2.4 mV is
  designed (doc/failures.md 25) but not drawn yet, so whole and blocker give no figure at
  slow_hot, and mismatch draws fail the same check: 10 of 16 draws of whole at tt, 0.9 GHz
  (doc/mismatch.md); the six that pass give 5.014 MHz with a sigma of 0.051 MHz.
- Start-up from an empty supply takes 1.54 us at slow_cold and 1.39 us at slow_hot
  (limit 1 us); the replica's common-mode loop settles last.
- The phase path with the drawn gate wiring: edges 63.5 ps at slow_hot (budget 60),
  6.91 mW at tt (budget 6.5; the filter's 11 mW holds), 0.78 pF a line (budget 0.7).
- With a forced 3-sigma comparator offset the second search reaches code 63 at
  slow_cold (limit 62); without it the codes lie inside 4..59 at every corner.
- The model's worst distance from 5.0 MHz reaches 0.84 MHz at fast_cold (limit 0.75): its
  parameters come from the schematic blocks, whose lines now carry the drawn wiring while
  the drawn switches' junctions are smaller, so it sees the lines under-compensated.
- The core's insertion-loss row counts as schematic because the rig's bias, calibration,
  precharge and phase-generator blocks are not drawn; the core's MIM area exceeds the
  kit's recommended total per chip (MIM.gR).
- From empty nodes at slow_cold the calibration lands 5 codes lower than from an
  operating point (4.30 MHz, make whole-empty), not yet explained.
- Not run yet: the crossings and the model's mismatch draws (stretch row). A code held
  from one end of the temperature range to the other keeps the passband at 4.53 MHz
  (slow_hot) and 4.26 MHz (slow_cold), the latter 0.01 MHz inside the limit (frozen_code).
