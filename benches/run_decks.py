#!/usr/bin/env python3
"""Runs the decks of one split bench (march, distinct) on the cells that signoff gives, and
prints their figures together: the counts summed, CLK to Q the worst of them.

    python3 benches/run_decks.py march       (a signoff command bench; needs SIGNOFF_DIR,
                                              SIGNOFF_HEADER and SIGNOFF_NETLIST)

The march decks (from gen_march.py) run one after the other, one ngspice process and one
thread at a time, so that the bench takes the one core that signoff gives it; the two distinct
decks run at once. A deck that fails, or prints a count more or less than once, fails the bench:
the script prints no bit_errors and exits 1.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"march": ["march_row", "march_col_a", "march_col_b"], "distinct": ["distinct_row", "distinct_col"]}
# distinct runs at one corner, and its row comes last in the sign-off's order, when most cores
# are idle: its two decks run at once, one thread each
SIDE_BY_SIDE = {"distinct"}
COUNTS = ["bits_checked", "reset_q_errors", "q_transitions_outside_reads", "bit_errors"]
WORST = "clk_to_q_ns"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def subckt_names(text):
    return {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def kit_subckts(names, library):
    """The .subckt blocks of the named kit cells, copied from the kit's cell netlist."""
    out, keep = [], False
    for line in library.splitlines():
        head = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if head:
            keep = head.group(1).lower() in names
        if keep:
            out.append(line)
        if keep and re.match(r"^\.ends", line, re.I):
            keep = False
    return "\n".join(out)


def wrap(deck_text, header, netlist):
    """The deck with signoff's models and cells in front, project paths made absolute, and the
    kit cells that only the deck uses (the Q loads) added from the kit."""
    title, body = deck_text.split("\n", 1)
    body = re.sub(r"^\.include\s+(cells|benches)/", lambda m: f".include {ROOT}/{m.group(1)}/", body, flags=re.M)
    used = {m.lower() for m in re.findall(r"^x\S*\s.*\s(sg13g2_\w+)\s*$", body, re.M | re.I)}
    missing = used - subckt_names(Path(netlist).read_text())
    extra = kit_subckts(missing, KIT_CELLS.read_text()) if missing else ""
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}\n{body}"


def figures(log):
    """name -> list of values printed under it, as numbers; a value that is no number is kept
    as text so that the caller can refuse it."""
    out = {}
    for name, value in FIGURE.findall(log):
        try:
            out.setdefault(name, []).append(float(value))
        except ValueError:
            out.setdefault(name, []).append(value)
    return out


def combine(results):
    """results: deck name -> figures of that deck. Returns (lines to print, ok). The counts are
    summed; CLK to Q is the worst over the decks that print it, and is left out if a deck
    that has reads printed none."""
    lines, ok = [], True
    for deck, figs in results.items():
        for name in COUNTS:
            values = figs.get(name, [])
            if len(values) != 1 or not isinstance(values[0], float):
                lines.append(f"{deck}: {name} printed {len(values)} times or not as a number; no figure")
                ok = False
    if not ok:
        return lines, False
    for name in COUNTS:
        lines.append(f"{name} = {sum(figs[name][0] for figs in results.values()):g}")
    worst, missing = None, []
    for deck, figs in results.items():
        values = [v for v in figs.get(WORST, []) if isinstance(v, float)]
        if not values:
            missing.append(deck)
            continue
        worst = max([worst] + values) if worst is not None else max(values)
    if missing:
        lines.append(f"{WORST}: none from {', '.join(missing)}; no figure")
    elif worst is not None:
        lines.append(f"{WORST} = {worst:.6g}")
    for deck, figs in results.items():
        for name in COUNTS + [WORST]:
            if name in figs:
                lines.append(f"{deck}_{name} = {figs[name][0]:g}")
    return lines, True


def main(argv):
    if len(argv) != 2 or argv[1] not in DECKS:
        print(f"usage: run_decks.py {{{','.join(DECKS)}}}")
        return 2
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if "SPICE_USERINIT_DIR" not in os.environ:
        # the kit's device models are compiled modules that ngspice loads at start-up
        osdi = sorted((KIT_CELLS.parents[3] / "libs.tech/ngspice/osdi").glob("*.osdi"))
        (run_dir / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{o}'\n" for o in osdi))
    results, failed = {}, []
    decks = DECKS[argv[1]]
    side_by_side = argv[1] in SIDE_BY_SIDE
    running = []
    for deck in decks:
        path = run_dir / f"{deck}.sp"
        path.write_text(wrap((ROOT / "benches" / f"{deck}.sp").read_text(), header, netlist))
        log = open(run_dir / f"{deck}.log", "w")
        running.append((deck, log, subprocess.Popen(["ngspice", "-b", path.name], cwd=run_dir, stdout=log,
                                                    stderr=subprocess.STDOUT)))
        if not side_by_side:
            running[-1][2].wait()
    for deck, log, process in running:
        code = process.wait()
        log.close()
        text = (run_dir / f"{deck}.log").read_text(errors="replace")
        if code != 0 or re.search(r"^\s*error", text, re.M | re.I):
            failed.append(f"{deck}: ngspice ended with code {code} or an error (see {deck}.log)")
        results[deck] = figures(text)
    if failed:
        print("\n".join(failed))
        return 1
    lines, ok = combine(results)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
