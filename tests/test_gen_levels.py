"""Tests of the level netlist generator (tools/gen_levels.py)."""
import os
import re
from pathlib import Path

import pytest

import gen_levels as gl

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def test_committed_levels_are_the_generated_ones(tmp_path):
    gl.main(["gen", str(tmp_path)])
    for name in gl.FILES:
        assert (tmp_path / name).read_text() == (gl.Path(gl.__file__).parent.parent / "cells" / name).read_text(), name


def test_column_has_16_cells_each_on_its_own_word_line():
    text = gl.column()
    cells = re.findall(r"^xc(\d+) BL BLN WL(\d+) VDDA VSS bitcell$", text, re.M)
    assert len(cells) == 16 and all(a == b for a, b in cells)


def test_array_word_line_k_reaches_row_k_of_every_column():
    text = gl.array()
    for c in range(16):
        line = next(l for l in text.splitlines() if l.startswith(f"xcol{c} "))
        nets = line.split()[3:19]
        assert nets == [f"wl{r}_c{c}" for r in range(16)]
    # the word line is a chain from the driver to column 15
    assert "rwl7_0 WL7 wl7_c0 15" in text and "rwl7_15 wl7_c14 wl7_c15 15" in text


def test_macro_data_bit_j_goes_to_column_j():
    text = gl.voust()
    for c in range(16):
        assert f"xcolio{c} BL{c} BLN{c} PCH_N DQ{c} WEN WEQ SAE RST_N Q{c} VDD VDDA VSS colio" in text
    ctrl = next(l for l in text.splitlines() if l.startswith("xctrl"))
    assert ctrl.split()[10:26] == [f"D{b}" for b in range(16)]
    assert ctrl.split()[32:48] == [f"DQ{b}" for b in range(16)]


def test_critcol_keeps_the_critical_cell_and_row():
    text = gl.critcol()
    assert "xcol15 BL15 BLN15" in text and "xcolio15 BL15 BLN15 PCH_N DQ15 WEN WEQ SAE RST_N Q VDD VDDA VSS colio" in text
    assert len(re.findall(r"^xr15c\d+ ", text, re.M)) == 15
    # the other columns keep their precharge; their write drivers and amplifiers are gate loads
    assert len(re.findall(r"^xpre\d+ BL\d+ BLN\d+ PCH_N VDDA precharge$", text, re.M)) == 15
    assert len(re.findall(r"^xcolio\d+ ", text, re.M)) == 1
    assert re.search(r"^xclsae\d+ VSS SAE VSS VSS sg13_lv_nmos w=6u l=0.13u m=15$", text, re.M)
    assert not re.search(r"^xclpch_n", text, re.M)


def test_critical_row_keeps_row_15_and_every_colio():
    text = gl.critrow()
    assert not re.findall(r"^xcol\d+ ", text, re.M)
    row15 = [int(x) for x in re.findall(r"^xr15c(\d+) BL(?:\d+) ", text, re.M)]
    assert row15 == list(range(16))
    for r in range(15):
        m = re.search(rf"^xwlload{r} VSS wl{r}_m VSS VSS sg13_lv_nmos .* m=(\d+)$", text, re.M)
        assert int(m.group(1)) == 6 * 16
    assert len(re.findall(r"^xcolio\d+ ", text, re.M)) == 16


def test_column_macros_keep_their_columns_and_load_the_rest():
    for make, cols in ((gl.marchcol, [15]), (gl.distcol, [12, 13, 14, 15])):
        text = make()
        assert [int(x) for x in re.findall(r"^xcol(\d+) BL\d+ BLN\d+ ", text, re.M)] == cols
        assert [int(x) for x in re.findall(r"^xcolio(\d+) ", text, re.M)] == cols
        for r in range(16):
            m = re.search(rf"^xwlload{r} VSS wl{r}_m VSS VSS sg13_lv_nmos .* m=(\d+)$", text, re.M)
            assert int(m.group(1)) == 6 * (16 - len(cols))
        # the left-out colios' gates on SAE: the tail NMOS once a column
        m = re.search(r"^xclsae\d+ VSS SAE VSS VSS sg13_lv_nmos w=6u l=0.13u m=(\d+)$", text, re.M)
        assert int(m.group(1)) == 16 - len(cols)
        if make is gl.marchcol:
            # ctrl keeps the kept column's data latch only, and no DQ carries a load
            sub = text.split(f".ends {make.__name__}_ctrl")[0]
            assert sorted(int(x) for x in re.findall(r"^XDQ_(\d+)___DLATCH\S* ", sub, re.M)) == cols
            assert not re.findall(r"^xdwdq", text, re.M)
            assert re.search(rf"^xctrl .* {make.__name__}_ctrl$", text, re.M)
        else:
            # the whole ctrl: every left-out DQ carries its write driver's three gates
            assert re.search(r"^xctrl .* ctrl$", text, re.M) and "_ctrl" not in text
            for c in range(16):
                n = len(re.findall(rf"^xdwdq{c}_\d ", text, re.M))
                assert n == (0 if c in cols else 3)


