# avert-blocker: 4-path shifted channel-select filter (IHP SG13G2, sg13_lv)

A differential one-port 4-path (N-path) channel-select filter for sub-GHz receivers, at
transistor level on the open IHP SG13G2 kit (sg13_lv devices, 1.2 V). It sits on the line
from the antenna-side source (50 ohm per side) to the LNA's gate input. A 2f0 clock gives
four 25 % phases at f0 = 0.3 to 0.9 GHz; two shift cells cross-couple the I and Q baseband
capacitors, so the passband sits G_m/(2 pi C_BB) below f0. At start-up a calibration
against a switched-capacitor resistor clocked by a fixed 40 MHz reference sets
G_m = 8 f_ref C_ref, so the shift is

    df = 8 f_ref C_ref / (2 pi C_BB) = 8 * 40 MHz * 9.8 pF / (2 pi * 100 pF) = 4.99 MHz

at every corner, a ratio of two cap_cmim arrays and one fixed frequency: no bias is
retuned by hand.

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
        iref 10 uA ─> bias_dac ─> vtail (17 slices), vcm = 0.30 V             └─> done

Leaves are xschem schematics in `xschem/` (switch_bank, bb_cap, line_pre, phase_gen,
phase_driver, gm_slice, cmfb, shift_cell, bias_dac, sc_resistor, strongarm); the levels
above are hand-written SPICE in `spice/` (filter_core, cal_loop, sar_io, npath_analog,
npath_filter); the SAR logic is `rtl/sar_cal.sv`. Benches are plain ngspice decks in
`benches/` around one shared fixture (`benches/fixture.sp`); the measurement code they
use is `meas/`, with its tests in `tests/`. `layout/` draws filter_core in Magic.

## Results

All figures are schematic-level ngspice runs; no layout is drawn yet and no model exists
yet. Whole-circuit figures come from the sign-off run of `.ci/run` on a clean clone (22
December 2026; `signoff run signoff/filter.toml`, whole bench with a 1.9 us record);
cmfb, startup and noise from `signoff sim signoff/filter.toml BENCH --corner C`. 'pending'
= not yet measured with a valid figure.

| row | limit | tt | slow_cold | slow_hot | fast_cold | source, run |
|---|---|---|---|---|---|---|
| function_tt / function / offset (0.9 GHz) | 4.25..5.75 MHz | 4.732 | 4.217 (missed) | 4.317 | 5.254 | schematic, whole |
| offset (0.3 GHz) | 4.25..5.75 MHz | 4.764 | 4.469 | 4.493 | 5.080 | schematic, whole |
| offset_mismatch (0.3 GHz, 4 draws) | 4.25..5.75 MHz | 4.784, 4.723, 4.746, 4.829 | - | - | - | schematic, whole |
| insertion_loss | <= 5 dB | 2.18 | 1.72 | 1.98 | 2.44 | schematic, whole (the row binds the extracted core, not drawn yet) |
| attenuation | >= 8 dB | 8.40 | 6.76 (missed) | 6.93 (missed) | 8.79 | schematic, whole |
| blocker | <= 1 dB | -0.004 | -0.041 | -0.041 | -0.058 | schematic, blocker (DAC held at code 32; the tone comes out slightly larger with the blocker on) |
| cmfb_pm | >= 50 deg | 69.4 | 71.7 | 72.5 | 66.1 | schematic, cmfb |
| cal_time | <= 2 us | 0.956 | 1.181 | 1.231 | 1.231 | schematic, whole |
| power | <= 11 mW | 7.73 | - | - | - | schematic, whole |
| startup | <= 1 us | no figure: vcm not settled (0.237 V from empty, 0.301 V charged) | no figure (0.237 / 0.258 V) | no figure (0.223 / 0.286 V) | see signoff/pending | schematic, startup |
| noise_figure (stretch, estimate from .noise) | <= 6 dB | 4.89 | 4.87 | 5.38 | 4.50 | schematic, noise (the corners before the last cmfb change) |
| logic_bench / logic_reset | 0 | 0 / 0 | - | - | - | RTL, Icarus, logic |
| model_*, flow_* | see limits | pending (not built) | | | | |

Calibrated codes: 30 at tt, 31 at slow_cold, 53 at slow_hot, 13 at fast_cold (all inside
4..59). RF lines against vcm: 1.7 (tt), 5.2, 5.3 and 8.3 mV at 0.9 GHz (limit 10). Before
calibration (open_loop, DAC at code 32, stretch row): 4.82 MHz at tt, 4.24 at slow_cold,
3.61 at slow_hot.
Power at tt, 0.9 GHz, split by supply strap (whole, schematic, an earlier run with the
same blocks but the wider cmfb mirror and larger compensation capacitors, 7.71 mW in
all): phase drivers 4.60, shift cells with cmfb 2.16, phase generator 0.51, bias and
calibration 0.44, logic buffers 0.0001 mW (the Icarus logic itself draws nothing in a
simulation). `make sim` prints the split of the present design.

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
| `make cases` | review cases: reset mid-calibration, clkref held low, CM step while filtering |
| `make whole-empty` | whole from empty nodes (no operating point) at slow_cold |
| `make mismatch` | 16 fixed-seed draws of whole at 0.9 GHz, tt; writes doc/mismatch.md |
| `make crossings` | open_loop, startup and cmfb at the crossings; writes doc/crossings.md |
| `make layout` | the drawn core into build/layout |

## Speed (one run, one corner, one thread)

| bench | target | measured (tt, one thread, in the sign-off run of 22 December 2026) |
|---|---|---|
| whole | 6 min | 22.9 min at 0.9 GHz, 11.0 min at 0.3 GHz (1.9 us record, KLU) |
| blocker | 5 min | 13.8 min (0.75 us, DAC held at code 32) |
| open_loop | 4 min | 11.7 min (0.65 us) |
| cmfb | 2 min | 4 s |
| startup | 2 min | 2.1 min |
| noise | 2 min | 2 s |

The whole sign-off (`signoff run signoff/filter.toml`, about 30 runs, eight at a time) took
2290 s; CI in all 2303 s. All targets but cmfb and noise are missed (signoff/pending, speed).

The sign-off starts one run a core (`JOBS`, default `nproc`); each ngspice run is single-threaded.

## Documents
- `doc/design_review.rst`: every review finding (R1 to R10, S1 to S4, C1 to C10, P1 to
  P5), its failing case, fix, test or run, and status.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/layout.png`: the drawn core (written by `layout/plot_layout.py`).
- `signoff/pending`: every unmet row and every part not built or not run yet.
