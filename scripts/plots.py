"""Plots for the README and datasheet from a signoff run folder.

usage: python3 scripts/plots.py RUN_FOLDER OUTPUT_FOLDER
RUN_FOLDER is build/signoff/skilo/spec of a `signoff run` (or a `signoff sim` spec folder).
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_m40", "ff"]
COLOURS = {"tt": "tab:blue", "ss_m40": "tab:green", "ff": "tab:red"}
PERIOD = 1 / 96e6


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[1] != len(names):
        raise ValueError(f"{path}: {rows.shape[1]} columns against {len(names)} names")
    return {name: rows[:, index] for index, name in enumerate(names)}


def tuning(run, output):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    drawn = 0
    for corner in CORNERS:
        path = run / "vco" / corner / "vco_table.txt"
        if not path.exists():
            continue
        table = read_columns(path)
        code = table["code"]
        axes.fill_between(code, table["f_low_tune_mhz"], table["f_high_tune_mhz"],
                          color=COLOURS[corner], alpha=0.35, label=f"{corner}, vctrl 0.5 to 1.2 V")
        drawn += 1
    if not drawn:
        raise FileNotFoundError(f"no vco_table.txt under {run / 'vco'}")
    for limit in (2904, 2984):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("bank code")
    axes.set_ylabel("oscillator frequency (MHz)")
    axes.set_title("Tuning range by code (vco bench, transistors, extracted bank)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "tuning.png", dpi=90)


def vctrl_by_corner(run, folder, title, xlabel, output, name):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    drawn = 0
    for corner in CORNERS:
        path = run / "model" / corner / folder / f"{folder}.txt"
        if not path.exists():
            continue
        wave = read_columns(path)
        axes.plot(wave["time"] * 1e6, wave["vctrl"], color=COLOURS[corner], linewidth=0.6, label=corner)
        drawn += 1
    if not drawn:
        raise FileNotFoundError(f"no {folder}/{folder}.txt under {run / 'model'}")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("vctrl (V)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / name, dpi=90)


def settling(run, output):
    vctrl_by_corner(run, "settle", "Settling from preset after a 2 ns reference step\n"
                    "(model oscillator and dividers, transistor detector, pump and filter)",
                    "time (us)", output, "settling.png")


def lock(run, output):
    vctrl_by_corner(run, "lock", "Lock from reset at 1472 MHz: write, start-up, band search, settling (model)",
                    "time (us); the ctrl write starts at 0.25 us", output, "lock.png")


def difference(base, stepped, column):
    return stepped["time"], stepped[column] - np.interp(stepped["time"], base["time"], base[column])


def cycle_means(times, values, start, cycles):
    edges = start + PERIOD * np.arange(cycles + 1)
    centres = 0.5 * (edges[:-1] + edges[1:])
    means = [values[(times >= low) & (times < high)].mean() for low, high in zip(edges[:-1], edges[1:])]
    return centres, np.array(means)


def step(run, output, corner="tt", cycles=20):
    folder = run / "loop" / corner
    transistor = [read_columns(folder / "transistor" / f"{name}.txt") for name in ("base", "stepped")]
    model = [read_columns(folder / "model" / f"{name}.txt") for name in ("base", "stepped")]
    step_time = PERIOD / 2 + 3 * PERIOD
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for label, pair, column, colour in (("transistors", transistor, "xtop.vctrl", "tab:blue"),
                                        ("model", model, "vctrl", "tab:orange")):
        times, values = difference(*pair, column)
        axes.plot((times - step_time) * 1e9, values * 1e3, color=colour, linewidth=0.3, alpha=0.35)
        centres, means = cycle_means(times, values, step_time, cycles)
        axes.plot((centres - step_time) * 1e9, means * 1e3, "o-", color=colour, markersize=3,
                  linewidth=1.0, label=f"{label}, mean of each reference cycle")
    axes.set_xlim(-10, cycles * PERIOD * 1e9)
    axes.set_xlabel("time after the 100 ps reference step (ns)")
    axes.set_ylabel("vctrl, step run less base run (mV)")
    axes.set_title(f"Response to a late reference edge at {corner} (transistors, extracted bank)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / f"step_{corner}.png", dpi=90)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run = Path(sys.argv[1])
    output = Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    tuning(run, output)
    settling(run, output)
    lock(run, output)
    step(run, output)


if __name__ == "__main__":
    main()
