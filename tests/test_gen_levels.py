"""Tests of the level netlist generator (tools/gen_levels.py)."""
import re

import gen_levels as gl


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
        assert f"xcolio{c} BL{c} BLN{c} PCH_N DQ{c} WEN SAE RST_N Q{c} VDD VDDA VSS colio" in text
    ctrl = next(l for l in text.splitlines() if l.startswith("xctrl"))
    assert ctrl.split()[10:26] == [f"D{b}" for b in range(16)]
    assert ctrl.split()[32:48] == [f"DQ{b}" for b in range(16)]


def test_critcol_keeps_the_critical_cell_and_row():
    text = gl.critcol()
    assert "xcol15 BL15 BLN15" in text and "xcolio15 BL15 BLN15 PCH_N DQ15 WEN SAE RST_N Q VDD VDDA VSS colio" in text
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
        # every left-out DQ carries its write driver's three gates, a kept one none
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
