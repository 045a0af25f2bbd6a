import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCES = ["synchroniser", "mash111", "edge_counter", "band_search", "pump_code", "lock_detect",
           "regs", "channel_load", "sequencer", "invar_spur_logic"]


class RunError(RuntimeError):
    pass


def sources():
    files = [ROOT / "rtl" / f"{name}.sv" for name in SOURCES]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise RunError(f"missing sources: {', '.join(missing)}")
    return files


def run(module, toplevel, build_dir, environment, testcase=None, log_file=None):
    """Build with Icarus and run one cocotb test module; the path of its results file."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    simulator = get_runner("icarus")
    simulator.build(sources=sources(), hdl_toplevel=toplevel, build_dir=build_dir,
                    build_args=["-Wall"], timescale=("1ns", "1ps"), always=True,
                    log_file=build_dir / "build.log")
    # the runner gives the test the calling process's sys.path
    for folder in (str(ROOT), str(HERE)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    extra = dict(environment)
    results = build_dir / f"{module}.xml"
    if results.exists():
        results.unlink()
    simulator.test(test_module=module, hdl_toplevel=toplevel, build_dir=build_dir, test_dir=build_dir,
                   testcase=testcase, extra_env=extra, results_xml=str(results), log_file=log_file)
    if not results.exists():
        raise RunError(f"{module} wrote no results")
    return results


def outcomes(results):
    """Name and outcome (passed, failed) of each test case in a results file."""
    tree = ElementTree.parse(results)
    cases = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        cases[case.get("name")] = "failed" if failed else ("skipped" if skipped else "passed")
    return cases


if __name__ == "__main__":
    print(outcomes(run(sys.argv[1], sys.argv[2], sys.argv[3], {})))
