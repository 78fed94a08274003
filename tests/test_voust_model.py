import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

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


# upset recovery
RISE, FALL = 50e-12, 200e-12


def test_strike_carries_its_charge_and_peaks_on_time():
    t = np.linspace(0, 3e-9, 300001)
    i = vm.strike_current(t, 100e-15, RISE, FALL)
    assert np.trapezoid(i, t) == pytest.approx(100e-15, rel=1e-3)
    # the peak of exp(-t/200p) - exp(-t/50p) lies at ln(4) x 200p x 50p / 150p = 92.4 ps
    assert t[np.argmax(i)] == pytest.approx(92.4e-12, rel=1e-2)
    assert vm.strike_current(-1e-12, 100e-15, RISE, FALL) == 0


def sinking_node(high, c_node=5e-15, amps=10e-6, vdda=VDDA):
    """A node that a constant current returns to its rail (linear within 20 mV of it), no access
    current, constant capacitance."""
    v_node = np.linspace(-1.8, vdda + 1.6, 69)
    v_line = np.linspace(vdda - 1.8, vdda, 7)
    rail = vdda if high else 0.0
    back = np.sign(rail - v_node) * np.minimum(np.abs(rail - v_node) / 0.02, 1.0) * amps
    tables = np.tile(back, (v_line.size, 1))
    levels = np.array([-1.5, 0.0, 1.2, 2.5])
    return vm.StruckNode(v_node, v_line, tables, np.zeros_like(tables), levels, np.full(4, c_node),
                         60e-15, high, vdda)


def test_recovery_of_a_node_discharged_by_a_constant_current():
    """5 fC on 5 fF lifts a node at 0 by 1 V within the strike; 10 uA takes it back to 0.12 V
    (10% of 1.2 V) in 0.44 ns, counted from the strike's start."""
    fast, _ = vm.recovery([sinking_node(False)], [5e-15], 1e-12, 2e-12, t_end=2e-9, step=(0.2e-12, 2e-12))[0]
    assert fast == pytest.approx(0.44e-9 + 2e-12, abs=0.01e-9)
    # a node at 1 falls to about 0.2 V and climbs back to 1.08 V in the same 0.44 ns
    high, excursion = vm.recovery([sinking_node(True)], [5e-15], 1e-12, 2e-12, t_end=2e-9,
                                  step=(0.2e-12, 2e-12))[0]
    assert high == pytest.approx(fast, abs=0.01e-9) and excursion == pytest.approx(1.0, abs=0.05)
    # half the capacitance and half the charge: the same 1 V, half the time back
    half, _ = vm.recovery([sinking_node(False, c_node=2.5e-15)], [2.5e-15], 1e-12, 2e-12, t_end=2e-9,
                          step=(0.2e-12, 2e-12))[0]
    assert half == pytest.approx(0.22e-9, abs=0.01e-9)


def test_a_node_that_cannot_come_back_is_unrecovered():
    weak = sinking_node(False, amps=0.1e-6)
    seconds, _ = vm.recovery([weak], [5e-15], RISE, FALL, t_end=2e-9)[0]
    assert seconds is None and not vm.recovers(seconds)


def test_garbled_struck_node_tables_fail():
    good = sinking_node(False)
    with pytest.raises(ValueError):
        vm.StruckNode(good.v_node[::-1], good.v_line, good.node_amps, good.line_amps, good.cap_levels,
                      good.cap, 60e-15, False, VDDA)
    with pytest.raises(ValueError):
        vm.StruckNode(good.v_node, good.v_line, good.node_amps[:, :-1], good.line_amps, good.cap_levels,
                      good.cap, 60e-15, False, VDDA)
    with pytest.raises(ValueError):
        vm.StruckNode(good.v_node, good.v_line, good.node_amps, good.line_amps, good.cap_levels,
                      -good.cap, 60e-15, False, VDDA)
    with pytest.raises(ValueError):
        vm.recovery([good, good], [5e-15], RISE, FALL)


