import math

import numpy as np
import pytest

import run_model
import voust_model as vm

VDDA = 1.2


def flat_cell(line_amps, node_amps=0.0, c_node=1e-15):
    """A cell whose currents are the same at every node, word line and bitline level."""
    v_node, v_wl, v_bl = np.linspace(0, 0.7, 8), np.linspace(0, VDDA, 4), np.linspace(0, VDDA, 7)
    shape = (v_node.size, v_wl.size, v_bl.size)
    return vm.Cell(v_node, v_wl, v_bl, np.full(shape, line_amps), np.full(shape, node_amps), c_node)


def linear_line(c):
    drop = np.linspace(0, VDDA, 13)
    return vm.BitlineCharge(drop, c * drop)


WL_T = np.array([0.0, 2e-9])
WL_V = np.array([VDDA, VDDA])


# split: 20 uA on 40 fF for 1 ns is 0.5 V
def test_split_known_answer():
    split = vm.bitline_split(WL_T, WL_V, flat_cell(20e-6), linear_line(40e-15), VDDA, 1e-9)
    assert split == pytest.approx(0.5, rel=5e-3)


def test_split_halves_with_doubled_capacitance():
    line = linear_line(40e-15)
    one = vm.bitline_split(WL_T, WL_V, flat_cell(20e-6), line, VDDA, 1e-9)
    two = vm.bitline_split(WL_T, WL_V, flat_cell(20e-6), line.scaled(2.0), VDDA, 1e-9)
    assert two == pytest.approx(one / 2, rel=5e-3)


def test_split_is_clipped_at_the_rail():
    split = vm.bitline_split(WL_T, WL_V, flat_cell(100e-6), linear_line(40e-15), VDDA, 1e-9)
    assert split == pytest.approx(VDDA)


def test_split_follows_the_node():
    """The line's current stops once the 0 nodes reach 0.25 V: 10 uA into 5 fF takes 125 ps."""
    v_node, v_wl, v_bl = np.linspace(0, 0.7, 15), np.linspace(0, VDDA, 4), np.linspace(0, VDDA, 7)
    line_amps = np.where(v_node[:, None, None] < 0.25, 20e-6, 0.0) * np.ones((15, 4, 7))
    cell = vm.Cell(v_node, v_wl, v_bl, line_amps, np.full((15, 4, 7), 10e-6), 5e-15)
    with pytest.raises(ValueError):
        # the node runs past the table's 0.7 V within 1 ns
        vm.bitline_split(WL_T, WL_V, cell, linear_line(40e-15), VDDA, 1e-9)
    split = vm.bitline_split(WL_T, WL_V, cell, linear_line(40e-15), VDDA, 0.3e-9)
    # 20 uA for about 125 ps, with the step at 0.25 V spread over one 0.05 V table interval
    assert split == pytest.approx(20e-6 * 125e-12 / 40e-15, rel=0.2)


def test_split_starts_with_the_word_line():
    """No current while the word line is low: the split counts only the last 0.5 ns."""
    v_node, v_wl, v_bl = np.linspace(0, 0.7, 8), np.array([0.0, 0.5, VDDA]), np.linspace(0, VDDA, 7)
    line_amps = np.zeros((8, 3, 7))
    line_amps[:, 2, :] = 20e-6
    cell = vm.Cell(v_node, v_wl, v_bl, line_amps, np.zeros((8, 3, 7)), 1e-15)
    times = np.array([0, 0.5e-9, 0.5e-9 + 1e-15, 1.0e-9])
    levels = np.array([0, 0, VDDA, VDDA])
    split = vm.bitline_split(times, levels, cell, linear_line(40e-15), VDDA, 1.0e-9)
    assert split == pytest.approx(0.25, rel=1e-2)


def test_split_time_outside_the_waveform_fails():
    with pytest.raises(ValueError):
        vm.bitline_split(WL_T, WL_V, flat_cell(20e-6), linear_line(40e-15), VDDA, 3e-9)


