import csv
import math
from pathlib import Path

import numpy
import pytest

from sizing import sweep
from spice import SimulationError

CASES = Path(__file__).parent / "cases"


def synthetic_drain(bias):
    # d ln(ID) / d Vgs = 30 - 20 Vgs, so gm/ID = 10 at 1.0 V and 20 at 0.5 V
    return 1e-12 * math.exp(30 * bias - 10 * bias * bias)


def gain_log(currents_ma, beta, transit):
    frequency = numpy.logspace(6, 12, 121)
    lines = ["Circuit: npn13G2 current gain"]
    for index, current in enumerate(currents_ma):
        vbe = 0.7 + 0.01 * index
        h21 = beta / numpy.sqrt(1 + (frequency * beta / transit[index]) ** 2)
        lines.append(f"bias {vbe:.5f} {current * 1e-3:.6E} {current * 1e-3 / beta:.6E}")
        lines.append(f"gain {vbe:.5f} " + " ".join(f"{value:.6E}" for value in h21))
    lines.append("frequency " + " ".join(f"{value:.6E}" for value in frequency))
    return "\n".join(lines)


# log parsing

def test_rows_reads_tagged_lines_only():
    data = sweep.rows((CASES / "sizing_mos.log").read_text(), "point", 5)
    assert data.shape == (26, 5)
    assert data[0].tolist() == [0.01, 1e-12, 3.5e-11, 1e-14, 1.75e-12]
    assert data[-1, 0] == pytest.approx(1.2)


def test_rows_rejects_a_short_row():
    with pytest.raises(SimulationError, match="garbled"):
        sweep.rows((CASES / "sizing_mos_garbled.log").read_text(), "point", 5)


def test_rows_rejects_a_value_that_is_not_a_number():
    with pytest.raises(SimulationError, match="garbled"):
        sweep.rows((CASES / "sizing_mos_nan.log").read_text(), "point", 5)


def test_rows_rejects_a_log_without_rows():
    with pytest.raises(SimulationError, match="no 'point' rows"):
        sweep.rows("Circuit: nmos_lv\nNote: Simulation executed from .control section\n", "point", 5)


def test_rows_rejects_an_empty_log():
    with pytest.raises(SimulationError):
        sweep.rows("", "point", 5)


# interpolation

def test_interpolate_linear_known_answer():
    assert sweep.interpolate([0, 1, 2], [0, 2, 4], [0.5, 1.5]) == pytest.approx([1.0, 3.0])


def test_interpolate_logarithmic_takes_the_geometric_mean():
    assert sweep.interpolate([0, 1], [1, 2], [0.5], logarithmic=True) == pytest.approx([math.sqrt(2)])


def test_interpolate_ignores_sample_order():
    forward = sweep.interpolate([1, 2, 3], [10, 40, 90], [2.5], logarithmic=True)
    backward = sweep.interpolate([3, 2, 1], [90, 40, 10], [2.5], logarithmic=True)
    assert forward == pytest.approx(backward)


def test_interpolate_leaves_targets_outside_the_samples_empty():
    assert sweep.interpolate([1, 2], [1, 2], [0.5, 2.5]) == [None, None]


def test_interpolate_rejects_repeated_samples():
    with pytest.raises(SimulationError):
        sweep.interpolate([1, 1, 2], [1, 2, 3], [1.5])


def test_interpolate_rejects_log_of_a_negative_value():
    with pytest.raises(SimulationError):
        sweep.interpolate([1, 2], [1, -2], [1.5], logarithmic=True)


# inversion branch

def test_inversion_branch_skips_the_leakage_bump():
    assert sweep.inversion_branch([35, 27, 29, 20, 10]) == 2


def test_inversion_branch_rejects_a_rising_top():
    with pytest.raises(SimulationError):
        sweep.inversion_branch([10, 20, 30, 40])


# mos table

def test_mos_table_known_device():
    log = (CASES / "sizing_mos.log").read_text()
    columns, data = sweep.mos_table("nmos_lv", [log, log, log])
    names = [name for name, _ in columns]
    assert names[:5] == ["gm_id_per_v", "vgs_v_l0p13", "id_w_ua_um_l0p13", "ft_ghz_l0p13", "gm_gds_l0p13"]
    rows = {row[0]: row for row in data}
    drain = synthetic_drain(1.0)
    assert rows[10.0][1] == pytest.approx(1.0, rel=1e-4)
    assert rows[10.0][2] == pytest.approx(drain / 10.0 * 1e6, rel=1e-4)
    assert rows[10.0][3] == pytest.approx(10 * drain / (2 * math.pi * 1e-14) / 1e9, rel=1e-4)
    assert rows[10.0][4] == pytest.approx(20.0, rel=1e-4)
    assert rows[20.0][1] == pytest.approx(0.5, rel=1e-4)
    assert rows[20.0][2] == pytest.approx(synthetic_drain(0.5) / 10.0 * 1e6, rel=1e-4)
    assert rows[10.0][5:9] == rows[10.0][1:5]


def test_mos_table_leaves_unreached_gm_id_empty():
    log = (CASES / "sizing_mos.log").read_text()
    _, data = sweep.mos_table("nmos_lv", [log, log, log])
    assert data[0][0] == 5.0
    assert data[0][1:] == [None] * 12


