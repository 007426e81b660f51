"""Each bench's entry module on synthetic run folders, as signoff runs it (python3 -m)."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.tones import GRID
from meas.wave import read_table
from meas.whole import BITS

ROOT = Path(__file__).resolve().parent.parent
F0, VDD, T_RST, T_STOP = 0.9e9, 1.2, 20e-9, 2.0e-6


def write_wrdata(path, cols):
    """A table in ngspice's wrdata form (wr_singlescale, wr_vecnames)."""
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write("".join(f" {n:<15}" for n in names) + "\n")
        np.savetxt(fh, data, fmt=" %.8e", delimiter=" ")


def write_par(path, par):
    Path(path).write_text("".join(f"{k} {v:.9e}\n" for k, v in par.items()))


def bench(name, folder):
    r = subprocess.run([sys.executable, "-m", f"meas.{name}", str(folder)], cwd=ROOT,
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        k, v = line.split(" = ")
        figs[k] = float(v)
    return r.returncode, figs, r.stderr


def uneven(t0, t1, lo, hi, seed=3):
    rng = np.random.default_rng(seed)
    t = t0 + np.concatenate(([0.0], np.cumsum(rng.uniform(lo, hi, int(2.4 * (t1 - t0) / (lo + hi)) + 10))))
    return np.append(t[t < t1], t1)


def bandpass(f, fp, il_db=3.0, b=14e6):
    return 10 ** (-il_db / 20) / (1 + 1j * (f - fp) / b)


def whole_cols(fp=F0 - 5e6, t_done=T_RST + 1.2e-6, rfp_mv=3.0, rfn_mv=-7.0):
    """Done edge (30 ps) at t_done; ten tones plus f0 - 60 MHz through a known H."""
    t = np.concatenate((np.arange(0, 1.49e-6, 1e-9), [t_done, t_done + 30e-12],
                        uneven(1.49e-6, T_STOP, 2e-12, 20e-12)))
    t = np.unique(t)
    tones = [F0 + g for g in GRID] + [F0 - 60e6]
    phase = np.random.default_rng(5).uniform(0, 2 * np.pi, len(tones))
    vthru = np.full_like(t, 0.3)
    vout = np.full_like(t, 0.3)
    for f, p in zip(tones, phase):
        h = bandpass(f, fp)
        vthru += 0.02 * np.cos(2 * np.pi * f * t + p)
        vout += 0.02 * abs(h) * np.cos(2 * np.pi * f * t + p + np.angle(h))
    code = 28                                   # d4 d3 d2 high at the end
    # logic clock: rising edges at 25 ns + k 25 ns; strobe pulses every 4th period
    ck = VDD * ((t % 25e-9) < 12.5e-9)
    strobe = VDD * (((t - T_RST) % 100e-9) > 75e-9) * (t > T_RST) * (t < t_done)
    bits = {f"d{k}": np.where(t > t_done, VDD * ((code >> k) & 1), VDD * ((32 >> k) & 1))
            for k in range(6)}
    return {
        "time": t,
        "done": np.interp(t, [0, t_done, t_done + 30e-12, 1], [0, 0, VDD, VDD]),
        "vout": vout, "vthru": vthru,
        "ivdd": 4e-3 + 1e-3 * np.sin(2 * np.pi * F0 * t),    # mean 4 mA: 4.8 mW
        "vrfp": 0.3 + rfp_mv * 1e-3 + 0.01 * np.cos(2 * np.pi * F0 * t),
        "vrfn": 0.3 + rfn_mv * 1e-3 - 0.01 * np.cos(2 * np.pi * F0 * t),
        "vcm": np.full_like(t, 0.3),
        "sclk": ck, "strobe": strobe,
        **bits,
        "i_phase": np.full_like(t, 2e-3),                     # 2.4 mW
    }


@pytest.fixture(scope="module")
def base():
    return whole_cols()


def whole_dir(d, cols, **par):
    write_wrdata(d / "whole.txt", cols)
    write_par(d / "whole.par", {"f0": F0, "vdd": VDD, "t_rst": T_RST, "t_ck": 0.2e-9,
                                "t_stop": T_STOP, **par})
    return d


def test_whole_known_answers(tmp_path, base):
    rc, figs, err = bench("whole", whole_dir(tmp_path, base))
    assert rc == 0, err
    assert figs["done_us"] == pytest.approx(1.2 + 15e-6, abs=1e-6)
    assert figs["offset_mhz"] == pytest.approx(5.0, abs=0.05)
    assert figs["insertion_loss_db"] == pytest.approx(3.0, abs=0.05)
    assert figs["atten_60mhz_db"] == pytest.approx(10 * np.log10(1 + (55 / 14) ** 2), abs=0.05)
    assert figs["power_mw"] == pytest.approx(4.8, rel=1e-3)
    assert figs["power_phase_mw"] == pytest.approx(2.4, rel=1e-3)
    assert figs["code"] == 28
    assert figs["rf_dc_mv"] == pytest.approx(7.0, abs=0.01)
    # edges at 25 ns .. 1.2 us before done at 1.22 us; strobes at 95 ns + k 100 ns
    assert figs["done_edge"] == 48 and figs["decisions"] == 12


def test_an_extra_clock_edge_is_counted(tmp_path, base):
    # one glitch on the logic clock (a dip and back inside a high phase) adds one edge
    t = base["time"]
    ck = base["sclk"].copy()
    ck[(t > 505e-9) & (t < 507e-9)] = 0.0
    rc, figs, err = bench("whole", whole_dir(tmp_path, dict(base, sclk=ck)))
    assert rc == 0, err
    assert figs["done_edge"] == 49


def test_rf_dc_worst_of_both_lines(tmp_path):
    # the 7 mV line swapped over: still 7, not the other line's 3
    rc, figs, err = bench("whole", whole_dir(tmp_path, whole_cols(rfp_mv=-7.0, rfn_mv=3.0)))
    assert rc == 0, err
    assert figs["rf_dc_mv"] == pytest.approx(7.0, abs=0.01)


def test_rf_dc_off_vcm_voids_nothing(tmp_path):
    # rf_dc has its own row: a line 12 mV off vcm is printed and every other figure stands
    rc, figs, err = bench("whole", whole_dir(tmp_path, whole_cols(rfp_mv=12.0)))
    assert rc == 0, err
    assert figs["rf_dc_mv"] == pytest.approx(12.0, abs=0.01)
    assert figs["offset_mhz"] == pytest.approx(5.0, abs=0.05)


def test_whole_offset_leak_at_f0_ignored(tmp_path, base):
    # A DC offset on the b nodes is mixed up to f0: 1 mV at f0 (5 % of a 20 mV tone) must
    # not move the fitted peak, since no fit tone lies at f0.
    cols = dict(base, vout=base["vout"] + 1e-3 * np.cos(2 * np.pi * F0 * base["time"]))
    rc, figs, err = bench("whole", whole_dir(tmp_path, cols))
    assert rc == 0, err
    assert figs["offset_mhz"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("fp", [F0 + 3e6, F0 - 30e6])
def test_whole_no_peak_inside_tones(tmp_path, fp):
    rc, figs, err = bench("whole", whole_dir(tmp_path, whole_cols(fp=fp)))
    assert rc != 0 and figs == {} and "no peak inside its tones" in err


def test_done_never_rises(tmp_path, base):
    cols = dict(base, done=np.zeros_like(base["time"]))
    rc, figs, err = bench("whole", whole_dir(tmp_path, cols))
    assert rc != 0 and figs == {} and "transient never reached done" in err


def test_done_too_close_to_window(tmp_path):
    # done at 1.62 us: the window starts at 1.667 us, less than 60 ns later
    rc, figs, err = bench("whole", whole_dir(tmp_path, whole_cols(t_done=1.62e-6)))
    assert rc != 0 and figs == {}


def test_clock_too_late_for_window(tmp_path, base):
    # done in time, but clk2x arrives at 1.62 us: the phases run from then on
    rc, figs, err = bench("whole", whole_dir(tmp_path, base, t_ck=1.62e-6))
    assert rc != 0 and figs == {} and "started too late" in err


def test_missing_file_column_garble(tmp_path, base):
    d = whole_dir(tmp_path, base)
    (d / "whole.par").unlink()
    rc, figs, _ = bench("whole", d)
    assert rc == 2 and figs == {}

    cols = {k: v for k, v in base.items() if k != "vthru"}
    rc, figs, err = bench("whole", whole_dir(tmp_path, cols))
    assert rc == 2 and figs == {} and "vthru" in err

    d = whole_dir(tmp_path, base)
    lines = (d / "whole.txt").read_text().splitlines(True)
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "x-", 1)
    (d / "whole.txt").write_text("".join(lines))
    rc, figs, err = bench("whole", d)
    assert rc == 2 and figs == {} and "unparsed" in err


def test_record_shorter_than_t_stop(tmp_path, base):
    rc, figs, err = bench("whole", whole_dir(tmp_path, base, t_stop=2.1e-6))
    assert rc == 2 and figs == {}


def window_dir(d, cols, name, bits=True):
    """A tone-window bench's folder (open_loop, core): whole's columns with b13 and b24."""
    t = cols["time"]
    drop = ("done", "ivdd", "i_phase", "sclk", "strobe") + (() if bits else tuple(BITS))
    cols = {k: v for k, v in cols.items() if k not in drop}
    cols["b13"] = np.full_like(t, 0.004) + 0.01 * np.cos(2 * np.pi * F0 * t)
    cols["b24"] = np.full_like(t, -0.012)
    write_wrdata(d / f"{name}.txt", cols)
    write_par(d / f"{name}.par", {"f0": F0, "vdd": VDD, "t_stop": T_STOP})
    return d


def square(t, f, lo, hi):
    """lo for the first half of each period of f, hi for the second."""
    return np.where((t * f) % 1.0 < 0.5, lo, hi)


def open_loop_dir(d, cols, cm13_mv=5.0, cm24_mv=3.0):
    # each pair's common mode: a step held for half of each half f0 period
    t = cols["time"]
    cols = dict(cols, cm13=square(t, 2 * F0, 0.3, 0.3 + cm13_mv * 1e-3),
                cm24=square(t, 2 * F0, 0.3 + cm24_mv * 1e-3, 0.3))
    return window_dir(d, cols, "open_loop")


def test_open_loop(tmp_path, base):
    rc, figs, err = bench("open_loop", open_loop_dir(tmp_path, base))
    assert rc == 0, err
    assert set(figs) == {"b_split_mv", "offset_mhz", "insertion_loss_db", "atten_60mhz_db",
                         "code", "rf_dc_mv", "b_cm_step_mv"}
    assert figs["offset_mhz"] == pytest.approx(5.0, abs=0.05) and figs["code"] == 28
    # the larger split by magnitude: 12 mV of b24, not the 4 mV of b13
    assert figs["b_split_mv"] == pytest.approx(12.0, abs=0.01)
    assert figs["b_cm_step_mv"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("cm13_mv, cm24_mv", [(2.0, 7.0), (7.0, 2.0)])
def test_open_loop_cm_step_larger_pair(tmp_path, base, cm13_mv, cm24_mv):
    # the larger of the two pairs' steps, in either order
    rc, figs, err = bench("open_loop", open_loop_dir(tmp_path, base, cm13_mv, cm24_mv))
    assert rc == 0, err
    assert figs["b_cm_step_mv"] == pytest.approx(7.0, abs=0.1)


def test_open_loop_cm_step_ignores_tones(tmp_path, base):
    # a 20 mV tone at f0 - 5 MHz on the common mode, no step: under 0.5 mV
    d = open_loop_dir(tmp_path, base, 0.0, 0.0)
    cols = read_table(d / "open_loop.txt")
    cols["cm13"] = 0.3 + 0.02 * np.sin(2 * np.pi * (F0 - 5e6) * cols["time"])
    write_wrdata(d / "open_loop.txt", cols)
    rc, figs, err = bench("open_loop", d)
    assert rc == 0, err
    assert figs["b_cm_step_mv"] < 0.5


def test_open_loop_without_cm_columns_fails(tmp_path, base):
    d = open_loop_dir(tmp_path, base)
    cols = read_table(d / "open_loop.txt")
    del cols["cm24"]
    write_wrdata(d / "open_loop.txt", cols)
    rc, figs, err = bench("open_loop", d)
    assert rc == 2 and "cm24" in err


def test_open_loop_latched_prints_split_and_fails(tmp_path):
    # no peak among the tones (as from a latched loop): the split alone, then a failure
    rc, figs, err = bench("open_loop", open_loop_dir(tmp_path, whole_cols(fp=F0 + 30e6)))
    assert rc == 1 and set(figs) == {"b_split_mv", "b_cm_step_mv"} and "no peak" in err
    assert figs["b_split_mv"] == pytest.approx(12.0, abs=0.01)


def blocker_dir(d, t_done=1.245e-6, a_after=0.09, rfp_mv=2.0):
    f_sig, f_b, t_b, t_stop, w = F0 - 5e6, F0 + 80e6, 1.55e-6, 1.8e-6, 0.2e-6
    t = uneven(0, t_stop, 2e-12, 20e-12)
    a = np.where(t < t_b, 0.1, a_after)
    v = 0.3 + a * np.cos(2 * np.pi * f_sig * t) + np.where(t < t_b, 0, 0.05) * np.cos(2 * np.pi * f_b * t)
    code = 13
    bits = {f"d{k}": np.where(t > t_done, VDD * ((code >> k) & 1), VDD * ((32 >> k) & 1))
            for k in range(6)}
    write_wrdata(d / "blocker.txt", {
        "time": t, "done": VDD * (t > t_done), "vout": v,
        "vrfp": np.full_like(t, 0.3 + rfp_mv * 1e-3), "vrfn": np.full_like(t, 0.3),
        "vcm": np.full_like(t, 0.3), **bits})
    write_par(d / "blocker.par", {"f0": F0, "vdd": VDD, "f_sig": f_sig, "t_rst": T_RST,
                                  "t_ck": 1.2e-6, "t_b": t_b, "t_stop": t_stop, "window": w})
    return d


@pytest.mark.parametrize("a_after", [0.09, 0.11])
def test_blocker_compression(tmp_path, a_after):
    # 0.915 dB of compression, or 0.83 dB of expansion: the sign is kept
    rc, figs, err = bench("blocker", blocker_dir(tmp_path, a_after=a_after))
    assert rc == 0, err
    assert figs["compression_db"] == pytest.approx(20 * np.log10(0.1 / a_after), abs=0.01)
    assert figs["code"] == 13
    assert figs["done_us"] == pytest.approx(1.225, abs=1e-3)
    assert figs["rf_dc_mv"] == pytest.approx(2.0, abs=0.01)


def test_blocker_done_too_late_fails(tmp_path):
    rc, figs, err = bench("blocker", blocker_dir(tmp_path, t_done=1.3e-6))
    assert rc != 0 and figs == {} and "too late" in err


def test_blocker_rf_dc_off_voids_nothing(tmp_path):
    rc, figs, err = bench("blocker", blocker_dir(tmp_path, rfp_mv=11.0))
    assert rc == 0, err
    assert figs["rf_dc_mv"] == pytest.approx(11.0, abs=0.01) and "compression_db" in figs


def two_pole(pm_deg, fc=10e6, p1=1e3):
    p2 = fc / np.tan(np.radians(180 - pm_deg - np.degrees(np.arctan(fc / p1))))
    a0 = np.sqrt((1 + (fc / p1) ** 2) * (1 + (fc / p2) ** 2))
    f = np.logspace(1, 10, 9 * 40 + 1)
    return f, a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


@pytest.mark.parametrize("pms", [(45.0, 60.0), (60.0, 45.0)])
def test_cmfb_worst_case(tmp_path, pms):
    for case, pm in zip(("off", "on"), pms):
        f, L = two_pole(pm)
        write_wrdata(tmp_path / f"cmfb_{case}.txt", {"frequency": f, "lr": L.real, "li": L.imag})
    rc, figs, err = bench("cmfb", tmp_path)
    assert rc == 0, err
    assert figs["phase_margin_deg"] == pytest.approx(45.0, abs=0.5)
    assert figs["pm_off_deg"] == pytest.approx(pms[0], abs=0.5)
    assert figs["pm_on_deg"] == pytest.approx(pms[1], abs=0.5)


@pytest.mark.parametrize("pms", [(60.0, 40.0), (40.0, 60.0)])
def test_cmfb_running_case_counts(tmp_path, pms):
    # the running case (all phases on) counts in the worst like any other
    for name, pm in zip(("cmfb_off", "cmfb_run"), pms):
        f, L = two_pole(pm)
        write_wrdata(tmp_path / f"{name}.txt", {"frequency": f, "lr": L.real, "li": L.imag})
    rc, figs, err = bench("cmfb", tmp_path)
    assert rc == 0, err
    assert figs["phase_margin_deg"] == pytest.approx(40.0, abs=0.5)
    assert figs["pm_run_deg"] == pytest.approx(pms[1], abs=0.5)
    assert figs["fc_run_mhz"] == pytest.approx(10.0, rel=0.02)


def test_cmfb_no_crossing_fails(tmp_path):
    f, L = two_pole(60.0)
    write_wrdata(tmp_path / "cmfb_off.txt", {"frequency": f, "lr": 1e-6 * L.real, "li": 1e-6 * L.imag})
    rc, figs, err = bench("cmfb", tmp_path)
    assert rc != 0 and figs == {}


def settling(t, t_r, v0, vf, tau):
    return np.where(t < t_r, v0 * t / t_r, vf + (v0 - vf) * np.exp(-(t - t_r) / tau))


@pytest.mark.parametrize("slow_first", [True, False])
def test_startup_worst_over_cases_and_nodes(tmp_path, slow_first):
    t_r = 1e-6
    t = uneven(0, 5e-6, 0.5e-9, 2e-9)
    fast = settling(t, t_r, 0.0, 0.6, 0.05e-6)           # ln(100) tau = 0.230 us
    slow = settling(t, t_r, 0.0, 0.6, 0.10e-6)           # 0.461 us
    charged = settling(t, t_r, 0.9, 0.6, 0.15e-6)        # ln(0.3 / 0.006) tau = 0.587 us
    nodes = {"vctl": slow, "vcm": fast} if slow_first else {"vcm": fast, "vctl": slow}
    write_wrdata(tmp_path / "startup_empty.txt", {"time": t, **nodes})
    write_wrdata(tmp_path / "startup_charged.txt", {"time": t, "vctl": charged, "vcm": fast})
    write_par(tmp_path / "startup.par", {"t_ramp_end": t_r})
    rc, figs, err = bench("startup", tmp_path)
    assert rc == 0, err
    assert figs["settle_empty_us"] == pytest.approx(0.1 * np.log(100), rel=0.01)
    assert figs["settle_charged_us"] == pytest.approx(0.15 * np.log(50), rel=0.01)
    assert figs["settle_us"] == pytest.approx(0.15 * np.log(50), rel=0.01)


@pytest.mark.parametrize("low_in_empty", [True, False])
def test_startup_cases_ending_apart_fail(tmp_path, low_in_empty):
    # vcm creeps in one case (tau 20 us, inside its own 1 % band over the last 5 %) and
    # ends 60 mV below the other case: not settled, so no figure
    t_r = 1e-6
    t = uneven(0, 3e-6, 0.5e-9, 2e-9)
    good = settling(t, t_r, 0.0, 0.30, 0.05e-6)
    creep = 0.30 - 0.07 * np.exp(-(t - t[0]) / 20e-6)
    a, b = (creep, good) if low_in_empty else (good, creep)
    write_wrdata(tmp_path / "startup_empty.txt", {"time": t, "vcm": a})
    write_wrdata(tmp_path / "startup_charged.txt", {"time": t, "vcm": b})
    write_par(tmp_path / "startup.par", {"t_ramp_end": t_r})
    rc, figs, err = bench("startup", tmp_path)
    assert rc != 0 and figs == {}
    assert "not settled" in err


def test_startup_missing_par_fails(tmp_path):
    t = np.linspace(0, 2e-6, 100)
    write_wrdata(tmp_path / "startup_empty.txt", {"time": t, "vcm": 0.3 + 0 * t})
    rc, figs, _ = bench("startup", tmp_path)
    assert rc == 2 and figs == {}



def core_dir(d, cols):
    return window_dir(d, cols, "core", bits=False)


def test_core(tmp_path, base):
    rc, figs, err = bench("core", core_dir(tmp_path, base))
    assert rc == 0, err
    assert set(figs) == {"b_split_mv", "offset_mhz", "insertion_loss_db", "atten_60mhz_db",
                         "rf_dc_mv"}
    assert figs["offset_mhz"] == pytest.approx(5.0, abs=0.05)
    assert figs["insertion_loss_db"] == pytest.approx(3.0, abs=0.05)
    assert figs["b_split_mv"] == pytest.approx(12.0, abs=0.01)


def test_core_rf_dc_off_voids_nothing(tmp_path):
    rc, figs, err = bench("core", core_dir(tmp_path, whole_cols(rfp_mv=12.0)))
    assert rc == 0, err
    assert figs["rf_dc_mv"] == pytest.approx(12.0, abs=0.01) and "insertion_loss_db" in figs


def test_core_no_peak_fails(tmp_path):
    rc, figs, err = bench("core", core_dir(tmp_path, whole_cols(fp=F0 + 30e6)))
    assert rc == 1 and set(figs) == {"b_split_mv"} and "no peak" in err


def test_core_record_starting_inside_the_window(tmp_path, base):
    # the deck records from just before the window: a record that starts inside it fails
    t = base["time"]
    late = {k: v[t > T_STOP - 0.3e-6] for k, v in base.items()}
    rc, figs, err = bench("core", core_dir(tmp_path, late))
    assert rc == 2 and figs == {} and "outside the record" in err
