#!/usr/bin/env python3
"""usage: run_model.py read|upset [--cbl-scale K] [--replay]

(signoff's command benches model and upset_model)

A simulation that fails, or a figure that is missing or printed twice, ends the bench with no
figures and exit code 1.
"""
import argparse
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
UPSET_STEPS = 5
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


def table(path, columns):
    """A wrdata file with one time or sweep column and named vectors."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected {columns} finite columns")
    return data


# blocks
def periphery(run_dir, header, netlist):
    text = simulate(run_dir, "periphery", (DECKS / "periphery.sp").read_text(), header, netlist)
    f = figures(text, ["t_wlen_ns", "t_wl_ns", "t_sae_ns", "t_sae_start_ns"])
    waves = table(run_dir / "periphery_waves.txt", 3)
    return {k: f[k] * 1e-9 for k in ("t_wlen_ns", "t_wl_ns", "t_sae_ns", "t_sae_start_ns")}, waves


def cell_tables(run_dir, header, netlist):
    text = simulate(run_dir, "cell", (DECKS / "cell.sp").read_text(), header, netlist)
    f = figures(text, ["cell_node_one_ff", "cell_node_zero_ff"])
    v_node = [f.get(f"cell_node_v{n}") for n in range(15)]
    v_wl = [f.get(f"cell_wl_v{k}") for k in range(13)]
    if None in v_node or None in v_wl:
        raise BenchError("cell: a node or word line level was not printed")
    v_bl, tables = None, None
    for n in range(15):
        for k in range(13):
            d = table(run_dir / f"cell_n{n}_wl{k}.txt", 5)
            if v_bl is None:
                v_bl = d[:, 0]
                tables = np.zeros((4, 15, 13, v_bl.size))
            elif d.shape[0] != v_bl.size or np.any(np.abs(d[:, 0] - v_bl) > 1e-9):
                raise BenchError(f"cell_n{n}_wl{k}.txt: another bitline sweep")
            tables[:, n, k, :] = d[:, 1:].T
    one = vm.Cell(v_node, v_wl, v_bl, tables[0], tables[1], f["cell_node_one_ff"] * 1e-15)
    zero = vm.Cell(v_node, v_wl, v_bl, tables[2], tables[3], f["cell_node_zero_ff"] * 1e-15)
    return one, zero


def current_sigma(run_dir, header_text, netlist):
    header = run_dir / "header_mismatch_1.spice"
    header.write_text(mismatch_header(header_text, 1))
    text = simulate(run_dir, "cell_mismatch", (DECKS / "cell_mismatch.sp").read_text(), header, netlist)
    f = figures(text)
    out = {}
    for side in ("one", "zero"):
        values = np.array([f.get(f"cell_{side}_ua_{k}", np.nan) for k in range(1, 41)])
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BenchError(f"cell_mismatch: a current of the stored-{side} cells is missing or not positive")
        out[side] = (float(values.mean()) * 1e-6, float(values.std(ddof=1) / values.mean()))
    return out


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


def upset_deck(charges):
    """The upset bench's deck with each case's own peak current (charge / 150 ps)."""
    text = (ROOT / "benches/upset.sp").read_text()
    params = []
    for phase, stored, node in vm.CASES:
        case = f"{phase}_s{stored}_{node}"
        text, n = re.subn(rf"^(ii_{case}\s.*EXP\(0 )\{{ipk\}}", rf"\1{{ipk_{case}}}", text, flags=re.M)
        if n != 1:
            raise BenchError(f"upset deck: no source of case {case}")
        params.append(f".param ipk_{case} = {charges[(phase, stored, node)] / 150e-12:.6e}")
    title, body = text.split("\n", 1)
    return title + "\n" + "\n".join(params) + "\n" + body


def upset_results(text):
    """Case -> recovered on the row's test (recovery printed and at most 5 ns)."""
    out = {}
    for phase, stored, node in vm.CASES:
        name = vm.case_name(phase, stored, node)
        rec = re.findall(rf"^recovery_{name}_ns = (\S+)\s*$", text, re.M | re.I)
        failed = re.findall(rf"^unrecovered: {name}\s*$", text, re.M | re.I)
        if len(rec) + len(failed) != 1:
            raise BenchError(f"upset: case {name} reported {len(rec) + len(failed)} times")
        out[(phase, stored, node)] = bool(rec) and float(rec[0]) <= 5.0
    return out


def upset_table(run_dir, header, netlist):
    """The bench's own run at 100 fC is the first step of every case's bisection."""
    bench = upset_results(simulate(run_dir, "upset_bench", (ROOT / "benches/upset.sp").read_text(), header, netlist))
    upset = vm.UpsetTable()
    for case, ok in bench.items():
        upset.entries[case].add(vm.Q_FIRST, ok)
    for step in range(1, UPSET_STEPS):
        charges = {c: e.next_charge() for c, e in upset.entries.items()}
        got = upset_results(simulate(run_dir, f"upset_step{step}", upset_deck(charges), header, netlist))
        for case, ok in got.items():
            upset.entries[case].add(charges[case], ok)
    return bench, upset


def column(run_dir, header, netlist):
    f = figures(simulate(run_dir, "column", (DECKS / "column.sp").read_text(), header, netlist), ["column_done"])
    out = {}
    for side in ("one", "zero"):
        for what, unit in (("access", 1e-9), ("split", 1e-3), ("decision", 1e-9), ("wl_to_sae", 1e-9)):
            key = f"column_{what}_{side}_{'mv' if what == 'split' else 'ns'}"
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

    sigma = current_sigma(run_dir, header_text, netlist)
    freq, density = noise(run_dir, header, netlist)
    offset_sd, offsets = offset_sigma(run_dir, header_text, netlist)
    ref = column(run_dir, header, netlist)

    t_wlen_to_sae = edges["t_sae_ns"] - edges["t_wlen_ns"]
    t_wlen_to_wl = edges["t_wl_ns"] - edges["t_wlen_ns"]
    lines += [f"t_wlen_to_sae_ns = {t_wlen_to_sae * 1e9:.4f}", f"t_wlen_to_wl_ns = {t_wlen_to_wl * 1e9:.4f}"]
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
def upset_model(run_dir, header, netlist):
    bench_upset, upset = upset_table(run_dir, header, netlist)
    lines = []
    predicted, undecided = upset.predicted_failures(vm.Q_FIRST)
    failed = {c for c, ok in bench_upset.items() if not ok}
    mismatched = (predicted ^ failed) | undecided
    for case in vm.CASES:
        e = upset.entries[case]
        name = vm.case_name(*case)
        low = f"{e.recovered * 1e15:.1f}" if e.recovered is not None else "none"
        high = f"{e.failed * 1e15:.1f}" if e.failed is not None else "none"
        lines.append(f"qcrit {name}: recovers up to {low} fC, fails from {high} fC")
    for case in sorted(mismatched):
        lines.append(f"upset: model and bench differ at 100 fC on {vm.case_name(*case)}")
    lines += [f"upset_bench_failed_cases = {len(failed)}",
              f"upset_model_failed_cases = {len(predicted)}",
              f"upset_case_mismatches = {len(mismatched)}"]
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
            lines = upset_model(run_dir, header, netlist)
    except (BenchError, ValueError, OSError) as e:
        print(f"model: {e}")
        return 1
    print("\n".join(lines))
    for name, seconds in SECONDS.items():
        print(f"time: {name} {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