def test_mos_table_rejects_garbled_output():
    good = (CASES / "sizing_mos.log").read_text()
    bad = (CASES / "sizing_mos_garbled.log").read_text()
    with pytest.raises(SimulationError):
        sweep.mos_table("nmos_lv", [good, bad, good])


# npn table

def test_unity_extrapolation_single_pole():
    frequency = numpy.logspace(6, 12, 121)
    h21 = 500 / numpy.sqrt(1 + (frequency * 500 / 100e9) ** 2)
    assert sweep.unity_extrapolation(frequency, h21) == pytest.approx(100e9, rel=0.01)


def test_unity_extrapolation_rejects_a_gain_that_never_falls():
    frequency = numpy.logspace(6, 12, 121)
    with pytest.raises(SimulationError):
        sweep.unity_extrapolation(frequency, numpy.full(121, 100.0))


def test_npn_table_known_device():
    transit = [50e9 * (index + 1) / len(sweep.NPN_CURRENTS_MA) for index in range(len(sweep.NPN_CURRENTS_MA))]
    _, data = sweep.npn_table(gain_log(sweep.NPN_CURRENTS_MA, 400.0, transit))
    assert data[-1][0] == pytest.approx(3.0)
    assert data[-1][1] == pytest.approx(3.0 / 0.9)
    assert data[-1][3] == pytest.approx(400.0, rel=1e-5)
    assert [row[4] for row in data] == pytest.approx([value / 1e9 for value in transit], rel=0.01)


def test_npn_table_rejects_a_missing_bias():
    transit = [50e9] * len(sweep.NPN_CURRENTS_MA)
    log = gain_log(sweep.NPN_CURRENTS_MA, 400.0, transit)
    short = "\n".join(line for line in log.splitlines() if not line.startswith("bias 0.70000"))
    with pytest.raises(SimulationError):
        sweep.npn_table(short)


def test_npn_bias_inverts_the_gummel_curve():
    thermal = 0.025852
    lines = [f"gummel {0.6 + 0.002 * k:.3f} {1e-16 * math.exp((0.6 + 0.002 * k) / thermal):.6E} 1E-9"
             for k in range(201)]
    bias = sweep.npn_bias("\n".join(lines))
    expected = [thermal * math.log(current * 1e-3 / 1e-16) for current in sweep.NPN_CURRENTS_MA]
    assert bias == pytest.approx(expected, abs=2e-4)


def test_peak_picks_the_largest_in_either_order():
    assert sweep.peak([1, 2, 3], [5, 9, 7]) == (2.0, 9.0)
    assert sweep.peak([3, 2, 1], [7, 9, 5]) == (2.0, 9.0)


# cml gate

def test_cml_row_known_gate():
    row = sweep.cml_row((CASES / "sizing_gate.log").read_text(), 1e-3, 1, 1.0, 0.89)
    tail, pair, load, width, length, swing, delay, edge = row
    assert (tail, pair, width, length) == (1.0, 1, 1.0, 0.89)
    assert load == pytest.approx(300.0)
    assert swing == pytest.approx(300.0)
    assert delay == pytest.approx(8.0)
    assert edge == pytest.approx(12.0)


def test_cml_row_rejects_a_swapped_edge():
    log = (CASES / "sizing_gate.log").read_text().replace("2.24E-09 2.247E-09", "2.247E-09 2.24E-09")
    with pytest.raises(SimulationError, match="not positive"):
        sweep.cml_row(log, 1e-3, 1, 1.0, 0.89)


def test_cml_row_rejects_another_tail():
    with pytest.raises(SimulationError):
        sweep.cml_row((CASES / "sizing_gate.log").read_text(), 2e-3, 1, 1.0, 0.89)


def test_pair_size_steps_above_the_peak_current():
    assert sweep.pair_size(2.5e-3, 2.5e-3) == 1
    assert sweep.pair_size(3.0e-3, 2.5e-3) == 2
    assert sweep.pair_size(0.1e-3, 2.5e-3) == 1


def test_rppd_geometry_known_load():
    width, length = sweep.rppd_geometry(300.0, 1e-3)
    assert width == 1.0
    assert length == pytest.approx((300.0 - 70.0) * 1.006 / 260.0)


def test_rppd_geometry_rejects_a_contact_dominated_load():
    with pytest.raises(SimulationError):
        sweep.rppd_geometry(20.0, 4e-3)


# output and simulation

def test_write_table_marks_origin_and_empty_cells(tmp_path):
    path = tmp_path / "table.csv"
    sweep.write_table(path, "typical corner", [("a", 3), ("b", 3)], [[1.0, None], [2.0, 3.14159]])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by sizing/sweep.py with make tables")
    assert lines[1:] == ["a,b", "1,", "2,3.14"]


def test_simulate_raises_on_a_broken_deck(tmp_path):
    deck = "broken\nx1 a 0 missing_cell\nv1 a 0 1\n.op\n.end\n"
    with pytest.raises(SimulationError):
        sweep.simulate(tmp_path, "broken", deck)


@pytest.mark.parametrize("name", ["nmos_lv", "pmos_lv", "nmos_hv", "pmos_hv", "npn", "cml_gate"])
def test_tables_are_generated_and_numeric(name):
    lines = (Path(sweep.__file__).parent / f"{name}.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by sizing/sweep.py")
    table = list(csv.reader(lines[1:]))
    assert len(table) > 10
    assert all(len(row) == len(table[0]) for row in table)
    for row in table[1:]:
        assert all(cell == "" or math.isfinite(float(cell)) for cell in row)
