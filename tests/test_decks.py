import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

import decks
import ldo
import spice
import vco_deck
from spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
LDO = ["ldo_seed_oscillator", "ldo_seed_regulator", "ldo_small_signal", "ldo_oscillator", "ldo_enable", "ldo_dropout",
       "ldo_dropout_full", "ldo_ramp", "ldo_compliance"]
OSCILLATOR = ["oscillator_seed", "oscillator_held", "oscillator_frequency", "oscillator_end_point", "oscillator_swing",
              "oscillator_control_step"]
# the corner's header sets these
HEADER = {"vdd", "vddl"}
FUNCTIONS = {"floor"}
BRACES = re.compile(r"\{([^}]*)\}")
WORD = re.compile(r"(?<![\w.])[a-z_]\w*", re.I)
CSPARAM = re.compile(r"(?im)^\s*\.csparam\s+(.*)$")
SPLICED = re.compile(r"\$&(\w+)")


def whole(deck):
    """The deck's text with the text of every fragment of benches/decks that it includes."""
    text, pending = decks.text(deck), decks.includes(decks.text(deck))
    while pending:
        path = decks.FOLDER / pending.pop()
        if path.suffix == ".sp":
            assert path.is_file(), f"{deck} includes {path.name}, which is not in benches/decks"
            text += "\n" + path.read_text()
            pending += decks.includes(path.read_text())
    return text


def uncommented(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


@pytest.mark.parametrize("deck", LDO + OSCILLATOR)
def test_deck_exists_and_reads_as_a_deck(deck):
    text = decks.text(deck)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[-1].strip().lower() == ".end"
    assert ".control" in text and ".endc" in text
    assert decks.includes(text)[:2] == ["header.spice", "cells.spice"]
    assert "/" not in " ".join(decks.includes(text))


@pytest.mark.parametrize("deck", LDO + OSCILLATOR)
def test_deck_declares_every_parameter_that_it_uses(deck):
    text = uncommented(whole(deck))
    declared = set(decks.declared(deck))
    used = {word.lower() for expression in BRACES.findall(text) for word in WORD.findall(expression)}
    assert used - FUNCTIONS <= declared | HEADER
    assert declared <= used
    spliced = set(SPLICED.findall(text))
    cs = {part.split("=")[0] for line in CSPARAM.findall(text) for part in line.split()}
    assert spliced <= cs
    named = decks.includes(decks.text(deck))
    assert (f"{deck}.param" in named) == bool(declared)


@pytest.mark.parametrize("deck", LDO + OSCILLATOR)
def test_deck_writes_relative_outputs(deck):
    for match in re.finditer(r"(?im)^\s*wrdata\s+(\S+)", decks.text(deck)):
        assert "/" not in match[1]


def test_end_point_probes_are_the_decks():
    probes = ["v(tank_p)", "v(tank_n)", "v(odiv_p)", "v(odiv_n)", "i(vmeter_p)", "i(vmeter_n)"]
    probes += [f"v({gate},{channel})" for gate, channel in vco_deck.OXIDE]
    assert decks.probes("oscillator_end_point")[1] == probes
    assert decks.probes("oscillator_control_step")[1] == probes
    assert vco_deck.transient_deck(" ".join(probes), True) == "oscillator_control_step"
    assert vco_deck.transient_deck(" ".join(probes), False) == "oscillator_end_point"
    with pytest.raises(SimulationError):
        vco_deck.transient_deck("v(tank_p) v(tank_n)", True)
    with pytest.raises(SimulationError):
        vco_deck.transient_deck("v(tank_p)", False)


def test_divider_stand_in_is_the_fragment():
    assert "xdivq1 divcp odiv_p divemitter 0 npn13G2 Nx=2" in vco_deck.EQUIVALENT_DIVIDER
    assert vco_deck.EQUIVALENT_DIVIDER.strip() == (decks.FOLDER / "equivalent_divider.sp").read_text().strip()


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A corner's run folder with a header and a netlist that holds the cells the benches require."""
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.8\n.param vddl=1.2\n")
    (tmp_path / "cells.spice").write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in ("bandgap", "ldo", "bias")))
    settings = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27",
                "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                "SIGNOFF_DIR": str(tmp_path)}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(vco_deck, "SEEDS", {})
    return tmp_path


