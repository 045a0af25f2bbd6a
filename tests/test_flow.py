import importlib.util
import os
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


bench = load("flow_bench", ROOT / "benches" / "flow.py")
power = load("flow_power", ROOT / "flow" / "power.py")


# timing report of one corner
def test_timing_report_gives_its_figures():
    setup, hold, unrouted = bench.parse_timing((CASES / "flow_timing_slow.log").read_text())
    assert (setup, hold, unrouted) == (0.523, 0.0712, 0)


def test_timing_report_keeps_a_negative_slack():
    setup, hold, unrouted = bench.parse_timing((CASES / "flow_timing_negative.log").read_text())
    assert (setup, hold, unrouted) == (1.88, -0.031, 2)
    assert bench.worst_slack(setup, hold) == -0.031


@pytest.mark.parametrize("setup, hold, worst", [(0.3, 0.1, 0.1), (0.1, 0.3, 0.1), (-0.2, 0.05, -0.2), (0.05, -0.2, -0.2)])
def test_worst_slack_is_the_lower_in_either_order(setup, hold, worst):
    assert bench.worst_slack(setup, hold) == worst


@pytest.mark.parametrize("case", ["flow_timing_garbled.log", "flow_timing_truncated.log",
                                  "flow_timing_unconstrained.log", "flow_missing.log"])
def test_timing_report_that_is_garbled_or_missing_fails(case):
    with pytest.raises((bench.FlowError, OSError)):
        bench.parse_timing((CASES / case).read_text())


def test_timing_report_with_a_figure_twice_fails():
    text = (CASES / "flow_timing_slow.log").read_text()
    with pytest.raises(bench.FlowError):
        bench.parse_timing(text + "setup_slack_ns = -1.0\n")


def test_timing_report_without_constrained_paths_fails():
    text = (CASES / "flow_timing_slow.log").read_text().replace("0.5230\nhold", "1e+30\nhold")
    with pytest.raises(bench.FlowError):
        bench.parse_timing(text)



@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_corners_timed_side_by_side_keep_their_own_reports(order):
    reports = {order[0]: (CASES / "flow_timing_slow.log").read_text(), order[1]: (CASES / "flow_timing_negative.log").read_text()}
    started = []

    def run(corner):
        started.append(corner)
        # the first corner finishes last, so a result taken in finishing order would swap them
        time.sleep(0.2 if corner == order[0] else 0.0)
        return reports[corner]

    timed = bench.time_corners(order, run)
    assert sorted(started) == sorted(order)
    assert list(timed) == list(order)
    assert timed[order[0]] == (0.523, 0.0712, 0)
    assert timed[order[1]] == (1.88, -0.031, 2)


def test_a_corner_whose_timing_fails_fails_the_bench():
    def run(corner):
        if corner == "fast":
            raise bench.FlowError("timing at fast failed")
        return (CASES / "flow_timing_slow.log").read_text()

    with pytest.raises(bench.FlowError, match="fast"):
        bench.time_corners(("slow", "fast"), run)

