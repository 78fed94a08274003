"""The plain 6T reference cell and the fight bench carry the bitcell's device sizes by hand;
this test holds them equal to cells/bitcell.spice (a resized cell must resize its copies)."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def params(text):
    return dict(re.findall(r"(\w+)=([\w.]+)", " ".join(re.findall(r"^\.param (.*)$", text, re.M))))


def test_bitcell6t_uses_the_bitcells_sizes():
    cell = params((ROOT / "cells/bitcell.spice").read_text())
    ref = params((ROOT / "cells/bitcell6t.spice").read_text())
    for k in ("wpu", "lpu", "wpd", "lpd", "wac", "lac"):
        assert cell[k] == ref[k], k


def test_fight_reference_pmos_is_the_pull_up():
    cell = params((ROOT / "cells/bitcell.spice").read_text())
    fight = (ROOT / "benches/fight.sp").read_text()
    fwp = re.search(r"^\.param fwp = ([\w.]+)$", fight, re.M).group(1)
    flp = re.search(r"^\.param flp = ([\w.]+)$", fight, re.M).group(1)
    assert (fwp, flp) == (cell["wpu"], cell["lpu"])


def test_params_reader_catches_a_changed_size():
    a = params(".param wpu=0.3u lpu=0.13u\n")
    b = params(".param wpu=0.6u lpu=0.13u\n")
    assert a["wpu"] != b["wpu"] and a["lpu"] == b["lpu"]
