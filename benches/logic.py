import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "tests" / "logic"):
    sys.path.insert(0, str(folder))
from model import parameters as loop_parameters  # noqa: E402
import runner  # noqa: E402

# every case of the bench, so a case that never ran still counts
MODULES = {
    "test_bench": ("invar_spur_logic", [
        "reset_outputs_known", "target_above_every_band", "target_below_every_band", "dead_oscillator",
        "band_search_sweep", "writes_with_enable_low", "integer_boundary_step", "band_end_to_end",
        "channel_beyond_band", "relock_after_slip", "slip_without_relock", "commit_during_search", "end_band_reach",
        "end_band_commit"]),
    "test_pump_code": ("pump_code", ["pump_code_vectors", "pump_code_shared_vectors"]),
}


def count_failures(checks, outcomes, expected):
    """Failed checks, plus one for each expected case that failed without a failed check or
    never reported."""
    failed = [row for row in checks if not row["passed"]]
    failures = len(failed)
    failed_cases = {row["case"] for row in failed}
    for name in expected:
        runs = {case: outcome for case, outcome in outcomes.items() if case == name or case.startswith(name + "/")}
        if not runs:
            failures += 1
            continue
        for case, outcome in runs.items():
            if outcome != "passed" and not any(item.startswith(case.split("/")[0]) for item in failed_cases):
                failures += 1
    return failures


def read_checks(path):
    rows = []
    if not path.exists():
        return rows
    for line in path.read_text().splitlines():
        row = json.loads(line)
        if set(row) != {"case", "check", "passed", "detail"}:
            raise ValueError(f"garbled check record: {line!r}")
        rows.append(row)
    return rows


def main():
    options = argparse.ArgumentParser(description="cocotb bench of the logic around the loop model")
    options.add_argument("--parameters", default=str(ROOT / "tests" / "cases" / "loop_parameters_default.json"))
    options.add_argument("--out", default=str(ROOT / "build" / "logic" / "bench"))
    arguments = options.parse_args()

    loop_parameters.read_acquisition(arguments.parameters)
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    checks_path = out / "checks.jsonl"
    if checks_path.exists():
        checks_path.unlink()
    environment = {"LOGIC_CHECKS": str(checks_path), "LOGIC_PARAMETERS": str(Path(arguments.parameters).resolve())}

    outcomes = {}
    expected = []
    for module, (toplevel, cases) in MODULES.items():
        results = runner.run(module, toplevel, out / toplevel, environment, log_file=out / f"{module}.log")
        for case, outcome in runner.outcomes(results).items():
            outcomes[case] = outcome
        expected.extend(cases)

    checks = read_checks(checks_path)
    for row in checks:
        if not row["passed"]:
            print(f"failed: {row['case']}: {row['check']} {row['detail']}")
    for case, outcome in sorted(outcomes.items()):
        print(f"case {case}: {outcome}")
    print(f"checks = {len(checks)}")
    print(f"failures = {count_failures(checks, outcomes, expected)}")


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (runner.RunError, loop_parameters.ParameterError, OSError, ValueError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        sys.exit(1)
