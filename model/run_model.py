#!/usr/bin/env python3
"""usage: run_model.py read|upset [--cbl-scale K] [--replay]

(signoff's command benches model and upset_model)

A simulation that fails, or a figure that is missing or printed twice, ends the bench with no
figures and exit code 1.
"""
import argparse
import importlib.util
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import voust_model as vm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
KIT_CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OFFSET_SAMPLES = 6
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class BenchError(Exception):
    pass


# decks
def inline(text, seen=()):
    """Bench and model includes pasted in, as signoff does with a deck's includes; cell
    includes made absolute."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^\.include\s+((benches|model)/\S+)\s*$", line, re.I)
        if m:
            path = ROOT / m.group(1)
            if path in seen:
                raise BenchError(f"include loop at {m.group(1)}")
            out.append(inline(path.read_text(), seen + (path,)))
            continue
        out.append(re.sub(r"^\.include\s+(cells/\S+)", lambda c: f".include {ROOT / c.group(1)}", line, flags=re.I))
    return "\n".join(out)


def kit_subckts(names):
    out, keep = [], False
    for line in KIT_CELLS.read_text().splitlines():
        head = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if head:
            keep = head.group(1).lower() in names
        if keep:
            out.append(line)
        if keep and re.match(r"^\.ends", line, re.I):
            keep = False
    return "\n".join(out)


def build(deck_text, header, netlist):
    title, body = deck_text.split("\n", 1)
    body = inline(body)
    cells = Path(netlist).read_text()
    defined = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", cells + "\n" + body, re.M | re.I)}
    used = {m.lower() for m in re.findall(r"^x\S*\s.*\s(sg13g2_\w+)\s*$", body, re.M | re.I)}
    extra = kit_subckts(used - defined) if used - defined else ""
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}\n{body}\n"


def mismatch_header(header_text, seed):
    """The corner's header with the MOS models' mismatch sections and a fixed seed."""
    text, count = re.subn(r"^(\.lib\s+\S+cornerMOS(lv|hv)\.lib\s+mos_(tt|ss|ff|sf|fs))\s*$", r"\1_mismatch",
                          header_text, flags=re.M)
    if count != 2:
        raise BenchError("header: the two MOS model sections were not found")
    if re.search(r"^\.option.*\bseed=", text, re.M):
        text = re.sub(r"\bseed=\d+", f"seed={seed}", text)
    else:
        text += f"\n.option seed={seed}\n"
    return text


REPLAY = False
SECONDS = {}


def simulate(run_dir, name, deck_text, header, netlist):
    log_path = run_dir / f"{name}.log"
    code = 0
    if not REPLAY:
        start = time.time()
        path = run_dir / f"{name}.sp"
        path.write_text(build(deck_text, header, netlist))
        with open(log_path, "w") as log:
            code = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        SECONDS[name] = time.time() - start
    elif not log_path.exists():
        raise BenchError(f"{name}.log is missing")
    text = log_path.read_text(errors="replace")
    if code != 0 or re.search(r"^\s*error", text, re.M | re.I):
        raise BenchError(f"{name}: ngspice ended with code {code} or an error (see {name}.log)")
    return text


def figures(text, names=None):
    out = {}
    for key, value in FIGURE.findall(text):
        key = key.lower()
        if key in out:
            raise BenchError(f"figure {key} printed twice")
        try:
            out[key] = float(value)
        except ValueError:
            raise BenchError(f"figure {key} is not a number: {value}")
    for key in names or ():
        if key not in out:
            raise BenchError(f"figure {key} was not printed")
    return out


def table(path, columns, rows=2):
    """A wrdata file with one time or sweep column and named vectors, at least rows long."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < rows or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected {columns} finite columns")
    return data


