"""Known-answer tests of the measurements of the upset, dnu, qcrit, wmargin, offset, read, split,
fight, timing_check and colio_check benches.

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


def edges(name, node, changes, stop, start=0.0):
    """A logic waveform: changes are (ns of the 50% point, new level, ns of the straight edge)."""
    pts = [(0, start)]
    for t, v, e in sorted(changes):
        pts += [(t - e / 2, pts[-1][1]), (t + e / 2, v)]
    pts.append((stop, pts[-1][1]))
    return pwl(name, node, pts)


# upset: the hold group and two read groups, names, strike times and node polarity as
# benches/gen_upset.py writes them
TS = {"hold": 0.6, "r1": 1.0, "r2": 1.5}
STOP = 11.5


def upset_case_names():
    return [(m, s, k) for m in TS for s in (1, 0) for k in range(1, 7)]


def printed(m, s, k):
    return f"s{s}_i{k}_" + ("hold" if m == "hold" else "read" + m[1:])


def upset_deck(recovery, stuck=(), flat=(), relapse=()):
    """recovery[(m, s, k)]: ns from the group's strike to the struck node's return into 10% of
    its rail (a linear return from the far rail that crosses the band edge exactly then). stuck:
    cases whose struck node stays flipped; flat: cases whose node never moves (source not on its
    node); relapse: cases that return and are pulled over again at 8 ns, ending out of the band."""
    L = ["* upset measurement known-answer test", "vvdda vdda 0 1.2"]
    for (m, s, k) in upset_case_names():
        c = f"{m}_s{s}_{k}"
        ts = TS[m]
        for j in range(1, 7):
            high = (j % 2 == 1) == (s == 1)
            rail = VDD if high else 0.0
            node = f"x{c}.i{j}"
            if j != k or (m, s, k) in flat:
                L.append(pwl(f"n_{c}_{j}", node, [(0, rail), (STOP, rail)]))
                continue
            far = 0.0 if high else VDD
            if (m, s, k) in stuck:
                L.append(pwl(f"n_{c}_{j}", node, [(0, rail), (ts, rail), (ts + 0.1, far), (STOP, far)]))
                continue
            # leave the rail at once, then a straight return from the far rail that reaches the
            # 10% band edge (0.9 VDD for a 1, 0.1 VDD for a 0) at ts + recovery
            t_edge = ts + recovery[(m, s, k)]
            t_start, t_end = t_edge - 0.45, t_edge + 0.05        # the band edge is 90% of the way
            pts = [(0, rail), (ts, rail), (ts + 0.1, far), (t_start, far), (t_end, rail)]
            if (m, s, k) in relapse:
                pts += [(8.0, rail), (8.1, far), (STOP, far)]
            else:
                pts += [(STOP, rail)]
            L.append(pwl(f"n_{c}_{j}", node, pts))
        # 100 fC through the ammeter: a triangle of 0.5 mA peak over 0.4 ns
        L.append(f"vm_{c} q_{c} 0 0")
        L.append(f"ii_{c} 0 q_{c} pwl(0 0 {ts}n 0 {ts + 0.2}n 0.5m {ts + 0.4}n 0)")
    L += [".control", f"set upset_hold_ts = {TS['hold']}n", f"set upset_read_ts = ( {TS['r1']}n {TS['r2']}n )",
          f"set upset_stop = {STOP}n", ".endc"]
    L += measure("upset")
    L.append(".end")
    return L


def all_cases(value):
    return {c: value for c in upset_case_names()}


def test_upset_recovery_is_the_worst_case_and_hold_is_its_own(tmp_path):
    rec = all_cases(1.2)
    rec[("hold", 0, 3)] = 2.5
    rec[("r2", 1, 2)] = 4.0
    figs, out = run_deck(upset_deck(rec), tmp_path)
    assert figs["recovery_ns"] == pytest.approx(4.0, abs=0.02)
    assert figs["recovery_hold_ns"] == pytest.approx(2.5, abs=0.02)
    assert figs["charge_fc"] == pytest.approx(100, abs=1)
    assert figs["upset_cases"] == 36


def test_upset_read_recovery_runs_from_its_own_strike(tmp_path):
    rec = all_cases(1.2)
    rec[("r1", 0, 5)] = 3.0
    figs, _ = run_deck(upset_deck(rec), tmp_path)
    assert figs["recovery_s0_i5_read1_ns"] == pytest.approx(3.0, abs=0.02)
    assert figs["recovery_ns"] == pytest.approx(3.0, abs=0.02)


def test_upset_worst_found_in_either_order(tmp_path):
    a = all_cases(1.2)
    a[("hold", 1, 1)], a[("hold", 0, 6)] = 3.0, 1.6
    a[("r1", 1, 4)], a[("r2", 0, 2)] = 3.5, 2.1
    b = all_cases(1.2)
    b[("hold", 1, 1)], b[("hold", 0, 6)] = 1.6, 3.0
    b[("r1", 1, 4)], b[("r2", 0, 2)] = 2.1, 3.5
    fa, _ = run_deck(upset_deck(a), tmp_path)
    fb, _ = run_deck(upset_deck(b), tmp_path)
    for f in (fa, fb):
        assert f["recovery_hold_ns"] == pytest.approx(3.0, abs=0.02)
        assert f["recovery_ns"] == pytest.approx(3.5, abs=0.02)


def test_upset_stuck_read_case_leaves_the_hold_figure(tmp_path):
    figs, out = run_deck(upset_deck(all_cases(1.2), stuck=[("r2", 1, 1)]), tmp_path)
    assert "recovery_ns" not in figs
    assert "unrecovered: s1_i1_read2" in out.lower()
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
    figs, out = run_deck(upset_deck(all_cases(1.2), flat=[("r1", 1, 5)]), tmp_path)
    assert "recovery_ns" not in figs
    assert "source not on its node" in out


def test_upset_missing_node_fails(tmp_path):
    lines = [l for l in upset_deck(all_cases(1.2)) if not l.startswith("vn_hold_s1_3_3 ")]
    figs, _ = run_deck(lines, tmp_path)
    assert "recovery_hold_ns" not in figs and "recovery_ns" not in figs


def test_upset_hold_deck_alone(tmp_path):
    """The short hold bench: no read group."""
    lines = [l for l in upset_deck(all_cases(1.2)) if not re.match(r"^\S+_r[12]_", l)]
    lines = [l.replace(f"( {TS['r1']}n {TS['r2']}n )", "( )") for l in lines]
    figs, _ = run_deck(lines, tmp_path)
    assert figs["upset_cases"] == 12
    assert figs["recovery_hold_ns"] == pytest.approx(1.2, abs=0.02)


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
    assert figs["offset_mv"] == pytest.approx(threshold, abs=0.95)     # the 1.9 mV bracket


@pytest.mark.parametrize("threshold", [80.0, -80.0])
def test_offset_outside_the_range_gives_no_figure(tmp_path, threshold):
    figs, out = run_deck(offset_deck(threshold), tmp_path)
    assert "offset_mv" not in figs
    assert "did not flip" in out


def test_offset_missing_output_fails(tmp_path):
    figs, _ = run_deck(offset_deck(7.0, dout_node="other"), tmp_path)
    assert "offset_mv" not in figs


DNU_TS = 0.6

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
                L.append(pwl(f"n_{c}_{j}", node, [(0, rail), (DNU_TS, rail), (DNU_TS + 0.05, far), (10.6, far)]))
                continue
            t_edge = DNU_TS + recovery[(s, a, b)][0 if j == a else 1]
            L.append(pwl(f"n_{c}_{j}", node, [(0, rail), (DNU_TS, rail), (DNU_TS + 0.05, far), (t_edge - 0.45, far),
                                               (t_edge + 0.05, rail), (10.6, rail)]))
        for k in (a, b):
            L.append(f"vm_{c}_{k} q_{c}_{k} 0 0")
            L.append(f"ii_{c}_{k} 0 q_{c}_{k} pwl(0 0 {DNU_TS}n 0 {DNU_TS + 0.2}n 0.5m {DNU_TS + 0.4}n 0)")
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


# read: in each read (CLK rises at 5 and 25 ns) word line 15 ramps to its read level, at the driver in
# 0.4 ns with its 50% point 0.05 ns after WLEN, at column 15 in 0.6 ns to 0.9 of that level; the
# write between (15 ns) drives it to VDD. Bumps to VDD before the CLK rise and after SAE lie outside
# the window in which a read's level is taken.

def read_deck(access1=0.98, access0=1.2, far1=0.11, far0=0.15, levels=(0.56, 0.62), late1=0.0, sae_after=1.2,
              q_rises=True, q_back=False, drop=None, splits=(0.31, 0.28)):
    """access: word line 50% of its level to Q 50% (read of 1 at 5 ns, of 0 at 25 ns); far: WLEN 50%
    to the far end's 50% of its own level; levels: the driver end's read level of each read; late1
    moves the whole read of 1 later; sae_after: WLEN to SAE; q_back: Q returns to 1 after the read
    of 0; splits: the bitline split at SAE 50% in V in the stored value's direction (BLN falls
    reading a 1, BL reading a 0; a negative split moves the other line), which doubles 0.5 ns
    later."""
    def start(c, late=0.0):
        return 5 + 10 * c + 0.3 + late
    wlen, wl, far, sae = [], [], [], []
    for c, f, level in ((0, far1, levels[0]), (1, 0.1, VDD), (2, far0, levels[1])):
        t = start(c, late1 if c == 0 else 0.0)
        end = t + sae_after + 0.5 if c != 1 else t + 4.5
        wlen += [(t - 0.025, 0), (t + 0.025, VDD), (end, VDD), (end + 0.05, 0)]
        wl += [(t - 0.15, 0), (t + 0.25, level), (end + 0.05, level), (end + 0.15, 0)]
        far += [(t + f - 0.3, 0), (t + f + 0.3, 0.9 * level), (end + 0.1, 0.9 * level), (end + 0.2, 0)]
        if c != 1:
            sae += [(t + sae_after - 0.05, 0), (t + sae_after + 0.05, VDD), (t + sae_after + 1.0, VDD),
                    (t + sae_after + 1.05, 0)]
    wl = sorted(wl + [(24.4, 0), (24.45, VDD), (24.5, VDD), (24.55, 0)])
    t_sae0 = start(2) + sae_after
    wl = [(t, v) for t, v in wl if not t_sae0 + 0.1 < t < t_sae0 + 0.4]
    wl = sorted(wl + [(t_sae0 + 0.15, levels[1]), (t_sae0 + 0.2, VDD), (t_sae0 + 0.3, VDD),
                      (t_sae0 + 0.35, levels[1])])
    lines = {"bl": [(0, VDD)], "bln": [(0, VDD)]}
    for c, d in ((0, splits[0]), (2, splits[1])):
        t = start(c, late1 if c == 0 else 0.0)
        ts = t + sae_after
        falls = ("bln" if c == 0 else "bl") if d >= 0 else ("bl" if c == 0 else "bln")
        lines[falls] += [(t, VDD), (ts, VDD - abs(d)), (ts + 0.5, VDD - 2 * abs(d)), (ts + 1.0, VDD - 2 * abs(d)),
                         (ts + 1.1, VDD)]
    q = [(start(0, late1) + 0.05 + access1, VDD, 0.1)] if q_rises else []
    q += [(start(2) + 0.05 + access0, 0, 0.1)] + ([(28.0, VDD, 0.1)] if q_back else [])
    clk = [(t, v, 0.1) for c in range(3) for t, v in ((5 + 10 * c, VDD), (10 + 10 * c, 0))]
    sources = {"clk": edges("clk", "clk", clk, 30), "wlen": pwl("wlen", "xcc.wlen", [(0, 0)] + wlen + [(30, 0)]),
               "wl": pwl("wl", "xcc.wl15", [(0, 0)] + wl + [(30, 0)]),
               "far": pwl("far", "xcc.wl15_c15", [(0, 0)] + far + [(30, 0)]),
               "sae": pwl("sae", "xcc.sae", [(0, 0)] + sae + [(30, 0)]), "q": edges("q", "q", q, 30),
               "bl": pwl("bl", "xcc.bl15", lines["bl"] + [(30, VDD)]),
               "bln": pwl("bln", "xcc.bln15", lines["bln"] + [(30, VDD)])}
    L = ["* read measurement known-answer test", "vvdd vdd 0 1.2", ".tran 50p 30n"]
    L += [line for key, line in sources.items() if key != drop]
    return L + measure("read") + [".end"]


@pytest.mark.parametrize("access1, access0, far1, far0, levels",
                         [(0.98, 1.2, 0.11, 0.15, (0.56, 0.62)), (1.3, 0.9, 0.2, 0.1, (0.7, 0.5))])
def test_read_figures_are_the_worse_read_in_either_order(tmp_path, access1, access0, far1, far0, levels):
    figs, _ = run_deck(read_deck(access1, access0, far1, far0, levels), tmp_path)
    assert figs["access_ns"] == pytest.approx(max(access1, access0), abs=0.005)
    assert figs["wlen_to_wl_ns"] == pytest.approx(max(far1, far0), abs=0.005)
    assert figs["wl_level_mv"] == pytest.approx(1e3 * max(levels), abs=1)


@pytest.mark.parametrize("splits", [(0.31, 0.28), (0.24, 0.33)])
def test_read_split_is_the_smaller_read_at_its_own_sense_enable(tmp_path, splits):
    figs, out = run_deck(read_deck(splits=splits), tmp_path)
    assert figs["split_mv"] == pytest.approx(1e3 * min(splits), abs=0.5)
    assert re.search(rf"split_read1 = {1e3 * splits[0]:g}(\.0*)? mV", out)
    # SAE 0.6 ns later in both reads: the ramps are 0.1 ns further on
    figs, _ = run_deck(read_deck(splits=splits, sae_after=1.7), tmp_path)
    assert figs["split_mv"] == pytest.approx(1e3 * min(splits), abs=0.5)


def test_read_split_of_the_wrong_sign_is_negative(tmp_path):
    figs, _ = run_deck(read_deck(splits=(0.31, -0.05)), tmp_path)
    assert figs["split_mv"] == pytest.approx(-50, abs=0.5)


def test_read_missing_bitline_gives_no_figure(tmp_path):
    figs, out = run_deck(read_deck(drop="bln"), tmp_path)
    assert "split_mv" not in figs and "access_ns" not in figs
    assert re.search(r"^Error", out, re.M)
    assert "a bitline of column 15 was not found at sense enable (read of 1)" in out


def test_read_output_that_never_rises_gives_no_figure(tmp_path):
    figs, out = run_deck(read_deck(q_rises=False), tmp_path)
    assert "access_ns" not in figs and "wlen_to_wl_ns" not in figs
    assert "out of order or more than 5 ns after its CLK rise (read of 1)" in out


def test_read_output_later_than_5_ns_gives_no_figure(tmp_path):
    figs, out = run_deck(read_deck(access1=5.5), tmp_path)
    assert "access_ns" not in figs
    assert "more than 5 ns after its CLK rise (read of 1)" in out


def test_read_sense_enable_more_than_5_ns_after_clk_gives_no_figure(tmp_path):
    figs, out = run_deck(read_deck(late1=5.5), tmp_path)
    assert "access_ns" not in figs
    assert "no sense enable within 5 ns of the CLK rise (read of 1)" in out


def test_read_missing_sense_enable_gives_no_figure(tmp_path):
    figs, out = run_deck(read_deck(drop="sae"), tmp_path)
    assert "access_ns" not in figs and "wlen_to_wl_ns" not in figs
    assert re.search(r"^Error", out, re.M)      # signoff voids a run on any ngspice error


def test_read_word_line_that_stays_low_gives_no_figure(tmp_path):
    figs, out = run_deck(read_deck(levels=(0.56, 0.08)), tmp_path)
    assert "access_ns" not in figs
    assert "word line 15 did not rise before sense enable (read of 0)" in out


def test_read_wrong_data_gives_no_figure(tmp_path):
    figs, out = run_deck(read_deck(q_back=True), tmp_path)
    assert "access_ns" not in figs
    assert "wrong data read" in out


def test_read_missing_far_end_gives_no_figure(tmp_path):
    figs, _ = run_deck(read_deck(drop="far"), tmp_path)
    assert "access_ns" not in figs and "wlen_to_wl_ns" not in figs


# split: the read line falls from 3 ns so that the split at SAE 50% (4 ns) is known, for the
# stored value that .param sv selects

def split_deck(split1, split0, sae_for_0=True, sae_at=4.0, drop=None):
    """split1, split0: the split at SAE in mV, BL - BLN reading a 1, BLN - BL reading a 0 (a
    negative value is a split of the wrong sign)."""
    sae_high = "1.2" if sae_for_0 else "{1.2*sv}"
    d1, d0 = split1 / 1000, split0 / 1000
    sources = {"bl": f"vbl xcc.bl15 0 pwl(0 1.2 3n 1.2 5n {{1.2 - 2*(1-sv)*{d0}}})",
               "bln": f"vbln xcc.bln15 0 pwl(0 1.2 3n 1.2 5n {{1.2 - 2*sv*{d1}}})",
               "sae": f"vsae xcc.sae 0 pwl(0 0 {sae_at - 0.05}n 0 {sae_at + 0.05}n {sae_high} "
                      f"{max(5.5, sae_at + 0.5)}n {sae_high})"}
    L = ["* split measurement known-answer test", ".param sv = 1", "vvdd vdd 0 1.2"]
    L += [line for key, line in sources.items() if key != drop]
    return L + measure("split") + [".end"]


@pytest.mark.parametrize("split1, split0", [(120, 90), (90, 120)])
def test_split_is_the_smaller_read_in_either_order(tmp_path, split1, split0):
    figs, out = run_deck(split_deck(split1, split0), tmp_path)
    assert figs["split_mv"] == pytest.approx(90, abs=0.5)
    assert re.search(rf"split_stored1 = {split1}(\.0*)? mV", out)
    assert re.search(rf"split_stored0 = {split0}(\.0*)? mV", out)


def test_split_of_the_wrong_sign_is_negative(tmp_path):
    figs, _ = run_deck(split_deck(120, -50), tmp_path)
    assert figs["split_mv"] == pytest.approx(-50, abs=0.5)


def test_split_missing_sense_enable_gives_no_figure(tmp_path):
    figs, out = run_deck(split_deck(120, 90, sae_for_0=False), tmp_path)
    assert "split_mv" not in figs
    assert "no sense enable within 5 ns of CLK rise (stored 0)" in out


def test_split_late_sense_enable_is_read_at_its_own_time(tmp_path):
    """A clamped read's SAE comes up to 3.5 ns after the word line: 6.5 ns lies in the window, where
    the lines have reached their final split, twice that at 4 ns."""
    figs, _ = run_deck(split_deck(120, 90, sae_at=6.5), tmp_path)
    assert figs["split_mv"] == pytest.approx(180, abs=0.5)


def test_split_sense_enable_before_clk_gives_no_figure(tmp_path):
    figs, out = run_deck(split_deck(120, 90, sae_at=1.5), tmp_path)
    assert "split_mv" not in figs
    assert "no sense enable" in out


def test_split_missing_bitline_gives_no_figure(tmp_path):
    figs, _ = run_deck(split_deck(120, 90, drop="bln"), tmp_path)
    assert "split_mv" not in figs


# fight: each case's settled levels, typed in from the cell's connectivity (a node is pulled up
# by its PMOS when the node gating it is low, down by its NMOS when its gate node is high; the
# held node at the opposite of its stored value), and the nodes where both devices are on

FIGHT_CASES = {
    (1, 1): ("001110", (3, 4)), (1, 2): ("111010", (5,)), (1, 3): ("110010", (2, 5)),
    (1, 4): ("101110", (3,)), (1, 5): ("101001", (1, 6)), (1, 6): ("101011", (1,)),
    (0, 1): ("110101", (6,)), (0, 2): ("100101", (1, 6)), (0, 3): ("011101", (4,)),
    (0, 4): ("010011", (2, 5)), (0, 5): ("010111", (2,)), (0, 6): ("011100", (3, 4)),
}


def fight_excursions(value):
    return {(s, h, k): value for (s, h), (_, contended) in FIGHT_CASES.items() for k in contended}


def fight_deck(excursion, vtp_mv=430.0, level=None, drift=None, drop=None):
    """excursion[(s, h, k)]: mV below VDDA at which contended node k of case s<s>_<h> settles;
    level overrides a node's settled level (V); drift: mV that a node still moves from 1.3 ns to
    the end at 1.6 ns. The nodes leave their stored levels at 0.1 to 0.15 ns."""
    L = ["* fight measurement known-answer test", "vvdda vdda 0 1.2", f"vvtp vtp 0 {VDD - vtp_mv / 1000}"]
    for (s, h), (final, contended) in FIGHT_CASES.items():
        c = f"s{s}_{h}"
        for k in range(1, 7):
            if (s, h, k) == drop:
                continue
            stored = VDD if (k % 2 == 1) == (s == 1) else 0.0
            settled = VDD if final[k - 1] == "1" else 0.0
            if k in contended:
                settled = VDD - excursion[(s, h, k)] / 1000
            settled = (level or {}).get((s, h, k), settled)
            end = settled + (drift or {}).get((s, h, k), 0.0) / 1000
            points = [(0, stored), (0.1, stored), (0.15, settled), (1.3, settled), (1.6, end)]
            L.append(pwl(f"{c}_{k}", f"x{c}.i{k}", points))
    return L + measure("fight") + [".end"]


def test_fight_known_levels_worst_and_margin(tmp_path):
    ex = fight_excursions(40.0)
    ex[(1, 3, 2)], ex[(1, 3, 5)] = 30.0, 55.0
    ex[(0, 6, 3)], ex[(0, 6, 4)] = 70.0, 20.0
    figs, _ = run_deck(fight_deck(ex, vtp_mv=430.0), tmp_path)
    for (s, h), (_, contended) in FIGHT_CASES.items():
        for k in contended:
            assert figs[f"fight_s{s}_{h}_I{k}_mv"] == pytest.approx(ex[(s, h, k)], abs=0.2)
        for k in set(range(1, 7)) - set(contended):
            assert f"fight_s{s}_{h}_I{k}_mv" not in figs
    assert figs["fight_s1_3_worst_mv"] == pytest.approx(55, abs=0.2)
    assert figs["fight_s0_6_worst_mv"] == pytest.approx(70, abs=0.2)
    assert figs["fight_s1_2_worst_mv"] == pytest.approx(40, abs=0.2)
    assert figs["vtp_mv"] == pytest.approx(430, abs=0.2)
    assert figs["fight_worst_mv"] == pytest.approx(70, abs=0.2)
    assert figs["fight_margin_mv"] == pytest.approx(360, abs=0.3)


@pytest.mark.parametrize("first, second", [(95.0, 60.0), (60.0, 95.0)])
def test_fight_worst_found_in_either_order(tmp_path, first, second):
    ex = fight_excursions(40.0)
    ex[(1, 1, 3)], ex[(1, 1, 4)] = first, second
    ex[(0, 4, 2)], ex[(0, 4, 5)] = second - 10, first - 10
    figs, _ = run_deck(fight_deck(ex), tmp_path)
    assert figs["fight_s1_1_worst_mv"] == pytest.approx(95, abs=0.2)
    assert figs["fight_s0_4_worst_mv"] == pytest.approx(85, abs=0.2)
    assert figs["fight_worst_mv"] == pytest.approx(95, abs=0.2)


def test_fight_contended_node_above_vdda_still_counts(tmp_path):
    ex = fight_excursions(40.0)
    ex[(1, 2, 5)] = -0.5
    figs, out = run_deck(fight_deck(ex), tmp_path)
    assert figs["fight_s1_2_worst_mv"] == pytest.approx(-0.5, abs=0.2)
    assert figs["fight_worst_mv"] == pytest.approx(40, abs=0.2)
    assert "no contended node" not in out


def test_fight_every_excursion_negative_gives_a_negative_worst(tmp_path):
    figs, _ = run_deck(fight_deck(fight_excursions(-3.0)), tmp_path)
    assert figs["fight_worst_mv"] == pytest.approx(-3, abs=0.2)


def test_fight_held_node_off_its_level_gives_no_worst(tmp_path):
    figs, out = run_deck(fight_deck(fight_excursions(40.0), level={(0, 3, 3): 0.9}), tmp_path)
    assert "fight_worst_mv" not in figs and "fight_margin_mv" not in figs
    assert "s0_3: held node I3 not at its held level" in out


def test_fight_unsettled_node_gives_no_worst(tmp_path):
    figs, out = run_deck(fight_deck(fight_excursions(40.0), drift={(0, 4, 5): 5.0}), tmp_path)
    assert "fight_worst_mv" not in figs
    assert "s0_4: contended node I5 not settled" in out


def test_fight_case_with_no_contended_node_gives_no_worst(tmp_path):
    # I4 and I6 high turn every PMOS of the case off
    figs, out = run_deck(fight_deck(fight_excursions(40.0), level={(1, 2, 4): VDD, (1, 2, 6): VDD}), tmp_path)
    assert "fight_worst_mv" not in figs
    assert "s1_2: no contended node" in out


def test_fight_missing_node_is_an_error(tmp_path):
    figs, out = run_deck(fight_deck(fight_excursions(40.0), drop=(1, 4, 3)), tmp_path)
    assert re.search(r"^Error", out, re.M)      # signoff voids a run on any ngspice error


# timing_check: an ideal periphery through the deck's eight cycles (CLK rises at 5 + 10k ns),
# every edge 100 ps except a read line's rise (0.3 ns at the driver, 0.5 ns at column 15, so its 90%
# point is 0.2 ns after its 50% point); a read line stops at its read level, a write line at VDD;
# figures in ns are differences of 50%, 10% or 90% points

TIMING_SELECTED = {0: 15, 1: 15, 2: 0, 3: 10, 5: 15, 7: 15}
TIMING_READS = (0, 2, 7)
TIMING_RESETS = {5: 56.0, 7: 76.0}
TIMING_LEVELS = {0: 0.62, 2: 0.58, 7: 0.62}
TIMING_BITS = {"ceq": [1, 1, 1, 1, 0, 1, 0, 1], "weq": [0, 1, 0, 1, 0, 1, 1, 0],
               **{f"aq{i}": [(a >> i) & 1 for a in (15, 15, 0, 10, 5, 15, 7, 15)] for i in range(4)},
               **{f"dq{i}": [0, 1, 1, 0, 0, 1, 1, 1] if i % 2 == 0 else [0, 1, 1, 1, 1, 0, 1, 1]
                  for i in range(16)}}


def cross10(level):
    """ns from a line's 50% point on its 0.1 ns fall from level to its 10%-of-VDD point."""
    return 0.1 * (0.5 - 0.1 * VDD / level)


