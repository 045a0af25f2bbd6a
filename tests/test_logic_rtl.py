import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import runner  # noqa: E402


def checks_of(path):
    return [json.loads(line) for line in path.read_text().splitlines()] if path.exists() else []


@pytest.fixture(scope="module")
def compiled():
    subprocess.run(["make", "-s", "build/rtl/invar_spur_logic.vvp"], cwd=ROOT, check=True)


@pytest.mark.parametrize("module, toplevel, case", [
    ("test_bench", "invar_spur_logic", "reset_outputs_known"),
    ("test_bench", "invar_spur_logic", "target_above_every_band"),
    ("test_bench", "invar_spur_logic", "end_band_commit"),
    ("test_pump_code", "pump_code", "pump_code_vectors"),
])
def test_logic_case_passes(compiled, tmp_path, module, toplevel, case):
    path = tmp_path / "checks.jsonl"
    environment = {"LOGIC_CHECKS": str(path),
                   "LOGIC_PARAMETERS": str(ROOT / "tests" / "cases" / "loop_parameters_default.json")}
    results = runner.run(module, toplevel, tmp_path / "sim", environment, testcase=case,
                         log_file=tmp_path / "sim.log")
    assert runner.outcomes(results) == {case: "passed"}
    checks = checks_of(path)
    assert checks and all(row["passed"] for row in checks)
