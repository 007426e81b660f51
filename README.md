# avert-blocker: 4-path shifted channel-select filter (IHP SG13G2, sg13_lv)

A differential one-port 4-path (N-path) channel-select filter for sub-GHz receivers, at
transistor level on the open IHP SG13G2 kit (sg13_lv devices, 1.2 V). It sits on the line
from the antenna-side source (50 ohm per side) to the LNA's gate input. A 2f0 clock gives
four 25 % phases at f0 = 0.3 to 0.9 GHz; two shift cells cross-couple the I and Q baseband
capacitors, so the passband sits G_m/(2 pi C_BB) below f0. At start-up a calibration
against a switched-capacitor resistor clocked by a fixed 40 MHz reference sets
G_m = 8 f_ref C_ref, so the shift is

    df = 8 f_ref C_ref / (2 pi C_BB) = 8 * 40 MHz * 10.8 pF / (2 pi * 97.9 pF) = 5.6 MHz

before the drawn b nodes' wiring (about 5 pF a node) and the N-path's own pull toward f0
(a few %; the model in `model/` gives it), which bring it to about 5.0 MHz: a ratio of two
cap_cmim arrays of one unit and one fixed frequency at every corner, so no bias is retuned
by hand. The DAC's unit current follows a constant-G_m reference inside bias_dac, so the
calibrated G_m holds over temperature.

## Block diagram

    rfp/rfn (50 ohm source via 1 nF) ──┬── LNA gate (20 pF, 5 kohm, 0.3 pF per side)
                                       ├── line_pre: lines to a vdd/4 copy while done is low
        filter_core ── switch_bank: rfp->b_k on g_k, rfn->b_k+2 on g_k, compensation c+/c-
          │              b1..b4: bb_cap 100 pF each, DC = vcm
          │              shift_cell I: (b4, b2) -> (b1, b3); shift_cell Q: (b1, b3) -> (b2, b4)
          │              cmfb: senses b1..b4, drives both cells' loads
          └─ 4 x phase_driver <─ p1..p4 <─ phase_gen (en = done) <─ clk2x
        clkref (40 MHz) ─> cal_loop: replica gm_slice + own cmfb + 2 sc_resistor + hold + strongarm
                               │ cmp
        rst_n ─> sar_cal (SystemVerilog, Icarus in d_cosim) ─> d[5:0] ─> bias_dac ─> vtail
        iref 10 uA (start) ─> bias_dac: constant-G_m reference ─> vtail (17 slices), vcm = 0.30 V             └─> done

Leaves are xschem schematics in `xschem/` (switch_bank, bb_cap, line_pre, phase_gen,
phase_driver, gm_slice, cmfb, shift_cell, bias_dac, sc_resistor, strongarm); the levels
above are hand-written SPICE in `spice/` (filter_core, cal_loop, sar_io, npath_analog,
npath_filter); the SAR logic is `rtl/sar_cal.sv`. Benches are plain ngspice decks in
`benches/` around one shared fixture (`benches/fixture.sp`); the measurement code they
use is `meas/`, with its tests in `tests/`. `layout/` draws filter_core in Magic; `flow/` runs sar_cal through the kit's stock
OpenROAD flow.

## Results

Figures from the CI run of `.ci/run` on a clean clone, 23 December 2026 (`signoff run`
on signoff/filter.toml and signoff/core.toml), each marked schematic or extracted with
its bench; the core row and the drawn core's checks from the same run. The whole and
blocker benches run from reset through calibration.

