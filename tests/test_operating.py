import pytest

import operating
import spice

CIRCUIT = """xldo vdda 0 en vbg vreg ldo
xa vdda 0 in mid block_a
xb vdda 0 mid out block_b
xcap out 0 cparasitic c=20f
vin in 0 0.9
"""


def test_instance_nets_skip_parameters_and_the_subcircuit():
    nets = operating.instance_nets(CIRCUIT)
    assert nets["xa"] == ["vdda", "0", "in", "mid"]
    assert nets["xcap"] == ["out", "0"]
    assert nets["vin"] == ["in", "0"]


def test_held_regulator_replaces_the_regulator_alone():
    held = operating.held_regulator(CIRCUIT, 1.398)
    assert "vhold_regulator vreg 0 1.398000" in held
    assert "xldo" not in held
    assert "xa vdda 0 in mid block_a" in held


def test_each_node_comes_from_a_part_that_knows_it_fully():
    nets = operating.instance_nets(CIRCUIT)
    parts = [frozenset({"xb"}), frozenset({"xa"})]
    without_b = {"mid": 0.5, "xa.inner": 0.7, "out": 0.0}
    without_a = {"mid": 0.6, "xb.inner": 0.8, "out": 1.1}
    chosen = operating.choose([without_b, without_a], nets, parts)
    # mid touches both blocks, so no part knows it fully and it is left out
    assert "mid" not in chosen
    assert chosen["out"] == 1.1
    assert "xa.inner" not in chosen and "xb.inner" not in chosen
    swapped = operating.choose([without_a, without_b], nets, [parts[1], parts[0]])
    assert swapped == chosen


def test_a_part_without_an_operating_point_adds_nothing():
    nets = operating.instance_nets(CIRCUIT)
    chosen = operating.choose([None, {"out": 1.1, "in": 0.9}], nets, [frozenset({"xb"}), frozenset({"xa"})])
    assert chosen == {"out": 1.1}


def test_node_voltages_read_print_all_and_fail_on_nothing():
    found = operating.node_voltages("vreg = 1.3986\nvhold#branch = -8.3e-03\nxvco.tailbase = 8.31e-01\n")
    assert found == {"vreg": 1.3986, "xvco.tailbase": 0.831}
    with pytest.raises(spice.SimulationError):
        operating.node_voltages("Error: no such vector\n")


def test_nodeset_lists_every_node_once():
    text = operating.nodeset({f"n{k}": k / 10 for k in range(10)})
    assert text.startswith(".nodeset v(n0)=0.000000")
    assert text.count("v(") == 10
    assert "\n+ " in text
