import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import run_logic  # noqa: E402

FINISH = "tb/voust_tb.sv:276: $finish called at 34640000 (1ps)"
FAULT = ROOT / "tests/faults/ctrl_address_reset.patch"


def output(*lines):
    return "\n".join(lines) + "\n"


def test_a_typed_count_is_read():
    text = output("FAIL 1507.500 ns: read of word 0 gave f0f0, expected 0000",
                  "FAIL 1935.500 ns: AQ moved while word line 0400 is up",
                  "cycles 3435, reads checked 1818, slips 1",
                  "failures = 3", FINISH)
    assert run_logic.figure(text, "failures") == 3


def test_each_bench_is_read_under_its_own_name():
    text = output("samples 3540 of 38 bits", "reset_unknowns = 720",
                  "tb/reset_tb.sv:135: $finish called at 895250 (1ps)")
    assert run_logic.figure(text, "reset_unknowns") == 720
    with pytest.raises(run_logic.BenchError):
        run_logic.figure(text, "failures")


@pytest.mark.parametrize("text", [
    output("cycles 3435, reads checked 1818, slips 0", FINISH),
    output("failures = 0", "failures = 0", FINISH),
    output("failures = 2", "failures = 0", FINISH),
    output("failures = 3x", FINISH),
    output("failures = -1", FINISH),
    output("failures = 1.5", FINISH),
    output("failures = nan", FINISH),
    output("failures =3", FINISH),
    output("failures = ", FINISH),
    output("failures = 0"),
    output("failures = 0", FINISH, "failures = 0"),
    output("failures = 0", FINISH, FINISH),
    output("failures = 0", "cycles 3435, reads checked 1818, slips 0", FINISH),
    output(FINISH, "failures = 0"),
    "",
], ids=["missing", "doubled", "two values", "trailing text", "negative", "fraction", "nan",
        "no space", "empty value", "no finish", "after finish", "two finishes", "not last",
        "finish first", "no output"])
def test_a_missing_doubled_or_garbled_figure_fails(text):
    with pytest.raises(run_logic.BenchError):
        run_logic.figure(text, "failures")


def environment(**changes):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env.update(changes)
    return env


def run(root, run_dir, env=None):
    return subprocess.run([sys.executable, str(root / "tb/run_logic.py"), str(run_dir)],
                          cwd=root, capture_output=True, text=True, env=env or environment())


def figures(done):
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 2
    values = dict(line.split(" = ") for line in lines)
    assert list(values) == ["failures", "reset_unknowns"]
    return {name: int(value) for name, value in values.items()}


def project_copy(tmp_path):
    root = tmp_path / "project"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def test_the_rtl_passes_both_benches(tmp_path):
    assert figures(run(ROOT, tmp_path / "run")) == {"failures": 0, "reset_unknowns": 0}


def test_the_run_folder_may_come_from_signoff(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tb/run_logic.py")], cwd=ROOT,
                          capture_output=True, text=True,
                          env=environment(SIGNOFF_DIR=str(tmp_path / "signoff")))
    assert figures(done) == {"failures": 0, "reset_unknowns": 0}
    assert (tmp_path / "signoff" / "voust_tb.log").exists()


def test_the_planted_address_reset_fails_the_bench(tmp_path):
    root = project_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULT)],
                             cwd=root, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "offset" not in patched.stdout and "fuzz" not in patched.stdout
    assert figures(run(root, tmp_path / "run"))["failures"] > 0


def test_an_uncleared_address_latch_fails_the_reset_test(tmp_path):
    root = project_copy(tmp_path)
    rtl = root / "rtl/voust_ctrl.sv"
    text = rtl.read_text()
    assert text.count("AQ  = '0;") == 1
    rtl.write_text(text.replace("AQ  = '0;", ""))
    assert figures(run(root, tmp_path / "run"))["reset_unknowns"] > 0


def test_a_compile_error_prints_no_figure(tmp_path):
    root = project_copy(tmp_path)
    rtl = root / "rtl/voust_ctrl.sv"
    rtl.write_text(rtl.read_text() + "\nnot verilog\n")
    done = run(root, tmp_path / "run")
    assert done.returncode != 0 and done.stdout == ""


def test_a_missing_simulator_prints_no_figure(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    done = run(ROOT, tmp_path / "run", env=environment(PATH=str(empty)))
    assert done.returncode != 0 and done.stdout == ""
    assert "missing tool" in done.stderr


def test_a_bench_that_never_finishes_prints_no_figure(tmp_path):
    root = project_copy(tmp_path)
    bench = root / "tb/voust_tb.sv"
    text = bench.read_text()
    assert text.count("$finish;") == 1
    bench.write_text(text.replace("$finish;", ""))
    done = run(root, tmp_path / "run")
    assert done.returncode != 0 and done.stdout == ""


def test_no_output_of_an_earlier_run_is_reused(tmp_path):
    root = project_copy(tmp_path)
    run_dir = tmp_path / "run"
    assert figures(run(root, run_dir))["failures"] == 0
    rtl = root / "rtl/voust_ctrl.sv"
    rtl.write_text(rtl.read_text() + "\nnot verilog\n")
    done = run(root, run_dir)
    assert done.returncode != 0 and done.stdout == ""
    assert not (run_dir / "voust_tb.vvp").exists()