OPERATING_POINT = "vreg = 1.398600\nvbg = 1.223300\nxldo.gate = 0.512345\nxbias.mirror = 0.700000\ntank_p = 1.400000\nop_vreg = 1.3986\n"


@pytest.fixture
def ran(run_folder, monkeypatch):
    """Every deck that fill hands to ngspice, in place of a simulation, with the outputs that the deck names."""
    seen = []

    def fake(name, text, folder):
        deck = next(deck for deck in LDO + OSCILLATOR if decks.text(deck) == text)
        parameters = {}
        if (folder / f"{deck}.param").exists():
            for line in (folder / f"{deck}.param").read_text().splitlines():
                key, value = line.split()[1].split("=")
                parameters[key] = float(value)
        seen.append((deck, name, parameters, folder))
        for match in re.finditer(r"(?im)^\s*wrdata\s+(\S+)\s+(.*)$", text):
            time = numpy.arange(0.0, 30e-9, 6e-12)
            wave = 0.3 * numpy.sin(2 * math.pi * 3e9 * time)
            columns = []
            for _ in match[2].split():
                columns += [time, wave]
            numpy.savetxt(folder / match[1], numpy.column_stack(columns))
        return OPERATING_POINT

    monkeypatch.setattr(decks, "run", fake)
    return seen


@pytest.mark.parametrize("probes, step, deck", [
    ("v(tank_p) v(tank_n)", False, "oscillator_frequency"),
    ("v(tank_p) v(tank_n) v(out_p) v(out_n)", False, "oscillator_swing"),
])
def test_oscillator_fills_its_decks_with_the_declared_parameters(ran, run_folder, probes, step, deck):
    columns = vco_deck.transient("point", 2, 0.4, probes=probes, supply=1.71, step=step)
    assert len(columns) == 1 + len(probes.split())
    assert [item[0] for item in ran] == ["oscillator_seed", "oscillator_held", deck]
    assert ran[0][2] == {"supply": 1.71}
    assert ran[1][2] == {"supply": 1.71, "hold": 1.3986, "band": 2, "common": 0.9, "differential": 0.4}
    assert ran[2][2] == {"supply": 1.71, "band": 2, "common": 0.9, "differential": 0.4, "first": 6e-12, "stop": 30e-9}
    assert [item[1] for item in ran] == ["seed_1.71", "point_seed", "point"]
    held = (run_folder / "point_seed" / "oscillator_held.nodeset").read_text()
    assert "v(xbias.mirror)=0.700000" in held and "xldo." not in held
    start = (run_folder / "point" / f"{deck}.nodeset").read_text()
    assert "v(xldo.gate)=0.512345" in start and "v(tank_p)=1.400000" in start
    for file in ("header.spice", "cells.spice", "oscillator_surroundings.sp", "equivalent_divider.sp"):
        assert (run_folder / "point" / file).exists()


def test_control_step_takes_the_step_inward(ran, run_folder):
    probes = ["v(tank_p)", "v(tank_n)", "v(odiv_p)", "v(odiv_n)", "i(vmeter_p)", "i(vmeter_n)"]
    probes += [f"v({gate},{channel})" for gate, channel in vco_deck.OXIDE]
    vco_deck.transient("up", 2, 0.8, stop=48e-9, probes=" ".join(probes), step=True)
    vco_deck.transient("down", 2, -0.8, stop=48e-9, probes=" ".join(probes), step=True)
    steps = [item[2] for item in ran if item[0] == "oscillator_control_step"]
    assert [item["control_step"] for item in steps] == [-0.1, 0.1]
    assert all(item["step_at"] == 40e-9 and item["stop"] == 48e-9 for item in steps)