def timing_events(pch=None, wlen=None, far=None, sae=None, done=None, wen=None, pch_fall=None, clear=None,
                  levels=None, write_far=None, write_near=None):
    """The 50% points of every edge, as {net: [(ns, level[, edge ns])]}. Delays by cycle, in ns: pch
    (CLK rise to PCH_N rise), wlen (CLK rise to WLEN rise), far (WLEN to the far end of the word
    line at half its level; the driver end 0.04 after WLEN), sae (far end to SAE, reads; SAE falls
    0.1 after CLK), done (SAE to WLEN fall, reads), wen (far end to WEN, writes), pch_fall (CLK fall
    to PCH_N fall). levels:
    read levels by cycle (V); write_far, write_near: a write line's level at either end (x VDD).
    clear[(cycle, latch)]: ns from the word lines' last 10% point to that latch output's 90% point
    as the reset clears it (else 0.3); CEQ clears 0.1 ns after RST_N falls."""
    def get(table, key, default):
        return (table or {}).get(key, default)
    ev = {n: [] for n in ["clk", "rst_n", "pch_n", "wlen", "wen", "sae"] + list(TIMING_BITS)
          + [f"wl{k}" for k in range(16)] + [f"wf{k}" for k in range(16)]}
    for c in range(8):
        ev["clk"] += [(5 + 10 * c, VDD), (10 + 10 * c, 0)]
    ev["rst_n"] += [(2.0, VDD), (56.0, 0), (72.0, VDD), (76.0, 0)]
    wl_off = {}
    for c, k in TIMING_SELECTED.items():
        t = 5 + 10 * c
        ev["pch_n"].append((t + get(pch, c, 0.1), VDD))
        t_wlen = t + get(wlen, c, 0.25)
        t_far = t_wlen + get(far, c, 0.08)
        ev["wlen"].append((t_wlen, VDD))
        if c in TIMING_READS:
            level = get(levels, c, TIMING_LEVELS[c])
            near_level = far_level = level
            ev[f"wl{k}"].append((t_wlen + 0.04, level, 0.3))
            ev[f"wf{k}"].append((t_far, level, 0.5))
        else:
            near_level = get(write_near, c, 1.0) * VDD
            far_level = get(write_far, c, 1.0) * VDD
            ev[f"wl{k}"].append((t_wlen + 0.04, near_level))
            ev[f"wf{k}"].append((t_far, far_level))
        if c in TIMING_RESETS:
            off = TIMING_RESETS[c] + 0.2
            ev["pch_n"].append((TIMING_RESETS[c] + 0.6, 0))
        else:
            if c in TIMING_READS:
                t_sae = t_far + get(sae, c, 2.0)
                ev["sae"] += [(t_sae, VDD), (t + 5.1, 0)]
                off = t_sae + get(done, c, 0.3)
            else:
                ev["wen"] += [(t_far + get(wen, c, -0.03), VDD), (t + 5.05, 0)]
                off = t + 5.05
            ev["pch_n"].append((t + 5 + get(pch_fall, c, 0.3), 0))
        ev["wlen"].append((off, 0))
        ev[f"wl{k}"].append((off + 0.04, 0))
        ev[f"wf{k}"].append((off + 0.08, 0))
        wl_off[c] = off + 0.08 + cross10(far_level)
    # latches follow their inputs 0.2 ns after each CLK fall (2.2 ns after reset at first, 72.2 ns
    # after the second reset ends) and clear on reset
    for name, bits in TIMING_BITS.items():
        level = 0
        for c in (0, 1, 2, 3, 4, 5, 7):
            t = {0: 2.2, 7: 72.2}.get(c, 0.2 + 10 * c)
            if bits[c] != level:
                level = bits[c]
                ev[name].append((t, VDD * level))
            if c in TIMING_RESETS and level:
                t_clear = wl_off[c] + get(clear, (c, name), 0.3) + 0.04
                if name == "ceq":
                    t_clear = TIMING_RESETS[c] + 0.1
                ev[name].append((t_clear, 0))
                level = 0
    return ev, wl_off


