"""Known-answer tests of the measurements of the upset, dnu, qcrit, wmargin and offset benches.

Each bench keeps its measurement in benches/<bench>_measure.inc; here that file runs in ngspice
on ideal waveforms (PWL sources on the nodes it reads, or an ideal comparator for the offset
search) whose answer is known. ngspice must be installed: a missing ngspice fails.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def measure(bench):
    """The bench's measurement lines, pasted in as signoff pastes an include into the deck it
    runs (ngspice reads a .control block inside a .include file differently: quotes and
    variables)."""
    return (ROOT / "benches" / f"{bench}_measure.inc").read_text().splitlines()


def run_deck(lines, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    path = tmp_path / "t.sp"
    path.write_text("\n".join(lines) + "\n")
    out = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True, timeout=300,
                         cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path)})
    figs = {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", out.stdout, re.M)}
    return figs, out.stdout + out.stderr


def pwl(name, node, points):
    return f"v{name} {node} 0 pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


# upset: 24 cases, names and node polarity as the deck has them
TS = 0.6


def upset_case_names():
    return [(m, s, k) for m in ("hold", "read") for s in (1, 0) for k in range(1, 7)]


def upset_deck(recovery, stuck=(), flat=(), relapse=()):
    """recovery[(m, s, k)]: ns from TS to the struck node's return into 10% of its rail (a linear
    return from the far rail that crosses the band edge exactly then). stuck: cases whose struck
    node stays flipped; flat: cases whose node never moves (source not on its node); relapse:
    cases that return and are pulled over again at 6 ns, ending out of the band."""
    L = ["* upset measurement known-answer test", "vvdda vdda 0 1.2"]
    for (m, s, k) in upset_case_names():
        c = f"{m}_s{s}_{k}"
        for j in range(1, 7):
            high = (j % 2 == 1) == (s == 1)
            rail = VDD if high else 0.0
            node = f"x{c}.i{j}"
            if j != k or (m, s, k) in flat:
                L.append(pwl(f"n_{c}_{j}", node, [(0, rail), (10.6, rail)]))
                continue
            far = 0.0 if high else VDD
            if (m, s, k) in stuck:
                L.append(pwl(f"n_{c}_{j}", node, [(0, rail), (TS, rail), (TS + 0.1, far), (10.6, far)]))
                continue
            # leave the rail at once, then a straight return from the far rail that reaches the
            # 10% band edge (0.9 VDD for a 1, 0.1 VDD for a 0) at TS + recovery
            t_edge = TS + recovery[(m, s, k)]
            t_start, t_end = t_edge - 0.45, t_edge + 0.05        # the band edge is 90% of the way
            pts = [(0, rail), (TS, rail), (TS + 0.1, far), (t_start, far), (t_end, rail)]
            if (m, s, k) in relapse:
                pts += [(6.0, rail), (6.1, far), (10.6, far)]
            else:
                pts += [(10.6, rail)]
            L.append(pwl(f"n_{c}_{j}", node, pts))
        # 100 fC through the ammeter: a triangle of 0.5 mA peak over 0.4 ns
        L.append(f"vm_{c} q_{c} 0 0")
        L.append(f"ii_{c} 0 q_{c} pwl(0 0 {TS}n 0 {TS + 0.2}n 0.5m {TS + 0.4}n 0)")
    L += measure("upset")
    L.append(".end")
    return L


def all_cases(value):
    return {c: value for c in upset_case_names()}


def test_upset_recovery_is_the_worst_case_and_hold_is_its_own(tmp_path):
    rec = all_cases(1.2)
    rec[("hold", 0, 3)] = 2.5
    rec[("read", 1, 2)] = 4.0
    figs, _ = run_deck(upset_deck(rec), tmp_path)
    assert figs["recovery_ns"] == pytest.approx(4.0, abs=0.02)
    assert figs["recovery_hold_ns"] == pytest.approx(2.5, abs=0.02)
    assert figs["charge_fc"] == pytest.approx(100, abs=1)


def test_upset_worst_found_in_either_order(tmp_path):
    a = all_cases(1.2)
    a[("hold", 1, 1)], a[("hold", 0, 6)] = 3.0, 1.6
    b = all_cases(1.2)
    b[("hold", 1, 1)], b[("hold", 0, 6)] = 1.6, 3.0
    fa, _ = run_deck(upset_deck(a), tmp_path)
    fb, _ = run_deck(upset_deck(b), tmp_path)
    assert fa["recovery_hold_ns"] == pytest.approx(3.0, abs=0.02)
    assert fb["recovery_hold_ns"] == pytest.approx(3.0, abs=0.02)


def test_upset_stuck_read_case_leaves_the_hold_figure(tmp_path):
    figs, out = run_deck(upset_deck(all_cases(1.2), stuck=[("read", 1, 1)]), tmp_path)
    assert "recovery_ns" not in figs
    assert "unrecovered: s1_i1_read" in out.lower()
    assert figs["upset_failed_cases"] == 1
    assert figs["recovery_hold_ns"] == pytest.approx(1.2, abs=0.02)


def test_upset_stuck_hold_case_gives_no_hold_figure(tmp_path):
    figs, out = run_deck(upset_deck(all_cases(1.2), stuck=[("hold", 0, 4)]), tmp_path)
    assert "recovery_hold_ns" not in figs and "recovery_ns" not in figs
    assert "unrecovered: s0_i4_hold" in out.lower()
    assert figs["upset_failed_hold_cases"] == 1


def test_upset_relapse_after_return_fails(tmp_path):
    figs, out = run_deck(upset_deck(all_cases(1.2), relapse=[("hold", 1, 2)]), tmp_path)
    assert "recovery_hold_ns" not in figs
    assert "unrecovered: s1_i2_hold" in out.lower()


def test_upset_source_off_its_node_fails(tmp_path):
    figs, out = run_deck(upset_deck(all_cases(1.2), flat=[("hold", 1, 5)]), tmp_path)
    assert "recovery_hold_ns" not in figs
    assert "source not on its node" in out


def test_upset_missing_node_fails(tmp_path):
    lines = [l for l in upset_deck(all_cases(1.2)) if not l.startswith("vn_hold_s1_3_3 ")]
    figs, _ = run_deck(lines, tmp_path)
    assert "recovery_hold_ns" not in figs and "recovery_ns" not in figs


# wmargin: the low bitline ramps from VDDA at 2.2 ns to 0 at 42.2 ns; the cell flips at a set time

def ramp_at(t):
    return VDD if t <= 2.2 else max(0.0, VDD * (1 - (t - 2.2) / 40))


def wmargin_deck(t1, t0, early=None, incomplete=None):
    L = ["* wmargin measurement known-answer test", "vvdda vdda 0 1.2"]
    L.append(pwl("bln1", "bln1", [(0, VDD), (2.2, VDD), (42.2, 0), (44.2, 0)]))
    L.append(pwl("bl0", "bl0", [(0, VDD), (2.2, VDD), (42.2, 0), (44.2, 0)]))
    L.append(pwl("bl1", "bl1", [(0, VDD), (44.2, VDD)]))
    L.append(pwl("bln0", "bln0", [(0, VDD), (44.2, VDD)]))
    for cell, t, start_one in (("xw1", t1, False), ("xw0", t0, True)):
        if early == cell:
            t = 1.0
        for j in range(1, 7):
            odd = j % 2 == 1
            v0 = VDD if odd == start_one else 0.0
            v1 = VDD - v0
            if incomplete == cell and j == 5:
                v1 = v0
            L.append(pwl(f"{cell}_{j}", f"{cell}.I{j}", [(0, v0), (t - 0.05, v0), (t + 0.05, v1), (44.2, v1)]))
    L += measure("wmargin")
    L.append(".end")
    return L


def test_wmargin_known_flip_points_and_the_lower_one(tmp_path):
    figs, _ = run_deck(wmargin_deck(12.2, 22.2), tmp_path)
    assert figs["margin1_mv"] == pytest.approx(1000 * ramp_at(12.2), abs=3)     # 900 mV
    assert figs["margin0_mv"] == pytest.approx(1000 * ramp_at(22.2), abs=3)     # 600 mV
    assert figs["margin_mv"] == pytest.approx(600, abs=3)


def test_wmargin_lower_one_in_either_order(tmp_path):
    figs, _ = run_deck(wmargin_deck(32.2, 12.2), tmp_path)
    assert figs["margin_mv"] == pytest.approx(1000 * ramp_at(32.2), abs=3)      # 300 mV, the 1


def test_wmargin_flip_before_the_sweep_gives_no_figure(tmp_path):
    figs, out = run_deck(wmargin_deck(12.2, 22.2, early="xw0"), tmp_path)
    assert "margin_mv" not in figs
    assert "flipped before the sweep" in out


def test_wmargin_incomplete_write_gives_no_figure(tmp_path):
    figs, out = run_deck(wmargin_deck(12.2, 22.2, incomplete="xw1"), tmp_path)
    assert "margin_mv" not in figs
    assert "I5 not at 1 at the end" in out


def test_wmargin_missing_node_fails(tmp_path):
    lines = [l for l in wmargin_deck(12.2, 22.2) if not l.startswith("vxw1_2 ")]
    figs, _ = run_deck(lines, tmp_path)
    assert "margin_mv" not in figs


# offset: the search runs on an ideal comparator whose threshold is known

def offset_deck(threshold_mv, dout_node="dout"):
    return ["* offset measurement known-answer test", ".param vdd=1.2 vdda=1.2",
            ".csparam vddc = {vdd}", ".csparam vddac = {vdda}",
            "vbls bls 0 dc 1.18", "vbns bns 0 dc 1.18",
            "rbl bls bl 1k", "rbln bns bln 1k", "cbl bl 0 10f", "cbln bln 0 10f",
            f"b1 {dout_node} 0 v = (v(bl) - v(bln) > {threshold_mv / 1000}) ? 1.2 : 0",
            "rq dout 0 1meg"] + measure("offset") + [".end"]


@pytest.mark.parametrize("threshold", [7.0, -11.0])
def test_offset_finds_a_known_threshold_of_either_sign(tmp_path, threshold):
    figs, _ = run_deck(offset_deck(threshold), tmp_path)
    assert figs["offset_mv"] == pytest.approx(threshold, abs=0.5)      # the 0.47 mV bracket


def test_offset_outside_the_range_gives_no_figure(tmp_path):
    figs, out = run_deck(offset_deck(80.0), tmp_path)
    assert "offset_mv" not in figs
    assert "did not flip" in out


def test_offset_missing_output_fails(tmp_path):
    figs, _ = run_deck(offset_deck(7.0, dout_node="other"), tmp_path)
    assert "offset_mv" not in figs


# dnu: eight pairs, both nodes struck; a pair recovers when all six nodes end at their rails

DNU_PAIRS = [(1, 1, 3), (1, 1, 5), (1, 1, 6), (1, 2, 5), (1, 3, 4), (0, 2, 4), (0, 2, 5), (0, 3, 4)]


def dnu_deck(recovery, stuck=(), flat=()):
    """recovery[(s, a, b)] = (ns of a, ns of b): each struck node returns into its band then."""
    L = ["* dnu measurement known-answer test", "vvdda vdda 0 1.2"]
    for (s, a, b) in DNU_PAIRS:
        c = f"s{s}_{a}{b}"
        for j in range(1, 7):
            high = (j % 2 == 1) == (s == 1)
            rail, far = (VDD, 0.0) if high else (0.0, VDD)
            node = f"x{c}.i{j}"
            if j not in (a, b) or ((s, a, b) in flat and j == b):
                L.append(pwl(f"n_{c}_{j}", node, [(0, rail), (10.6, rail)]))
                continue
            if (s, a, b) in stuck and j == a:
                L.append(pwl(f"n_{c}_{j}", node, [(0, rail), (TS, rail), (TS + 0.05, far), (10.6, far)]))
                continue
            t_edge = TS + recovery[(s, a, b)][0 if j == a else 1]
            L.append(pwl(f"n_{c}_{j}", node, [(0, rail), (TS, rail), (TS + 0.05, far), (t_edge - 0.45, far),
                                               (t_edge + 0.05, rail), (10.6, rail)]))
        for k in (a, b):
            L.append(f"vm_{c}_{k} q_{c}_{k} 0 0")
            L.append(f"ii_{c}_{k} 0 q_{c}_{k} pwl(0 0 {TS}n 0 {TS + 0.2}n 0.5m {TS + 0.4}n 0)")
    return L + measure("dnu") + [".end"]


def dnu_all(value):
    return {p: (value, value) for p in DNU_PAIRS}


def test_dnu_all_pairs_recover_with_the_later_node_as_their_time(tmp_path):
    rec = dnu_all(1.2)
    rec[(1, 1, 5)] = (1.3, 2.7)
    rec[(0, 3, 4)] = (3.1, 0.9)
    figs, _ = run_deck(dnu_deck(rec), tmp_path)
    assert figs["failed_pairs"] == 0
    assert figs["recovery_s1_i1_i5_ns"] == pytest.approx(2.7, abs=0.02)
    assert figs["recovery_s0_i3_i4_ns"] == pytest.approx(3.1, abs=0.02)
    assert figs["charge_fc"] == pytest.approx(100, abs=1)


def test_dnu_failed_pairs_are_counted_and_named(tmp_path):
    figs, out = run_deck(dnu_deck(dnu_all(1.2), stuck=[(1, 1, 3), (0, 2, 4)]), tmp_path)
    assert figs["failed_pairs"] == 2
    assert "unrecovered: s1_i1_i3" in out.lower() and "unrecovered: s0_i2_i4" in out.lower()


def test_dnu_source_off_its_node_fails_the_pair(tmp_path):
    figs, out = run_deck(dnu_deck(dnu_all(1.2), flat=[(1, 2, 5)]), tmp_path)
    assert figs["failed_pairs"] == 1
    assert "source not on its node" in out


def test_dnu_missing_node_is_an_error(tmp_path):
    lines = [l for l in dnu_deck(dnu_all(1.2)) if not l.startswith("vn_s1_16_4 ")]
    figs, out = run_deck(lines, tmp_path)
    assert re.search(r"^Error", out, re.M)      # signoff voids a run on any ngspice error


# qcrit: ideal cells that flip when the charge into their struck node passes a set value

Q6_CASES = ["t1q", "t1qb", "t0q", "t0qb"]
QP_CASES = ["s1_13", "s1_15", "s1_16", "s1_25", "s1_34", "s0_24", "s0_25", "s0_34"]


def qcrit_deck(qc):
    """qc[case] in fC: the cell's nodes leave their rails when the charge of its (first) source
    exceeds it. Each source's charge is integrated on 1 pF (1 mV = 1 fC)."""
    L = ["* qcrit measurement known-answer test", "vvdda vdda 0 1.2",
         "Iref 0 vref EXP(0 1 0.6n 50p 0.6n 200p)", "Rref vref 0 1"]
    for c in Q6_CASES + QP_CASES:
        srcs = [f"{c}_1"] if c in Q6_CASES else [f"{c}_1", f"{c}_2"]
        for src in srcs:
            L += [f"vm_{src} q_{src} 0 0", f"g_{src} 0 q_{src} vref 0 1m"]
        L += [f"bint_{c} 0 int_{c} i = abs(i(vm_{c}_1))", f"cint_{c} int_{c} 0 1p", f"rint_{c} int_{c} 0 1e12"]
        upset = f"(v(int_{c}) > {qc[c] * 1e-3})"
        if c in Q6_CASES:
            one = c.startswith("t1")
            L.append(f"bq_{c} x{c}.q 0 v = {upset} ? {0 if one else VDD} : {VDD if one else 0}")
            L.append(f"bqb_{c} x{c}.qb 0 v = {upset} ? {VDD if one else 0} : {0 if one else VDD}")
        else:
            one = c.startswith("s1")
            for j in range(1, 7):
                high = (j % 2 == 1) == one
                L.append(f"bi_{c}_{j} x{c}.i{j} 0 v = {upset} ? {0 if high else VDD} : {VDD if high else 0}")
    return L + measure("qcrit") + [".end"]


