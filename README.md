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

Figures from one run of `.ci/run` on a clean clone with an empty HOME, 25 December 2026,
commit 7a964e9 (`signoff run` on signoff/filter.toml and signoff/core.toml). The filter
rows run on the drawn core's extraction inside the schematic rig (marked extracted); the
blocks outside the core are schematics; the model rows are the Python model with its
parameters from block runs of the same corner. signoff/core.toml ends SIGNOFF PASS;
signoff/filter.toml's open items stand in signoff/pending (marked listed). The datasheet
(`doc/datasheet.rst`) has the full table.

| row | limit | tt | slow_cold | slow_hot | fast_cold | source, bench |
|---|---|---|---|---|---|---|
| function / offset, 0.9 GHz | 4.25..5.75 MHz | 4.94 | 4.42 | 4.48 | 5.50 | extracted, whole |
| offset, 0.3 GHz | 4.25..5.75 MHz | 5.01 | 4.80 | 4.78 | 5.24 | extracted, whole |
| offset_mismatch, 0.3 GHz, 4 draws | 4.25..5.75 MHz | 5.05, 5.16, 4.93, 5.11 | - | - | - | extracted, whole |
| insertion_loss | <= 5 dB | 3.14 | 2.75 | 3.11 | 3.29 | extracted, whole |
| insertion_loss_extracted (core alone) | <= 5 dB | 3.29 | 2.94 | 3.03 | 3.36 | extracted, core (signoff/core.toml) |
| attenuation | >= 8 dB | 8.88 | 8.41 | 8.16 | 8.59 | extracted, whole |
| blocker | <= 1 dB | 0.017 | -0.062 | -0.038 | -0.004 | extracted, blocker |
| cmfb_pm (worst of switches off, p1 on, phases running, replica) | >= 50 deg | 63.0 | 67.5 | 72.9 | 61.5 | schematic, cmfb (at the calibration block's code) |
| cmfb_pm_running (own) | >= 50 deg | 63.0 | 67.8 | 72.9 | 64.6 | schematic, cmfb (phases running: 0.69 to 1.03 MHz crossover) |
| cal_time | <= 2 us | 1.431 | 1.431 | 1.431 | 1.431 | extracted, whole (58th clkref edge) |
| power, 0.9 GHz | <= 11 mW | 8.75 | - | - | - | extracted, whole |
| startup | <= 1 us | 0.64 | 0.78 | 0.78 | 0.69 | extracted, startup |
| model_match (calibrated against calibrated) | <= 0.3 MHz | 0.071 | 0.184 | 0.053 | 0.026 | model and extracted, model |
| model_range | <= 0.75 MHz | 0.148 | 0.473 | 0.464 | 0.327 | model, model |
| rf_dc (own, whole, 0.3 / 0.9 GHz) | <= 10 mV | 2.2 / 2.2 | 1.7 / 1.8 | 0.4 / 0.3 | 1.6 / 2.3 | extracted, whole |
| rf_dc_open_loop / rf_dc_blocker (own) | <= 10 mV | 0.9 / 2.2 | 0.7 / 5.3 | 1.2 / 2.7 | 1.5 / 2.7 | extracted, open_loop / blocker |
| rf_dc_mismatch (own), 4 draws at tt | <= 10 mV | 2.2, 19.6, 9.8, 17.2 (listed) | - | - | - | extracted, whole |
| cal_error (own) | +-3 % | -0.56 | -1.64 | -1.53 | +2.00 | schematic, cal |
| cal_search_offset a / b (own) | 1..62 | 24 / 27 | 46 / 55 | 45 / 55 | 10 / 12 | schematic, cal_offset |
| cal_gm_drift (own) | +-3 % | -0.65 | +0.15 | +0.15 | -1.35 | schematic, cal_temp |
| cgm_start (own) | <= 1000 ns | 684 | 537 | 805 | 563 | schematic, cgm_ref (overshoot under 0.001 %) |
| phase edge / power / line C (own) | 60 ps / 6.5 mW / 0.7 pF | 49.4 / 7.00 / 0.797 | 57.9 / - / 0.799 | 64.3 / - / 0.801 | 38.2 / - / 0.795 | schematic with the drawn wire loads, phase_path (out of reach, listed) |
| noise_figure (stretch estimate) | <= 6 dB | 5.23 | 4.61 | 5.75 | 4.75 | schematic core, noise (.noise, not a periodic noise analysis) |
| flow violations / setup / hold | 0 / >= 0 / >= 0 ns | 0 / 17.19 / 0.097 | - | - | - | routed logic, flow (slow and fast libraries, 5 % derate) |

Codes: whole 26, 51, 49, 12; the calibration block 26, 53, 52, 11; blocker 26, 53, 49, 12
(tt, slow_cold, slow_hot, fast_cold). Before calibration (open_loop, code 32, stretch
row): 5.15, 3.57, 3.70, 6.86 MHz. The model's own search lands at 25, 50, 49, 10; its
attenuation at f0 - 60 MHz is 9.14, 8.74, 8.74, 8.74 dB against the transistors' 8.89,
8.41, 8.10, 8.60 dB at their code. The pairs' common-mode step at a phase's end
(open_loop, V2): 6.67, 5.98, 5.88, 8.11 mV. The drawn core is 610.9 x 330.8 um
(0.202 mm2), DRC clean with MIM.gR and MIM.g, LVS matched (343 devices), 9.1 pF of wiring
extracted; the IP holds 109,949 um2 of MIM by its netlists (`make mim-area`).

Outside CI (records in doc/, runs of 25 December 2026): `make mismatch` (16 draws of whole
at 0.9 GHz, tt): offset mean 4.979 MHz, sigma 0.086 MHz, worst 4.852 MHz; the lines' DC
over 10 mV in 8 of 16 draws, worst 41.0 mV (listed). `make crossings` (25 December 2026): startup 1.097
us at ff_cold_pwcs and the calibration error +3.63 % at ff_hot_lv miss (listed); the rest
holds, the CM loops 57.2 to 58.5 deg (the running case 58.1 to 74.0).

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

The CI run of 25 December 2026 (commit 7a964e9, a clean clone, 8 cores) took 4506 s
(75 min) against the 60 min aim (listed under speed): signoff/filter.toml 4458 s, of which
its spec 3503 s and its faults 954 s (cmfb_zero_resistor_short 560 s, cref_units_short
953 s, logic_chop_not_inverted 1 s, run side by side), and signoff/core.toml 505 s beside
it (its layout fault 23 s). The cmfb bench runs the calibration block from reset before its
AC analysis (about 1.5 min of its 2.5 at tt). `make test` starts 1.5 signoff runs a core: signoff shares -j
among the faults, and with one run a core the model fault's four corners ran two at a time
(38 min in the run before, doc/failures.md 44). The model bench runs the transistors'
calibration and multitone beside its own block runs.

The calibrating benches hold clk2x until 50 ns before done (done at 1.431 us); the window
is 1/3 us on a 3 MHz tone grid from 60 ns after the phases start (doc/failures.md 14).
Single runs here (`signoff sim`, six at once on eight cores, the extracted core):

| bench | target | time | points an f0 period after done |
|---|---|---|---|
| whole, 0.9 GHz, tt / slow_cold | 6 min | 15.1 / 15.4 min | 114 |
| blocker, tt | 5 min | 19.0 min | - |
| open_loop, tt | 4 min | 12.0 min | 118 |
| model, tt / slow_cold (its multitone alone 12.2 min) | 5 min | 17.0 / 17.3 min | - |
| cmfb, tt (schematic core; the calibration block from reset 1.6 min, then the AC 0.9 min, each timed as its own run, two at once on eight cores) | - | 2.5 min | - |

A time point costs about 15.5 ms of CPU on the extracted core (9.5 ms on the schematic
core before) at about 5 Newton iterations a point; the targets of whole, blocker,
open_loop and model are missed (signoff/pending, speed). The sign-off starts 1.5 runs a
core (`SIGNOFF_JOBS`, from `JOBS`, default `nproc`); each ngspice run is single-threaded.

## Documents
- `doc/datasheet.rst`: the user guide with the electrical characteristics and the main
  curves (`tools/datasheet_plots.py` writes the plots from a sign-off run).
- `doc/design_review.rst`: every review finding (R1 to R10, S1 to S4, C1 to C10, P1 to
  P5, D1 to D6, E1 to E8, V1 to V5), its failing case, fix, test or run, and status.
- `doc/mismatch.md`, `doc/crossings.md`: the records of `make mismatch` and `make
  crossings` (generated by `tools/runs_report.py`).
- `doc/attempts/`: the records of the attempts behind the rows that stand out of reach.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/layout.png`: the drawn core (written by `layout/plot_layout.py`).
- `signoff/pending`: every unmet row and every part not built or not run yet.
