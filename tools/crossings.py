#!/usr/bin/env python3
"""Runs each block's shortest bench, and the upset bench, once at the crossings of the
specification's ranges that the five corners leave out, and writes runs/crossings.md (make
crossings; outside CI).

Each run is `signoff sim build/crossings/crossings.toml BENCH --corner C --at ...` into its own
folder under build/crossings/; that configuration is signoff/voust.toml with the corners that pair
a MOS corner with the opposite resistor and capacitor sections. The figures are read from each
run's log; a bench whose check fails, or that printed no figure a check needs, is written down as
a miss with its reason. Four runs go at once (CROSSINGS_JOBS), one ngspice thread each.
"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "build/crossings/crossings.toml"
JOBS = int(os.environ.get("CROSSINGS_JOBS", "4"))

# passives against transistors: wlbias's reference resistor and saedelay's MIM capacitor fast
# at the slow cold corner, slow at the fast hot one
PASSIVE_CORNERS = """include = "signoff/voust.toml"

[[corner]]
name = "ss_cold_rc_fast"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vdda = 1.08}

[[corner]]
name = "ff_hot_rc_slow"
process = "ff"
vdd = 1.32
temp = 125
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {vdda = 1.32}
"""

# name: (corner whose process it takes, settings that move it off that corner, what it is)
CROSSINGS = {
    "ss_1v32_m40": ("ss_cold", {"vdd": 1.32, "vdda": 1.32}, "ss, 1.32 V, -40 C"),
    "ff_1v08_125": ("ff_hot", {"vdd": 1.08, "vdda": 1.08}, "ff, 1.08 V, 125 C"),
    "sf_1v08_125": ("sf_cold", {"temp": 125}, "sf, 1.08 V, 125 C"),
    "fs_1v08_m40": ("fs_hot", {"temp": -40}, "fs, 1.08 V, -40 C"),
    "tt_1v08_m40": ("tt", {"vdd": 1.08, "vdda": 1.08, "temp": -40}, "tt, 1.08 V, -40 C"),
    "ff_1v08_m40": ("ff_hot", {"vdd": 1.08, "vdda": 1.08, "temp": -40}, "ff, 1.08 V, -40 C"),
    "ss_m40_rc_fast": ("ss_cold_rc_fast", {}, "ss, 1.08 V, -40 C, resistors and capacitors fast (bcs)"),
    "ff_125_rc_slow": ("ff_hot_rc_slow", {}, "ff, 1.32 V, 125 C, resistors and capacitors slow (wcs)"),
}

# bench: [(figure, test, bound, what)]; a missing figure fails its check
CHECKS = {
    "fight": [("fight_margin_mv", ">", 0, "contended node above VDD - |Vtp|")],
    "colio_check": [("dout_order_errors", "==", 0, "DOUT set and cleared in order"),
                    ("wdrive_ns", "<=", 0.5, "write drive budget"),
                    ("precharge_restore_ns", "<=", 3.0, "precharge budget"),
                    ("sa_decision_ns", "<=", 0.3, "sense decision budget")],
    "timing_check": [("decode_errors", "==", 0, "one word line a cycle"),
                     ("r1_gap_ns", ">", 0, "word lines down before PCH_N falls"),
                     ("clk_to_wlen_ns", "<=", 0.3, "CLK to WLEN budget"),
                     ("clkf_to_pch_n_ns", "<=", 1.0, "CLK fall to PCH_N budget"),
                     ("wlen_to_read90_ns", "<=", 1.0, "read word line rise budget"),
                     ("write_wl_pct", ">=", 95, "write word line at WEN"),
                     ("wl15_to_sae_ns", "<=", 3.5, "word line to SAE window"),
                     ("wl15_to_sae_ns", ">=", 1.0, "word line to SAE window")],
    "wordline": [("rise_ns", "<=", 1.0, "read word line rise budget"),
                 ("read_level_mv", "<=", 20, "read level budget"),
                 ("write_level_pct", ">=", 95, "write word line budget")],
    "wmargin": [("margin_mv", ">=", 200, "write margin limit (two samples)")],
    "offset": [("offset_mv", "abs<=", 45, "offset within 3 sigma of the 15 mV limit (two samples)")],
    "leak": [("state_errors", "==", 0, "every cell holds"),
             ("array_ua", "<=", 20, "hot leakage stretch limit")],
    "upset_hold": [("recovery_hold_ns", "<=", 5, "upset_hold")],
    "upset": [("recovery_ns", "<=", 5, "upset_single_node, every hold and read case")],
}
SAMPLED = {"wmargin", "offset"}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def judge(test, value, bound):
    return {">": value > bound, ">=": value >= bound, "<=": value <= bound, "==": value == bound,
            "abs<=": abs(value) <= bound}[test]


def run(bench, crossing):
    corner, moves, _ = CROSSINGS[crossing]
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", f"build/crossings/{crossing}/{bench}"]
    for name, value in moves.items():
        if name == "temp" or "{" + name + "}" in deck:
            cmd += ["--at", f"{name}={value}"]
    if bench in SAMPLED:
        cmd += ["--samples", "2"]
    start = time.time()
    out = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - start
    figs = {}
    for log in sorted((ROOT / f"build/crossings/{crossing}/{bench}/spec/{bench}").glob("*/run.log")):
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            figs.setdefault(name, []).append(float(value))
    return cmd, out, figs, seconds


def check(bench, figs):
    """(passed, lines): each check on the worst value its bench printed (every temperature)."""
    ok, lines = True, []
    for name, test, bound, what in CHECKS[bench]:
        values = figs.get(name)
        if not values:
            ok = False
            lines.append(f"{name}: not printed ({what}): miss")
            continue
        worst = min(values) if test in (">", ">=") else max(values, key=abs if test == "abs<=" else None)
        good = all(judge(test, v, bound) for v in values)
        ok &= good
        lines.append(f"{name} = {worst:.4g} ({what}, {test.replace('abs', '|x| ')} {bound}): "
                     + ("met" if good else "miss"))
    return ok, lines


def main(argv):
    benches = argv[1:] or list(CHECKS)
    report = ["# Crossings of the ranges", "",
              "Each block's shortest bench and the upset bench once, outside CI, at the crossings of",
              "process, supply and temperature that the five corners leave out (`make crossings`,",
              "tools/crossings.py).",
              "Schematic netlists (the leaf cells' extracted netlists where signoff/voust.toml names",
              "a layout). Generated by tools/crossings.py; the figures are those of the run below.", "",
              "Passives against transistors: wlbias's reference resistor (rppd) and saedelay's MIM",
              "capacitor with their fast sections at ss, -40 C and their slow ones at ff, 125 C (the two",
              "last crossings). Every other load and delay element is a MOS device.", "",
              "signoff sim exits 1 where a row of the specification that the bench prints is unmet or",
              "set elsewhere: leak is judged against hold_leakage, which the specification sets at tt,",
              "27 C. The checks below are the crossings' own: the limits and budgets that hold at every",
              "corner.", ""]
    (ROOT / "build/crossings").mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(PASSIVE_CORNERS)
    jobs = [(bench, crossing) for crossing in CROSSINGS for bench in benches]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    misses = 0
    for crossing, (corner, moves, what) in CROSSINGS.items():
        report += [f"## {what}", ""]
        for bench in benches:
            cmd, out, figs, seconds = results[(bench, crossing)]
            ok, lines = check(bench, figs)
            misses += not ok
            report.append(f"- {bench} ({seconds:.0f} s): `{' '.join(cmd)}`"
                          + ("" if out.returncode == 0 else f" (exit {out.returncode})"))
            report += [f"  - {line}" for line in lines]
            print(f"{crossing} {bench}: {'met' if ok else 'MISS'}", flush=True)
        report.append("")
    report.append(f"Misses: {misses}. Run on {time.strftime('%Y-%m-%d')}.")
    (ROOT / "runs" / "crossings.md").write_text("\n".join(report) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