TIMING_BUMPS = [("sae", 17, 0.04), ("sae", 37, 0.07), ("sae", 66, 0.05), ("sae", 78, 0.03),
                ("pch_n", 47, 0.05), ("wlen", 47, 0.02), ("wf7", 66, 0.04)]


def timing_deck(ev, bumps=TIMING_BUMPS, drop=()):
    """bumps: (net, ns, V) flat-topped pulses from 0 V, 0.1 ns wide at the top."""
    if isinstance(ev, tuple):
        ev = ev[0]
    L = ["* timing_check measurement known-answer test", "vvdd vdd 0 1.2", ".tran 50p 81n 0 250p"]
    for net, changes in ev.items():
        if net in drop:
            continue
        changes = [(c[0], c[1], c[2] if len(c) > 2 else 0.1) for c in changes]
        for (bumped, t, v) in bumps:
            if bumped == net:
                changes += [(t - 0.1, v, 0.1), (t + 0.1, 0, 0.1)]
        L.append(edges(net, net, changes, 81.0))
    return L + measure("timing_check") + [".end"]


def test_timing_known_phases_resets_and_levels(tmp_path):
    ev, wl_off = timing_events()
    figs, _ = run_deck(timing_deck(ev), tmp_path)
    expected = {
        "clk_to_wlen_ns": 0.25, "pch_to_wlen_ns": 0.15, "wlen_to_wl15_ns": 0.08, "wlen_to_read90_ns": 0.28,
        "read_level_mv": 620, "wl15_to_sae_ns": 2.0, "sae_to_wl_off_ns": 0.38 + cross10(0.62),
        "read_wl_off_before_clkf_ns": 10.0 - wl_off[0],     # read 0 ends 1.5 ps before read 2 does
        "wl15_to_wen_ns": -0.03, "write_wl_pct": 100, "clkf_to_pch_n_ns": 0.3,
        "r1_gap_ns": 0.09,              # write: far end's 10% at CLK fall + 0.17, PCH_N's 90% at + 0.26
        "sae_write_max_mv": 70, "decode_errors": 0, "ce0_pch_n_max_mv": 50, "ce0_wlen_max_mv": 20,
        "reset_other_wl_max_mv": 40, "reset_wl_rose": 0,
        "reset_w_sae_max_mv": 50, "reset_r_sae_max_mv": 30}
    for rc, reset, c in (("w", 56.0, 5), ("r", 76.0, 7)):
        expected.update({f"reset_{rc}_wl15_was_up": 1, f"reset_{rc}_ceq_ns": 0.1, f"reset_{rc}_wlen_ns": 0.2,
                         f"reset_{rc}_wl_off_ns": wl_off[c] - reset,
                         f"reset_{rc}_pch_gap_ns": reset + 0.56 - wl_off[c],
                         f"reset_{rc}_latch_gap_ns": 0.3, f"reset_{rc}_latch_high": 0})
    assert expected["reset_r_wl_off_ns"] == pytest.approx(0.3106, abs=1e-4)      # a read line at 0.62 V
    for name, value in expected.items():
        assert figs[name] == pytest.approx(value, abs=0.003 if name.endswith("_ns") else 0.5), name