# routing violations
ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 1483.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO ANT-0002] Found {antenna} net violations.
"""
VIOLATION = "  violation type: Short\n    srcs: net12 net40\n    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2\n"


def test_route_violations_are_the_last_iteration():
    assert bench.parse_route_violations(ROUTE_LOG.format(last=0, antenna=0), "") == 0
    assert bench.parse_route_violations(ROUTE_LOG.format(last=2, antenna=0), VIOLATION * 2) == 2


def test_route_report_must_agree_with_its_log():
    with pytest.raises(bench.FlowError):
        bench.parse_route_violations(ROUTE_LOG.format(last=0, antenna=0), VIOLATION)
    with pytest.raises(bench.FlowError):
        bench.parse_route_violations(ROUTE_LOG.format(last=3, antenna=0), VIOLATION * 2)
    with pytest.raises(bench.FlowError):
        bench.parse_route_violations(ROUTE_LOG.format(last=0, antenna=0), "garbage\n")


def test_route_log_without_a_count_fails():
    with pytest.raises(bench.FlowError):
        bench.parse_route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")



def test_route_runs_count_each_detailed_routing():
    once = "[INFO DRT-0194] Start detail routing.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert bench.parse_route_runs(once) == 1
    assert bench.parse_route_runs(once + "[INFO GRT-0015] Inserted 1 diodes.\n" + once) == 2
    with pytest.raises(bench.FlowError):
        bench.parse_route_runs("[INFO DRT-0199]   Number of violations = 0.\n")

def test_first_iteration_violations_are_the_first_count():
    assert bench.parse_first_iteration_violations(ROUTE_LOG.format(last=0, antenna=0)) == 1483
    rerouted = ROUTE_LOG.format(last=0, antenna=0) + ROUTE_LOG.replace("1483", "40").format(last=0, antenna=0)
    assert bench.parse_first_iteration_violations(rerouted) == 1483


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = 7.\n",
                                 "[INFO DRT-0195] Start 0th optimization iteration.\n    Completing 10% with 3 violations.\n"])
def test_route_log_without_a_first_count_fails(log):
    with pytest.raises(bench.FlowError):
        bench.parse_first_iteration_violations(log)


def test_antenna_violations_are_counted():
    assert bench.parse_antenna_violations(ROUTE_LOG.format(last=0, antenna=3)) == 3
    with pytest.raises(bench.FlowError):
        bench.parse_antenna_violations("[INFO ANT-0001] no count here\n")


def test_build_is_current_only_for_the_sources_it_was_stamped_with(tmp_path):
    source = tmp_path / "logic.sv"
    built = tmp_path / "6_final.odb"
    stamp = tmp_path / "sources.sha256"
    source.write_text("module logic; endmodule\n")
    built.write_text("")
    assert not bench.stamped([source], [built], stamp)
    stamp.write_text(bench.digests([source]))
    assert bench.stamped([source], [built], stamp)
    assert not bench.stamped([source], [built, tmp_path / "6_final.spef"], stamp)
    # an edit counts however the file times fall
    source.write_text("module logic(input a); endmodule\n")
    os.utime(source, (0, 0))
    assert not bench.stamped([source], [built], stamp)


# one build shared by the flow and power benches
class Build:
    """A stand-in for the flow that takes a while and writes its one result."""

    def __init__(self, folder, seconds=0.3, writes=True):
        self.source = folder / "logic.sv"
        self.result = folder / "6_final.odb"
        self.stamp = folder / "sources.sha256"
        self.lock = folder / "flow.lock"
        self.seconds = seconds
        self.writes = writes
        self.edit_while_running = False
        self.started = []
        self.finished = []
        self.source.write_text("module logic; endmodule\n")

    def __call__(self):
        self.started.append(time.monotonic())
        if self.edit_while_running:
            self.edit()
        time.sleep(self.seconds)
        if self.writes:
            self.result.write_text("")
        self.finished.append(time.monotonic())

    def edit(self):
        self.source.write_text(self.source.read_text() + "// edited\n")

    def shared(self):
        return bench.shared_build(self.lock, lambda: [self.source], lambda: [self.result], self, self.stamp)


def test_a_missing_build_is_made_once_then_reused(tmp_path):
    build = Build(tmp_path)
    with build.shared() as made:
        assert made
    with build.shared() as made:
        assert not made
    assert len(build.started) == 1


def test_an_edited_source_builds_again(tmp_path):
    build = Build(tmp_path)
    with build.shared():
        pass
    build.edit()
    with build.shared() as made:
        assert made
    assert len(build.started) == 2


def test_a_source_edited_while_the_flow_runs_fails_and_builds_next_time(tmp_path):
    build = Build(tmp_path, seconds=0.0)
    build.edit_while_running = True
    with pytest.raises(bench.FlowError, match="changed while it ran"):
        with build.shared():
            pass
    assert not build.stamp.exists()
    build.edit_while_running = False
    with build.shared() as made:
        assert made


def test_a_second_caller_waits_for_the_build_and_reuses_it(tmp_path):
    build = Build(tmp_path, seconds=0.5)
    start = threading.Barrier(2)
    entered = {}

    def caller(name):
        start.wait()
        with build.shared() as made:
            entered[name] = (made, time.monotonic())

    threads = [threading.Thread(target=caller, args=(name,)) for name in ("flow", "power")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=10)
    assert len(build.started) == 1
    assert sorted(made for made, _ in entered.values()) == [False, True]
    assert all(moment >= build.finished[0] for _, moment in entered.values())


def test_a_rebuild_waits_for_a_reader(tmp_path):
    build = Build(tmp_path, seconds=0.05)
    with build.shared():
        pass
    reader_left = []
    reading = threading.Event()

    def reader():
        with build.shared() as made:
            assert not made
            reading.set()
            time.sleep(0.5)
            reader_left.append(time.monotonic())

    thread = threading.Thread(target=reader)
    thread.start()
    reading.wait(timeout=10)
    build.edit()
    with build.shared() as made:
        assert made
    thread.join(timeout=10)
    assert build.started[1] >= reader_left[0]


def test_a_build_that_leaves_no_result_fails_and_frees_the_lock(tmp_path):
    build = Build(tmp_path, seconds=0.0, writes=False)
    with pytest.raises(bench.FlowError, match="missing"):
        with build.shared():
            pass
    build.writes = True
    with build.shared() as made:
        assert made


def test_a_flow_without_inputs_fails(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.stamped([], [tmp_path / "6_final.odb"], tmp_path / "sources.sha256")


# activity of the locked run, short value-change dumps written for these tests
FLOW_ACTIVITY = '$timescale 1ps $end\n$scope module locked_bench $end\n$var reg 1 ! window $end\n$var reg 1 " refclk $end\n$var reg 1 # en $end\n$var real 1 & next_edge $end\n$scope module dut $end\n$var reg 2 $ count [1:0] $end\n$var wire 1 # en $end\n$scope module modulator $end\n$var reg 2 \' \\nint_delay[0] [1:0] $end\n$var reg 2 ( \\nint_delay[1] [1:0] $end\n$upscope $end\n$upscope $end\n$upscope $end\n$enddefinitions $end\n#0\n$dumpvars\n0!\n0"\n0#\nb0 $\nr0 &\nb0 \'\nb0 (\n$end\n#1000\n1!\n1#\nb10 \'\nb1 (\n#2000\n1"\nb1 $\nr2.5 &\n#2500\nb0 $\n#3000\n0"\nb11 $\n#4000\n1"\n#5000\n0"\nb0 $\n0!\n#6000\n1"\nb1 $\n'
FLOW_ACTIVITY_GARBLED = '$timescale 1 furlong $end\n$scope module locked_bench $end\n$var reg 1 ! window $end\n$var reg 1 " refclk $end\n$var reg 1 # en $end\n$var real 1 & next_edge $end\n$scope module dut $end\n$var reg 2 $ count [1:0] $end\n$var wire 1 # en $end\n$scope module modulator $end\n$var reg 2 \' \\nint_delay[0] [1:0] $end\n$var reg 2 ( \\nint_delay[1] [1:0] $end\n$upscope $end\n$upscope $end\n$upscope $end\n$enddefinitions $end\n#0\n$dumpvars\n0!\n0"\n0#\nb0 $\nr0 &\nb0 \'\nb0 (\n$end\n#1000\n1!\n1#\nb10 \'\nb1 (\n#2000\n'
FLOW_ACTIVITY_NO_WINDOW = '$timescale 1ps $end\n$scope module locked_bench $end\n$var reg 1 ! window $end\n$var reg 1 " refclk $end\n$var reg 1 # en $end\n$var real 1 & next_edge $end\n$scope module dut $end\n$var reg 2 $ count [1:0] $end\n$var wire 1 # en $end\n$scope module modulator $end\n$var reg 2 \' \\nint_delay[0] [1:0] $end\n$var reg 2 ( \\nint_delay[1] [1:0] $end\n$upscope $end\n$upscope $end\n$upscope $end\n$enddefinitions $end\n#0\n$dumpvars\n0"\n0#\nb0 $\nr0 &\nb0 \'\nb0 (\n$end\n#1000\n1#\nb10 \'\nb1 (\n#2000\n1"\nb1 $\nr2.5 &\n#2500\nb0 $\n#3000\n0"\nb11 $\n#4000\n1"\n#5000\n0"\nb0 $\n#6000\n1"\nb1 $\n'


def activity():
    return power.signal_activity(FLOW_ACTIVITY)


def test_window_and_bit_activity_have_known_answers():
    signals, window_ns = activity()
    assert window_ns == pytest.approx(4.0)
    width, toggles, duty = signals[("locked_bench.dut", "count")]
    assert (width, toggles) == (2, [4, 2])
    assert duty == pytest.approx([0.625, 0.5])
    assert signals[("locked_bench", "refclk")][1:] == ([4], [0.5])
    assert signals[("locked_bench.dut", "en")][1:] == ([0], [1.0])


@pytest.mark.parametrize("instance, toggles, high", [
    ("\\count[0]$_DFF_PN0_", 4, 0.625),
    ("\\count[1]$_DFFE_PN0P_", 2, 0.5),
    ("\\count[0]$_DFF_PN1_", 4, 0.375),
    ("\\modulator.nint_delay[1]$_DFF_PN0_", 0, 1.0),
    ("\\modulator.nint_delay[2]$_DFF_PN0_", 0, 1.0),
    ("\\modulator.nint_delay[3]$_DFF_PN0_", 0, 0.0),
])
def test_flop_takes_its_register_bit(instance, toggles, high):
    signals, _ = activity()
    found_toggles, found_high = power.flop_bit(instance, signals)
    assert found_toggles == toggles
    assert found_high == pytest.approx(high)


@pytest.mark.parametrize("instance", ["\\count[2]$_DFF_PN0_", "\\missing.thing$_DFF_PN0_", "_1234_",
                                      "\\modulator.nint_delay[4]$_DFF_PN0_", "\\count[0]$_DFFSR_PNN_"])
def test_flop_without_a_register_bit_fails(instance):
    signals, _ = activity()
    with pytest.raises(power.PowerError):
        power.flop_bit(instance, signals)


def test_activity_commands_give_density_per_nanosecond():
    signals, window_ns = activity()
    lines = power.activity_commands(["\\count[0]$_DFF_PN0_"], ["en", "refclk"], signals, window_ns)
    assert lines == [
        "set_power_activity -pins [get_pins {count[0]$_DFF_PN0_/Q}] -density 1 -duty 0.625",
        "set_power_activity -input_ports [get_ports {en}] -density 0 -duty 1",
    ]


@pytest.mark.parametrize("text", [FLOW_ACTIVITY_GARBLED, FLOW_ACTIVITY_NO_WINDOW])
def test_garbled_or_windowless_vcd_fails(text):
    with pytest.raises(power.PowerError):
        power.signal_activity(text)


def test_unknown_value_in_the_window_fails():
    text = FLOW_ACTIVITY.replace("#3000\n0\"", "#3000\nx\"")
    with pytest.raises(power.PowerError):
        power.signal_activity(text)


# power report
def test_power_report_gives_the_total():
    assert power.parse_power((CASES / "flow_power.rpt").read_text()) == pytest.approx(8.690486e-4)


@pytest.mark.parametrize("case", ["flow_power_garbled.rpt", "flow_power_truncated.rpt"])
def test_garbled_or_truncated_power_report_fails(case):
    with pytest.raises(power.PowerError):
        power.parse_power((CASES / case).read_text())


def test_power_report_that_does_not_add_up_fails():
    text = (CASES / "flow_power.rpt").read_text().replace("8.690486e-04", "1.690486e-03")
    with pytest.raises(power.PowerError):
        power.parse_power(text)