def test_regulator_fills_its_decks(ran, run_folder):
    seed = ldo.seed_voltages()
    assert "xldo.gate" in seed and "supply" not in seed
    assert "op_vreg" in spice.measures(ldo.small_signal(seed))
    enable, ramp = ldo.large_signal()
    assert enable == run_folder / "ldo_enable" / "ldo_enable.txt" and enable.exists()
    assert ramp == run_folder / "ldo_ramp" / "ldo_ramp.txt" and ramp.exists()
    assert (run_folder / "ldo_dropout" / "ldo_dc.txt").exists()
    assert (run_folder / "ldo_dropout_full" / "ldo_dc_full.txt").exists()
    assert all(parameters == {} for _, _, parameters, _ in ran)
    assert "v(xldo.gate)=0.512345" in (run_folder / "ldo_small_signal" / "ldo_small_signal.nodeset").read_text()


@pytest.mark.parametrize("parameters, message", [
    ({"supply": 1.8, "hold": 1.4, "band": 2, "common": 0.9}, "not set"),
    ({"supply": 1.8, "hold": 1.4, "band": 2, "common": 0.9, "differential": 0.0, "tail": 1.0}, "not declared"),
    ({"supply": 1.8, "hold": 1.4, "band": 2, "common": "0.9", "differential": 0.0}, "not a number"),
])
def test_missing_or_unknown_parameter_fails_before_ngspice(ran, parameters, message):
    with pytest.raises(SimulationError, match=message):
        decks.fill("oscillator_held", "held", parameters, nodeset=[("vreg", 1.4)])
    assert ran == []


def test_missing_nodeset_or_deck_fails(ran):
    parameters = {"supply": 1.8, "hold": 1.4, "band": 2, "common": 0.9, "differential": 0.0}
    with pytest.raises(SimulationError, match="nodeset"):
        decks.fill("oscillator_held", "held", parameters)
    with pytest.raises(SimulationError, match="nodeset"):
        decks.fill("ldo_compliance", "compliance", nodeset=[("vreg", 1.4)])
    with pytest.raises(SimulationError, match="missing"):
        decks.fill("nodeck", "nodeck")
    assert ran == []


def test_missing_fragment_fails(ran, tmp_path, monkeypatch):
    copy = tmp_path / "decks"
    shutil.copytree(decks.FOLDER, copy, ignore=shutil.ignore_patterns("oscillator_surroundings.sp", "__pycache__"))
    monkeypatch.setattr(decks, "FOLDER", copy)
    with pytest.raises(SimulationError, match="oscillator_surroundings.sp missing"):
        decks.fill("oscillator_held", "held", {"supply": 1.8, "hold": 1.4, "band": 2, "common": 0.9, "differential": 0.0},
                   nodeset=[("vreg", 1.4)])
    assert ran == []


def test_header_outside_the_run_folder_fails(ran, run_folder, tmp_path, monkeypatch):
    elsewhere = tmp_path / "elsewhere.spice"
    elsewhere.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(elsewhere))
    with pytest.raises(SimulationError, match="header.spice"):
        decks.fill("ldo_compliance", "compliance")
    assert ran == []


def test_parameter_left_out_of_the_file_fails_in_ngspice(tmp_path):
    shutil.copy(CASES / "decks_missing_parameter.sp", tmp_path)
    (tmp_path / "decks_missing_parameter.param").write_text(".param other=1\n")
    with pytest.raises(SimulationError):
        spice.simulate("decks_missing_parameter", tmp_path)
    (tmp_path / "decks_missing_parameter.param").write_text(".param supply=1.8\n")
    assert spice.measures(spice.simulate("decks_missing_parameter", tmp_path))["supply_out"] == pytest.approx(1.8)
