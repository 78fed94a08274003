"""The wordline and static_read benches: their generator, and known-answer tests of their
measurements (benches/wordline_measure.inc, benches/static_read_measure.inc) on ideal waveforms in
ngspice, pasted in as signoff pastes an include. ngspice must be installed: a missing ngspice fails.
"""
import re

import pytest

import gen_levels
import gen_wordline as gw
from test_bench_measures import edges, measure, pwl, run_deck

VDD = 1.2


# generator

def test_committed_decks_are_the_generated_ones(tmp_path):
    gw.main(["gen", str(tmp_path)])
    for name in gw.DECKS:
        assert (tmp_path / name).read_text() == (gw.Path(gw.__file__).parent / name).read_text(), name


def test_wordline_deck_has_the_critical_row_and_its_loads():
    text = gw.deck()
    for line in gen_levels.word_line_load(15, [15]) + gen_levels.colio_loads(15, []):
        assert line in text.splitlines(), line
    assert "xr15c15 BL15 BLN15 wl15_c15 VDDA VSS bitcell" in text
    assert "xwlbias ceq vbp vdd_bias vss wlbias" in text and "vmbias vdd vdd_bias 0" in text
    assert len(re.findall(r"^xr15c\d+ ", text, re.M)) == 1


def test_wordline_schedule():
    reads = [gw.clk_rise(k) for k, c in enumerate(gw.CYCLES) if c[0] == "r"]
    assert len(reads) == 21 and reads[1:] == [reads[1] + gw.PERIOD * k for k in range(20)]
    writes = [k for k, c in enumerate(gw.CYCLES) if c[0] == "w"]
    # a write right after a read and a read right after that write
    assert writes == [1] and gw.CYCLES[0][0] == gw.CYCLES[2][0] == "r"
    text = gw.deck()
    # CEQ, WEQ and the address move 0.8 ns before CLK rises; CE is low through the standby window
    assert f"vceq ceq_src 0 pwl(0 {{0*vdd}} {gw.FIRST - 0.8:g}n {{0*vdd}}" in text
    assert f"{gw.clk_rise(1) - 0.8:g}n {{0*vdd}} {gw.clk_rise(1) - 0.7:g}n {{1*vdd}}" in text
    assert gw.IDLE[1] < gw.FIRST - 0.8 and gw.IDLE[0] > gw.RAMP
    assert "set wl_reads = ( " + " ".join(f"{t:g}n" for t in reads) + " )" in text


def test_static_read_rows_hold_both_values():
    text = gw.static_read()
    values = [gw.sr_value(r, c) for r in range(gw.SR_ROWS) for c in range(gw.SR_COLS)]
    for r in range(gw.SR_ROWS):
        row = values[r * gw.SR_COLS:(r + 1) * gw.SR_COLS]
        assert sum(row) == gw.SR_COLS // 2
        assert f"xw{r} vdd vdd wlen vdd vbp wl{r} vdd 0 wldrv" in text
    assert len(re.findall(r"^x\S+ bl_\S+ bln_\S+ wl\d+_c\d+ vdda 0 bitcell$", text, re.M)) == len(values)
    assert len(re.findall(r"^xp\S+ bl_\S+ bln_\S+ 0 vdda precharge$", text, re.M)) == len(values)
    assert "set sr_values = ( " + " ".join(map(str, values)) + " )" in text


# wordline: reads at 20, 40 and 50 ns, a write at 30 ns, standby 12 to 19 ns, the long read from
# 60 to 70 ns; WLEN 50% 0.25 ns after CLK, SAE 50% 2.3 ns after CLK

CLAMP = 0.6
READS = [20.0, 40.0, 50.0]
WRITE = 30.0


