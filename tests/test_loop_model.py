import re
from pathlib import Path

import numpy
import pytest

import loop
import waveform
from model.filter import Filter
from model.loop import Loop

CASE = Path(__file__).resolve().parent / "cases" / "loop_behavioural_step.txt"


@pytest.fixture(scope="module")
def case():
    header = CASE.read_text().splitlines()[1]
    found = dict(re.findall(r"(pump|control|settled) (-?[0-9.]+) V", header))
    data = numpy.loadtxt(CASE, ndmin=2)
    pump = float(found["pump"])
    state = (pump, pump, float(found["control"]), float(found["settled"]))
    return data[:, 0], data[:, 1].astype(int), state


def modelled(case, pump_current=400e-6, gain=105e6):
    errors, counts, state = case
    # the behavioural filter of the case floats C2 and C3 across the pair, so both count twice
    network = Filter(c1=178e-12, r1=4.47e3, c2=5.1e-12, r3=3.3e3, c3=5e-12, line=1e-12)
    model = Loop(reference=loop.REFERENCE, pump_current=pump_current, vco_gain=gain, ratio=loop.RATIO, filter=network,
                 center=3.0e9)
    zero, pump, control, _ = state
    return loop.model_errors(model, errors, numpy.concatenate([[loop.NINT], counts]), (zero, pump, control))


def test_case_is_a_settled_step(case):
    errors, counts, _ = case
    assert errors[0] == pytest.approx(300e-12, abs=40e-12)
    assert abs(waveform.phase_error_ps(errors)) < 50
    assert waveform.slipped_cycles(errors, loop.PERIOD) == 0
    assert numpy.mean(counts[100:]) == pytest.approx(loop.RATIO, abs=0.05)


def test_model_from_the_same_start_agrees(case):
    errors = case[0]
    assert waveform.model_error_pct(errors, modelled(case)) < 20


@pytest.mark.parametrize("pump_current, gain", [(800e-6, 105e6), (400e-6, 210e6)], ids=["twice Icp", "twice Kvco"])
def test_model_with_twice_the_loop_gain_fails(case, pump_current, gain):
    errors = case[0]
    assert waveform.model_error_pct(errors, modelled(case, pump_current, gain)) > 20


def test_model_with_half_the_loop_gain_fails(case):
    errors = case[0]
    assert waveform.model_error_pct(errors, modelled(case, 200e-6)) > 20


def test_model_fed_the_integer_ratio_fails(case):
    errors, counts, state = case
    integer = (errors, numpy.full(counts.size, loop.NINT), state)
    assert waveform.model_error_pct(errors, modelled(integer)) > 20
