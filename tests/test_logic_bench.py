import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches", ROOT / "tests" / "logic"):
    sys.path.insert(0, str(folder))

import lock_time  # noqa: E402
import logic  # noqa: E402


def row(case, passed):
    return {"case": case, "check": "a check", "passed": passed, "detail": ""}


# failure count
def test_failed_checks_count_one_each():
    checks = [row("first", False), row("first", False), row("second", True)]
    outcomes = {"first": "failed", "second": "passed"}
    assert logic.count_failures(checks, outcomes, ["first", "second"]) == 2


def test_a_crash_without_a_failed_check_counts_one():
    checks = [row("first", True)]
    outcomes = {"first": "failed", "second": "passed"}
    assert logic.count_failures(checks, outcomes, ["first", "second"]) == 1


def test_a_case_that_never_ran_counts_one():
    outcomes = {"first": "passed"}
    assert logic.count_failures([row("first", True)], outcomes, ["first", "second"]) == 1


def test_each_failed_sweep_point_counts():
    outcomes = {"sweep/a=1": "failed", "sweep/a=2": "failed", "sweep/a=3": "passed"}
    checks = [row("sweep_a1", True)]
    assert logic.count_failures(checks, outcomes, ["sweep"]) == 2


def test_a_garbled_check_record_fails(tmp_path):
    path = tmp_path / "checks.jsonl"
    path.write_text('{"case": "first", "passed": true}\n')
    with pytest.raises(ValueError):
        logic.read_checks(path)


# worst lock time
UNDECIDED = {"nint": 24, "nfrac": 32749, "phase": 0.0, "error": "lock and settling not held", "ppm_rms": 8.1, "ppm_peak": 19.5,
             "spread_from_us": 16.0, "spread_to_us": 20.0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lock_time_in_either_order(order):
    rows = [{"nint": 24, "nfrac": 0, "phase": 0.0, "lock_us": 6.1},
            {"nint": 23, "nfrac": 5, "phase": 0.5, "lock_us": 8.4}][::order]
    slowest, undecided = lock_time.worst(rows, 2)
    assert slowest["lock_us"] == 8.4 and undecided == []


@pytest.mark.parametrize("order", [1, -1])
def test_an_undecided_run_leaves_no_worst_in_either_order(order):
    rows = [{"nint": 24, "nfrac": 0, "phase": 0.0, "lock_us": 6.1}, UNDECIDED][::order]
    slowest, undecided = lock_time.worst(rows, 2)
    assert slowest is None and undecided == [UNDECIDED]


def test_worst_lock_time_fails_on_a_missing_run_or_an_undecided_run_without_its_error():
    rows = [{"nint": 24, "nfrac": 0, "phase": 0.0, "lock_us": 6.1}]
    with pytest.raises(ValueError):
        lock_time.worst(rows, 2)
    with pytest.raises(ValueError):
        lock_time.worst(rows + [{"nint": 24, "nfrac": 1, "phase": 0.0, "error": "lock is low"}], 2)
    with pytest.raises(ValueError):
        lock_time.worst(rows + [dict(UNDECIDED, ppm_rms=float("nan"))], 2)
    with pytest.raises(ValueError):
        lock_time.worst(rows + [dict(UNDECIDED, lock_us=float("nan"), ppm_peak=None)], 2)


def test_lock_time_runs_add_the_channels_near_the_integer_channel():
    from model import parameters

    values = parameters.read_acquisition(ROOT / "tests" / "cases" / "loop_parameters_default.json")
    runs = lock_time.test_runs(values)
    channels = sorted({(nint, nfrac) for nint, nfrac, _ in runs})
    assert len(runs) == 3 * len(channels) == 3 * (64 + 6)
    for pair in lock_time.NEAR_INTEGER:
        assert pair in channels
        assert abs(125e6 * (pair[0] + pair[1] / 2**24) - 3.0e9) < 1.2e6
        assert sorted(phase for nint, nfrac, phase in runs if (nint, nfrac) == pair) == sorted(lock_time.PHASES)
    assert (24, 32749) in channels and (24, 159719) in channels
    assert sum(1 for nint, _ in lock_time.NEAR_INTEGER if nint == 23) >= 2


def test_lock_time_fails_on_a_garbled_parameters_file():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lock_time.py"), "--parameters",
                           str(ROOT / "tests" / "cases" / "loop_parameters_truncated.json")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "lock_us" not in done.stdout


def test_logic_bench_fails_on_a_garbled_parameters_file():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--parameters",
                           str(ROOT / "tests" / "cases" / "loop_parameters_nan.json")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_lock_time_parts_hold_every_run_once():
    runs = [[24, k, 0.0] for k in range(7)]
    split = lock_time.parts(runs, 3)
    assert [len(part) for part in split] == [3, 2, 2]
    assert sorted(run[1] for part in split for run in part) == list(range(7))
    assert lock_time.parts(runs, 20) == [[run] for run in runs]
    assert lock_time.parts(runs, 0) == [runs]