@pytest.mark.parametrize("order", [0, 1])
def test_timing_worst_cycles_in_either_order(tmp_path, order):
    first, last = ((0, 3), (3, 0))[order]
    sae = ({0: 2.5, 2: 1.5}, {0: 1.5, 2: 2.5})[order]
    done = ({0: 0.6, 2: 0.4}, {0: 0.4, 2: 0.6})[order]
    levels = ({0: 0.62, 2: 0.66}, {0: 0.66, 2: 0.62})[order]
    far = ({0: 0.12, 2: 0.10}, {1: 0.12, 0: 0.10, 2: 0.12})[order]
    ev, wl_off = timing_events(wlen={first: 0.4, last: 0.3}, pch={(1, 2)[order]: 0.15, (2, 1)[order]: 0.22},
                               far=far, sae=sae, done=done, levels=levels,
                               write_far=({1: 0.97}, {})[order], write_near=({}, {3: 0.97})[order],
                               pch_fall={(0, 2)[order]: 0.5, (1, 3)[order]: 0.35, (3, 1)[order]: 0.28},
                               clear={(5, ("weq", "dq14")[order]): 0.12, (5, ("dq14", "weq")[order]): 0.2,
                                      (7, ("aq0", "dq15")[order]): 0.07, (7, ("dq15", "aq0")[order]): 0.25})
    bumps = [("sae", 17, (0.09, 0.02)[order]), ("sae", 37, 0.05), ("sae", 66, (0.02, 0.09)[order])]
    figs, _ = run_deck(timing_deck(ev, bumps), tmp_path)
    assert figs["clk_to_wlen_ns"] == pytest.approx(0.4, abs=0.003)
    assert figs["pch_to_wlen_ns"] == pytest.approx(0.03, abs=0.003)     # WLEN at 0.25 after PCH_N at 0.22
    assert figs["wlen_to_wl15_ns"] == pytest.approx(0.12, abs=0.003)
    assert figs["wlen_to_read90_ns"] == pytest.approx(0.32, abs=0.003)
    assert figs["read_level_mv"] == pytest.approx(660, abs=0.5)
    assert figs["wl15_to_sae_ns"] == pytest.approx(sae[0], abs=0.003)
    assert figs["sae_to_wl_off_ns"] == pytest.approx(0.68 + cross10(0.62), abs=0.003)
    assert figs["read_wl_off_before_clkf_ns"] == pytest.approx(min(10 + 10 * c - wl_off[c] for c in (0, 2)),
                                                               abs=0.003)
    assert figs["write_wl_pct"] == pytest.approx(97, abs=0.1)
    assert figs["clkf_to_pch_n_ns"] == pytest.approx(0.5, abs=0.003)
    assert figs["r1_gap_ns"] == pytest.approx(0.07, abs=0.003)          # the write whose PCH_N falls at 0.28
    assert figs["sae_write_max_mv"] == pytest.approx(90, abs=0.5)
    assert figs["reset_w_latch_gap_ns"] == pytest.approx(0.12, abs=0.003)
    assert figs["reset_r_latch_gap_ns"] == pytest.approx(0.07, abs=0.003)


