"""Datasheet plots from a sign-off run.

Usage: python3 tools/datasheet_plots.py RUN OUTDIR
       python3 tools/datasheet_plots.py --compression RUN OUTDIR
RUN is a run folder of signoff/filter.toml (build/signoff/filter); writes datasheet_hf.png,
datasheet_offset.png and datasheet_power.png into OUTDIR. With --compression, RUN holds blocker
runs at several levels (make compression); writes datasheet_compression.png. A missing run
folder or figure fails.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.tones import FAR, GRID, TONE_WINDOW, phasor  # noqa: E402
from meas.wave import read_par, read_table  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]

RF_DC_LIMIT_MV = 10.0            # the rf_dc row of signoff/filter.toml


def figures(folder):
    """The name = number lines a run's post or command printed."""
    for log in ("post.log", "command.log"):
        p = folder / log
        if p.is_file():
            out = {}
            for ln in p.read_text().splitlines():
                parts = ln.split(" = ")
                if len(parts) == 2:
                    try:
                        out[parts[0].strip()] = float(parts[1])
                    except ValueError:
                        pass
            return out
    raise SystemExit(f"datasheet_plots: no printed figures in {folder}")


def tone_points(folder):
    """|H| in dB at the whole bench's tones, against f - f0."""
    par = read_par(folder / "whole.par", ["f0", "t_stop"])
    tab = read_table(folder / "whole.txt")
    t, t1 = tab["time"], par["t_stop"]
    df = np.array(GRID + [FAR])
    h = [abs(phasor(t, tab["vout"], par["f0"] + d, t1 - TONE_WINDOW, t1)
             / phasor(t, tab["vthru"], par["f0"] + d, t1 - TONE_WINDOW, t1)) for d in df]
    return df, 20 * np.log10(h)


def need(path):
    if not path.exists():
        raise SystemExit(f"datasheet_plots: {path} missing")
    return path


def dbm(v_b):
    """Available power of a blocker of EMF v_b a side from 50 ohm a side, dBm."""
    return 10 * np.log10((2 * v_b) ** 2 / (8 * 100.0) / 1e-3)


def compression_points(run):
    """(blocker level dBm, compression dB, RF-line DC mV) of each blocker run, by level."""
    pts = []
    for d in sorted(need(Path(run) / "spec" / "blocker").iterdir()):
        if not d.is_dir():
            continue
        v_b = read_par(d / "blocker.par", ["v_b"])["v_b"]
        figs = figures(d)
        if "compression_db" not in figs:
            raise SystemExit(f"datasheet_plots: {d} printed no compression_db")
        pts.append((dbm(v_b), figs["compression_db"], figs.get("rf_dc_mv", float("nan"))))
    if len(pts) < 2:
        raise SystemExit(f"datasheet_plots: {run} holds {len(pts)} blocker run(s), not a sweep")
    return sorted(pts)


def compression(run, out):
    pts = np.array(compression_points(run))
    fig, ax = plt.subplots(figsize=(5.5, 3.0))
    ax.plot(pts[:, 0], pts[:, 1], "o-")
    # a run whose lines sat 10 mV or more from vcm misses the rf_dc row: marked
    off = ~(pts[:, 2] < RF_DC_LIMIT_MV)
    if off.any():
        ax.plot(pts[off, 0], pts[off, 1], "rx", ms=9, label="lines off vcm (rf_dc missed)")
        ax.legend(fontsize=7)
    ax.axhline(1.0, color="0.5", ls="--", lw=0.8)
    ax.set(xlabel="blocker at f0 + 80 MHz (dBm)", ylabel="compression (dB)",
           title="Compression, tt, 0.9 GHz (transistors, extracted core)")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(Path(out) / "datasheet_compression.png", dpi=110)


def main(run, out):
    spec = need(Path(run) / "spec")
    out = Path(out)

    # H(f) at tt: the model's curves and the transistors' tones
    hf = np.loadtxt(need(spec / "model/tt/model_hf.txt"), skiprows=1)
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    for i, f0 in enumerate((0.3, 0.6, 0.9)):
        ax.plot(hf[:, 0] / 1e6, hf[:, i + 1], label=f"model, f0 = {f0} GHz")
    for f0 in (300000000.0, 900000000.0):
        df, h = tone_points(need(spec / f"whole/tt_f0_{f0}"))
        ax.plot(df / 1e6, h, "o", label=f"transistors, {f0 / 1e9:.1f} GHz")
    ax.set(xlabel="f - f0 (MHz)", ylabel="|H| (dB, to the thru arm)", title="Response after calibration, tt")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "datasheet_hf.png", dpi=110)

    # offset against f0: the model at each corner, the transistor points
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    for c in CORNERS:
        sw = np.loadtxt(need(spec / f"model/{c}/model_sweep.txt"), skiprows=1)
        line, = ax.plot(sw[:, 0] / 1e9, sw[:, 1], label=f"model, {c}")
        for f0 in (300000000.0, 900000000.0):
            d = spec / f"whole/{c}_f0_{f0}"
            figs = figures(need(d))
            if "offset_mhz" in figs:
                ax.plot(f0 / 1e9, figs["offset_mhz"], "o", color=line.get_color())
    ax.axhspan(4.25, 5.75, color="0.9", zorder=0)
    ax.set(xlabel="f0 (GHz)", ylabel="passband below f0 (MHz)",
           title="Offset after calibration (dots: transistors, extracted core)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "datasheet_offset.png", dpi=110)

    # power split at tt, 0.9 GHz
    figs = figures(need(spec / "whole/tt_f0_900000000.0"))
    parts = [("phase generator", "power_phase_gen_mw"), ("core", "power_core_mw"),
             ("bias and calibration", "power_bias_cal_mw"), ("logic buffers", "power_logic_mw")]
    missing = [k for _, k in parts if k not in figs]
    if missing:
        raise SystemExit(f"datasheet_plots: whole at tt printed no {', '.join(missing)}")
    fig, ax = plt.subplots(figsize=(5.5, 2.6))
    ax.barh([p for p, _ in parts], [figs[k] for _, k in parts])
    for i, (_, k) in enumerate(parts):
        ax.text(figs[k], i, f" {figs[k]:.2f}", va="center", fontsize=8)
    ax.set(xlabel="mW", title=f"Supply power at tt, 0.9 GHz: {figs['power_mw']:.2f} mW")
    fig.tight_layout()
    fig.savefig(out / "datasheet_power.png", dpi=110)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--compression":
        compression(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 3:
        main(sys.argv[1], sys.argv[2])
    else:
        raise SystemExit(__doc__)
