import numpy
import pytest

import spice


def test_measures_reads_figures_only():
    log = "\n".join([
        "Circuit: vco",
        "fmin_mhz = 2.901e+03",
        "tper               =  3.331e-10 targ=  4.0e-09 trig=  3.7e-09",
        "swing = -0.25",
    ])
    assert spice.measures(log) == {"fmin_mhz": 2901.0, "swing": -0.25}


def test_measures_keeps_last_value_of_a_name():
    assert spice.measures("a = 1\na = 2\n") == {"a": 2.0}


def test_table_splits_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    time = numpy.linspace(0, 1e-9, 5)
    numpy.savetxt(path, numpy.column_stack([time, 2 * time, time, -time]))
    columns = spice.table(path, 2)
    assert numpy.allclose(columns[0], time)
    assert numpy.allclose(columns[1], 2 * time)
    assert numpy.allclose(columns[2], -time)


def test_table_wrong_column_count_fails(tmp_path):
    path = tmp_path / "wave.txt"
    numpy.savetxt(path, numpy.ones((4, 3)))
    with pytest.raises(spice.SimulationError):
        spice.table(path, 2)


def test_table_missing_or_empty_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "absent.txt", 1)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "empty.txt", 1)


def test_corner_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_run_reports_ngspice_error(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"),
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(spice.SimulationError):
        spice.run("broken", "broken\nr1 a 0 1k\nxq1 a b c nosuchmodel\n.op\n.end\n")
    log = spice.run("divider", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet mid = v(b)\necho \"mid = $&mid\"\n.endc\n.end\n")
    assert spice.measures(log)["mid"] == pytest.approx(0.5)
    rows = [line.split() for line in (tmp_path / spice.RUN_TIMES).read_text().splitlines()]
    assert [row[0] for row in rows] == ["broken", "divider"]
    assert all(0 <= float(row[2]) <= float(row[1]) + 1 for row in rows)


def test_operating_point_fallback_is_seen():
    completed = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert spice.operating_point_fallback(completed) is None
    fallen = completed.replace("completed", "failed") + "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    assert spice.operating_point_fallback(fallen) == "Warning: source stepping failed"
    assert spice.operating_point_fallback("Note: Transient op started\n") == "Note: Transient op started"


def reversal_log(count):
    return "\n".join(["Error: time reversal (1.0e-08 9.9e-09) in Icarus Shim VPI!"] * count) + "\n"


def test_run_cosim_bounds_time_reversals(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"),
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)

    class Done:
        returncode = 0
        stderr = ""

        def __init__(self, count):
            self.stdout = reversal_log(count)

    monkeypatch.setattr(spice, "ngspice", lambda path, folder: Done(3))
    assert spice.run_cosim("cosim", "deck\n.end\n", reversals=3)[1] == 3
    with pytest.raises(spice.SimulationError):
        spice.run_cosim("cosim", "deck\n.end\n", reversals=2)
    with pytest.raises(spice.SimulationError):
        spice.run_cosim("cosim", "deck\n.end\n")


def test_workers_take_a_share_of_the_cores(monkeypatch):
    monkeypatch.setattr(spice, "cores", lambda: 8)
    assert spice.workers(6) == 4
    assert spice.workers(3) == 3
    assert spice.workers(1) == 1
    assert spice.workers(6, share=1) == 6
    monkeypatch.setattr(spice, "cores", lambda: 2)
    assert spice.workers(6) == 1


def test_slots_are_held_one_a_core(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "cores", lambda: 2)
    with spice.slot(tmp_path) as first:
        with spice.slot(tmp_path) as second:
            assert {first, second} == {0, 1}
    with spice.slot(tmp_path) as again:
        assert again == 0


def test_run_simulates_every_time(tmp_path, monkeypatch):
    calls = []

    class Done:
        returncode = 0
        stdout = "x = 1\n"
        stderr = ""

    def fake(path, folder):
        calls.append(path)
        return Done()

    monkeypatch.setattr(spice, "ngspice", fake)
    text = "title\n.end\n"
    assert spice.run("same", text, folder=tmp_path) == "x = 1\n"
    assert spice.run("same", text, folder=tmp_path) == "x = 1\n"
    assert calls == ["same.sp", "same.sp"]


def test_one_thread_of_a_process_waits_for_a_slot(tmp_path, monkeypatch):
    import threading

    monkeypatch.setattr(spice, "cores", lambda: 1)
    order = []
    with spice.slot(tmp_path):
        waiter = threading.Thread(target=lambda: order.append(spice.slot(tmp_path).__enter__()))
        waiter.start()
        waiter.join(0.5)
        assert waiter.is_alive() and spice.WAITING.locked()
    waiter.join(5)
    assert order == [0]


def test_stepped_moves_on_only_after_a_small_time_step():
    tried, notes = [], []

    def attempt(step):
        tried.append(step)
        if step > 60e-12:
            raise spice.SimulationError("run: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1.16e-06)")
        return f"log at {step:g}"

    assert spice.stepped(attempt, (100e-12, 50e-12, 20e-12), lambda step, finer: notes.append((step, finer))) == "log at 5e-11"
    assert tried == [100e-12, 50e-12]
    assert notes == [(100e-12, 50e-12)]


def test_stepped_raises_a_failed_operating_point_at_once():
    tried = []

    def attempt(step):
        tried.append(step)
        raise spice.SimulationError("run: ngspice failed (Error: Transient op failed, timestep too small)")

    with pytest.raises(spice.SimulationError, match="op failed"):
        spice.stepped(attempt, (100e-12, 50e-12))
    assert tried == [100e-12]


def test_stepped_raises_other_failures_and_the_last_step_failure():
    tried = []

    def other(step):
        tried.append(step)
        raise spice.SimulationError("run: ngspice failed (Error: no such model)")

    with pytest.raises(spice.SimulationError, match="no such model"):
        spice.stepped(other, (100e-12, 50e-12))
    assert tried == [100e-12]

    def small(step):
        raise spice.SimulationError("run: ngspice failed (Timestep too small)")

    with pytest.raises(spice.SimulationError, match="too small"):
        spice.stepped(small, (100e-12, 50e-12))
    with pytest.raises(spice.SimulationError, match="no time step"):
        spice.stepped(small, ())