def wordline_deck(rise=(0.3, 0.45, 0.6), far=(3, -7, 12), near=(1, 2, -4), write=(1150, 1180),
                  idle_ua=1.5, drop=None, no_sae=None, low_read=None, drift=0.0, ceq_late=False,
                  no_wen=False, clamp=CLAMP):
    """rise: ns from WLEN 50% to column 15 at 90% of the clamp level, each read; far, near: mV from
    the clamp level at SAE, column 15 and driver end; write: mV of the written line (column 15,
    driver) at the middle of WEN; drift: V that the long read still moves in its last 2 ns; clamp:
    the level of every read and of the long read."""
    wlen, sae, wen, wf, wn = [], [], [], [(0, 0.0)], [(0, 0.0)]
    for k, tc in enumerate(READS):
        tw = tc + 0.25
        wlen += [(tw, VDD, 0.1), (tc + 3.2, 0, 0.1)]
        if no_sae != k:
            sae += [(tc + 2.3, VDD, 0.1), (tc + 3.3, 0, 0.1)]
        top = clamp * (0.8 if low_read == k else 1.0)
        # a straight rise from WLEN 50% that passes 90% of the clamp level at tw + rise
        t_top = tw + rise[k] / 0.9 * (top / clamp)
        wf += [(tw, 0.0), (t_top, top), (t_top + 0.3, top), (t_top + 0.4, top + far[k] / 1000),
               (tc + 3.3, top + far[k] / 1000), (tc + 3.4, 0.0)]
        wn += [(tw, 0.0), (tw + 0.1, clamp), (tw + 1.0, clamp), (tw + 1.1, clamp + near[k] / 1000),
               (tc + 3.3, clamp + near[k] / 1000), (tc + 3.4, 0.0)]
        if k == 0:
            # the write at 30 ns
            wlen += [(WRITE + 0.25, VDD, 0.1), (WRITE + 5.25, 0, 0.1)]
            if not no_wen:
                wen += [(WRITE + 0.35, VDD, 0.1), (WRITE + 5.45, 0, 0.1)]
            wf += [(WRITE + 0.25, 0.0), (WRITE + 0.5, write[0] / 1000), (WRITE + 5.3, write[0] / 1000),
                   (WRITE + 5.4, 0.0)]
            wn += [(WRITE + 0.25, 0.0), (WRITE + 0.45, write[1] / 1000), (WRITE + 5.3, write[1] / 1000),
                   (WRITE + 5.4, 0.0)]
    # the long read: the clamp level, moving by drift over its last 2 ns
    wf += [(60.0, 0.0), (60.5, clamp - drift), (67.5, clamp - drift), (70.0, clamp + 0.25 * drift)]
    wn += [(60.0, 0.0), (60.4, clamp), (70.0, clamp)]
    wlen += [(60.0, VDD, 0.1)]
    ceq = [(19.5 if not ceq_late else 15.0, VDD, 0.1)]
    sources = {
        "ceq": edges("ceq", "ceq", ceq, 70),
        "wlen": edges("wlen", "wlen", wlen, 70),
        "sae": edges("sae", "sae", sae, 70),
        "wen": edges("wen", "wen", wen, 70),
        "far": pwl("far", "wl15_c15", wf),
        "near": pwl("near", "wl15", wn),
    }
    # wlbias's supply current: idle_ua in the standby window, 50 uA in every access
    ib = [(0, 50e-6), (11.9, 50e-6), (12.0, idle_ua * 1e-6), (19.0, idle_ua * 1e-6), (19.1, 50e-6), (70, 50e-6)]
    L = ["* wordline measurement known-answer test", "vvdd vdd 0 1.2", ".tran 10p 70n"]
    L += [line for key, line in sources.items() if key != drop]
    L += ["vmbias ib 0 0", "iib 0 ib pwl(" + " ".join(f"{t}n {i:.4g}" for t, i in ib) + ")"]
    L += [".control",
          "set wl_reads = ( " + " ".join(f"{t:g}n" for t in READS) + " )",
          f"set wl_writes = ( {WRITE:g}n )",
          "set wl_idle = ( 12n 19n )",
          "set wl_held = ( 60n 70n )",
          "set wl_clamp = wl15_c15",
          ".endc"]
    return L + measure("wordline") + [".end"]