def qcrit_values(q6, qp):
    return {**dict(zip(Q6_CASES, q6)), **dict(zip(QP_CASES, qp))}


def test_qcrit_finds_known_charges_and_the_smallest(tmp_path):
    qc = qcrit_values([10, 12, 8.5, 15], [60, 45, 70, 52, 80, 41, 66, 58])
    figs, _ = run_deck(qcrit_deck(qc), tmp_path)
    for c, q in qc.items():
        name = f"q6t_{c}_fc" if c in Q6_CASES else f"qdnu_{c}_fc"
        assert q <= figs[name] <= q * 1.025, name             # the bracket's upper end, 2.4% wide
    assert figs["q6t_fc"] == pytest.approx(8.5, rel=0.025)
    assert figs["qdnu_fc"] == pytest.approx(41, rel=0.025)


def test_qcrit_smallest_found_in_either_order(tmp_path):
    a = qcrit_values([7, 12, 13, 15], [41, 60, 60, 60, 60, 60, 60, 90])
    b = qcrit_values([15, 12, 13, 7], [90, 60, 60, 60, 60, 60, 60, 41])
    fa, _ = run_deck(qcrit_deck(a), tmp_path)
    fb, _ = run_deck(qcrit_deck(b), tmp_path)
    for f in (fa, fb):
        assert f["q6t_fc"] == pytest.approx(7, rel=0.025)
        assert f["qdnu_fc"] == pytest.approx(41, rel=0.025)


def test_qcrit_never_upset_is_a_lower_bound(tmp_path):
    qc = qcrit_values([10, 12, 8.5, 15], [60, 45, 70, 52, 80, 41, 66, 1000])
    figs, out = run_deck(qcrit_deck(qc), tmp_path)
    assert figs["qdnu_s0_34_fc"] == pytest.approx(400, rel=0.01)
    assert "400 fC is a lower bound" in out


def test_qcrit_missing_node_is_an_error(tmp_path):
    lines = [l for l in qcrit_deck(qcrit_values([10] * 4, [50] * 8)) if not l.startswith("bi_s1_25_3 ")]
    figs, out = run_deck(lines, tmp_path)
    assert re.search(r"^Error", out, re.M)
