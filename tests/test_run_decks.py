"""Tests of the split benches' command (benches/run_decks.py): how the decks' figures are put
together, and how a deck is wrapped around the cells that signoff gives."""
import run_decks as r


def figs(bits, errors, cq=None, resets=0, moves=0):
    out = {"bits_checked": [float(bits)], "reset_q_errors": [float(resets)],
           "q_transitions_outside_reads": [float(moves)], "bit_errors": [float(errors)]}
    if cq is not None:
        out["clk_to_q_ns"] = [cq]
    return out


def values(lines):
    return dict(l.split(" = ") for l in lines if " = " in l)


def test_counts_are_summed_and_clk_to_q_is_the_worst():
    lines, ok = r.combine({"row": figs(96, 1, 1.25, resets=1), "col_a": figs(20, 0, 1.9), "col_b": figs(19, 2, 1.1, moves=2)})
    v = values(lines)
    assert ok
    assert v["bits_checked"] == "135" and v["bit_errors"] == "3"
    assert v["reset_q_errors"] == "1" and v["q_transitions_outside_reads"] == "2"
    assert float(v["clk_to_q_ns"]) == 1.9


def test_worst_found_in_either_order():
    a = values(r.combine({"x": figs(1, 0, 2.5), "y": figs(1, 0, 1.0)})[0])
    b = values(r.combine({"x": figs(1, 0, 1.0), "y": figs(1, 0, 2.5)})[0])
    assert float(a["clk_to_q_ns"]) == float(b["clk_to_q_ns"]) == 2.5


def test_a_deck_without_clk_to_q_leaves_it_out():
    lines, ok = r.combine({"x": figs(1, 0, 1.2), "y": figs(1, 0)})
    assert ok and "clk_to_q_ns" not in values(lines)
    assert any("none from y" in l for l in lines)


def test_a_missing_or_garbled_count_fails():
    broken = figs(1, 0, 1.2)
    del broken["bit_errors"]
    lines, ok = r.combine({"x": figs(1, 0, 1.2), "y": broken})
    assert not ok and "bit_errors" not in values(lines)
    twice = figs(1, 0, 1.2)
    twice["bit_errors"].append(0.0)
    assert not r.combine({"x": twice})[1]
    text = figs(1, 0, 1.2)
    text["bit_errors"] = ["nan?"]
    assert not r.combine({"x": text})[1]


def test_figures_read_from_a_log():
    log = "bits_checked = 39\nbit_errors = 0\nclk_to_q_ns = 1.23947\nnoise line\nbit_errors = oops\n"
    f = r.figures(log)
    assert f["bits_checked"] == [39.0] and f["clk_to_q_ns"] == [1.23947]
    assert f["bit_errors"] == [0.0, "oops"]


def test_wrap_puts_signoff_cells_first_and_adds_only_missing_kit_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_8 X A VDD VSS\n.ends sg13g2_buf_8\n")
    deck = "title\n.include cells/column.spice\nxq qb q vdd 0 sg13g2_buf_1\nxb y a vdd 0 sg13g2_buf_8\n.end\n"
    out = r.wrap(deck, "/h/header.spice", str(netlist))
    lines = out.splitlines()
    assert lines[0] == "title" and lines[1] == ".include /h/header.spice" and lines[2] == f".include {netlist}"
    assert f".include {r.ROOT}/cells/column.spice" in out
    assert ".subckt sg13g2_buf_1 " in out.lower() or ".subckt sg13g2_buf_1\n" in out.lower()
    assert out.lower().count(".subckt sg13g2_buf_8") == 0
