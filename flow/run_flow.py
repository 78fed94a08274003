#!/usr/bin/env python3
"""Stock OpenROAD flow on the control logic, then the routed design timed at the slow and the
fast corner, one at a time.

usage: run_flow.py [FOLDER] [--reference 6_FINAL_V]

FOLDER is the flow's WORK_HOME: the argument, else $SIGNOFF_DIR, else build/flow.
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_TCL = ROOT / "flow" / "sta_corner.tcl"
DESIGN = "voust_ctrl"
PLATFORM = "ihp-sg13g2"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

NUMBER = r"(-?\d+(?:\.\d+)?)"
SLACK = re.compile(NUMBER + r"\s+slack \((?:MET|VIOLATED)\)")
MAX_BORROW = re.compile(r"^\s*max time borrow\s+" + NUMBER + r"\s*$", re.M)
ACTUAL_BORROW = re.compile(r"^\s*actual time borrow\s+" + NUMBER + r"\s*$", re.M)
ENDPOINT = re.compile(r"^Endpoint: (.+)$", re.M)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MARKER = re.compile(r"^\s*violation type:", re.M)
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
RESET_PIN = re.compile(r"\.RESET_B\(([^)]*)\)")
LATCH = re.compile(r"sg13g2_dl[hl]")
OUTPUT_PIN = re.compile(r"\.(?:L_HI|L_LO)\(([^)]*)\)")


class FlowError(Exception):
    pass


def paths(text):
    """The path ends of a report_checks text: (endpoint, slack, borrow limit, borrow used),
    the two borrow figures None where the path does not end at a borrowing latch."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    out = []
    for block in blocks:
        if not block.startswith("Startpoint: "):
            continue
        end = ENDPOINT.search(block)
        slack = SLACK.findall(block)
        limit, used = MAX_BORROW.findall(block), ACTUAL_BORROW.findall(block)
        if not end or len(slack) != 1 or len(limit) != len(used) or len(limit) > 1:
            raise FlowError(f"unparsed path in the timing report: {block.strip()[:200]!r}")
        borrow = (float(limit[0]), float(used[0])) if limit else (None, None)
        out.append((end.group(1).strip(), float(slack[0])) + borrow)
    if not out:
        raise FlowError("the timing report holds no path")
    return out


def setup_slack(path_ends):
    """Worst setup-type slack. A latch that borrows within its limit has slack 0 by OpenSTA's
    convention; its unused borrow (the margin to its closing edge) counts instead, and the path
    it passes on is checked at the output that it feeds."""
    worst = None
    for _, slack, limit, used in path_ends:
        value = limit - used if limit is not None and slack >= 0 else slack
        worst = value if worst is None else min(worst, value)
    return worst


def hold_slack(path_ends):
    return min(slack for _, slack, _, _ in path_ends)


def corner_figures(log):
    """Setup and hold slack of one corner's STA log, cross-checked against OpenSTA's own worst
    slacks so that a report that left out the worst path fails."""
    sections = {}
    for name in ("check_setup", "setup", "hold"):
        m = re.search(rf"^==> {name}$\n(.*?)^<== {name}$", log, re.M | re.S)
        if not m:
            raise FlowError(f"no {name} section in the STA log")
        sections[name] = m.group(1)
    if sections["check_setup"].strip():
        raise FlowError("check_setup reports: " + sections["check_setup"].strip()[:300])
    worst = {}
    for kind in ("setup", "hold"):
        m = re.search(rf"^worst_{kind}_slack_ns {NUMBER}$", log, re.M)
        if not m:
            raise FlowError(f"no worst_{kind}_slack_ns in the STA log")
        worst[kind] = float(m.group(1))
    setup_ends, hold_ends = paths(sections["setup"]), paths(sections["hold"])
    if abs(min(s for _, s, _, _ in setup_ends) - worst["setup"]) > 0.001:
        raise FlowError("the setup report misses OpenSTA's worst setup path")
    if abs(hold_slack(hold_ends) - worst["hold"]) > 0.001:
        raise FlowError("the hold report misses OpenSTA's worst hold path")
    return setup_slack(setup_ends), hold_slack(hold_ends)


def worse_of(corners):
    """corners: name -> (setup, hold). The worse (smaller) of each over the corners."""
    if not corners:
        raise FlowError("no corner timed")
    return min(s for s, _ in corners.values()), min(h for _, h in corners.values())


