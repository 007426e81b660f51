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
             └─ filter_core (drawn): switch_bank + 4 phase_driver, 2 x bb_pair
                  (b1, b3) and (b2, b4), shift_cell I and Q (8 gm_slice each), cmfb_core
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

Baseband capacitors and area
----------------------------

Each baseband pair is a floating capacitor C_f (44 units of cap_cmim, half with their top
plate on each node) between opposite nodes, which carry opposite signals, with C_g (10
units) from each node to vss: the differential signal sees C_BB = 2 C_f + C_g + wiring,
about 100 pF a node, while the core's common-mode loop (cmfb_core) sees only C_g and the
wiring; the common-mode loop's sense bypass (four 0.25 pF MIM, one a node) adds to C_BB too. Every capacitor that no ratio depends on (the test legs' reservoirs, both cmfbs'
zero capacitors, the DAC's decoupling) is MOS.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - MIM area of the IP
     - 109,949 um2 (budget 120,000)
     - counted from the netlists (``make mim-area``): core 84,590, cal_loop 25,360
   * - MIM area of the drawn core
     - 89,189 um2
     - the drawn array with its dummy units
   * - largest MIM device
     - 650 um2 (25.5 x 25.5 um; the kit's limit 5,625)
     - netlists
   * - drawn core
     - 610.9 x 330.8 um (0.202 mm2)
     - layout/filter_core.tcl; DRC clean including MIM.gR and MIM.g, LVS matched

The kit's rule on the total MIM area per chip (MIM.gR) is checked on the drawn core; the
IP's total is counted from the netlists until a drawn top cell holds every block.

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
the bias reference keeps it within 1.4 % from -40 to 85 C at a held code.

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

Figures from the sign-off run of 25 December 2026 (``.ci/run`` on a clean clone at commit
7a964e9; ``signoff run signoff/filter.toml`` and ``signoff/core.toml``), and from ``make
mismatch`` where marked. Source: *extracted* is the drawn core's extraction inside the
schematic rig; *schematic* the blocks' schematics; *model* the Python model with its
parameters from block runs of the same corner and from the drawn core.

.. list-table::
   :header-rows: 1

   * - characteristic
     - limit
     - typical (tt)
     - worst over the corners
     - source, bench
   * - passband offset below f0 after calibration, 0.9 GHz
     - 4.25 to 5.75 MHz
     - 4.94
     - 4.42 (slow_cold); 5.50 (fast_cold)
     - extracted, whole
   * - passband offset, 0.3 GHz
     - 4.25 to 5.75 MHz
     - 5.01
     - 4.78 (slow_hot); 5.24 (fast_cold)
     - extracted, whole
   * - offset over mismatch, 16 draws at 0.9 GHz
     - 4.25 to 5.75 MHz
     - mean 4.979, sigma 0.086
     - worst 4.852
     - extracted, whole (make mismatch, 25 December 2026)
   * - offset before calibration (code 32), 0.9 GHz
     - reported
     - 5.15
     - 3.57 (slow_cold) to 6.86 (fast_cold)
     - extracted, open_loop
   * - insertion loss, 0.9 GHz
     - at most 5 dB
     - 3.14
     - 3.29 (fast_cold)
     - extracted, whole
   * - insertion loss of the core alone, 0.9 GHz
     - at most 5 dB
     - 3.29
     - 3.36 (fast_cold)
     - extracted, core
   * - attenuation at f0 - 60 MHz, 0.9 GHz
     - at least 8 dB
     - 8.88
     - 8.16 (slow_hot)
     - extracted, whole
   * - compression by a -5 dBm blocker at f0 + 80 MHz
     - at most 1 dB
     - 0.017
     - -0.062 (slow_cold)
     - extracted, blocker
   * - RF lines' DC from vcm, after calibration
     - at most 10 mV
     - 2.2
     - 2.3 (fast_cold); mismatch draws up to 19.6 (not met)
     - extracted, whole
   * - CM loops' phase margin (core: switches off, p1 on, phases running; replica)
     - at least 50 deg
     - 63.0
     - 61.5 (fast_cold, switches off)
     - schematic, cmfb
   * - core's CM loop while the phases run (lines' 2 nF on the b nodes)
     - at least 50 deg
     - 63.0 at 0.90 MHz
     - 63.0 (tt); crossover 0.69 to 1.03 MHz
     - schematic, cmfb
   * - calibration time (done after reset release)
     - at most 2 us
     - 1.431
     - 1.431 (58th clkref edge at every corner)
     - extracted, whole
   * - supply power, 0.9 GHz
     - at most 11 mW
     - 8.75
     - budgeted at tt
     - extracted, whole
   * - start-up of every bias and loop
     - at most 1 us
     - 0.64
     - 0.78 (slow_hot)
     - extracted, startup
   * - calibration error (G_m against 8 f_ref C_ref)
     - +-3 %
     - -0.56
     - -1.64 (slow_cold); +2.00 (fast_cold)
     - schematic, cal
   * - G_m at a held code, 85 C against -40 C
     - +-3 %
     - -0.65
     - -1.35 (fast_cold)
     - schematic, cal_temp
   * - noise figure at the passband peak (estimate)
     - at most 6 dB (stretch)
     - 5.23
     - 5.75 (slow_hot)
     - schematic, noise (.noise)
   * - model against transistors, calibrated, 0.9 GHz
     - at most 0.3 MHz
     - 0.071
     - 0.184 (slow_cold)
     - model and extracted, model
   * - model's worst distance from 5.0 MHz, 0.3 to 0.9 GHz
     - at most 0.75 MHz
     - 0.148
     - 0.473 (slow_cold)
     - model, model
   * - routed SAR logic: violations, setup and hold slack
     - 0, at least 0, at least 0 ns
     - 0, 17.19, 0.097 ns
     - worst of the slow and fast libraries, 5 % derate
     - OpenROAD, flow

