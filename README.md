# avert-blocker: 4-path shifted channel-select filter (IHP SG13G2, sg13_lv)

A differential one-port 4-path (N-path) channel-select filter for sub-GHz receivers, at
transistor level on the open IHP SG13G2 kit (sg13_lv devices, 1.2 V). It sits on the line
from the antenna-side source (50 ohm per side) to the LNA's gate input. A 2f0 clock gives
four 25 % phases at f0 = 0.3 to 0.9 GHz; two shift cells cross-couple the I and Q baseband
capacitors, so the passband sits G_m/(2 pi C_BB) below f0. At start-up a calibration
against a switched-capacitor resistor clocked by a fixed 40 MHz reference sets
G_m = 8 f_ref C_ref, so the shift is

    df = 8 f_ref C_ref / (2 pi C_BB) = 8 * 40 MHz * 10.3 pF / (2 pi * 99 pF) = 5.3 MHz

where C_BB is what each baseband node shows to the differential signal: opposite nodes
(b1 and b3, b2 and b4) carry opposite voltages, so a floating capacitor C_f between them
counts twice, C_BB = 2 C_f + C_g + wiring. The N-path's own pull toward f0 (a few %; the
model in `model/` gives it) brings the shift to about 5.0 MHz: a ratio of cap_cmim arrays
of one unit and one fixed frequency at every corner, so no bias is retuned by hand. The DAC's unit current follows a constant-G_m reference inside bias_dac, so the
calibrated G_m holds over temperature.

## Block diagram

    rfp/rfn (50 ohm source via 1 nF) ──┬── LNA gate (20 pF, 5 kohm, 0.3 pF per side)
                                       ├── line_pre: lines to a vdd/4 copy while done is low
        filter_core ── switch_bank: rfp->b_k on g_k, rfn->b_k+2 on g_k, compensation c+/c-
          │              bb_pair (b1, b3), bb_pair (b2, b4): C_f 43 pF between, C_g 9.8 pF a node
          │              shift_cell I: (b4, b2) -> (b1, b3); shift_cell Q: (b1, b3) -> (b2, b4)
          │              cmfb_core: senses b1..b4, drives both cells' loads
          └─ 4 x phase_driver <─ p1..p4 <─ phase_gen (en = done) <─ clk2x
        clkref (40 MHz) ─> cal_loop: replica gm_slice + own cmfb + 2 sc_resistor + hold + strongarm
                               │ cmp
        rst_n ─> sar_cal (SystemVerilog, Icarus in d_cosim) ─> d[5:0] ─> bias_dac ─> vtail
        iref 10 uA (start) ─> bias_dac: constant-G_m reference ─> vtail (17 slices), vcm = 0.30 V             └─> done

Leaves are xschem schematics in `xschem/` (switch_bank, bb_pair, line_pre, phase_gen,
phase_driver, gm_slice, cmfb (the replica's), cmfb_core (the core's), shift_cell, bias_dac,
sc_resistor, strongarm); the levels
above are hand-written SPICE in `spice/` (filter_core, cal_loop, sar_io, npath_analog,
npath_filter); the SAR logic is `rtl/sar_cal.sv`. Benches are plain ngspice decks in
`benches/` around one shared fixture (`benches/fixture.sp`); the measurement code they
use is `meas/`, with its tests in `tests/`. `layout/` draws filter_core in Magic; `flow/`
runs sar_cal through the kit's stock OpenROAD flow; `model/` is the filter's Python model
(an exact piecewise-linear solution of the switched network and the calibration's
searches), whose `model` bench takes its parameters from block runs of each corner.
The datasheet is `doc/datasheet.rst`.

## Results

Figures from one run of `.ci/run` on a clean clone, 23 December 2026 (`signoff run` on
signoff/filter.toml and signoff/core.toml, commit 5d64740). The filter rows run on the
drawn core's extraction inside the schematic rig (marked extracted); the blocks outside
the core are schematics. Rows marked listed stand in signoff/pending. The datasheet
(`doc/datasheet.rst`) has the full table.