def test_timing_word_line_up_when_clk_falls_is_negative(tmp_path):
    ev, wl_off = timing_events(done={0: 3.0})
    figs, _ = run_deck(timing_deck(ev), tmp_path)
    assert figs["sae_to_wl_off_ns"] == pytest.approx(3.08 + cross10(0.62), abs=0.003)
    assert figs["read_wl_off_before_clkf_ns"] == pytest.approx(10.0 - wl_off[0], abs=0.003)
    assert figs["read_wl_off_before_clkf_ns"] < -0.4


def test_timing_wen_after_the_word_line_is_positive(tmp_path):
    figs, _ = run_deck(timing_deck(timing_events(wen={1: 0.05})), tmp_path)
    assert figs["wl15_to_wen_ns"] == pytest.approx(0.05, abs=0.003)


def test_timing_missing_wlen_gives_no_rising_phase_figures(tmp_path):
    ev, _ = timing_events()
    ev["wlen"] = [(t, v) for t, v in ev["wlen"] if not 25 < t < 30]
    figs, out = run_deck(timing_deck(ev), tmp_path)
    assert "clk_to_wlen_ns" not in figs and "pch_to_wlen_ns" not in figs
    assert "wlen_to_read90_ns" not in figs and "sae_to_wl_off_ns" not in figs
    assert "the read of cycle 2 has no SAE, level or word-line end in its cycle" in out
    assert "wl15_to_sae_ns" in figs


