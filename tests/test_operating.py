import pytest

import operating
import spice

CIRCUIT = """.include "cells.spice"
vdda vdda 0 1.8
xldo vdda 0 en vbg vreg ldo
xa vdda 0 in mid block_a
xb vdda 0 mid out block_b
xwire_mid mid 0 cparasitic c=20f
xwire_in in 0 cparasitic c=20f
xcap out 0 cparasitic c=20f
vin in 0 0.9
"""

# a block run's last two points, as ngspice writes an ASCII rawfile
RAW = """Title: block
Plotname: Transient Analysis
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(mid)	voltage
	2	v(xb.inner)	voltage
	3	q.xb.q1#collci	voltage
	4	i(vramp_vdda)	current
Values:
 0	1.995e-08
	0.50
	0.70
	0.71
	-1e-3

 1	2.0e-08
	0.55
	0.75
	0.76
	-2e-3
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("xq c b e 0 npn13G2 Nx=1\n")
    for name, value in {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.71", "SIGNOFF_VDDL": "1.14", "SIGNOFF_TEMP": "125",
                        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    return tmp_path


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
    assert operating.nodeset({"n1": 0.5}, ".ic") == ".ic v(n1)=0.500000"


def test_final_state_takes_the_last_point_of_node_voltages():
    assert operating.final_state(RAW) == {"mid": 0.55, "xb.inner": 0.75}


@pytest.mark.parametrize("text", ["", RAW.replace("Values:", "Data:"), RAW.rsplit("\t-2e-3", 1)[0],
                                  RAW.replace("\t0.75", "\tnan"), RAW.replace("\t2\tv(xb.inner)\tvoltage", "\t2\tv(xb.inner)")])
def test_final_state_fails_on_a_garbled_rawfile(text):
    with pytest.raises(spice.SimulationError):
        operating.final_state(text)


def test_group_nets_leave_out_ground_and_fail_on_a_missing_instance():
    assert operating.group_nets(CIRCUIT, {"xb"}) == ["mid", "out", "vdda"]
    with pytest.raises(spice.SimulationError):
        operating.group_nets(CIRCUIT, {"xb", "xmissing"})


def test_block_text_ramps_the_held_ports_and_keeps_the_group_and_its_wires(corner):
    text = operating.block_text("block", CIRCUIT, {"xb"}, {"vdda": 1.71, "mid": 0.5}, corner, 20e-9)
    assert "vramp_mid mid 0 pwl(0 0 1n 0.500000)" in text
    assert "vramp_vdda vdda 0 pwl(0 0 1n 1.710000)" in text
    assert "xb vdda 0 mid out block_b" in text and "xwire_mid mid 0" in text
    assert "xa vdda" not in text and "xwire_in" not in text and "vin in" not in text
    assert 'include "cells.spice"' in text
    assert "tran 5p 2.0000e-08 1.9950e-08 5p uic" in text


def test_held_ports_take_the_part_or_the_reference_seed_and_free_the_outputs():
    circuit = CIRCUIT + "xc vdda 0 out iref_c load_c\n"
    base = {"vdda": 1.71, "mid": 0.4, "out": 0.1, "iref_c": 1.71}
    held = operating.held_ports("block", circuit, {"xb", "xc"}, base, {"out"}, {"iref_c": 0.62, "mid": 0.9})
    assert held == {"vdda": 1.71, "mid": 0.4, "iref_c": 0.62}
    with pytest.raises(spice.SimulationError):
        operating.held_ports("block", CIRCUIT, {"xb"}, {"vdda": 1.71}, {"out"}, {})


def test_block_state_keeps_the_group_and_its_outputs(corner, monkeypatch):
    decks = []

    def run(name, text, folder=None):
        decks.append(text)
        (corner / f"{name}.raw").write_text(RAW)
        return ""

    monkeypatch.setattr(spice, "run", run)
    state = operating.block_state("block", CIRCUIT, {"xb"}, {"vdda": 1.71, "out": 0.1}, {"mid"}, corner)
    assert state == {"xb.inner": 0.75, "mid": 0.55}
    assert "vramp_out" in decks[0] and "vramp_mid" not in decks[0]
    with pytest.raises(spice.SimulationError, match="no value for out"):
        operating.block_state("block", CIRCUIT, {"xb"}, {"vdda": 1.71, "mid": 0.4}, {"out"}, corner)


def test_block_text_gives_each_toggled_pair_one_edge_and_ends_at_the_held_values(corner):
    text = operating.block_text("block", CIRCUIT, {"xb"}, {"vdda": 1.71, "mid": 0.4, "out": 0.7}, corner, 20e-9,
                                [("mid", "out")])
    assert "vramp_mid mid 0 pwl(0 0 1n 0.400000 5n 0.400000 5.05n 0.700000 10n 0.700000 10.05n 0.400000)" in text
    assert "vramp_out out 0 pwl(0 0 1n 0.700000 5n 0.700000 5.05n 0.400000 10n 0.400000 10.05n 0.700000)" in text
    assert "vramp_vdda vdda 0 pwl(0 0 1n 1.710000)" in text


def test_block_state_fails_when_the_block_run_fails(corner, monkeypatch):
    def run(name, text, folder=None):
        raise spice.SimulationError(f"{name}: ngspice failed (Error: Transient op failed, timestep too small)")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        operating.block_state("block", CIRCUIT, {"xb"}, {"vdda": 1.71, "mid": 0.4}, {"out"}, corner)


def held_solutions(monkeypatch, converging, block=None):
    """solve() that converges for the named parts alone, and a block run with a known answer."""
    calls = []

    def solve(name, circuit, folder, references, removed=frozenset(), shunt=False, stepping=True):
        calls.append((name, frozenset(removed), shunt, circuit, stepping))
        if frozenset(removed) not in converging:
            raise spice.SimulationError(f"{name}: no operating point")
        values = {"vdda": 1.71, "in": 0.9, "mid": 0.45, "out": 0.2, "xa.inner": 0.6, "xb.inner": 0.3, "xa.q1.t": 0.0}
        prefixes = tuple(f"{instance}." for instance in removed)
        return {node: value for node, value in values.items() if not node.startswith(prefixes)}

    def block_state(name, circuit, group, held, outputs, folder, stop=operating.BLOCK_STOP, toggled=()):
        calls.append((name, group, held, toggled))
        if block is None:
            raise spice.SimulationError(f"{name}: ngspice failed")
        return {**block, **{net: {"mid": 1.2, "out": 1.3}[net] for net in outputs}}

    monkeypatch.setattr(operating, "solve", solve)
    monkeypatch.setattr(operating, "block_state", block_state)
    return calls


def initial_conditions(text):
    assert text.startswith(".ic ")
    values = {}
    for item in text[4:].replace("\n+ ", " ").split():
        name, value = item[2:].split(")=")
        values[name] = float(value)
    return values


def test_a_whole_operating_point_gives_a_nodeset(monkeypatch):
    held_solutions(monkeypatch, {frozenset()})
    text = operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39, "xldo.miller": 0.69}, [{"xb"}], ("in",), {"xb": ("out",)})
    assert text.startswith(".nodeset ") and "v(in)" not in text and ".t)" not in text
    assert "v(vreg)=1.390000" in text and "v(xldo.miller)=0.690000" in text


def test_without_a_whole_operating_point_every_node_gets_an_initial_condition(monkeypatch):
    calls = held_solutions(monkeypatch, {frozenset({"xb"})}, {"xb.inner": 0.8})
    text = operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39}, [{"xa"}, {"xb"}], (), {"xb": ("out",)})
    values = initial_conditions(text)
    # the output comes from the block's own run, its inner node too, the rest from the part
    assert values["out"] == 1.3 and values["xb.inner"] == 0.8
    assert values["mid"] == 0.45 and values["xa.inner"] == 0.6 and values["vreg"] == 1.39
    # nets driven by the deck's own sources and thermal nodes take none
    assert "vdda" not in values and "in" not in values and "xa.q1.t" not in values
    assert [call[1] for call in calls] == [frozenset(), frozenset({"xa"}), frozenset({"xb"}), frozenset({"xb"})]
    assert [call[2] for call in calls[:3]] == [False, True, True]


def test_a_start_from_parts_skips_the_whole_operating_point(monkeypatch):
    # the whole circuit would converge, but the deck asks for its parts
    calls = held_solutions(monkeypatch, {frozenset(), frozenset({"xb"})}, {"xb.inner": 0.8})
    text = operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39}, [{"xa"}, {"xb"}], (), {"xb": ("out",)}, whole=False)
    values = initial_conditions(text)
    assert values["out"] == 1.3 and values["xb.inner"] == 0.8
    assert frozenset() not in [call[1] for call in calls]
    with pytest.raises(spice.SimulationError, match="needs the parts"):
        operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39}, (), whole=False)


def test_groups_start_in_turn_from_what_the_earlier_ones_set(monkeypatch):
    calls = held_solutions(monkeypatch, {frozenset({"xa", "xb"})}, {"xb.inner": 0.8})
    text = operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39}, [({"xa"}, {"xb"})], (), {"xa": ("mid",), "xb": ("out",)},
                          {"xb": (("mid", "vdda"), ("mid", "in"))})
    values = initial_conditions(text)
    blocks = [call for call in calls if len(call) == 4 and isinstance(call[2], dict)]
    assert [block[1] for block in blocks] == [frozenset({"xa"}), frozenset({"xb"})]
    # a pair is toggled only where the group holds both of its nets
    assert blocks[0][3] == [] and blocks[1][3] == [("mid", "vdda")]
    # xb is held at the mid that xa's run set, not at the part's own value
    assert blocks[0][2] == {"vdda": 1.71, "in": 0.9} and blocks[1][2] == {"vdda": 1.71, "mid": 1.2}
    assert values["mid"] == 1.2 and values["out"] == 1.3
    assert operating.groups_of({"XA", "xb"}) == (frozenset({"xa", "xb"}),)


def test_fixed_nets_take_no_initial_condition_and_are_held_in_the_parts(monkeypatch):
    calls = held_solutions(monkeypatch, {frozenset({"xb"})}, {"xb.inner": 0.8})
    text = operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39}, [{"xb"}], {"mid": 0.52}, {"xb": ("out",)})
    values = initial_conditions(text)
    assert "mid" not in values and values["xb.inner"] == 0.8
    assert "vhold_mid mid 0 0.520000" not in calls[0][3] and "vhold_mid mid 0 0.520000" in calls[1][3]


def test_a_node_without_a_start_fails(monkeypatch):
    # neither the part nor the block knows out2
    held_solutions(monkeypatch, {frozenset({"xb"})}, {"xb.inner": 0.8})
    with pytest.raises(spice.SimulationError, match="no initial condition for out2$"):
        operating.seed("deck", CIRCUIT + "xload out2 0 cparasitic c=20f\n", ".", {"vreg": 1.39}, [{"xb"}], (), {"xb": ("out",)})


def test_a_failed_block_fails_the_start(monkeypatch):
    held_solutions(monkeypatch, {frozenset({"xb"})}, None)
    with pytest.raises(spice.SimulationError):
        operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39}, [{"xb"}], (), {"xb": ("out",)})


def test_no_converging_part_fails_the_start(monkeypatch):
    held_solutions(monkeypatch, set(), {"xb.inner": 0.8})
    with pytest.raises(spice.SimulationError, match="no part"):
        operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39}, [{"xa"}, {"xb"}], (), {"xb": ("out",)})
    with pytest.raises(spice.SimulationError):
        operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39})



def test_without_stepping_the_held_solve_stops_after_gmin_stepping(monkeypatch):
    calls = held_solutions(monkeypatch, {frozenset({"xb"})}, {"xb.inner": 0.8})
    operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39}, [{"xb"}], (), {"xb": ("out",)}, stepping=False)
    solved = [(call[0], call[1], call[4]) for call in calls if len(call) == 5]
    # the parts keep every method
    assert solved == [("deck_seed", frozenset(), False), ("deck_seed0", frozenset({"xb"}), True)]
    held_solutions(monkeypatch, {frozenset()})
    assert operating.seed("deck", CIRCUIT, ".", {"vreg": 1.39}, [{"xb"}], stepping=False).startswith(".nodeset ")


@pytest.mark.parametrize("stepping", (True, False))
def test_solve_leaves_out_source_stepping_and_the_transient_operating_point_only_when_asked(corner, monkeypatch, stepping):
    decks = []

    def run(name, text, folder=None):
        decks.append(text)
        return "vdda = 1.71\nmid = 4.5e-01\n"

    monkeypatch.setattr(spice, "run", run)
    found = operating.solve("deck", CIRCUIT, corner, {"vbg": 1.2}, stepping=stepping)
    assert found == {"vdda": 1.71, "mid": 0.45}
    lines = decks[0].splitlines()
    assert lines[lines.index(".control") + 1] == ("op" if stepping else "optran 1 1 0 0 10u 0")
    assert lines.count("op") == 1
