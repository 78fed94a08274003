#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/voust_macro.sv", "rtl/voust_ctrl.sv"]
BENCHES = {"voust_tb": "failures", "reset_tb": "reset_unknowns"}
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
SHOWN = 40


class BenchError(Exception):
    pass


def figure(output, name):
    """The count a bench printed under name. It must be printed exactly once, as a plain
    non-negative integer, on the line just before Icarus reports $finish, and nothing may follow."""
    lines = [line.rstrip() for line in output.splitlines() if line.strip()]
    finishes = [i for i, line in enumerate(lines) if FINISH.match(line)]
    if len(finishes) != 1 or finishes[0] != len(lines) - 1:
        raise BenchError(f"the bench did not end with exactly one $finish ({len(finishes)} seen)")
    named = [i for i, line in enumerate(lines) if re.match(rf"\s*{name}\b", line)]
    if len(named) != 1:
        raise BenchError(f"{name} printed {len(named)} times")
    found = re.fullmatch(rf"{name} = (\d+)", lines[named[0]])
    if not found:
        raise BenchError(f"{name} line not understood: {lines[named[0]]!r}")
    if named[0] != finishes[0] - 1:
        raise BenchError(f"{name} is not the bench's last line before $finish")
    return int(found.group(1))


def run_bench(bench, name, run_dir):
    binary = run_dir / f"{bench}.vvp"
    compile_log = run_dir / f"{bench}.compile.log"
    run_log = run_dir / f"{bench}.log"
    sources = [str(ROOT / "tb" / f"{bench}.sv")] + [str(ROOT / s) for s in SOURCES]

    done = subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(binary)] + sources,
                          cwd=run_dir, capture_output=True, text=True)
    compile_log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.exists():
        raise BenchError(f"{bench}: compile failed (code {done.returncode}):\n{done.stdout}{done.stderr}")

    done = subprocess.run(["vvp", "-n", str(binary)], cwd=run_dir, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    run_log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{bench}: vvp ended with code {done.returncode} (see {run_log})")
    value = figure(done.stdout, name)
    shown = [line for line in done.stdout.splitlines() if line.startswith(("FAIL", "unknown"))]
    for line in shown[:SHOWN]:
        print(f"{bench}: {line}", file=sys.stderr)
    if len(shown) > SHOWN:
        print(f"{bench}: {len(shown) - SHOWN} more in {run_log}", file=sys.stderr)
    return value


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) == 2 else None)
    if not folder:
        print("usage: run_logic.py RUN_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"missing tool: {', '.join(missing)}", file=sys.stderr)
        return 1

    # fresh outputs only: a stale binary or log must never stand in for this run
    run_dir = Path(folder).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        for suffix in (".vvp", ".compile.log", ".log"):
            (run_dir / f"{bench}{suffix}").unlink(missing_ok=True)

    figures = {}
    try:
        for bench, name in BENCHES.items():
            figures[name] = run_bench(bench, name, run_dir)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