def test_timing_missing_sense_enable_gives_no_read_figures(tmp_path):
    ev, _ = timing_events()
    ev["sae"] = [(t, v) for t, v in ev["sae"] if not 5 < t < 10]
    figs, out = run_deck(timing_deck(ev), tmp_path)
    assert "wl15_to_sae_ns" not in figs and "read_level_mv" not in figs and "wlen_to_wl15_ns" not in figs
    assert "the read of cycle 0 has no SAE, level or word-line end in its cycle" in out
    assert "reset_r_wl15_was_up" not in figs and "reset_w_wl15_was_up" in figs


def test_timing_sense_enable_before_the_word_line_gives_no_figure(tmp_path):
    figs, _ = run_deck(timing_deck(timing_events(sae={0: -0.2})), tmp_path)
    assert "wl15_to_sae_ns" not in figs


def test_timing_missing_pch_n_fall_gives_no_falling_phase_figures(tmp_path):
    ev, _ = timing_events()
    ev["pch_n"] = [(t, v) for t, v in ev["pch_n"] if not (30 < t < 35 and v == 0)]
    figs, _ = run_deck(timing_deck(ev), tmp_path)
    assert "clkf_to_pch_n_ns" not in figs and "r1_gap_ns" not in figs


def test_timing_unselected_word_line_that_rises_is_a_decode_error(tmp_path):
    bumps = TIMING_BUMPS + [("wl3", 27, 0.15)]
    figs, out = run_deck(timing_deck(timing_events(), bumps), tmp_path)
    assert figs["decode_errors"] == 1
    assert "word line 3 rose in cycle 2" in out


def test_timing_selected_write_line_short_at_its_far_end_is_a_decode_error(tmp_path):
    figs, out = run_deck(timing_deck(timing_events(write_far={1: 0.8})), tmp_path)
    assert figs["decode_errors"] == 1
    assert "word line 15 did not rise in cycle 1" in out
    assert figs["write_wl_pct"] == pytest.approx(80, abs=0.1)


def test_timing_read_line_at_vdd_is_a_decode_error(tmp_path):
    figs, out = run_deck(timing_deck(timing_events(levels={0: VDD})), tmp_path)
    assert figs["decode_errors"] == 1
    assert "read word line 15 rose above 75% of VDD in cycle 0" in out
    assert figs["read_level_mv"] == pytest.approx(1200, abs=0.5)


def test_timing_read_line_left_low_is_a_decode_error(tmp_path):
    figs, out = run_deck(timing_deck(timing_events(levels={2: 0.3})), tmp_path)
    assert figs["decode_errors"] == 1
    assert "read word line 0 did not rise to its level in cycle 2" in out


def test_timing_word_line_in_a_reset_is_counted(tmp_path):
    bumps = TIMING_BUMPS + [("wl3", 66, 0.2)]
    figs, _ = run_deck(timing_deck(timing_events(), bumps), tmp_path)
    assert figs["reset_other_wl_max_mv"] == pytest.approx(200, abs=0.5)
    assert figs["reset_wl_rose"] == 1
    assert figs["decode_errors"] == 1


def test_timing_latch_that_does_not_clear_gives_no_gap(tmp_path):
    ev, _ = timing_events()
    ev["dq0"] = [(t, v) for t, v in ev["dq0"] if not 56 < t < 58]
    figs, out = run_deck(timing_deck(ev), tmp_path)
    assert "reset_w_latch_gap_ns" not in figs
    assert figs["reset_w_latch_high"] == 1
    assert "latch output dq0 did not clear in reset w" in out
    assert figs["reset_r_latch_gap_ns"] == pytest.approx(0.3, abs=0.003)


def test_timing_ceq_before_reset_gives_no_reset_figures(tmp_path):
    ev, _ = timing_events()
    ev["ceq"] = [(55.8, v) if 56 < t < 57 else (t, v) for t, v in ev["ceq"]]
    figs, _ = run_deck(timing_deck(ev), tmp_path)
    assert not [name for name in figs if name.startswith("reset_w_")]
    assert "reset_r_ceq_ns" in figs