| row | limit | tt | slow_cold | slow_hot | fast_cold | source, bench |
|---|---|---|---|---|---|---|
| function / offset, 0.9 GHz | 4.25..5.75 MHz | 5.12 | 4.54 | 4.72 | 5.62 | extracted, whole |
| offset, 0.3 GHz | 4.25..5.75 MHz | 5.11 | 4.91 | 5.01 | 5.37 | extracted, whole |
| offset_mismatch, 0.3 GHz, 4 draws | 4.25..5.75 MHz | 5.13, 5.09; two draws no figure, lines 12.0 and 11.5 mV from vcm (listed) | - | - | - | extracted, whole |
| insertion_loss | <= 5 dB | 3.16 | 2.77 | 3.18 | 3.31 | extracted, whole |
| insertion_loss_extracted (core) | <= 5 dB | 3.19 | 2.73 | 2.96 | 3.37 | extracted core in the schematic rig, core (counted as schematic: listed) |
| attenuation | >= 8 dB | 9.01 | 8.50 | 8.09 | 8.76 | extracted, whole |
| blocker | <= 1 dB | 0.002 | -0.057 | -0.028 | -0.005 | extracted, blocker |
| cmfb_pm | >= 50 deg | 63.1 | 65.1 | 75.2 | 56.1 | schematic, cmfb |
| cal_time | <= 2 us | 1.431 | 1.431 | 1.431 | 1.431 | whole (58th clkref edge) |
| power, 0.9 GHz | <= 11 mW | 9.15 | 8.13 | 9.55 | 9.14 | extracted, whole |
| startup | <= 1 us | 0.64 | 0.85 | 0.78 | 0.54 | extracted, startup |
| cal_search_offset a / b | 1..62 | 22 / 27 | 47 / 59 | 47 / 55 | 8 / 9 | schematic, cal_offset |
| flow_violations / setup / hold | 0 / >= 0 / >= 0 ns | 0 / 17.19 / 0.097 | - | - | - | routed logic, flow (slow and fast libraries, 5 % derate) |
| cal_error (own, +-3 %) | | +0.36 | -2.11 | -0.61 | +2.32 | schematic, cal |
| cgm_start (own, <= 1000 ns) | | 724 | 568 | 852 | 596 | schematic, cgm_ref (no overshoot) |
| phase edge / power / line C (own) | 60 ps / 6.5 mW / 0.7 pF | 49.5 / 7.01 / 0.797 | 58.0 / - / 0.799 | 64.4 / - / 0.801 | 38.3 / - / 0.795 | schematic with the drawn wire loads, phase_path (listed) |

Calibrated codes 26 (tt), 54 (slow_cold), 54 (slow_hot), 9 (fast_cold). Before
calibration (open_loop, code 32, extracted, stretch row): 5.29, 3.73, 3.86, 6.99 MHz.
The model rows (model bench): model_match 0.116 (tt), 0.113 (slow_hot), 0.116 MHz
(fast_cold); model_range 0.146, 0.159, 0.570 MHz; at slow_cold the model bench's transistor multitone (open_loop at the
model's code 61) failed its operating point in that run; with the node set of
doc/failures.md 33 a signoff sim run of the model bench gives 0.228 / 0.158 MHz there; the noise
and G_m-drift figures are in the datasheet. The drawn core is 611.8 x 767.4 um
(0.470 mm2): LVS matches, capacitance is extracted, DRC passes every rule but the kit's
recommended total MIM area per chip (listed).

## Set-up and commands

On a fresh machine, with ngspice, xschem, Icarus Verilog, Magic and `signoff` installed
and the kit under `PDK_ROOT` (default `/opt/pdk`):

    python3 -m pip install numpy matplotlib pytest