def route_violations(drc_report, route_log):
    """Violations left by the detailed router: the markers of its DRC report, which must agree
    with the count the router logs at its last iteration. The router writes an empty report when
    it leaves none, so an empty report stands only beside a logged 0."""
    if not drc_report.is_file():
        raise FlowError(f"no DRC report {drc_report}")
    if not route_log.is_file():
        raise FlowError(f"no detailed route log {route_log}")
    log = route_log.read_text(errors="replace")
    counts = VIOLATIONS.findall(log)
    if not counts or "Complete detail routing." not in log:
        raise FlowError("the detailed route log has no final violation count")
    logged = int(counts[-1])
    text = drc_report.read_text(errors="replace")
    markers = len(MARKER.findall(text))
    if text.strip() and markers == 0:
        raise FlowError("the DRC report is not empty but holds no violation")
    if markers != logged:
        raise FlowError(f"the DRC report holds {markers} violations, the router logged {logged}")
    return markers


def cell_counts(netlist):
    """cell type -> instances of a gate-level Verilog netlist."""
    counts = {}
    for cell, _, _ in INSTANCE.findall(netlist):
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise FlowError("the netlist holds no kit cell")
    return counts


def check_latch_clears(netlist, name):
    """Every kit latch keeps its clear on RESET_B, driven by logic, never a constant or tie cell."""
    ties = {net.strip() for cell, _, pins in INSTANCE.findall(netlist) if cell.startswith("sg13g2_tie")
            for net in OUTPUT_PIN.findall(pins)}
    for cell, inst, pins in INSTANCE.findall(netlist):
        if not LATCH.match(cell):
            continue
        reset = RESET_PIN.findall(pins)
        if len(reset) != 1 or not reset[0].strip() or "'b" in reset[0] or reset[0].strip() in ties:
            raise FlowError(f"{name}: latch {inst} ({cell}) has no clear on RESET_B")


def run_logged(command, log, env=None, cwd=ROOT):
    with open(log, "w") as out:
        code = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if code != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"{command[0]} ended with code {code} (log {log}):\n{tail}")


def time_corner(work, corner, lib):
    env = dict(os.environ, FINAL_ODB=str(results_dir(work) / "6_final.odb"), CORNER_LIB=str(lib),
               RCX_RULES=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "rcx_patterns.rules"),
               VOUST_CTRL_SDC=str(SDC))
    log = work / f"sta_{corner}.log"
    run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(STA_TCL)], log, env)
    return corner_figures(log.read_text(errors="replace"))


def results_dir(work):
    return work / "results" / PLATFORM / DESIGN / "base"


def flow(work, reference):
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            raise FlowError(f"{var} is not set")
    work.mkdir(parents=True, exist_ok=True)

    # a run from nothing: the flow's make skips any stage whose results it finds
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    start = time.monotonic()
    run_logged(["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={work}", "NUM_CORES=1"], work / "flow.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    results = results_dir(work)
    synth_v, final_v = results / "1_2_yosys.v", results / "6_final.v"
    for path in (synth_v, final_v, results / "6_final.odb"):
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"the flow left no {path}")
    if reference is not None:
        if not reference.is_file():
            raise FlowError(f"no reference netlist {reference}")
        if reference.read_bytes() != final_v.read_bytes():
            raise FlowError(f"{final_v} differs from {reference}")

    synth, routed = synth_v.read_text(), final_v.read_text()
    check_latch_clears(synth, "synthesised netlist")
    check_latch_clears(routed, "routed netlist")
    synth_cells, routed_cells = cell_counts(synth), cell_counts(routed)

    violations = route_violations(work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt",
                                  work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log")
    kit_lib = Path(os.environ["PDK_ROOT"]) / KIT_LIB
    corners = {corner: time_corner(work, corner, kit_lib / lib) for corner, lib in CORNER_LIBS.items()}
    setup, hold = worse_of(corners)

    lines = [f"flow run: {wall:.0f} s wall, {cpu:.0f} s CPU for the flow in {work}"]
    for corner, (s, h) in corners.items():
        lines.append(f"{corner} corner: setup {s:.3f} ns, hold {h:.3f} ns")
    for name, counts in (("synth", synth_cells), ("routed", routed_cells)):
        lines.append(f"{name} cell types: " + ", ".join(f"{c} {n}" for c, n in sorted(counts.items())))
    lines += [f"synth_cells = {sum(synth_cells.values())}", f"routed_cells = {sum(routed_cells.values())}",
              f"setup_slack_ns = {setup:.3f}", f"hold_slack_ns = {hold:.3f}", f"route_violations = {violations}"]
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", type=Path)
    parser.add_argument("--reference", type=Path)
    args = parser.parse_args(argv)
    work = args.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow")
    try:
        lines = flow(work.resolve(), args.reference.resolve() if args.reference else None)
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
