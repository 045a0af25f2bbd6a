import math
from pathlib import Path

import numpy
import pytest

import pump_alone
import spice
from pump import MeasurementError

CASES = Path(__file__).parent / "cases"
PERIOD = 8e-9


def lines(differential, common, cycles=10, points=4000):
    time = numpy.linspace(0, cycles * PERIOD, points * cycles // 10 + 1)
    wave = numpy.sin(2 * math.pi * time / PERIOD)
    return time, 0.9 + common * wave + differential / 2 * wave, 0.9 + common * wave - differential / 2 * wave


def test_pulse_pair_up_leading():
    up_start, up_width, down_start, down_width = pump_alone.pulse_pair(170e-12, 30e-12)
    assert (up_start, down_start) == (0.0, pytest.approx(30e-12))
    assert (up_width, down_width) == (pytest.approx(200e-12), pytest.approx(170e-12))


def test_pulse_pair_down_leading_is_the_mirror():
    up_start, up_width, down_start, down_width = pump_alone.pulse_pair(170e-12, -30e-12)
    assert (up_start, down_start) == (pytest.approx(30e-12), 0.0)
    assert (up_width, down_width) == (pytest.approx(170e-12), pytest.approx(200e-12))


@pytest.mark.parametrize("lead", [-50e-12, 0.0, 25e-12])
def test_pulses_end_together(lead):
    up_start, up_width, down_start, down_width = pump_alone.pulse_pair(150e-12, lead)
    assert up_start + up_width == pytest.approx(down_start + down_width)
    assert min(up_width, down_width) == pytest.approx(150e-12)


@pytest.mark.parametrize("width, lead", [(30e-12, 0.0), (float("nan"), 0.0), (170e-12, float("inf"))])
def test_pulse_pair_rejects_what_cannot_be_drawn(width, lead):
    with pytest.raises(MeasurementError):
        pump_alone.pulse_pair(width, lead)


def test_differential_ripple_through_its_gain():
    # 200 uV of differential ripple at 150 MHz/V is 30 kHz of deviation at 125 MHz, sideband -78.42 dBc
    time, ctrl_p, ctrl_n = lines(200e-6, 0.0)
    spur, differential, common = pump_alone.end_spur(time, ctrl_p, ctrl_n, 8)
    assert differential == pytest.approx(200e-6, rel=0.01)
    assert common == pytest.approx(0.0, abs=1e-7)
    assert spur == pytest.approx(-78.42, abs=0.1)


def test_common_ripple_through_its_gain():
    # 1 mV of common-mode ripple at 10 MHz/V is 10 kHz of deviation, sideband -87.96 dBc
    time, ctrl_p, ctrl_n = lines(0.0, 1e-3)
    spur, differential, common = pump_alone.end_spur(time, ctrl_p, ctrl_n, 8)
    assert common == pytest.approx(1e-3, rel=0.01)
    assert spur == pytest.approx(-87.96, abs=0.1)


def test_both_paths_add():
    time, ctrl_p, ctrl_n = lines(200e-6, 1e-3)
    spur, *_ = pump_alone.end_spur(time, ctrl_p, ctrl_n, 8)
    assert spur == pytest.approx(20 * math.log10((30e3 + 10e3) / 250e6), abs=0.1)


def test_garbled_lines_fail():
    time, ctrl_p, ctrl_n = lines(200e-6, 0.0)
    ctrl_p[100] = float("nan")
    with pytest.raises(MeasurementError):
        pump_alone.end_spur(time, ctrl_p, ctrl_n, 8)
    with pytest.raises(MeasurementError):
        pump_alone.end_spur(time, ctrl_p[:-5], ctrl_n, 8)


def corner(monkeypatch, tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27",
                       "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "pump_alone_netlist.spice"),
                       "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(key, value)


def test_require_finds_cells_in_included_files(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, f'* tt\n.include "{CASES / "pump_alone_blocks.spice"}"\n')
    pump_alone.require("cpump", "lpf", "bias")


def test_require_fails_on_a_missing_cell(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, f'* tt\n.include "{CASES / "pump_alone_blocks.spice"}"\n')
    with pytest.raises(spice.SimulationError, match="pfd"):
        pump_alone.require("cpump", "lpf", "pfd")


def test_require_fails_when_the_included_file_is_gone(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, f'* tt\n.include "{tmp_path / "gone.spice"}"\n')
    with pytest.raises(spice.SimulationError, match="lpf"):
        pump_alone.require("cpump", "lpf")


def test_known_nodes_keeps_what_the_netlist_has(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, "* tt\n")
    voltages = {"xcpump.up_p": 1.5, "xcpump.gone": 0.3, "ctrl_p": 0.9, "vdda": 1.8, "xcpump.vssa#branch": 1e-3}
    assert pump_alone.known_nodes(voltages) == "v(ctrl_p)=0.9 v(xcpump.up_p)=1.5"


def test_known_nodes_fails_with_nothing_shared(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, "* tt\n")
    with pytest.raises(MeasurementError):
        pump_alone.known_nodes({"xcpump.gone": 0.3, "vdda": 1.8})