def test_load_device_size_is_the_cells_access_device():
    cell = (gl.Path(gl.__file__).parent.parent / "cells" / "bitcell.spice").read_text()
    lines = [l for l in cell.splitlines() if re.match(r"^XN(7|8|9|10|11|12) ", l)]
    assert len(lines) == 6
    params = dict(re.findall(r"^\.param (.*)$", cell, re.M) and
                  re.findall(r"(\w+)=([\w.]+)", " ".join(re.findall(r"^\.param (.*)$", cell, re.M))))
    for l in lines:
        w = re.search(r" w=\{?(\w[\w.]*)\}?", l).group(1)
        ln = re.search(r" l=\{?(\w[\w.]*)\}?", l).group(1)
        assert params.get(w, w) == gl.ACCESS_W and params.get(ln, ln) == gl.ACCESS_L, l


def test_left_out_latch_gates_are_the_kit_latchs():
    text = KIT_CELLS.read_text()
    body = text.split(f".subckt {gl.LATCH} ")[1].split(".ends")[0]
    assert body.split("\n")[0].split() == gl.LATCH_PINS
    for pin, gates in gl.LATCH_GATES.items():
        kit = []
        for line in body.splitlines()[1:]:
            tok = line.split()
            if len(tok) > 5 and tok[2] == pin:
                value, unit = re.search(r" w=([\d.]+)([nu])", line).groups()
                kit.append((tok[5], round(float(value) * (1e-3 if unit == "n" else 1), 3)))
        ours = [(dev, round(float(w[:-1]), 3)) for dev, w in gates]
        assert sorted(kit) == sorted(ours), pin


def test_ctrl_subset_moves_each_left_out_latch_to_its_gate_loads():
    for name, bits in (("critcol_ctrl", [15]), ("x_ctrl", [12, 13, 14, 15])):
        text = gl.ctrl_subset(name, bits)
        full = gl.CTRL.read_text()
        gone = [l for l in full.splitlines() if l.startswith("XDQ_") and int(l.split()[1][2:]) not in bits]
        assert len(gone) == 16 - len(bits)
        # each left-out latch's clock net and clear net gain one NMOS and one PMOS gate
        for pin_index, pin in ((3, "GATE_N"), (4, "RESET_B")):
            for dev, w in gl.LATCH_GATES[pin]:
                want = {}
                for l in gone:
                    net = l.split()[pin_index]
                    want[net] = want.get(net, 0) + 1
                for net, n in want.items():
                    rail = "VSS" if dev.endswith("nmos") else "VDD"
                    assert re.search(rf"^xlg\d+ {rail} {net} {rail} {rail} {dev} w={w} l=0.13u m={n}$", text, re.M), (net, dev)
        # every other line of ctrl is kept as it is
        kept = [l for l in full.splitlines() if l.startswith("X") and l not in gone]
        assert all(l in text.splitlines() for l in kept)
        assert text.count(".subckt ") == 1 and f".ends {name}" in text


def test_ctrl_subset_refuses_a_garbled_netlist(tmp_path, monkeypatch):
    bad = tmp_path / "ctrl.spice"
    good = gl.CTRL.read_text()
    bad.write_text(re.sub(r"^(XDQ_0___\S+ DQ0 D0 \S+) \S+ ", r"\1 ", good, flags=re.M))
    assert bad.read_text() != good
    monkeypatch.setattr(gl, "CTRL", bad)
    with pytest.raises(ValueError):
        gl.ctrl_subset("x_ctrl", [15])
    bad.write_text(good.replace(".subckt ctrl ", ".subckt other "))
    with pytest.raises(ValueError):
        gl.ctrl_subset("x_ctrl", [15])


def test_colio_gate_loads_are_the_leaf_cells_gates():
    cells = gl.Path(gl.__file__).parent.parent / "cells"
    colio = (cells / "colio.spice").read_text()
    ports = colio.split("\n")[0].split()[2:]
    shared = {net for net, *_ in gl.COLIO_GATES}
    found = {}
    for line in colio.splitlines():
        tok = line.split()
        if not tok or not tok[0].startswith("x"):
            continue
        leaf = (cells / f"{tok[-1]}.spice").read_text()
        leaf_ports = leaf.split("\n")[0].split()[2:]
        outer = dict(zip(leaf_ports, tok[1:-1]))
        for dev in leaf.splitlines():
            d = dev.split()
            if len(d) > 5 and d[0].startswith("X") and outer.get(d[2]) in shared:
                w = re.search(r" w=([\d.]+u)", dev).group(1)
                key = (outer[d[2]], d[5], w)
                found[key] = found.get(key, 0) + 1
    want = {}
    for net, dev, w, count, _ in gl.COLIO_GATES:
        want[(net, dev, w)] = want.get((net, dev, w), 0) + count
    assert set(ports) >= shared
    assert found == want
