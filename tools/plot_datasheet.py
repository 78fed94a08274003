#!/usr/bin/env python3
"""Draws the datasheet's curves from the run folders of a sign-off run.

usage: plot_datasheet.py [SPEC_DIR] [OUT_DIR]    (defaults: build/signoff/voust/spec, doc/img)

A missing run, file or figure fails: no plot is drawn from part of its data.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.stats import norm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class PlotError(Exception):
    pass


def figures(path):
    if not path.exists():
        raise PlotError(f"{path} is missing")
    out = {}
    for name, value in FIGURE.findall(path.read_text(errors="replace")):
        try:
            out[name.lower()] = float(value)
        except ValueError:
            pass
    return out


def need(figs, name, where):
    if name not in figs:
        raise PlotError(f"{where}: {name} was not printed")
    return figs[name]


def waves(path, columns):
    if not path.exists():
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns:
        raise PlotError(f"{path}: {data.shape[1]} columns, {columns} expected")
    return data


def style(ax, xlabel, ylabel):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(alpha=0.3)


def run_folder(spec, bench, corner, temp):
    """The run of bench at corner and temp: signoff run names it CORNER_temp_125, signoff sim with
    --at temp=... CORNER_temp_125.0."""
    folders = [f for f in (spec / bench).glob(f"{corner}_temp_*") if f.is_dir()
               and re.fullmatch(r"-?[0-9.]+", f.name.split("_temp_", 1)[1])
               and float(f.name.split("_temp_", 1)[1]) == temp]
    if len(folders) != 1:
        raise PlotError(f"{spec / bench}: {len(folders)} runs at {corner}, {temp:g} C, one expected")
    return folders[0]


def read_plot(spec, out):
    run = run_folder(spec, "read", "tt", 125)
    d = waves(run / "read_waves.txt", 7)
    t = d[:, 0] * 1e9
    pick = (t > 4.5) & (t < 9.5)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for col, label in ((2, "word line 15 at column 15"), (3, "SAE"), (4, "BL15"), (5, "BLN15"), (6, "Q")):
        ax.plot(t[pick], d[pick, col], label=label)
    style(ax, "time (ns)", "V")
    ax.set_title("Read of a 1, critical cell, tt 1.2 V 125 C (extracted)")
    ax.legend(fontsize=8, loc="center right")
    fig.tight_layout()
    fig.savefig(out / "read_column.png", dpi=100)
    plt.close(fig)


def model_plot(spec, out):
    rows = []
    for corner in CORNERS:
        f = figures(spec / "model" / corner / "command.log")
        where = f"model at {corner}"
        rows.append([need(f, n, where) for n in ("access_ns", "column_access_ns", "split_mv", "column_split_mv")])
    rows = np.array(rows)
    x = np.arange(len(CORNERS))
    fig, (a, b) = plt.subplots(1, 2, figsize=(8, 3.4))
    a.bar(x - 0.2, rows[:, 1], 0.4, label="extracted column")
    a.bar(x + 0.2, rows[:, 0], 0.4, label="model")
    style(a, "", "read access (ns)")
    b.bar(x - 0.2, rows[:, 3], 0.4, label="extracted column")
    b.bar(x + 0.2, rows[:, 2], 0.4, label="model")
    style(b, "", "split at sense enable (mV)")
    for ax in (a, b):
        ax.set_xticks(x, CORNERS, fontsize=8)
    a.legend(fontsize=8)
    fig.suptitle("Worse read at each corner, corner temperature", fontsize=10)
    fig.tight_layout()
    fig.savefig(out / "model_corners.png", dpi=100)
    plt.close(fig)


def split_plot(spec, out):
    samples = sorted((spec / "split").glob("ss_cold_sample_*"))
    if len(samples) < 2:
        raise PlotError("split: fewer than two mismatch runs at ss_cold")
    values = np.array([need(figures(s / "run.log"), "split_mv", s.name) for s in samples])
    m = figures(spec / "model" / "ss_cold" / "command.log")
    sides = [(need(m, f"split_{s}_mv", "model at ss_cold"), need(m, f"split_sigma_{s}_mv", "model at ss_cold"))
             for s in ("one", "zero")]
    mean, sd = min(sides)
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.hist(values, bins=12, density=True, alpha=0.6, label=f"extracted column, {len(values)} mismatch runs")
    x = np.linspace(min(values.min(), mean - 5 * sd), max(values.max(), mean + 5 * sd), 300)
    ax.plot(x, norm.pdf(x, mean, sd), label=f"model, {mean:.0f} mV, sigma {sd:.1f} mV")
    ax.axvline(150, color="k", ls="--", lw=1, label="150 mV limit")
    style(ax, "split at sense enable, worse read (mV)", "density (1/mV)")
    ax.set_title("Bitline split, ss_cold -40 C", fontsize=10)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "split_spread.png", dpi=100)
    plt.close(fig)


def recovered(t, node, strike, vdd):
    """Whether a struck node at 1 ends within 10% of VDD; it must have left that band after its strike."""
    after = t > strike
    if node[after].min() > 0.9 * vdd:
        raise PlotError(f"upset: the node struck at {strike:g} ns did not move")
    return node[-1] >= 0.9 * vdd


def strike_times(deck):
    """The hold strike time and that of read group 4 (the cases xr4_*), in ns, as the deck sets them."""
    text = deck.read_text() if deck.exists() else ""
    hold = re.search(r"^set upset_hold_ts = ([0-9.]+)n\s*$", text, re.M)
    read = re.search(r"^set upset_read_ts = \(([^)]*)\)", text, re.M)
    reads = read.group(1).split() if read else []
    if not hold or len(reads) < 4:
        raise PlotError(f"{deck}: no strike times")
    return float(hold.group(1)), float(reads[3].rstrip("n"))


def upset_plot(spec, out):
    run = run_folder(spec, "upset", "tt", 125)
    d = waves(run / "upset_waves.txt", 7)
    t = d[:, 0] * 1e9
    hold, read = strike_times(run / "run.sp")
    fig, (a, b) = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    a.plot(t, d[:, 3], label="I1 (struck, at 1)")
    a.plot(t, d[:, 4], label="I6")
    a.set_title(f"Hold, 100 fC out of I1 at {hold} ns: "
                + ("recovers" if recovered(t, d[:, 3], hold, 1.2) else "flips"), fontsize=9)
    b.plot(t, d[:, 5], label="I1 (struck, at 1)")
    b.plot(t, d[:, 6], label="I6")
    b.plot(t, d[:, 2], "k--", lw=1, label="its word line")
    b.plot(t, d[:, 1], "k:", lw=1, label="word line 15 (rowdec)")
    b.set_title(f"Read, 100 fC out of I1 at {read} ns: "
                + ("recovers" if recovered(t, d[:, 5], read, 1.2) else "flips"), fontsize=9)
    for ax in (a, b):
        style(ax, "time (ns)", "V")
        ax.set_xlim(11, 20)
        ax.legend(fontsize=7)
    fig.suptitle("Single-node strikes on a stored 1, tt 1.2 V 125 C (extracted cell)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out / "upset_strikes.png", dpi=100)
    plt.close(fig)


def main(argv):
    spec = Path(argv[0]) if argv else ROOT / "build/signoff/voust/spec"
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc/img"
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (read_plot, model_plot, split_plot, upset_plot):
            plot(spec, out)
    except PlotError as e:
        print(f"plot_datasheet: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
