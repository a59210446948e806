# ----------------------------------------------------------------------------
# test_model.py  C++ model unit tests and PRBS7 against the bench
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "board"))

import tx  # noqa: E402

TEST_PROGRAM = ROOT / "build" / "model" / "model_test"


@pytest.fixture(scope="module")
def unit_run():
    result = subprocess.run(["make", "--no-print-directory", "model-test"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    return result


# ---- C++ unit tests ----------------------------------------------------------

def test_unit_program_passes(unit_run):
    assert unit_run.returncode == 0, unit_run.stdout + unit_run.stderr
    summary = re.search(r"^(\d+) of (\d+) model tests failed$", unit_run.stdout, re.MULTILINE)
    assert summary, unit_run.stdout
    assert int(summary.group(1)) == 0
    passed = re.findall(r"^PASS \w+$", unit_run.stdout, re.MULTILINE)
    assert len(passed) == int(summary.group(2)) >= 18


def test_unit_program_fails_on_a_missing_file(unit_run):
    assert TEST_PROGRAM.exists(), unit_run.stdout + unit_run.stderr
    result = subprocess.run([str(TEST_PROGRAM), "--params", "tests/cases/no_such.params",
                             "--scratch", "build/model"], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode != 0
    assert "FAIL unit_file_reads" in result.stdout


# ---- PRBS7 against the bench transmitter -------------------------------------

@pytest.mark.parametrize("seed", [1, 90, 127])
def test_prbs7_matches_the_bench_transmitter(unit_run, seed):
    assert TEST_PROGRAM.exists(), unit_run.stdout + unit_run.stderr
    result = subprocess.run([str(TEST_PROGRAM), "--prbs7", str(seed), "300"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60, check=True)
    bits = [int(char) for char in result.stdout.strip()]
    assert bits == tx.prbs7(300, seed)