def test_wordline_known_answers(tmp_path):
    figs, out = run_deck(wordline_deck(), tmp_path)
    assert figs["clamp_level_mv"] == pytest.approx(600, abs=0.1)
    assert figs["read_level_mv"] == pytest.approx(12, abs=0.1)
    assert figs["rise_ns"] == pytest.approx(0.6, abs=0.005)
    assert figs["write_level_mv"] == pytest.approx(1150, abs=0.5)
    assert figs["write_level_pct"] == pytest.approx(100 * 1.15 / 1.2, abs=0.05)
    assert figs["idd_ua"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("rise, far, near, write", [
    ((0.6, 0.45, 0.3), (12, -7, 3), (1, 2, -4), (1180, 1150)),
    ((0.3, 0.6, 0.45), (3, 2, 5), (1, -12, -4), (1150, 1180)),
])
def test_wordline_worst_in_either_order(tmp_path, rise, far, near, write):
    figs, _ = run_deck(wordline_deck(rise=rise, far=far, near=near, write=write), tmp_path)
    assert figs["read_level_mv"] == pytest.approx(12, abs=0.1)
    assert figs["rise_ns"] == pytest.approx(0.6, abs=0.005)
    assert figs["write_level_mv"] == pytest.approx(1150, abs=0.5)


def test_wordline_read_below_the_clamp_counts_by_its_distance(tmp_path):
    figs, _ = run_deck(wordline_deck(far=(3, -25, 12)), tmp_path)
    assert figs["read_level_mv"] == pytest.approx(25, abs=0.1)


def test_wordline_read_without_sense_enable_gives_no_read_figures(tmp_path):
    figs, out = run_deck(wordline_deck(no_sae=1), tmp_path)
    assert "read_level_mv" not in figs and "rise_ns" not in figs
    assert "write_level_mv" in figs and "idd_ua" in figs
    assert "read at 40 ns: no WLEN and SAE rise" in out


def test_wordline_read_that_never_reaches_90_percent_gives_no_read_figures(tmp_path):
    figs, out = run_deck(wordline_deck(low_read=2), tmp_path)
    assert "read_level_mv" not in figs and "rise_ns" not in figs
    assert "never reaches 90% of the clamp level" in out


def test_wordline_unsettled_long_read_gives_no_read_figures(tmp_path):
    figs, out = run_deck(wordline_deck(drift=0.004), tmp_path)
    assert "clamp_level_mv" not in figs and "read_level_mv" not in figs and "rise_ns" not in figs
    assert "long read not settled" in out


def test_wordline_read_lines_at_vdd_give_no_read_figures(tmp_path):
    figs, out = run_deck(wordline_deck(clamp=1.19), tmp_path)
    assert "clamp_level_mv" not in figs and "read_level_mv" not in figs and "rise_ns" not in figs
    assert "long read at VDD, no clamp level" in out


def test_wordline_write_without_wen_gives_no_write_figure(tmp_path):
    figs, out = run_deck(wordline_deck(no_wen=True), tmp_path)
    assert "write_level_mv" not in figs and "write_level_pct" not in figs
    assert "no WEN pulse" in out


def test_wordline_standby_with_ce_high_gives_no_current(tmp_path):
    figs, out = run_deck(wordline_deck(ceq_late=True), tmp_path)
    assert "idd_ua" not in figs
    assert "CEQ not low" in out


def test_wordline_missing_word_line_fails(tmp_path):
    figs, out = run_deck(wordline_deck(drop="far"), tmp_path)
    assert "read_level_mv" not in figs and "rise_ns" not in figs and "write_level_mv" not in figs
    assert re.search(r"^Error", out, re.M) or "no long read" in out


# static_read: four cells on two word lines, hold until 1 ns, word lines up from 1 ns, end at 20 ns

SR_CELLS = [("r0c0", 1), ("r0c1", 0), ("r1c0", 0), ("r1c1", 1)]


def static_deck(lines=(0.62, 0.58), flip=(), partial=(), start_wrong=(), droop=(), moving=(), drop=None):
    L = ["* static_read measurement known-answer test", "vvdda vdda 0 1.2", ".tran 10p 20n"]
    for r, level in enumerate(lines):
        end = [(19.0, level), (20.0, level + 0.01)] if r in moving else [(20.0, level)]
        for node in (f"wl{r}", f"wl{r}_c1"):
            L.append(pwl(f"{node}", node, [(0, 0.0), (1.0, 0.0), (1.3, level)] + end))
    for name, s in SR_CELLS:
        for j in range(1, 7):
            high = (j % 2 == 1) == (s == 1)
            v0 = VDD if high else 0.0
            if name in start_wrong:
                v0 = VDD - v0
            v1 = VDD - v0 if (name in flip or (name in partial and j == 4)) else v0
            if name in start_wrong:
                v1 = VDD if high else 0.0
            key = f"{name}_{j}"
            if key == drop:
                continue
            L.append(pwl(key, f"x{name}.i{j}", [(0, v0), (5.0, v0), (5.2, v1), (20.0, v1)]))
        for b in ("bl", "bln"):
            end = 1.0 if (name, b) in droop else VDD
            L.append(pwl(f"{b}_{name}", f"{b}_{name}", [(0, VDD), (2.0, VDD), (3.0, end), (20.0, end)]))
    L += [".control",
          "set sr_cells = ( " + " ".join(n for n, _ in SR_CELLS) + " )",
          "set sr_values = ( " + " ".join(str(s) for _, s in SR_CELLS) + " )",
          "set sr_lines = ( wl0 wl0_c1 wl1 wl1_c1 )",
          "set sr_start = 0.9n",
          ".endc"]
    return L + measure("static_read") + [".end"]


def test_static_read_no_flip(tmp_path):
    figs, out = run_deck(static_deck(), tmp_path)
    assert figs["flips"] == 0
    assert figs["wl_high_mv"] == pytest.approx(620, abs=0.1)
    assert figs["wl_low_mv"] == pytest.approx(580, abs=0.1)


def test_static_read_levels_in_either_order(tmp_path):
    figs, _ = run_deck(static_deck(lines=(0.58, 0.62)), tmp_path)
    assert figs["wl_high_mv"] == pytest.approx(620, abs=0.1)
    assert figs["wl_low_mv"] == pytest.approx(580, abs=0.1)


def test_static_read_counts_and_names_flips_of_both_values(tmp_path):
    figs, out = run_deck(static_deck(flip=("r0c0", "r1c0")), tmp_path)
    assert figs["flips"] == 2
    assert "flipped: r0c0 (stored 1)" in out and "flipped: r1c0 (stored 0)" in out
    assert "flipped: r0c1" not in out and "flipped: r1c1" not in out


def test_static_read_one_node_over_is_a_flip(tmp_path):
    figs, out = run_deck(static_deck(partial=("r1c1",)), tmp_path)
    assert figs["flips"] == 1
    assert "flipped: r1c1 (stored 1)" in out


def test_static_read_cell_wrong_in_hold_gives_no_figure(tmp_path):
    figs, out = run_deck(static_deck(start_wrong=("r0c1",)), tmp_path)
    assert "flips" not in figs
    assert "cell r0c1 not holding 0 in hold" in out


def test_static_read_word_line_not_at_a_read_level_gives_no_figure(tmp_path):
    for lines in ((0.0, 0.6), (0.6, 1.2)):
        figs, out = run_deck(static_deck(lines=lines), tmp_path)
        assert "flips" not in figs
        assert "not at a read level" in out


def test_static_read_word_line_still_moving_gives_no_figure(tmp_path):
    figs, out = run_deck(static_deck(moving=(1,)), tmp_path)
    assert "flips" not in figs
    assert "still moving" in out


def test_static_read_bitline_off_vdda_gives_no_figure(tmp_path):
    figs, out = run_deck(static_deck(droop=(("r1c1", "bln"),)), tmp_path)
    assert "flips" not in figs
    assert "bln of cell r1c1 below 95% of VDDA" in out


def test_static_read_missing_node_fails(tmp_path):
    figs, out = run_deck(static_deck(drop="r1c0_3"), tmp_path)
    assert "flips" not in figs
    assert re.search(r"^Error", out, re.M)