| row | limit | tt | slow_cold | slow_hot | fast_cold | source, bench |
|---|---|---|---|---|---|---|
| function_tt / function / offset, 0.9 GHz | 4.25..5.75 MHz | 5.031 | 4.663 | 4.578 | 5.549 | schematic, whole |
| offset, 0.3 GHz | 4.25..5.75 MHz | 4.900 | 4.807 | 4.766 | 5.105 | schematic, whole |
| offset_mismatch, 0.3 GHz, 4 draws | 4.25..5.75 MHz | 4.904, 4.838, no figure, no figure (lines 14.8 and 10.7 mV off vcm; fitted 4.904, 4.940) | - | - | - | schematic, whole, CI run (listed) |
| insertion_loss | <= 5 dB | 3.45 | 2.92 | 3.16 | 3.76 | schematic, whole |
| insertion_loss_extracted | <= 5 dB | 3.18 | 2.66 | 2.77 | 3.41 | extracted core in the schematic rig, core (counted as schematic: listed) |
| attenuation | >= 8 dB | 8.62 | 8.48 | 8.17 | 8.11 | schematic, whole |
| blocker | <= 1 dB | 0.016 | -0.112 | no figure: lines 10.8 mV off vcm (listed) | 0.067 | schematic, blocker (from reset, at the code whole finds) |
| cmfb_pm | >= 50 deg | 63.3 | 65.7 | 69.1 | 58.4 | schematic, cmfb |
| cal_time | <= 2 us | 1.431 | 1.431 | 1.431 | 1.431 | schematic, whole (58th reference edge at every corner) |
| power | <= 11 mW | 9.28 | - | - | - | schematic, whole |
| startup | <= 1 us | 1.015 | 1.391 | 1.419 | 0.707 | schematic, startup (listed) |
| cal_error (own, <= 3 %) | | +0.78 | +0.34 | -0.43 | +4.33 (listed) | schematic, cal |
| phase duty error / gap / overlap (own, <= 1 %) | | 0.65 / 0 / 0.53 | 0.69 / 0.28 / 0 | 0.64 / 0.47 / 0 | 0.85 / 0 / 0.67 | schematic, phase_path, 0.9 GHz |
| noise_figure (stretch, estimate from .noise) | <= 6 dB | 5.11 | 5.09 | 5.60 | 4.71 | schematic, noise |
| logic_bench / logic_reset | 0 | 0 / 0 | - | - | - | RTL, Icarus, logic |
| flow_violations / flow_setup / flow_hold | 0 / >= 0 / >= 0 ns | 0 / 17.19 / 0.097 (worst of the slow and fast libraries, 5 % derate) | - | - | - | routed logic, flow (OpenROAD, `signoff sim` of 23 December 2026) |
| model_match / model_range | <= 0.3 / <= 0.75 MHz | 0.060 / 0.231 (model 5.004 MHz against 4.944 in transistors at code 26; 4.77 MHz at 0.3 GHz) | - | - | - | model with schematic block runs, model bench (`signoff sim`, 23 December 2026) |

Calibrated codes 26 (tt), 34 to 35 (slow_cold), 55 (slow_hot), 9 (fast_cold), all inside
4..59; both searches' codes inside 1..62 also with a forced 3-sigma comparator offset.
RF lines against vcm in whole: 2.3 (tt), 2.6, 8.5 and 7.9 mV at 0.9 GHz (limit 10).
Before calibration (open_loop, code 32, stretch row): 5.23 (tt), 4.41, 3.74, 6.98 MHz.
Power at tt, 0.9 GHz (whole, schematic, 9.28 mW): core (drivers, switches, shift cells,
cmfb) 7.79, phase generator 1.04, bias and calibration 0.45, logic buffers 0.0001 mW
(the Icarus logic itself draws nothing in a simulation). The drawn core is 611.8 x
770.7 um (0.473 mm2): LVS matches and capacitance is extracted; DRC passes every rule but
the kit's recommended total MIM area per chip (listed).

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
| `make cases` | review cases: reset mid-calibration, clkref held low, CM step while filtering, no compensation nodes (against the filter as it is), one cell reversed |
| `make whole-empty` | whole from empty nodes (no operating point) at slow_cold |
| `make mismatch` | 16 fixed-seed draws of whole at 0.9 GHz, tt; writes doc/mismatch.md |
| `make crossings` | open_loop, startup and cmfb at the crossings; writes doc/crossings.md |
| `make layout` | the drawn core into build/layout |

## Speed (one run, one corner, one thread)

Measured at tt on this machine while other runs shared it (whole: `signoff sim`, 8 cores
busy). The CI run took 2241 s in all: signoff/core.toml 538 s, signoff/filter.toml
1673 s (8 runs at a time). The calibrating benches hold clk2x until 50 ns before done (done at 1.45 us);
the window is 1/3 us on a 3 MHz tone grid from 60 ns after the phases start, which keeps
the fit within 0.05 MHz of a longer settling at tt (doc/failures.md 14).

| bench | target | time | periods after done | points after done (per f0 period) | points before done |
|---|---|---|---|---|---|
| whole, 0.9 GHz | 6 min | 7.9 min | 360 | 43,500 (113) | 10,100 |
| blocker | 5 min | 9.7 min | 470 | about 53,000 (113) | about 10,000 |
| open_loop / core | 4 min | about 7 min / 9.4 min | 360 | about 40,000 (113) | - |
| cmfb, noise, phase_path, cal | 2 min | 4 s to 1 min | - | - | - |
| startup | 2 min | about 2 min | - | - | - |

A point costs about 9.5 ms of CPU once the phases run (before: 17 ms in the first
circuit's deck, 56,000 points before done). The targets of whole, blocker and open_loop
are missed (signoff/pending, speed). The sign-off starts one run a core (`JOBS`, default
`nproc`); each ngspice run is single-threaded.

## Documents
- `doc/design_review.rst`: every review finding (R1 to R10, S1 to S4, C1 to C10, P1 to
  P5), its failing case, fix, test or run, and status.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/layout.png`: the drawn core (written by `layout/plot_layout.py`).
- `signoff/pending`: every unmet row and every part not built or not run yet.
