"""Plot of the whole bench's response: |H| at each tone against the thru arm, and the fit.

Usage: python3 -m meas.plot_whole RUN_FOLDER OUT.png
Reads RUN_FOLDER/whole.txt and whole.par as meas.whole does; fails as it does on bad data.
"""

import sys
from pathlib import Path

import numpy as np

from .tones import FAR, GRID, TONE_WINDOW, filter_figures, phasor
from .wave import MeasError, read_par, read_table


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m meas.plot_whole RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    d, out = Path(argv[1]), Path(argv[2])
    try:
        par = read_par(d / "whole.par", ["f0", "vdd", "t_rst", "t_stop"])
        tab = read_table(d / "whole.txt")
        t, f0, t1 = tab["time"], par["f0"], par["t_stop"]
        t0 = t1 - TONE_WINDOW
        freqs = [f0 + g for g in GRID] + [f0 + FAR]
        H = [phasor(t, tab["vout"], f, t0, t1) / phasor(t, tab["vthru"], f, t0, t1) for f in freqs]
        fig = filter_figures(t, tab["vout"], tab["vthru"], f0, t1, "whole")
    except MeasError as e:
        print(f"plot_whole: {e}", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    order = np.argsort(freqs)
    x = (np.array(freqs)[order] - f0) / 1e6
    y = 20 * np.log10(np.abs(np.array(H)[order]))
    fig_, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(x, y, "o-", label="tones (vout / thru arm)")
    ax.axvline(-fig["offset_mhz"], color="r", ls="--",
               label=f"fitted peak: {fig['offset_mhz']:.2f} MHz below f0")
    ax.set_xlabel(f"frequency - f0 (MHz), f0 = {f0 / 1e9:.2f} GHz")
    ax.set_ylabel("|H| (dB)")
    ax.set_title("whole bench: calibrated response (schematic, tt)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig_.tight_layout()
    fig_.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
