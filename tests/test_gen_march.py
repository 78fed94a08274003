"""Tests of the march, distinct and leak deck generator (benches/gen_march.py)."""
import re

import pytest

import gen_march as g


def test_checkerboard_known_words():
    # cell (r, c) holds (r + c) mod 2: word 0 has the odd bits set, word 1 the even ones
    assert g.checkerboard(0) == 0xAAAA
    assert g.checkerboard(1) == 0x5555
    assert g.checkerboard(14) == 0xAAAA
    assert g.inverse(0) == 0x5555
    assert g.onehot(0) == 0x0001 and g.onehot(15) == 0x8000


def test_march_writes_and_reads_all_words_both_patterns():
    b = g.march_cycles()
    writes = [(c.addr, c.data) for c in b.cycles if c.op == "W" and not c.reset_at]
    reads = [(c.addr, c.expect_q) for c in b.cycles if c.op == "R" and not c.reset_at]
    for w in range(16):
        assert (w, g.checkerboard(w)) in writes and (w, g.inverse(w)) in writes
        assert (w, g.checkerboard(w)) in reads and (w, g.inverse(w)) in reads


def test_write_then_read_with_other_value_in_q():
    b = g.march_cycles()
    last_w, last_r = b.cycles[-2], b.cycles[-1]
    before = [c for c in b.cycles[:-2] if c.expect_q is not None][-1]
    assert last_w.op == "W" and last_r.op == "R" and last_w.addr == last_r.addr
    assert before.expect_q != last_r.expect_q        # Q holds the other value beforehand


def test_reset_during_write_uses_complement_of_word0():
    b = g.march_cycles()
    c = next(c for c in b.cycles if c.op == "W" and c.reset_at)
    assert c.addr == 15 and c.data == g.checkerboard(0) ^ 0xFFFF
    assert c.expect_q == 0


def test_inputs_change_at_clk_fall_not_rise():
    b = g.march_cycles()
    w = g.stimulus(b)
    clk_rises = [t for t, lvl in w["clk"].points if lvl == 1][::2]
    # cycle 1 writes word 1: A0 rises at the fall of cycle 0 (T0 + 5 ns), not at a rise
    a0_edges = [t for t, _ in w["a0"].points[1:]]
    assert a0_edges[0] == pytest.approx(g.T0 + g.PERIOD / 2)
    assert all(abs(t - r) > 1.0 for t in a0_edges for r in clk_rises)


def test_clock_edges_and_period():
    w = g.stimulus(g.distinct_col_cycles())
    pts = w["clk"].points
    rises = [pts[i][0] for i in range(1, len(pts)) if pts[i][1] == 1 and pts[i - 1][1] == 0]
    assert rises[0] == pytest.approx(g.T0 + g.EDGE)
    assert rises[1] - rises[0] == pytest.approx(10.0)        # a factor of 2 in the period fails
    falls = [pts[i][0] for i in range(1, len(pts)) if pts[i][1] == 0 and pts[i - 1][1] == 1]
    assert falls[0] - rises[0] == pytest.approx(5.0)          # 50% duty


def level(pwl, t):
    lvl = pwl.points[0][1]
    for tp, lp in pwl.points:
        if tp <= t:
            lvl = lp
    return lvl


def test_distinct_words_known_values():
    # word k: k in bits 15..12, bit k alone in bits 11..0
    assert g.distinct_word(0) == 0x0001
    assert g.distinct_word(3) == 0x3008
    assert g.distinct_word(11) == 0xB800
    assert g.distinct_word(12) == 0xC000 and g.distinct_word(15) == 0xF000
    assert len({g.distinct_word(k) >> 12 for k in range(16)}) == 16


def test_bit_index_patterns_give_every_bit_its_own_code():
    assert [g.bit_index_pattern(m) for m in range(4)] == [0xAAAA, 0xCCCC, 0xF0F0, 0xFF00]
    codes = {sum(((g.bit_index_pattern(m) >> j) & 1) << m for m in range(4)) for j in range(16)}
    assert codes == set(range(16))


def test_distinct_data_bits_land_on_their_own_pins():
    b = g.distinct_col_cycles()
    w = g.stimulus(b)
    t3 = g.t_rise(3) - 0.5                 # word 3 being written: D3 and D13, D12 (3 = 0b0011)
    assert [level(w[f"d{i}"], t3) for i in range(16)] == [int(i in (3, 12, 13)) for i in range(16)]
    assert [level(w[f"a{i}"], t3) for i in range(4)] == [1, 1, 0, 0]


