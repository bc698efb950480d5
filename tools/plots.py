#!/usr/bin/env python3
"""Plots of the typical-corner runs for the datasheet: tuning curves and the lock transient.

Reads a run folder of the ring bench or of the loop bench and writes doc/tuning_tt.png or doc/lock_tt.png.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bulrush import loop, measure, model, spice  # noqa: E402

RUN = re.compile(r"ring\d+_b(\d+)_v(\d+)\.txt$")


def tuning(folder):
    """(code, vctrl) -> frequency from every ring run that the bench left."""
    points = {}
    for path in folder.glob("ring*_b*_v*.txt"):
        match = RUN.search(path.name)
        if not match:
            continue
        data = model.increasing(spice.read_wrdata(path))
        rises = measure.crossings(data["time"], data["v(p0)"], 0.35, "rise")
        if len(rises) < 3:
            raise ValueError(f"{path}: fewer than three rising edges")
        period = np.mean(np.diff(rises[1:]))
        points[(int(match[1]), int(match[2]) / 1000)] = 1 / period
    if not points:
        raise FileNotFoundError(f"{folder}: no ring runs")
    return points


def plot_tuning(points, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    codes = sorted({code for code, _ in points})
    for code in codes:
        curve = sorted((vctrl, frequency) for (c, vctrl), frequency in points.items() if c == code)
        if len(curve) < 2:
            continue
        volts, values = zip(*curve)
        axis.plot(volts, np.array(values) / 1e9, marker="o", markersize=3, linewidth=1, label=f"band {code}")
    for target in (3.0, 4.0):
        axis.axhline(target, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("Ring tuning at tt (schematic, ring bench)", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def run_offsets(path, vdd):
    data = model.increasing(spice.read_wrdata(path))
    cycles = loop.cycles_of(data["time"], data["v(xmdll.refp)"], data["v(xmdll.p0)"], data["v(xmdll.nat)"], vdd, loop.LAUNCH)
    return data, cycles.offsets_ps()


def plot_lock(folder, out):
    vdd = 0.70
    settle, settling = run_offsets(folder / "settle.txt", vdd)
    _, locked = run_offsets(folder / "run.txt", vdd)
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(5.5, 6.4))
    upper.plot(np.arange(1, settling.size + 1), settling, marker="o", markersize=3)
    upper.axvline(loop.PUMP_DELAY_CYCLES, color="grey", linewidth=0.6)
    upper.set_title("Settling run at tt, 4.0 GHz: behavioural ring and divider, transistor core", fontsize=9)
    middle.plot(np.arange(1, locked.size + 1), locked, marker="o", markersize=3)
    middle.axvline(loop.STEP_CYCLE, color="grey", linewidth=0.6)
    middle.set_title("Transistor run from the predicted lock point, 20 ps reference step", fontsize=9)
    for axis in (upper, middle):
        for bound in (5, -5):
            axis.axhline(bound, color="grey", linewidth=0.6, linestyle="--")
        axis.set_xlabel("injected reference cycle after the launch")
        axis.set_ylabel("natural - injected (ps)")
    lower.plot(settle["time"] * 1e9, settle["v(xmdll.vctrl)"] * 1e3, linewidth=0.8)
    lower.set_xlabel("time (ns), settling run")
    lower.set_ylabel("vctrl (mV)")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv):
    if len(argv) != 3 or argv[1] not in ("tuning", "lock"):
        raise ValueError("usage: plots.py tuning|lock RUN_FOLDER")
    folder = Path(argv[2])
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such run folder; run the bench first")
    if argv[1] == "tuning":
        plot_tuning(tuning(folder), ROOT / "doc" / "tuning_tt.png")
    else:
        plot_lock(folder, ROOT / "doc" / "lock_tt.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FileNotFoundError, ValueError, KeyError, spice.SimulationError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