def test_timing_missing_word_line_is_an_error(tmp_path):
    figs, out = run_deck(timing_deck(timing_events(), drop=("wf9",)), tmp_path)
    assert re.search(r"^Error", out, re.M)      # signoff voids a run on any ngspice error
    assert "decode_errors" not in figs


# colio_check: A1 write 1 (BLN driven low) at 2 ns, A2 read 1 at 10 ns, A3 write 0 (BL low) at
# 18 ns, A4 read 0 at 26 ns; a write's word line goes to VDD, a read's to 0.6 V for 4.3 ns; SAE is
# its source delayed by 0.2 ns, so pass 2 puts SAE 50% on the point where the split reaches 150 mV

COLIO_PCH_FALL = (4.6, 20.6)


def colio_deck(wdrive=(0.45, 0.3), restore=(1.0, 1.3), low=(4.0, 7.0), slope=(0.3, 0.25),
               decision=(0.3, 0.45), cell=(990, 1050), kick=15.0, sag=None, wen_in_a1=True,
               dout_glitch=False, write_level=0.0, drop=None):
    """wdrive: ns from WEN 50% to the driven line's 10% of VDDA (A1, A3); restore: ns from PCH_N
    50% to the low line's VDDA - 10 mV; low: mV below VDDA of that line 5 ns after PCH_N falls;
    slope: mV/ps of the read line's fall from 0.4 ns into A2 and A4 (150 mV after 0.5 and 0.6 ns);
    decision: ns from SAE 50% to DOUT 50% (A2, A4); cell: lowest 1 node (mV) while word line 15 is
    up in A2 and A4; kick: mV above VDDA at 10.25 ns; sag: mV below VDDA that the line restored
    after A1 falls back to before the window's end; write_level: the lowest level of a write (V);
    drop: a source left out."""
    tp1, tp3 = COLIO_PCH_FALL
    L = ["* colio_check measurement known-answer test", "vvdd vdd 0 1.2", "vvdda vdda 0 1.2",
         ".param tsae1 = 14.1n", ".param tsae2 = 30.1n"]
    L.append(edges("rst_n", "rst_n", [(1.05, VDD, 0.1)], 32))
    pch_n = [(2.05, VDD), (tp1, 0), (10.05, VDD), (15.1, 0), (18.05, VDD), (tp3, 0), (26.05, VDD), (31.1, 0)]
    L.append(edges("pch_n", "pch_n", [(t, v, 0.1) for t, v in pch_n], 32))
    wen = [(2.4, VDD, 0.15), (4.0, 0, 0.15)] if wen_in_a1 else []
    L.append(edges("wen", "wen", wen + [(18.4, VDD, 0.15), (20.0, 0, 0.15)], 32))
    word_line = [(a + d, v, 0.1) for a in (2, 18) for d, v in ((0.35, VDD), (2.15, 0))]
    word_line += [(a + d, v, 0.1) for a in (10, 26) for d, v in ((0.45, 0.6), (4.7, 0))]
    L.append(edges("wl15", "wl15", word_line, 32))
    # SAE: 125 ps edges (100 ps from 10% to 90%); DOUT: 100 ps edges
    L.append("vsaes saes 0 pwl(0 0 {tsae1} 0 {tsae1+50p} 1.2 14.5n 1.2 14.55n 0 "
             "{tsae2} 0 {tsae2+50p} 1.2 30.5n 1.2 30.55n 0 32n 0)")
    L.append("vsae sae 0 pwl(0 0 {tsae1+162.5p} 0 {tsae1+287.5p} 1.2 14.7n 1.2 14.75n 0 "
             "{tsae2+162.5p} 0 {tsae2+287.5p} 1.2 30.7n 1.2 30.75n 0 32n 0)")
    d1, d0 = decision
    glitch = "5n 0 5.05n 1.2 5.1n 1.2 5.15n 0 " if dout_glitch else ""
    L.append(f"vdout dout 0 pwl(0 0 {glitch}{{tsae1+{0.175 + d1:.4f}n}} 0 {{tsae1+{0.275 + d1:.4f}n}} 1.2 "
             f"{{tsae2+{0.175 + d0:.4f}n}} 1.2 {{tsae2+{0.275 + d0:.4f}n}} 0 32n 0)")

    def write(t_wen, drive, tp, r, low_mv, sag_mv):
        # a 0.2 ns fall that passes 10% of VDDA at WEN + drive; the restore crosses VDDA - 10 mV
        # at PCH_N + r and settles low_mv below VDDA; then the line returns to VDDA for the read
        t10 = t_wen + drive
        pts = [(t10 - 0.18, VDD), (t10 + 0.02, write_level), (tp, write_level),
               (tp + r - 0.2, VDD - 0.02), (tp + r, VDD - 0.01), (tp + r + 0.2, VDD - low_mv / 1000)]
        if sag_mv is not None:
            pts += [(tp + 4.0, VDD - low_mv / 1000), (tp + 4.8, VDD - sag_mv / 1000)]
        return pts + [(tp + 5.0, pts[-1][1]), (tp + 5.3, VDD)]

    def read(t0, s):
        return [(t0, VDD), (t0 + 2.2, VDD - s * 2.2), (t0 + 3.2, VDD)]

    bln = ([(0, VDD)] + write(2.4, wdrive[0], tp1, restore[0], low[0], sag) + read(10.4, slope[0])
           + [(32, VDD)])
    bl = ([(0, VDD), (10.2, VDD), (10.22, VDD + kick / 1000), (10.3, VDD + kick / 1000), (10.35, VDD)]
          + write(18.4, wdrive[1], tp3, restore[1], low[1], None) + read(26.4, slope[1]) + [(32, VDD)])
    L += [pwl("bl", "bl", bl), pwl("bln", "bln", bln)]
    # row 15 holds 0, is written 1 in A1 and 0 in A3; dips on I3 in A2 and on I6 in A4 while the
    # word line is up, and a deeper one on I1 after A2's word line has fallen (outside the window)
    dips = {3: (11.0, cell[0]), 6: (27.0, cell[1]), 1: (15.5, 600)}
    for k in range(1, 7):
        one = VDD if k % 2 else 0.0
        pts = [(0, VDD - one), (2.6, VDD - one), (2.7, one), (18.6, one), (18.7, VDD - one), (32, VDD - one)]
        if k in dips:
            t, mv = dips[k]
            pts = sorted(pts + [(t - 0.2, VDD), (t - 0.1, mv / 1000), (t + 0.1, mv / 1000), (t + 0.2, VDD)])
        L.append(pwl(f"i{k}", f"xcol.xc15.I{k}", pts))
    L = [line for line in L if not line.startswith(f"v{drop} ")]
    return L + measure("colio_check") + [".end"]