def test_checks_judge_only_bits_held_in_cells():
    b = g.distinct_col_cycles()
    chk = g.checks(b)
    # reset: the four Q outputs; reads of words 0..15: bits 15..12
    assert len(chk) == 4 + 16 * 4
    row = g.distinct_row_cycles()
    # reset: 16; four patterns in word 15: 16 each
    assert len(g.checks(row)) == 16 + 4 * 16
    # the read of word 5 is cycle 21: bits 15..12 = 0101, sampled 9.8 ns after its rise
    t = g.t_rise(21) + g.SAMPLE
    got = {bit: e for (tt, bit, e) in chk if tt == pytest.approx(t)}
    assert got == {12: 1, 13: 0, 14: 1, 15: 0}
    assert all(e == 0 for (tt, _, e) in chk if tt < g.T0)     # Q = 0 after reset
    col, row = g.march_col_cycles("a"), g.march_row_cycles()
    assert col.judged(15) == 0x8000 and col.judged(3) == 0x8000
    assert row.judged(15) == 0xFFFF and row.judged(3) == 0
    assert g.march_cycles().judged(3) == 0xFFFF


def test_split_march_is_the_whole_march_on_the_column():
    a, b = g.march_col_cycles("a"), g.march_col_cycles("b")
    assert [c.label for c in a.cycles + b.cycles] == [c.label for c in g.march_cycles().cycles]
    assert a.cycles[0].label == "checkerboard write 0" and b.cycles[0].label == "inverse write 0"
    assert any(c.reset_at for c in a.cycles) and not any(c.reset_at for c in b.cycles)


def test_reset_cycles_judge_every_bit():
    b = g.march_cycles()
    n = next(i for i, c in enumerate(b.cycles) if c.reset_at and c.op == "R")
    t = g.t_rise(n) + g.SAMPLE
    got = {bit: e for (tt, bit, e) in g.checks(b) if tt == pytest.approx(t)}
    assert got == {bit: 0 for bit in range(16)}


def test_quiet_windows_cover_writes_only():
    b = g.march_cycles()
    wins = g.quiet_windows(b)
    n_w = sum(1 for c in b.cycles if c.op in "WN" and not c.reset_at)
    assert len(wins) == n_w
    starts = {round(a - 0.05, 3) for a, _ in wins}
    for n, c in enumerate(b.cycles):
        assert (round(g.t_rise(n), 3) in starts) == (c.op in "WN" and not c.reset_at)


def test_cq_reads_pick_changes_of_q15_only():
    b = g.Bench("t", "t")
    b.cycles = [g.Cycle("W", 0, 0x8000), g.Cycle("R", 0, 0x8000, expect_q=0x8000),
                g.Cycle("R", 0, 0x8000, expect_q=0x8000), g.Cycle("R", 1, 0x0001, expect_q=0x0001)]
    assert g.cq_reads(b) == [g.t_rise(1), g.t_rise(3)]


def test_pwl_rejects_edges_out_of_order():
    p = g.Pwl(0)
    p.set(10.0, 1)
    with pytest.raises(ValueError):
        p.set(5.0, 0)


def test_march_deck_measures_every_check_and_prints_figures():
    b = g.march_cycles()
    deck = g.march_deck(b)
    n_find = len(re.findall(r"^meas tran k\d+ find v\(q\d+\) at=", deck, re.M))
    assert n_find == len(g.checks(b))
    assert 'echo "bit_errors = $&bit_errors"' in deck
    assert f'echo "bits_checked = {len(g.checks(b))}"' in deck
    assert "ic" not in [l.split()[0].lstrip(".") for l in deck.splitlines() if l.strip()]
    assert "clk_to_q_ns" in deck


def test_leak_deck_sets_every_cell_and_checks_it():
    deck = g.leak_deck()
    assert len(re.findall(r"^\.ic v\(xmac\.xarray\.xcol\d+\.xc\d+\.I[1-6]\)", deck, re.M)) == 256 * 6
    assert len(re.findall(r"^meas tran a\d+_\d+ find", deck, re.M)) == 256
    # cell (0, 1) holds a 1: I1 high, I2 low
    assert ".ic v(xmac.xarray.xcol1.xc0.I1)={vdda}" in deck
    assert ".ic v(xmac.xarray.xcol1.xc0.I2)=0" in deck


def test_committed_decks_are_the_generated_ones(tmp_path):
    g.main(["gen", str(tmp_path)])
    for name in ("march_row.sp", "march_col_a.sp", "march_col_b.sp", "distinct_row.sp", "distinct_col.sp",
                 "leak.sp", "march_full.sp"):
        assert (tmp_path / name).read_text() == (g.Path(g.__file__).parent / name).read_text(), name