# blocks
def periphery(run_dir, header, netlist):
    text = simulate(run_dir, "periphery", (DECKS / "periphery.sp").read_text(), header, netlist)
    f = figures(text, ["t_wlen_ns", "t_wl_ns", "t_sae_ns", "t_sae_start_ns", "wl_level_v"])
    waves = table(run_dir / "periphery_waves.txt", 3)
    edges = {k: f[k] * 1e-9 for k in ("t_wlen_ns", "t_wl_ns", "t_sae_ns", "t_sae_start_ns")}
    edges["wl_level_v"] = f["wl_level_v"]
    return edges, waves


def cell_tables(run_dir, header, netlist):
    text = simulate(run_dir, "cell", (DECKS / "cell.sp").read_text(), header, netlist)
    f = figures(text, ["cell_node_one_ff", "cell_node_zero_ff", "cell_node_v1", "cell_wl_v1"])
    v_node = levels(f, "cell_node_v")
    v_wl = levels(f, "cell_wl_v")
    v_bl, tables = None, None
    for n in range(len(v_node)):
        for k in range(len(v_wl)):
            d = table(run_dir / f"cell_n{n + 1}_wl{k + 1}.txt", 5)
            if v_bl is None:
                v_bl = d[:, 0]
                tables = np.zeros((4, len(v_node), len(v_wl), v_bl.size))
            elif d.shape[0] != v_bl.size or np.any(np.abs(d[:, 0] - v_bl) > 1e-9):
                raise BenchError(f"cell_n{n + 1}_wl{k + 1}.txt: another bitline sweep")
            tables[:, n, k, :] = d[:, 1:].T
    one = vm.Cell(v_node, v_wl, v_bl, tables[0], tables[1], f["cell_node_one_ff"] * 1e-15)
    zero = vm.Cell(v_node, v_wl, v_bl, tables[2], tables[3], f["cell_node_zero_ff"] * 1e-15)
    return one, zero


def levels(f, prefix):
    """A deck's numbered levels prefix1, prefix2, ... up to the first missing one."""
    out = []
    while f"{prefix}{len(out) + 1}" in f:
        out.append(f[f"{prefix}{len(out) + 1}"])
    if len(out) < 2 or f"{prefix}0" in f:
        raise BenchError(f"the levels {prefix}1, {prefix}2, ... are not printed in order")
    return out


def current_sigma(run_dir, header_text, netlist, waves, t_wl, t_sae_start):
    header = run_dir / "header_mismatch_1.spice"
    header.write_text(mismatch_header(header_text, 1))
    deck = (DECKS / "cell_mismatch.sp").read_text().replace(".include wl_wave.inc", word_line_source(waves, t_wl, t_sae_start))
    f = figures(simulate(run_dir, "cell_mismatch", deck, header, netlist))
    out = {}
    for side in ("one", "zero"):
        values = np.array([f.get(f"cell_{side}_ua_{k}", np.nan) for k in range(1, 41)])
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BenchError(f"cell_mismatch: a current of the stored-{side} cells is missing or not positive")
        out[side] = (float(values.mean()) * 1e-6, float(values.std(ddof=1) / values.mean()))
    return out


def word_line_source(waves, t_wl, t_sae_start, lead=0.3e-9, least=0.3e-9):
    """The periphery run's word line at column 15 as a PWL source, moved to start lead before
    its 50%, and the window of the read (word line 50% to SAE start) for the deck's measures. A
    sense enable that comes before the word line (a wrong saedelay) still gets a window, the
    word line's first 0.3 ns (at ss_cold a mismatched cell carries next to nothing in 0.1 ns),
    so that the model gives its figures and misses its rows."""
    t, v = waves[:, 0], waves[:, 1]
    shift = t_wl - lead
    t_end = max(t_sae_start, t_wl + least)
    keep = (t >= shift) & (t <= t_end)
    if keep.sum() < 2:
        raise BenchError("periphery: no word line between its 50% and SAE")
    points = [(0.0, 0.0)] + [(ti - shift + 1e-12, vi) for ti, vi in zip(t[keep], v[keep])]
    words = [f"{ti:.6e} {vi:.5f}" for ti, vi in points]
    lines = ["vwl wl 0 pwl("] + ["+ " + " ".join(words[i:i + 6]) for i in range(0, len(words), 6)]
    lines[-1] += ")"
    lines += [".control", f"set read_from = {lead:.6e}", f"set read_to = {t_end - shift:.6e}",
              f"set run_to = {t_end - shift + 0.05e-9:.6e}", ".endc"]
    return "\n".join(lines)


