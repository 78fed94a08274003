"""Tests of the tile deck generator (benches/gen_tile.py) and its measurement, on ideal DOUT
waveforms in ngspice (ngspice must be installed: a missing ngspice fails)."""
import os
import re
import shutil
import subprocess

import gen_tile as t

VDD = 1.2


def test_every_cell_written_and_read_both_ways():
    reads = t.expected()
    assert len(reads) == 8
    for wl in (0, 1):
        for col in (0, 1):
            values = [v for (n, c, v) in reads if c == col and t.CYCLES[n][0] == wl]
            assert sorted(values) == [0, 1]


def test_weq_high_for_writes_only_and_moved_while_clk_is_low():
    weq = t.waves()["weq"]
    for n, (wl, d0, d1) in enumerate(t.CYCLES):
        start = t.T0 + n * t.PERIOD
        level = [v for (when, v) in weq if when + 0.1 <= start][-1]
        assert level == (d0 is not None)
    # CLK is high for the first half of each cycle
    for when, v in weq:
        assert (when - t.T0) % t.PERIOD >= t.PERIOD / 2
        assert (when + 0.1 - t.T0) % t.PERIOD >= t.PERIOD / 2


def test_committed_deck_is_the_generated_one(tmp_path):
    t.main(["gen", str(tmp_path)])
    assert (tmp_path / "tile.sp").read_text() == (t.Path(t.__file__).parent / "tile.sp").read_text()


def run(tmp_path, flip=None, skip=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    lines = ["* tile measurement known-answer test", "vvdd vdd 0 1.2"]
    for col in (0, 1):
        if col == skip:
            continue
        pts, q = [(0.0, 0)], 0
        for i, (n, c, v) in enumerate(t.expected()):
            if c != col:
                continue
            if (n, c) == flip:
                v = 1 - v
            tt = t.T0 + n * t.PERIOD + 1.8
            if v != q:
                pts += [(tt, q), (tt + 0.1, v)]
                q = v
        lines.append(f"vd{col} dout{col} 0 pwl(" + " ".join(f"{a:.2f}n {b * VDD}" for a, b in pts) + ")")
    lines += t.measure() + [".end"]
    path = tmp_path / "m.sp"
    path.write_text("\n".join(lines) + "\n")
    out = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True, timeout=120,
                         cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path)})
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", out.stdout, re.M)}


def test_ideal_tile_has_no_errors(tmp_path):
    figs = run(tmp_path)
    assert figs["bit_errors"] == 0 and figs["bits_checked"] == 9


def test_one_wrong_read_is_one_error(tmp_path):
    n, c, _ = t.expected()[5]
    assert run(tmp_path, flip=(n, c))["bit_errors"] == 1


def test_missing_output_fails(tmp_path):
    assert run(tmp_path, skip=1).get("bit_errors", 1) >= 1