def test_colio_known_figures(tmp_path):
    figs, _ = run_deck(colio_deck(), tmp_path)
    expected = {"wdrive_ns": 0.45, "precharge_restore_ns": 1.3, "bl_at_clk_rise_mv": 7,
                "sa_split_1_mv": 150, "sa_split_0_mv": 150,
                "sa_split_1_50ps_mv": 165, "sa_split_0_50ps_mv": 162.5,      # 50 ps more of each slope
                "sa_decision_1_ns": 0.3, "sa_decision_0_ns": 0.45, "sa_decision_ns": 0.45,
                "cell_low1_mv": 990, "dout_order_errors": 0, "pch_kick_mv": 15,
                "pch_n_fall_ps": 80, "wen_rise_ps": 120, "sae_rise_ps": 100}
    for name, value in expected.items():
        assert figs[name] == pytest.approx(value, abs=0.003 if name.endswith("_ns") else 0.3), name


def test_colio_worse_found_in_either_order(tmp_path):
    deck = colio_deck(wdrive=(0.3, 0.45), restore=(1.3, 1.0), low=(7.0, 4.0), decision=(0.45, 0.3),
                      cell=(1050, 990))
    figs, _ = run_deck(deck, tmp_path)
    assert figs["wdrive_ns"] == pytest.approx(0.45, abs=0.003)
    assert figs["precharge_restore_ns"] == pytest.approx(1.3, abs=0.003)
    assert figs["bl_at_clk_rise_mv"] == pytest.approx(7, abs=0.3)
    assert figs["sa_decision_ns"] == pytest.approx(0.45, abs=0.003)
    assert figs["cell_low1_mv"] == pytest.approx(990, abs=0.3)
    assert figs["dout_order_errors"] == 0


def test_colio_split_short_of_150_mv_gives_no_decision_figures(tmp_path):
    figs, out = run_deck(colio_deck(slope=(0.05, 0.25)), tmp_path)
    assert not [name for name in figs if name.startswith("sa_")]
    assert "did not reach 150 mV before SAE in pass 1" in out
    assert figs["wdrive_ns"] == pytest.approx(0.45, abs=0.003)


def test_colio_write_that_stops_short_gives_no_write_figures(tmp_path):
    figs, out = run_deck(colio_deck(write_level=0.3), tmp_path)
    assert "wdrive_ns" not in figs and "precharge_restore_ns" not in figs
    assert "a write did not pull its bitline below 10% of VDDA" in out


def test_colio_bitline_low_before_wen_gives_no_wdrive(tmp_path):
    figs, out = run_deck(colio_deck(wdrive=(0.45, -0.1)), tmp_path)
    assert "wdrive_ns" not in figs
    assert "below 10% of VDDA after WEN" in out


def test_colio_line_that_sags_after_its_restore_gives_no_restore_time(tmp_path):
    figs, out = run_deck(colio_deck(sag=15.0), tmp_path)
    assert "precharge_restore_ns" not in figs
    assert figs["bl_at_clk_rise_mv"] == pytest.approx(15, abs=0.3)
    assert "did not settle within 10 mV of VDDA" in out


def test_colio_missing_wen_edge_gives_no_edge_figure(tmp_path):
    figs, out = run_deck(colio_deck(wen_in_a1=False), tmp_path)
    assert "wen_rise_ps" not in figs and "wdrive_ns" not in figs
    assert figs["pch_n_fall_ps"] == pytest.approx(80, abs=0.3)
    assert "no WEN rise in A1" in out


def test_colio_dout_glitch_is_counted(tmp_path):
    figs, _ = run_deck(colio_deck(dout_glitch=True), tmp_path)
    assert figs["dout_order_errors"] == 2         # high before A2's SAE, and four crossings


def test_colio_missing_output_gives_no_decision_figures(tmp_path):
    figs, out = run_deck(colio_deck(drop="dout"), tmp_path)
    assert re.search(r"^Error", out, re.M)      # signoff voids a run on any ngspice error
    assert "sa_decision_ns" not in figs


# upset: the column probe that sets each case's bitline load
def probe_deck(caps, case_check=True):
    """The probe's sources and control (benches/gen_upset.py) on ideal capacitors: caps[(part,
    side)] in fF on each probe line, then a case line on {cload_bl} and {cload_bln} whose charge
    over the same ramp is printed after the probe has set them."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen_upset_t", ROOT / "benches/gen_upset.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    L = ["* upset column probe known-answer test", ".param vdda = 1.2 vdd = 1.2"]
    L += [l for l in gen.probe_lines() if l.startswith(("vprobe", ".param", "*"))]
    for (part, side), c in caps.items():
        L.append(f"cprobe{part}_{side} probe{part}_{side} 0 {c}f")
    L += ["vcase_bl case_bl 0 pwl(0 1.2 0.2n 1.2 0.8n 0.6 1n 1.2)", "ccase_bl case_bl 0 {cload_bl}",
          "vcase_bln case_bln 0 pwl(0 1.2 0.2n 1.2 0.8n 0.6 1n 1.2)", "ccase_bln case_bln 0 {cload_bln}"]
    L += gen.probe_control()
    if case_check:
        L += [".control", "tran 10p 1n",
              "meas tran qb integ i(vcase_bl) from=0.3n to=0.7n",
              "meas tran qn integ i(vcase_bln) from=0.3n to=0.7n",
              "let cb = qb/0.4*1e15", "let cn = qn/0.4*1e15",
              'echo "case_bl_ff = $&cb"', 'echo "case_bln_ff = $&cn"', ".endc"]
    return L + [".end"]


def test_probe_counts_the_cells_and_the_periphery_on_each_side(tmp_path):
    caps = {("c", "bl"): 4.0, ("p", "bl"): 8.0, ("c", "bln"): 3.0, ("p", "bln"): 6.0}
    figs, log = run_deck(probe_deck(caps), tmp_path)
    assert figs["column_load_bl_ff"] == pytest.approx(7.5 * 4 + 8, rel=0.01), log
    assert figs["column_load_bln_ff"] == pytest.approx(7.5 * 3 + 6, rel=0.01), log
    # the cases' capacitors carry the load that the probe set
    assert figs["case_bl_ff"] == pytest.approx(38, rel=0.01) and figs["case_bln_ff"] == pytest.approx(28.5, rel=0.01)


def test_probe_stops_the_run_on_a_load_out_of_range(tmp_path):
    caps = {("c", "bl"): 0.1, ("p", "bl"): 0.2, ("c", "bln"): 3.0, ("p", "bln"): 6.0}
    figs, log = run_deck(probe_deck(caps), tmp_path)
    assert "out of range" in log and "case_bl_ff" not in figs


def test_probe_stops_the_run_on_an_empty_probe_line(tmp_path):
    figs, log = run_deck(probe_deck({("c", "bl"): 4.0, ("p", "bl"): 8.0}), tmp_path)
    assert figs["column_load_bln_ff"] == 0 and "out of range" in log and "case_bl_ff" not in figs


def test_probe_stops_the_run_without_a_probe_source(tmp_path):
    caps = {("c", "bl"): 4.0, ("p", "bl"): 8.0, ("c", "bln"): 3.0, ("p", "bln"): 6.0}
    lines = [l for l in probe_deck(caps) if not l.startswith("vprobep_bln ")]
    figs, log = run_deck(lines, tmp_path)
    assert "out of range" in log and "case_bl_ff" not in figs and "case_bln_ff" not in figs, log