def bitline_charge(run_dir, header, netlist, vdda):
    text = simulate(run_dir, "cbl", (DECKS / "cbl.sp").read_text(), header, netlist)
    f = figures(text, ["cbl_sink_ua", "cbl_sink_start_ns"])
    sink, start = f["cbl_sink_ua"] * 1e-6, f["cbl_sink_start_ns"] * 1e-9
    out = {}
    for side, name in (("one", "cbl_bln.txt"), ("zero", "cbl_bl.txt")):
        data = table(run_dir / name, 2)
        t, v = data[:, 0], data[:, 1]
        v0 = float(np.interp(start, t, v))
        after = t >= start
        drops = np.arange(0.0, 0.8 * vdda, 0.02)
        tv, vv = t[after], v[after]
        if vv.min() > v0 - drops[-1]:
            raise BenchError(f"cbl: the {side} line did not fall {drops[-1]:.2f} V")
        # the time of each drop, interpolated between time points (the sink's 20 uA moves 0.4 fC in
        # one 20 ps step); the running minimum keeps the line's level falling for the interpolation
        level = np.minimum.accumulate(vv)
        times = np.array([np.interp(-(v0 - d), -level, tv) if d > 0 else start for d in drops])
        charge = sink * (times - start)
        keep = np.concatenate(([True], np.diff(charge) > 0))
        out[side] = vm.BitlineCharge(drops[keep], charge[keep])
    return out


def sae_edge(waves, t_sae_start, vdd, at):
    t, sae = waves[:, 0], waves[:, 2]
    pick = (t > t_sae_start - 0.1e-9) & (t < t_sae_start + 0.5e-9)
    points = [(at + (ti - t_sae_start), vi) for ti, vi in zip(t[pick], sae[pick])]
    end = points[-1][0]
    return points + [(end + 0.5e-9, vdd), (end + 0.6e-9, 0.0)]


def decision(run_dir, header, netlist, waves, t_sae_start, vdd):
    points = [(0.0, 0.0)] + sae_edge(waves, t_sae_start, vdd, 1.2e-9) + sae_edge(waves, t_sae_start, vdd, 6.2e-9)
    words = [f"{t:.6e} {v:.5f}" for t, v in points]
    lines, row = ["vsae sae 0 pwl("], []
    for w in words:
        row.append(w)
        if len(row) == 6:
            lines.append("+ " + " ".join(row))
            row = []
    lines.append("+ " + " ".join(row) + ")")
    (run_dir / "sae_edge.inc").write_text("\n".join(lines) + "\n")
    deck = (DECKS / "sa.sp").read_text().replace(".include sae_edge.inc", f".include {run_dir / 'sae_edge.inc'}")
    f = figures(simulate(run_dir, "sa", deck, header, netlist))
    out = {}
    for side in ("one", "zero"):
        split = [f.get(f"sa_split_{side}_mv_{k}") for k in range(3)]
        seconds = [f.get(f"sa_decision_{side}_ns_{k}") for k in range(3)]
        if None in split or None in seconds:
            raise BenchError(f"sa: a point of the stored-{side} decision table is missing")
        out[side] = vm.Decision(np.array(split) * 1e-3, np.array(seconds) * 1e-9)
    return out


def noise(run_dir, header, netlist):
    f = figures(simulate(run_dir, "noise", (DECKS / "noise.sp").read_text(), header, netlist),
                ["noise_balance_mv"])
    if f["noise_balance_mv"] > 1.0:
        raise BenchError("noise: the amplifier's operating point is not its balance point")
    data = table(run_dir / "noise_density.txt", 3)
    return data[:, 0], data[:, 1]