Then:

    make sim     # the main job: whole circuit from reset at typical, f0 = 0.9 GHz, clk2x
                 # running from the start; prints its figures and writes
                 # build/sim/whole_response.png (about 20 minutes); checks its tools first
    make test    # what CI runs: build, measurement tests, logic benches, sign-off

`make` alone builds every netlist (xschem, with the kit's xschemrc through
`xschem/xschemrc`), the bench views of two levels (`tools/derive_views.py`) and the
Icarus image of sar_cal into `build/`; nothing built is committed.

The project needs `signoff`, the sign-off tool installed on the machine: `make test`
runs `signoff run` on every configuration in `signoff/`, which simulates every bench at
every corner and holds each figure to the locked limits. Its last line is the verdict,
and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, the one list of what is not met or not built yet, which CI
prints.

Longer runs, outside CI, each printing its result:

| target | runs |
|---|---|
| `make phase-path` | the phase path at the four corners, 0.3 and 0.9 GHz |
| `make cal CORNER=c` | the calibration block from reset, the forced comparator offset, G_m drift |
| `make cases` | review cases: reset mid-calibration, clkref held low, CM step while filtering, a code held across the temperature range (open_loop at slow_hot and slow_cold holding the cal bench's code of the other end), no compensation nodes (against the filter as it is), one cell reversed |
| `make whole-empty` | whole from empty nodes (no operating point) at slow_cold |
| `make compression` | blocker at tt, 0.9 GHz, at four levels (-5 to +7 dBm); writes doc/datasheet_compression.png |
| `make mismatch` | 16 fixed-seed draws of whole at 0.9 GHz, tt; writes doc/mismatch.md |
| `make crossings` | open_loop, startup, cmfb, cal, cal_offset and phase_path at the crossings (phase_path also at sf and fs); writes doc/crossings.md |
| `make layout` | the drawn core into build/layout |
| `make mim-area` | the IP's MIM area counted from its netlists, by block, and its largest device |

## Speed (one run, one corner, one thread)

The last CI run (commit 5d64740) took 4990 s (83 min) on 8 cores: signoff/filter.toml 4216 s,
signoff/core.toml 740 s (the run before, 4045 s); the target once the extracted core runs is 45 min (listed under speed). The calibrating benches hold clk2x until 50 ns before
done (done at 1.43 us); the window is 1/3 us on a 3 MHz tone grid from 60 ns after the
phases start, which keeps the fit within 0.05 MHz of a longer settling at tt
(doc/failures.md 14).

Each bench's time at tt in the run of 4045 s (one ngspice thread a run, eight runs at a time on
eight cores; filter rows on the extracted core), from its run folder's first and last files:

| bench | target | time, CI run | periods after done |
|---|---|---|---|
| whole, 0.9 GHz | 6 min | 9.8 min | 360 |
| blocker | 5 min | 13.0 min | 470 |
| open_loop / core | 4 min | 7.5 min / 7.7 min | 360 |
| model (block runs and one multitone) | 5 min | 11.0 min | 360 |
| startup | 2 min | 3.7 min | - |
| cal / phase_path / flow | 2 min | 1.5 / 0.8 / 2.5 min | - |
| cmfb / cgm_ref / noise | 2 min | 15 / 7 / 2 s | - |

On the schematic core a point cost about 9.5 ms of CPU once the phases ran (113 points an
f0 period). The targets of whole, blocker, open_loop, model and startup are missed
(signoff/pending, speed). The sign-off starts one run a core (`JOBS`, default
`nproc`); each ngspice run is single-threaded.

## Documents
- `doc/datasheet.rst`: the user guide with the electrical characteristics and the main
  curves (`tools/datasheet_plots.py` writes the plots from a sign-off run).
- `doc/design_review.rst`: every review finding (R1 to R10, S1 to S4, C1 to C10, P1 to
  P5, D1, D2), its failing case, fix, test or run, and status.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/layout.png`: the drawn core (written by `layout/plot_layout.py`).
- `signoff/pending`: every unmet row and every part not built or not run yet.