Main curves
-----------

The plots are written by ``tools/datasheet_plots.py`` from the sign-off run named above
(``build/signoff/filter`` of the CI run at commit 7a964e9): the response after calibration at tt (the model's curves at
0.3, 0.6 and 0.9 GHz with the transistors' tones at 0.3 and 0.9 GHz), the offset against
f0 at each corner (model, with the transistor points on the extracted core) and the
power split at tt, 0.9 GHz.

.. image:: datasheet_hf.png
.. image:: datasheet_offset.png
.. image:: datasheet_power.png

Compression of the passband tone against the blocker's level at f0 + 80 MHz (``make
compression``, tt, 0.9 GHz, extracted core, run of 23 December 2026 at commit 5d64740, on
the core before the floating pairs; not rerun on the present core): 0.01 dB at -5 dBm,
-0.11 at +1, -0.13 at +4 dBm; at +7 dBm the RF lines sat 21.4 mV from vcm, so that point
failed its own check (marked).

.. image:: datasheet_compression.png
.. image:: layout.png

Not met
-------

Each of these stands in ``signoff/pending`` with its figures.

- Mismatch: the offset holds in every draw, but the RF lines' DC leaves vcm after done:
  two of the four sign-off draws (tt, 0.3 GHz) at 19.6 and 17.2 mV, and 8 of 16 draws of
  ``make mismatch`` over the 10 mV budget (worst 41.0 mV): the kept code is applied at
  done, as the phases start, and in draws whose two searches split widely it steps the
  cells' current while the lines slow the common-mode loop.
- The phase path with the drawn gate wiring and the 168 um switches (out of reach after
  three attempts): edges 64.3 ps at slow_hot (budget 60), 7.00 mW at tt (budget 6.5; the
  filter's 11 mW holds), 0.80 pF a line (budget 0.7).
- Crossings: start-up takes 1.097 us at fast and cold with slow passives, and the
  calibration error is +3.63 % at fast and hot at 1.14 V with fast passives.
- The model's own search lands 1 to 3 codes below the transistors' calibration; it leaves
  out the noise estimate, the C_BB mismatch image and the comparator's offset, and runs no
  mismatch draws.
- The kit's per-chip MIM rule is checked on the drawn core only; the IP's total is counted
  from its netlists. The replica keeps running after done.
- CI takes longer than its 60 min aim (figure in ``signoff/pending`` under speed).