def offset_sigma(run_dir, header_text, netlist):
    values = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        header = run_dir / f"header_mismatch_{seed}.spice"
        header.write_text(mismatch_header(header_text, seed))
        f = figures(simulate(run_dir, f"offset_{seed}", (ROOT / "benches/offset.sp").read_text(), header, netlist),
                    ["offset_mv"])
        values.append(f["offset_mv"] * 1e-3)
    return float(np.std(values, ddof=1)), values


# upset: the bench's generator, imported afresh for each deck so that no change to its constants
# outlives the deck
def upset_generator():
    spec = importlib.util.spec_from_file_location("gen_upset_copy", ROOT / "benches/gen_upset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def strike_shape():
    """Rise and fall time constants of the bench's strike source."""
    line = next(l for l in upset_generator().cell("c", "wl", 1, 1, 1.0) if l.startswith("ii_c "))
    m = re.search(r"EXP\(0 \{ipk\} \S+ (\S+)p \S+ (\S+)p\)", line)
    if not m:
        raise BenchError(f"upset: the bench's strike source is not a double exponential: {line}")
    return float(m.group(1)) * 1e-12, float(m.group(2)) * 1e-12


def gated_nodes():
    """For each storage node, the nodes whose pull-up or pull-down it gates (cells/bitcell.spice)."""
    text = (ROOT / "cells/bitcell.spice").read_text()
    out = {}
    for drain, gate in re.findall(r"^X[PN]\d+\s+I(\d)\s+I(\d)\s", text, re.M):
        out.setdefault(int(gate), set()).add(int(drain))
    if sorted(out) != list(range(1, 7)) or any(len(v) != 2 for v in out.values()):
        raise BenchError("bitcell: each storage node must gate one pull-up and one pull-down")
    return out


def upset_block_deck():
    """The bench's cell on its precharge, clamp and lines (gen_upset, with its column probe), one a
    case: the struck node forced by vx, its line by vline, the other line at VDDA; the two nodes
    that the struck one gates follow it through 10 Mohm to their stored levels, the other three
    are held there. Swept with the word line low (hold) and at the clamp level of a row driver
    (read)."""
    gen = upset_generator()
    gated = gated_nodes()
    L = ["Voust model block: the struck node's and its line's currents against their levels, each case",
         "vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}", "vpch pchc 0 {vdd}",
         "* the read level: a row driver reading, on its own bias",
         "xbias vdd vbp vdd 0 wlbias", "xclamp vdd vdd vdd vdd vbp wlread vdd 0 wldrv",
         "vwl wl 0 dc 0", "vx vx 0 dc 0 ac 1", "vline vline 0 dc {vdda} ac 0",
         "* a read cycle: the bitline clamps armed", "vweq weq 0 dc 0"]
    L += gen.probe_lines()
    names = []
    for stored, node in gen.CASES:
        c = f"s{stored}_{node}"
        names.append(c)
        L += [l for l in gen.cell(c, "wl", stored, node, 1.0) if not l.startswith((f"ii_{c} ", ".ic"))]
        near, far = (f"bl_{c}", f"bln_{c}") if node % 2 else (f"bln_{c}", f"bl_{c}")
        L += [f"vf_{c} q_{c} vx 0", f"vml_{c} {near} vline 0", f"vmo_{c} {far} vdda 0"]
        for j in range(1, 7):
            level = "vdda" if gen.high(stored, j) else "0"
            if j in gated[node]:
                L.append(f"rt_{c}_{j} x{c}.I{j} {level} 10meg")
            elif j != node:
                L.append(f"vt_{c}_{j} x{c}.I{j} {level} 0")
    levels = " ".join(f"{v:g}" for v in UPSET_CAP_LEVELS)
    L += gen.probe_control()
    L += [".control", "op", "let vv = v(vdda)", "let wr = v(wlread)", "set vsup = $&vv",
          "let vh = vv + 1.6", "set vhi = $&vh", "let vl = vv - 1.8", "set vlo = $&vl", "set wlr = $&wr",
          'echo "upset_wl_read_v = $&wr"', "set wr_singlescale", "set wr_vecnames",
          f"set levels = ( {levels} )"]
    for phase, level in (("hold", "0"), ("read", "$wlr")):
        L += [f"alter vwl dc = {level}",
              "alter vline dc = $vsup",
              "dc vx -1.8 $vhi 0.05 vline $vlo $vsup 0.3",
              f"wrdata upset_dc_{phase}.txt " + " ".join(f"i(vm_{c}) i(vml_{c})" for c in names),
              "foreach n " + " ".join(str(k + 1) for k in range(len(UPSET_CAP_LEVELS))),
              "  alter vx dc = $levels[$n]",
              "  ac lin 1 1e9 1e9",
              f"  wrdata upset_ac_{phase}_{{$n}}.txt " + " ".join(f"imag(i(vm_{c}))" for c in names),
              "end"]
    L += ["alter vx dc = 0", "alter vwl dc = 0", "alter @vx[acmag] = 0", "alter @vline[acmag] = 1",
          "ac lin 1 1e9 1e9",
          "wrdata upset_ac_line.txt " + " ".join(f"imag(i(vml_{c}))" for c in names),
          ".endc", ".end"]
    return "\n".join(L) + "\n", names


UPSET_CAP_LEVELS = (-1.5, -1.0, -0.5, -0.25, 0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5)


def struck_nodes(run_dir, header, netlist, vdda):
    """(phase, stored, node) -> StruckNode, and the read level of the word line."""
    deck, names = upset_block_deck()
    f = figures(simulate(run_dir, "upset_block", deck, header, netlist), ["upset_wl_read_v"])
    gen = upset_generator()
    omega = 2 * np.pi * 1e9
    # the line's ammeter points from the line into the source
    line_cap = -table(run_dir / "upset_ac_line.txt", 1 + len(names), 1)[0, 1:] / omega
    out = {}
    for phase in vm.PHASES:
        data = table(run_dir / f"upset_dc_{phase}.txt", 1 + 2 * len(names))
        sweep = data[:, 0]
        inner = int(np.argmax(np.diff(sweep) < 0)) + 1
        if inner < 2 or data.shape[0] % inner:
            raise BenchError(f"upset_dc_{phase}.txt: not a nested sweep")
        v_node = sweep[:inner]
        lines = data.shape[0] // inner
        v_line = vdda - 1.8 + 0.3 * np.arange(lines)
        if abs(v_line[-1] - vdda) > 1e-6:
            raise BenchError(f"upset_dc_{phase}.txt: the line sweep does not end at VDDA")
        currents = data[:, 1:].reshape(lines, inner, -1)
        caps = np.array([table(run_dir / f"upset_ac_{phase}_{n + 1}.txt", 1 + len(names), 1)[0, 1:]
                         for n in range(len(UPSET_CAP_LEVELS))]) / omega
        for i, (stored, node) in enumerate(gen.CASES):
            high = gen.high(stored, node)
            # vm_ points along the strike: out of a node at 1, into a node at 0
            sign = 1.0 if high else -1.0
            out[(phase, stored, node)] = vm.StruckNode(
                v_node, v_line, sign * currents[:, :, 2 * i], currents[:, :, 2 * i + 1],
                np.array(UPSET_CAP_LEVELS), -sign * caps[:, i], float(line_cap[i]), high, vdda)
    return out, f["upset_wl_read_v"]


JUDGED_CHARGES = (100e-15, 40e-15, 250e-15)
READ_STRIKE = 3                      # the bench's fourth strike time: word line up, lines floating
HOLD_LINES = ("wl2", "wl3")          # rowdec lines that no access selects


def upset_judged_deck(charges=JUDGED_CHARGES):
    """The upset bench's deck (gen_upset) cut to the judged runs: the twelve read cases at one strike
    time and the twelve hold cases, each at every judged charge, one cell a case and charge. The read
    groups at the second and third charges sit on row drivers of their own, as the bench's later
    strike times do; the hold groups on rowdec's word lines that stay low."""
    gen = upset_generator()
    count = len(charges)
    read_ts = gen.READ_TS[READ_STRIKE]
    gen.READ_TS = [read_ts] * count + [gen.HOLD_TS] * (count - 1)
    gen.STOP = max(gen.READ_TS) + gen.WINDOW
    text = gen.deck()
    for j in range(count, 2 * count - 1):
        text, n = re.subn(rf"^xwr{j} .*\n", "", text, flags=re.M)
        text, m = re.subn(rf"\bwlr{j}\b", HOLD_LINES[j - count], text)
        if n != 1 or m < 1:
            raise BenchError(f"upset deck: no read group {j + 1} to move to a hold line")
    text, n = re.subn(r"^\* a hold strike and a read strike.*?^\.endc\n", "", text, flags=re.M | re.S)
    if n != 1:
        raise BenchError("upset deck: the waveform block was not found")
    text = own_nodesets(text)
    out, sources = [], 0
    for line in text.splitlines():
        m = re.match(r"^ii_(hold|r(\d+))_s[01]_\d\s.*\{ipk\}", line)
        if m:
            k = 0 if m.group(1) == "hold" else int(m.group(2)) - 1
            k = k if k < count else k - count + 1
            line = line.replace("{ipk}", f"{charges[k] / 150e-12:.6e}")
            sources += 1
        out.append(line)
    if sources != 2 * count * len(gen.CASES):
        raise BenchError(f"upset deck: {sources} strike sources set, {2 * count * len(gen.CASES)} expected")
    return "\n".join(out) + "\n", read_ts * 1e-9


def own_nodesets(text):
    """The bench's operating-point start values pasted in, less those of nodes that the cut deck
    does not have (ngspice stops on a start value of a missing node)."""
    include = ".include benches/upset_nodeset.inc"
    if text.count(include) != 1:
        raise BenchError("upset deck: the start-value include was not found once")
    nets, instances = set(), set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xrcvi":
            nets.update(w.lower() for w in words[1:])
            if words[0][0].lower() == "x":
                instances.add(words[0].lower())
    kept = []
    for line in (ROOT / "benches/upset_nodeset.inc").read_text().splitlines():
        m = re.match(r"^\.nodeset\s+v\(([^)]+)\)", line, re.I)
        if m:
            node = m.group(1).lower()
            if not (node.split(".")[0] in instances if "." in node else node in nets):
                continue
        kept.append(line)
    return text.replace(include, "\n".join(kept))


def judged_group(phase, index, count=len(JUDGED_CHARGES)):
    """The measurement's name for the group of a phase and charge index in the judged deck."""
    if phase == "read":
        return f"read{index + 1}"
    return "hold" if index == 0 else f"read{count + index}"


def upset_results(text, count=len(JUDGED_CHARGES)):
    """(phase, stored, node, charge index) -> recovery time in seconds, or None where unrecovered."""
    out = {}
    for phase, stored, node in vm.CASES:
        for k in range(count):
            name = f"s{stored}_I{node}_{judged_group(phase, k, count)}"
            rec = re.findall(rf"^recovery_{name}_ns = (\S+)\s*$", text, re.M | re.I)
            failed = re.findall(rf"^unrecovered: {name}\s*$", text, re.M | re.I)
            if len(rec) + len(failed) != 1:
                raise BenchError(f"upset: case {name} reported {len(rec) + len(failed)} times")
            try:
                out[(phase, stored, node, k)] = float(rec[0]) * 1e-9 if rec else None
            except ValueError:
                raise BenchError(f"upset: case {name}: recovery {rec[0]} is not a number")
    return out


def column(run_dir, header, netlist):
    f = figures(simulate(run_dir, "column", (DECKS / "column.sp").read_text(), header, netlist), ["column_done"])
    out = {}
    for side in ("one", "zero"):
        for what, unit in (("access", 1e-9), ("split", 1e-3), ("decision", 1e-9), ("wl_to_sae", 1e-9),
                           ("wl_level", 1.0)):
            key = f"column_{what}_{side}_{dict(split='mv', wl_level='v').get(what, 'ns')}"
            if key not in f:
                raise BenchError(f"{key} was not printed")
            out[(what, side)] = f[key] * unit
    return out


# the read model at this corner
def read_model(run_dir, header, netlist, vdd, vdda, cbl_scale):
    header_text = Path(header).read_text()
    lines = []
    edges, waves = periphery(run_dir, header, netlist)
    cells = dict(zip(("one", "zero"), cell_tables(run_dir, header, netlist)))
    bitlines = {k: v.scaled(cbl_scale) for k, v in bitline_charge(run_dir, header, netlist, vdda).items()}
    decide = decision(run_dir, header, netlist, waves, edges["t_sae_start_ns"], vdd)

    # the read first: a split of the wrong sign ends the bench before the long runs
    splits, t_decs = {}, {}
    for side in ("one", "zero"):
        splits[side] = vm.bitline_split(waves[:, 0], waves[:, 1], cells[side], bitlines[side], vdda,
                                        edges["t_sae_start_ns"])
        t_decs[side] = decide[side](splits[side])

    sigma = current_sigma(run_dir, header_text, netlist, waves, edges["t_wl_ns"], edges["t_sae_start_ns"])
    freq, density = noise(run_dir, header, netlist)
    offset_sd, offsets = offset_sigma(run_dir, header_text, netlist)
    ref = column(run_dir, header, netlist)

    t_wlen_to_sae = edges["t_sae_ns"] - edges["t_wlen_ns"]
    t_wlen_to_wl = edges["t_wl_ns"] - edges["t_wlen_ns"]
    lines += [f"t_wlen_to_sae_ns = {t_wlen_to_sae * 1e9:.4f}", f"t_wlen_to_wl_ns = {t_wlen_to_wl * 1e9:.4f}",
              f"t_wl_to_sae_ns = {(edges['t_sae_ns'] - edges['t_wl_ns']) * 1e9:.4f}",
              f"wl_level_v = {edges['wl_level_v']:.4f}"]
    reads = {}
    for side in ("one", "zero"):
        split, t_dec = splits[side], t_decs[side]
        access = vm.access_time(t_wlen_to_sae, t_wlen_to_wl, t_dec)
        spread = vm.split_sigma(waves[:, 0], waves[:, 1], cells[side], bitlines[side], vdda,
                                edges["t_sae_start_ns"], sigma[side][1])
        noise_sd = vm.noise_sigma(freq, density, t_dec)
        log_p = vm.log10_read_error(split, spread, offset_sd, noise_sd)
        lines += [f"cell_current_{side}_ua = {sigma[side][0] * 1e6:.3f}",
                  f"cell_current_sigma_{side}_pct = {sigma[side][1] * 100:.3f}",
                  f"cbl_{side}_ff = {bitlines[side].capacitance(0.3) * 1e15:.2f}",
                  f"split_{side}_mv = {split * 1e3:.2f}",
                  f"column_split_{side}_mv = {ref[('split', side)] * 1e3:.2f}",
                  f"column_wl_level_{side}_v = {ref[('wl_level', side)]:.4f}",
                  f"split_sigma_{side}_mv = {spread * 1e3:.3f}",
                  f"decision_{side}_ns = {t_dec * 1e9:.4f}",
                  f"column_decision_{side}_ns = {ref[('decision', side)] * 1e9:.4f}",
                  f"access_{side}_ns = {access * 1e9:.4f}",
                  f"column_access_{side}_ns = {ref[('access', side)] * 1e9:.4f}",
                  f"noise_sigma_{side}_mv = {noise_sd * 1e3:.4f}",
                  f"log10_read_error_{side} = {log_p:.2f}"]
        doubled = vm.bitline_split(waves[:, 0], waves[:, 1], cells[side], bitlines[side].scaled(2.0), vdda,
                                   edges["t_sae_start_ns"])
        reads[side] = {"access": access, "column_access": ref[("access", side)],
                       "split": split, "column_split": ref[("split", side)], "split_doubled_cbl": doubled,
                       "decision": t_dec, "column_decision": ref[("decision", side)], "log10_read_error": log_p}

    worst = vm.worst_read(reads)
    lines += [f"offset_sigma_mv = {offset_sd * 1e3:.3f}", f"offset_samples = {len(offsets)}"]
    lines.append(f"read error: split spread from the cell current's sigma over 40 cells, offset sigma over "
                 f"{len(offsets)} mismatch runs of the offset deck, noise an estimate from .noise")
    lines += [f"{name} = {value:.4f}" for name, value in worst.items()]

    return lines


# the upset model at this corner
def upset_model(run_dir, header, netlist, vdda):
    nodes, wl_read = struck_nodes(run_dir, header, netlist, vdda)
    rise, fall = strike_shape()
    keys = [(phase, stored, node, k) for phase, stored, node in vm.CASES for k in range(len(JUDGED_CHARGES))]
    predicted = vm.recovery([nodes[key[:3]] for key in keys], [JUDGED_CHARGES[key[3]] for key in keys], rise, fall)
    model = {key: seconds for key, (seconds, _) in zip(keys, predicted)}

    deck, read_ts = upset_judged_deck()
    bench = upset_results(simulate(run_dir, "upset_judged", deck, header, netlist))

    lines = [f"upset_wl_read_v = {wl_read:.4f}", f"upset_read_strike_ns = {read_ts * 1e9:.2f}"]
    mismatched = 0
    for key in keys:
        phase, stored, node, k = key
        name = f"{vm.case_name(phase, stored, node)} at {JUDGED_CHARGES[k] * 1e15:.0f} fC"
        m, b = model[key], bench[key]
        shown = [f"{x * 1e9:.3f} ns" if x is not None else "unrecovered" for x in (m, b)]
        verdict = "differ" if vm.upset_mismatch(m, b) else "agree"
        lines.append(f"upset {name}: model {shown[0]}, bench {shown[1]}: {verdict}")
        mismatched += verdict == "differ"
    worst = max((abs(model[k] - bench[k]) / bench[k] for k in keys if model[k] and bench[k]), default=0.0)
    lines += [f"upset_judged_cases = {len(keys)}",
              f"upset_bench_failed_cases = {sum(not vm.recovers(bench[k]) for k in keys)}",
              f"upset_model_failed_cases = {sum(not vm.recovers(model[k]) for k in keys)}",
              f"upset_worst_time_error_pct = {100 * worst:.2f}",
              f"upset_case_mismatches = {mismatched}"]
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=["read", "upset"])
    parser.add_argument("--cbl-scale", type=float, default=1.0)
    parser.add_argument("--replay", action="store_true",
                        help="read the logs already in SIGNOFF_DIR instead of simulating")
    args = parser.parse_args(argv[1:])
    global REPLAY
    REPLAY = args.replay
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vdda = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDA"])
    except (KeyError, ValueError) as e:
        print(f"model: signoff's environment is missing or garbled ({e})")
        return 1
    if "SPICE_USERINIT_DIR" not in os.environ:
        osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
        (run_dir / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{o}'\n" for o in osdi))
    try:
        if args.part == "read":
            lines = read_model(run_dir, header, netlist, vdd, vdda, args.cbl_scale)
        else:
            lines = upset_model(run_dir, header, netlist, vdda)
    except (BenchError, ValueError, OSError) as e:
        print(f"model: {e}")
        return 1
    print("\n".join(lines))
    for name, seconds in SECONDS.items():
        print(f"time: {name} {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