def test_garbled_tables_fail():
    with pytest.raises(ValueError):
        vm.BitlineCharge([0, 0.1, 0.05], [0, 1e-15, 2e-15])
    with pytest.raises(ValueError):
        vm.Cell([0, 0.1], [0, 1.2], [0, 1.2], np.zeros((2, 2, 3)), np.zeros((2, 2, 2)), 1e-15)
    with pytest.raises(ValueError):
        vm.Cell([0, 0.1], [0, 1.2], [0, 1.2], np.zeros((2, 2, 2)), np.zeros((2, 2, 2)), 0.0)


# access and decision
def test_access_time_subtracts_the_word_line():
    assert vm.access_time(1.0e-9, 0.1e-9, 0.3e-9) == pytest.approx(1.2e-9)


def test_decision_is_linear_in_log_split():
    d = vm.Decision([0.4, 0.1], [0.2e-9, 0.3e-9])
    assert d(0.2) == pytest.approx(0.25e-9)
    assert d(0.1) == pytest.approx(0.3e-9)
    # below and above the table, the log law with the end slope
    assert d(0.05) == pytest.approx(0.35e-9)
    assert d(0.8) == pytest.approx(0.15e-9)
    with pytest.raises(ValueError):
        d(-0.01)
    with pytest.raises(ValueError):
        vm.Decision([0.1, 0.1], [0.2e-9, 0.3e-9])


# probability and noise
def test_read_error_at_three_sigma():
    assert vm.log10_read_error(0.03, 0.01, 0, 0) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    assert vm.log10_read_error(0.03, 0, 0.006, 0.008) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    with pytest.raises(ValueError):
        vm.log10_read_error(0.03, 0, 0, 0)


def test_noise_of_a_white_density():
    freq = np.linspace(1, 1e8, 1001)
    density = np.full(freq.size, 1e-8)
    assert vm.noise_sigma(freq, density, 1e-12) == pytest.approx(1e-4, rel=1e-3)
    # a 100 ns window passes about 1/(2 x 100 ns) = 5 MHz of it
    assert vm.noise_sigma(freq, density, 100e-9) == pytest.approx(1e-8 * math.sqrt(5e6), rel=0.05)
    with pytest.raises(ValueError):
        vm.noise_sigma(freq[::-1], density, 1e-12)


# the worst of the two reads, in both orders
def read(access, split, decision, log_p, column=(1.0e-9, 0.5, 0.2e-9)):
    return {"access": access, "column_access": column[0], "split": split, "column_split": column[1],
            "split_doubled_cbl": split / 2, "decision": decision, "column_decision": column[2],
            "log10_read_error": log_p}


@pytest.mark.parametrize("order", [("one", "zero"), ("zero", "one")])
def test_worst_read_in_both_orders(order):
    first = read(1.05e-9, 0.45, 0.21e-9, -40.0)
    second = read(0.92e-9, 0.60, 0.20e-9, -30.0, column=(0.9e-9, 0.62, 0.19e-9))
    w = vm.worst_read(dict(zip(order, (first, second))))
    assert w["access_ns"] == pytest.approx(1.05)
    assert w["column_access_ns"] == pytest.approx(1.0)
    assert w["access_error_pct"] == pytest.approx(5.0)
    assert w["split_mv"] == pytest.approx(450)
    assert w["column_split_mv"] == pytest.approx(500)
    assert w["split_error_pct"] == pytest.approx(10.0)
    assert w["decision_error_pct"] == pytest.approx(100 * 0.01 / 0.19)
    assert w["split_error_doubled_cbl_pct"] == pytest.approx(100 * 0.32 / 0.62)
    assert w["log10_read_error"] == pytest.approx(-30.0)
    with pytest.raises(ValueError):
        vm.worst_read({"one": first})


# upset table
def test_bisection_brackets_the_critical_charge():
    entry = vm.Qcrit()
    charges = []
    for _ in range(5):
        q = entry.next_charge()
        charges.append(q)
        entry.add(q, q < 50e-15)
    assert charges[0] == pytest.approx(100e-15)
    assert entry.recovered < 50e-15 < entry.failed
    assert entry.failed / entry.recovered < 1.15
    assert entry.recovers(100e-15) is False
    assert entry.recovers(20e-15) is True
    assert entry.recovers(50e-15) is None


def test_bisection_rejects_contradictions():
    entry = vm.Qcrit()
    entry.add(100e-15, False)
    with pytest.raises(ValueError):
        entry.add(200e-15, True)
    entry = vm.Qcrit()
    entry.add(100e-15, True)
    with pytest.raises(ValueError):
        entry.add(50e-15, False)


