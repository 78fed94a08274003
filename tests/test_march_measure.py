"""Known-answer tests of the march decks' measurement (benches/gen_march.py, measure_block).

The measurement block of a short bench is run in ngspice on waveforms whose answer is known: an
ideal macro whose Q changes a set time after each read's CLK rise. Then one fault at a time:
a wrong judged bit, a wrong bit that is not held in a cell, a Q glitch in a write cycle, a Q
edge that comes too late, and a missing Q. ngspice must be installed: a missing ngspice fails.
"""
import os
import re
import shutil
import subprocess

import pytest

import gen_march as g

VDD = 1.2


def short_bench():
    b = g.Bench("t", "t")             # word 15 whole, bit 15 of the other words
    b.cycles = [
        g.Cycle("W", 15, 0x8001),
        g.Cycle("R", 15, 0x8001, expect_q=0x8001),     # Q15 0 -> 1
        g.Cycle("W", 3, 0x0000),
        g.Cycle("R", 3, 0x0000, expect_q=0x0000),      # Q15 1 -> 0
        g.Cycle("R", 15, 0x8001, expect_q=0x8001),     # Q15 0 -> 1
    ]
    return b


def q_waves(bench, delays, wrong=None, glitch=None, skip=None):
    """PWL of every Q: the expected word a delay after each read's CLK rise.
    wrong = (cycle, bit): that bit keeps its old value in that read; glitch = (cycle, bit): a
    2 ns pulse in that cycle; skip = bit: no source for that Q."""
    lines, reads = [], [n for n, c in enumerate(bench.cycles) if c.op == "R"]
    for b in range(16):
        if b == skip:
            continue
        pts, q = [(0.0, 0)], 0
        for k, n in enumerate(reads):
            t = g.t_rise(n) + delays[k]
            new = (bench.cycles[n].expect_q >> b) & 1
            if wrong == (n, b):
                new = q
            if new != q:
                pts += [(t - 0.05, q), (t + 0.05, new)]
                q = new
        if glitch and glitch[1] == b:
            t0 = g.t_rise(glitch[0]) + 2.0
            lvl = [lv for tp, lv in pts if tp <= t0][-1]
            pts += [(t0, lvl), (t0 + 0.1, 1 - lvl), (t0 + 2.0, 1 - lvl), (t0 + 2.1, lvl)]
            pts.sort()
        lines.append(f"vq{b} q{b} 0 pwl(" + " ".join(f"{t:.3f}n {lv * VDD}" for t, lv in pts) + ")")
    return lines


def run(bench, tmp_path, **kw):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    clk = g.stimulus(bench)["clk"]
    deck = ["* march measurement known-answer test", ".param vdd=1.2", "vvdd vdd 0 1.2",
            clk.spice("clk", "clk"), "rclkload clk 0 1meg"]
    deck += q_waves(bench, **kw)
    deck += [f".tran 0.1n {g.t_stop(bench):.1f}n"] + g.measure_block(bench) + [".end"]
    path = tmp_path / "m.sp"
    path.write_text("\n".join(deck) + "\n")
    out = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True, timeout=120,
                         cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path)})
    figs = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", out.stdout, re.M))
    return {k: float(v) for k, v in figs.items()}, out.stdout


def test_ideal_macro_passes_and_clk_to_q_is_the_worst_delay(tmp_path):
    b = short_bench()
    figs, _ = run(b, tmp_path, delays=[1.2, 0.9, 1.5])
    assert figs["bits_checked"] == 16 + 16 + 1 + 16
    assert figs["bit_errors"] == 0 and figs["reset_q_errors"] == 0
    assert figs["q_transitions_outside_reads"] == 0
    assert figs["clk_to_q_ns"] == pytest.approx(1.5 - 0.05, abs=0.01)   # CLK 50% is 50 ps after its edge starts


def test_worst_delay_picked_in_either_order(tmp_path):
    a, _ = run(short_bench(), tmp_path, delays=[2.4, 0.9, 1.2])
    b, _ = run(short_bench(), tmp_path, delays=[1.2, 0.9, 2.4])
    assert a["clk_to_q_ns"] == pytest.approx(b["clk_to_q_ns"], abs=0.02)
    assert a["clk_to_q_ns"] == pytest.approx(2.4 - 0.05, abs=0.01)      # a factor of 2 would show


def test_wrong_judged_bit_is_an_error(tmp_path):
    figs, _ = run(short_bench(), tmp_path, delays=[1.2, 1.2, 1.2], wrong=(4, 0))
    assert figs["bit_errors"] == 1


def test_bit_not_held_in_a_cell_is_not_judged(tmp_path):
    # word 3, bit 0 lies in a load column; only bit 15 of word 3 is judged
    b = short_bench()
    b.cycles[3] = g.Cycle("R", 3, 0x0001, expect_q=0x0001)
    figs, _ = run(b, tmp_path, delays=[1.2, 1.2, 1.2], wrong=(3, 0))
    assert figs["bit_errors"] == 0


def test_q_moving_in_a_write_cycle_is_an_error(tmp_path):
    figs, _ = run(short_bench(), tmp_path, delays=[1.2, 1.2, 1.2], glitch=(2, 5))
    assert figs["q_transitions_outside_reads"] == 1
    assert figs["bit_errors"] == 1


def test_late_q_edge_gives_no_clk_to_q(tmp_path):
    figs, out = run(short_bench(), tmp_path, delays=[1.2, 6.0, 1.2])
    assert "clk_to_q_ns" not in figs
    assert "reads with no Q15 edge within 5 ns" in out


def test_missing_q_fails(tmp_path):
    figs, _ = run(short_bench(), tmp_path, delays=[1.2, 1.2, 1.2], skip=7)
    # Q7 is judged at reset and in the two reads of word 15 (expected 0 each time)
    assert figs.get("bit_errors", 1) >= 1
