import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "colamp_seq.sv"
BENCH = ROOT / "benches" / "colamp_seq_tb.sv"
MODEL = ROOT / "model"
CASES = sorted((ROOT / "tests" / "cases" / "seq").glob("*.patch"))

# Planted bugs that the bench does not catch, each with the reason
KNOWN_MISSES = {}

TOTALS = re.compile(r"(?m)^(checks|failures) = (\d+)$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the path, so the sequencer bench cannot run")
    return path


def run_bench(folder):
    """Build the bench against folder/colamp_seq.sv, run it and return its checks, failures and output."""
    image = folder / "colamp_seq_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-I", str(MODEL), "-o", str(image), str(BENCH),
         str(folder / "colamp_seq.sv"), str(MODEL / "colamp_channel.sv")],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"

    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"the bench did not finish:\n{output}"
    totals = TOTALS.findall(result.stdout)
    assert sorted(name for name, _ in totals) == ["checks", "failures"], f"no totals, or totals twice:\n{output}"
    figures = {name: int(value) for name, value in totals}
    return figures["checks"], figures["failures"], output


def sequencer_copy(folder, case=None):
    shutil.copy(SEQUENCER, folder / "colamp_seq.sv")
    if case is not None:
        result = subprocess.run([tool("patch"), "--batch", "--silent", "colamp_seq.sv", str(case)], cwd=folder,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, f"{case.name} does not apply:\n{result.stdout}{result.stderr}"


def planted(case):
    marks = []
    if case.stem in KNOWN_MISSES:
        marks.append(pytest.mark.xfail(reason=KNOWN_MISSES[case.stem], strict=True))
    return pytest.param(case, id=case.stem, marks=marks)


# REAL SEQUENCER

def test_real_sequencer(tmp_path):
    sequencer_copy(tmp_path)
    checks, failures, output = run_bench(tmp_path)
    assert checks > 0, output
    assert failures == 0, output


# PLANTED BUGS

def test_planted_cases_present():
    assert len(CASES) >= 3, f"only {len(CASES)} planted cases"
    for case in CASES:
        assert case.read_text().startswith("Deliberate test bug:"), case.name
    assert set(KNOWN_MISSES) <= {case.stem for case in CASES}


@pytest.mark.parametrize("case", [planted(case) for case in CASES])
def test_planted_bug_fails(tmp_path, case):
    sequencer_copy(tmp_path, case)
    checks, failures, output = run_bench(tmp_path)
    assert checks > 0, output
    assert failures > 0, f"{case.name} passes the bench:\n{output}"