def test_table_names_failures_and_undecided():
    table = vm.UpsetTable()
    table.entries[("read", 1, 1)].add(100e-15, False)
    table.entries[("hold", 0, 2)].add(100e-15, True)
    fail, undecided = table.predicted_failures(100e-15)
    assert fail == {("read", 1, 1)}
    assert ("hold", 0, 2) not in undecided and len(undecided) == 22


# parsing of the simulators' output
def test_figures_refuse_doubles_and_garbage():
    assert run_model.figures("a = 1.5\nb = -2e-3\n") == {"a": 1.5, "b": -2e-3}
    with pytest.raises(run_model.BenchError):
        run_model.figures("a = 1\na = 2\n")
    with pytest.raises(run_model.BenchError):
        run_model.figures("a = nan_here\n")
    with pytest.raises(run_model.BenchError):
        run_model.figures("a = 1\n", ["b"])


def upset_log(failed=(), recovery=2.0, skip=None, twice=None):
    lines = []
    for case in vm.CASES:
        name = vm.case_name(*case)
        if case == skip:
            continue
        lines.append(f"unrecovered: {name}" if case in failed else f"recovery_{name}_ns = {recovery}")
        if case == twice:
            lines.append(f"recovery_{name}_ns = {recovery}")
    return "\n".join(lines)


def test_upset_results_use_the_rows_test():
    got = run_model.upset_results(upset_log(failed={("read", 1, 3)}))
    assert got[("read", 1, 3)] is False and got[("hold", 1, 3)] is True
    late = run_model.upset_results(upset_log(recovery=5.2))
    assert not any(late.values())
    with pytest.raises(run_model.BenchError):
        run_model.upset_results(upset_log(skip=("hold", 0, 4)))
    with pytest.raises(run_model.BenchError):
        run_model.upset_results(upset_log(twice=("hold", 0, 4)))


def test_upset_deck_sets_each_case_charge():
    charges = {c: (10 + i) * 1e-15 for i, c in enumerate(vm.CASES)}
    deck = run_model.upset_deck(charges)
    assert ".param ipk_hold_s1_1 = 6.666667e-05" in deck
    assert "{ipk_read_s0_6}" in deck and "{ipk}" not in deck.split(".control")[0].split("\n", 30)[-1]


def test_mismatch_header():
    header = ("* ss\n.lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerMOShv.lib mos_ss\n"
              ".lib /k/cornerRES.lib res_wcs\n.option seed=1 reltol=1e-4\n")
    text = run_model.mismatch_header(header, 7)
    assert "mos_ss_mismatch" in text and "seed=7" in text and "res_wcs\n" in text
    with pytest.raises(run_model.BenchError):
        run_model.mismatch_header(".lib /k/cornerRES.lib res_wcs\n", 1)


def test_missing_table_fails(tmp_path):
    with pytest.raises(run_model.BenchError):
        run_model.table(tmp_path / "none.txt", 3)
    (tmp_path / "bad.txt").write_text("time v\n0 nan\n1 2\n")
    with pytest.raises(run_model.BenchError):
        run_model.table(tmp_path / "bad.txt", 2)


def test_bitline_charge_interpolates_between_time_points(tmp_path):
    """A 37 fF line under the bench's 20 uA sink, sampled every 20 ps as the simulator does: the
    capacitance must come out to well under the 1.3 fF that one step would be worth."""
    c, sink, start = 37e-15, 20e-6, 0.61e-9
    t = np.arange(0, 5e-9, 20e-12)
    v = 1.2 - np.clip(t - start, 0, None) * sink / c
    for name in ("cbl_bln.txt", "cbl_bl.txt"):
        np.savetxt(tmp_path / name, np.column_stack([t, v]), header="time v", comments="")
    (tmp_path / "cbl.log").write_text("cbl_sink_ua = 20\ncbl_sink_start_ns = 0.61\n")
    run_model.REPLAY = True
    try:
        lines = run_model.bitline_charge(tmp_path, None, None, 1.2)
    finally:
        run_model.REPLAY = False
    for side in ("one", "zero"):
        assert lines[side].capacitance(0.3) == pytest.approx(c, rel=5e-3)