def test_the_planted_capacitance_slip_moves_recovery(tmp_path):
    """The fault patch applies to a copy of the model cleanly, and there a node that a 5 uS
    conductance returns from 1 V (5 fC on 5 fF) comes back in tau ln(16.7) with tau = 0.5 ns
    instead of tau ln(8.3) with tau = 1 ns."""
    root = Path(__file__).resolve().parent.parent
    shutil.copytree(root / "model", tmp_path / "model")
    patched = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i",
                              str(root / "tests/faults/model_node_capacitance.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "offset" not in patched.stdout and "fuzz" not in patched.stdout
    spec = importlib.util.spec_from_file_location("slipped", tmp_path / "model/voust_model.py")
    slipped = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(slipped)

    node = sinking_node(False)
    node.node_amps = np.tile(-5e-6 * node.v_node, (node.v_line.size, 1))
    args = ([node], [5e-15], 1e-12, 2e-12)
    right, _ = vm.recovery(*args, t_end=4e-9, step=(0.2e-12, 2e-12))[0]
    wrong, _ = slipped.recovery(*args, t_end=4e-9, step=(0.2e-12, 2e-12))[0]
    assert right == pytest.approx(1e-9 * math.log(1 / 0.12), abs=0.02e-9)
    assert wrong == pytest.approx(0.5e-9 * math.log(2 / 0.12), abs=0.02e-9)


@pytest.mark.parametrize("model, bench, differ", [
    (3.0e-9, 3.1e-9, False),      # within 10%
    (3.0e-9, 3.5e-9, True),       # 14% apart
    (0.80e-9, 0.95e-9, False),    # within 0.2 ns
    (0.70e-9, 0.95e-9, True),
    (4.9e-9, 5.1e-9, True),       # either side of the row's limit
    (None, None, False),
    (None, 3.0e-9, True),
])
def test_upset_mismatch_in_both_orders(model, bench, differ):
    assert vm.upset_mismatch(model, bench) is differ
    if model is not None and bench is not None and abs(model - bench) <= 0.2e-9:
        assert vm.upset_mismatch(bench, model) is differ
    if (model is None) != (bench is None):
        assert vm.upset_mismatch(bench, model) is True


def test_gated_nodes_follow_the_cell():
    gated = run_model.gated_nodes()
    # I1 gates P4 and N6; I2 gates P1 and N5
    assert gated[1] == {4, 6} and gated[2] == {1, 5} and gated[5] == {2, 6}


def test_judged_deck_sets_every_case_and_charge():
    deck, read_ts = run_model.upset_judged_deck((100e-15, 40e-15, 250e-15))
    assert read_ts == pytest.approx(13e-9)
    # 72 judged cells and the column probe's two
    assert deck.count(" bitcell\n") == 74
    assert deck.count("{cload_bl}") == 72 and "alterparam cload_bln" in deck
    assert "ii_hold_s1_1 q_hold_s1_1 0 EXP(0 6.666667e-04 " in deck
    assert "ii_r2_s0_3 0 q_r2_s0_3 EXP(0 2.666667e-04 13n" in deck
    assert "ii_r5_s1_2 0 q_r5_s1_2 EXP(0 1.666667e-03 12.6n" in deck
    assert "{ipk}" not in deck.split(".control")[0].split(".param ipk")[1]
    # the later hold groups on word lines that stay low, with no read driver of their own
    assert "rr4_s1_1 wl2 " in deck and "rr5_s1_1 wl3 " in deck
    assert "xwr3 " not in deck and "xwr4 " not in deck and "xwr2 " in deck
    assert "set upset_read_ts = ( 13n 13n 13n 12.6n 12.6n )" in deck
    assert "upset_waves" not in deck
    # start values only for nodes that the cut deck has
    assert ".include benches/upset_nodeset.inc" not in deck
    assert "v(xwr3." not in deck and "v(xwr9." not in deck and "v(bl_r6_s1_1)" not in deck
    assert ".nodeset v(xwr1.wn)" in deck and ".nodeset v(bl_r5_s0_6)" in deck


def judged_log(times=None, failed=(), skip=None, twice=None):
    lines = []
    for phase, stored, node in vm.CASES:
        for k in range(3):
            key = (phase, stored, node, k)
            name = f"s{stored}_I{node}_{run_model.judged_group(phase, k)}"
            if key == skip:
                continue
            seconds = (times or {}).get(key, 2.0)
            lines.append(f"unrecovered: {name}" if key in failed else f"recovery_{name}_ns = {seconds}")
            if key == twice:
                lines.append(lines[-1])
    return "\n".join(lines)


def test_judged_results_name_each_group():
    assert [run_model.judged_group("read", k) for k in range(3)] == ["read1", "read2", "read3"]
    assert [run_model.judged_group("hold", k) for k in range(3)] == ["hold", "read4", "read5"]
    got = run_model.upset_results(judged_log({("hold", 0, 4, 2): 3.25}, failed={("read", 1, 3, 1)}))
    assert got[("hold", 0, 4, 2)] == pytest.approx(3.25e-9)
    assert got[("read", 1, 3, 1)] is None and got[("read", 1, 3, 0)] == pytest.approx(2e-9)
    with pytest.raises(run_model.BenchError):
        run_model.upset_results(judged_log(skip=("hold", 0, 4, 1)))
    with pytest.raises(run_model.BenchError):
        run_model.upset_results(judged_log(twice=("read", 0, 6, 2)))
    with pytest.raises(run_model.BenchError):
        run_model.upset_results(judged_log().replace("= 2.0", "= fast", 1))


def test_block_deck_holds_what_the_struck_node_does_not_gate():
    deck, names = run_model.upset_block_deck()
    assert len(names) == 12
    # a strike on I1 (stored 1) lets I4 and I6 follow it; I2, I3 and I5 stay held
    assert "rt_s1_1_4 xs1_1.I4 0 10meg" in deck and "rt_s1_1_6 xs1_1.I6 0 10meg" in deck
    assert "vt_s1_1_2 xs1_1.I2 0 0" in deck and "vt_s1_1_3 xs1_1.I3 vdda 0" in deck
    assert "vml_s1_1 bl_s1_1 vline 0" in deck and "vml_s0_2 bln_s0_2 vline 0" in deck
    assert "ii_" not in deck and ".ic v(xs" not in deck
    # the cases' lines carry the column load that the probe run sets
    assert deck.count("{cload_bln}") == 12 and deck.index("alterparam cload_bl ") < deck.index("\nop\n")


# parsing of the simulators' output
def test_figures_refuse_doubles_and_garbage():
    assert run_model.figures("a = 1.5\nb = -2e-3\n") == {"a": 1.5, "b": -2e-3}
    with pytest.raises(run_model.BenchError):
        run_model.figures("a = 1\na = 2\n")
    with pytest.raises(run_model.BenchError):
        run_model.figures("a = nan_here\n")
    with pytest.raises(run_model.BenchError):
        run_model.figures("a = 1\n", ["b"])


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


def test_word_line_source_keeps_the_read_window():
    t = np.arange(0, 6e-9, 20e-12)
    wl = np.clip((t - 2.3e-9) / 0.2e-9, 0, 1) * 0.6
    waves = np.column_stack([t, wl, np.zeros_like(t)])
    text = run_model.word_line_source(waves, 2.4e-9, 4.4e-9)
    assert text.startswith("vwl wl 0 pwl(")
    # the 50% point moves to 0.3 ns, SAE 2 ns later
    assert "set read_from = 3.000000e-10" in text and "set read_to = 2.300000e-09" in text
    # SAE before the word line: the line's first 0.3 ns
    early = run_model.word_line_source(waves, 2.4e-9, 2.2e-9)
    assert "set read_to = 6.000000e-10" in early
    with pytest.raises(run_model.BenchError):
        run_model.word_line_source(waves[:5], 2.4e-9, 4.4e-9)


def test_levels_are_read_in_order():
    assert run_model.levels({"v1": 0.0, "v2": 0.5, "v3": 1.2}, "v") == [0.0, 0.5, 1.2]
    with pytest.raises(run_model.BenchError):
        run_model.levels({"v1": 0.0}, "v")
    with pytest.raises(run_model.BenchError):
        run_model.levels({"v0": 0.0, "v1": 0.5, "v2": 1.0}, "v")
