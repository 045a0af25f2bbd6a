import shutil

import pytest

import deck_store
import spice

CELLS = """* The cells of bench one
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xinner a b inner
.ends outer
.subckt spare a b
r1 a b 5k
.ends spare
"""

DECK = """divider
.include "{header}"
.include "{netlist}"
v1 a 0 1
xtop a b outer
r2 b 0 1k
.control
op
let mid = v(b)
echo "mid = $&mid"
wrdata {output} v(b)
.endc
.end
"""


def folder_with(path, cells=CELLS, header=".temp 27\n"):
    path.mkdir(parents=True, exist_ok=True)
    (path / "header.spice").write_text(header)
    (path / "cells.spice").write_text(cells)
    return path


def deck(path, output="mid.txt"):
    return DECK.format(header=path / "header.spice", netlist=path / "cells.spice", output=output)


def test_key_follows_used_cells_only(tmp_path):
    first = folder_with(tmp_path / "first")
    base = deck_store.key(deck(first), first)
    assert base is not None
    # the same content in another folder, under another bench's comment
    other = folder_with(tmp_path / "other", CELLS.replace("bench one", "bench two"))
    assert deck_store.key(deck(other), other) == base
    # a change to a cell that the deck does not reach
    spare = folder_with(tmp_path / "spare", CELLS.replace("r1 a b 5k", "r1 a b 7k"))
    assert deck_store.key(deck(spare), spare) == base
    # a change two levels down
    inner = folder_with(tmp_path / "inner", CELLS.replace("r1 a b 1k", "r1 a b 2k"))
    assert deck_store.key(deck(inner), inner) != base
    # the corner's header and the deck's own lines
    hot = folder_with(tmp_path / "hot", header=".temp 125\n")
    assert deck_store.key(deck(hot), hot) != base
    assert deck_store.key(deck(first).replace("r2 b 0 1k", "r2 b 0 3k"), first) != base


def test_continuation_lines_are_one_line(tmp_path):
    first = folder_with(tmp_path / "first")
    split = folder_with(tmp_path / "split", CELLS.replace("xinner a b inner", "xinner a\n+ b inner"))
    assert deck_store.key(deck(split), split) == deck_store.key(deck(first), first)
    assert deck_store.joined("xa 1\n+ 2 cell\n\nr1 1 0 1") == ["xa 1 2 cell", "r1 1 0 1"]


@pytest.mark.parametrize("line", ["vin a 0 pwl file=wave.txt", "a1 [a] [b] cosim\n.model cosim d_cosim simulation=\"x\"",
                                  "print v(b) > out.txt", "load other.raw", "write"])
def test_decks_with_other_inputs_are_not_kept(tmp_path, line):
    first = folder_with(tmp_path / "first")
    assert deck_store.key(deck(first).replace("r2 b 0 1k", f"r2 b 0 1k\n{line}"), first) is None


def test_garbled_or_missing_netlist_is_not_kept(tmp_path):
    open_cell = folder_with(tmp_path / "open", CELLS.replace(".ends spare\n", ""))
    assert deck_store.key(deck(open_cell), open_cell) is None
    missing = folder_with(tmp_path / "missing")
    (missing / "cells.spice").unlink()
    assert deck_store.key(deck(missing), missing) is None
    outside = folder_with(tmp_path / "outside", header=f".lib {tmp_path / 'own.lib'} typ\n")
    assert deck_store.key(deck(outside), outside) is None


def test_outputs_are_named_by_wrdata_and_write():
    assert deck_store.outputs("wrdata a.txt v(x)\nwrite b.raw\nwrs2p c.s2p\necho x") == ["a.txt", "b.raw", "c.s2p"]


def signoff_environment(monkeypatch, folder):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                        "SIGNOFF_DIR": str(folder)}.items():
        monkeypatch.setenv(name, value)


def test_second_identical_deck_reads_the_first_result(tmp_path, monkeypatch):
    first, second = folder_with(tmp_path / "first"), folder_with(tmp_path / "second")
    signoff_environment(monkeypatch, first)
    log = spice.run("divider", deck(first), folder=first)
    assert spice.measures(log)["mid"] == pytest.approx(0.5, rel=1e-6)
    written = (first / "mid.txt").read_text()

    calls = []
    simulate = spice.simulate
    monkeypatch.setattr(spice, "simulate", lambda name, folder: calls.append(name) or simulate(name, folder))
    again = spice.run("divider", deck(second), folder=second)
    assert calls == []
    assert spice.measures(again)["mid"] == pytest.approx(0.5, rel=1e-6)
    assert (second / "mid.txt").read_text() == written
    assert (second / "divider.log").read_text() == log

    # a damaged entry is simulated again, and a changed cell is never read from the store
    entry = deck_store.STORE / deck_store.key(deck(second), second)
    (entry / "output0").write_text("0 0\n")
    third = folder_with(tmp_path / "third")
    spice.run("divider", deck(third), folder=third)
    assert calls == ["divider"]
    assert (third / "mid.txt").read_text() == written
    changed = folder_with(tmp_path / "changed", CELLS.replace("r1 a b 1k", "r1 a b 3k"))
    log = spice.run("divider", deck(changed), folder=changed)
    assert calls == ["divider", "divider"]
    assert spice.measures(log)["mid"] == pytest.approx(0.25, rel=1e-6)


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    first = folder_with(tmp_path / "first")
    signoff_environment(monkeypatch, first)
    broken = deck(first).replace("r2 b 0 1k", "r2 b 0 1k\nxbad a b nosuchcell")
    with pytest.raises(spice.SimulationError):
        spice.run("broken", broken, folder=first)
    assert not (deck_store.STORE / deck_store.key(broken, first)).exists()
    with pytest.raises(spice.SimulationError):
        spice.run("broken", broken, folder=first)


def test_run_without_its_output_is_not_kept(tmp_path):
    first = folder_with(tmp_path / "first")
    entry = deck_store.STORE / "absent"
    assert not deck_store.keep(entry, deck(first), first, "log")
    assert not entry.exists()
    assert deck_store.restore(entry, "divider", first) is None
    shutil.rmtree(deck_store.STORE / "absent", ignore_errors=True)


def test_oversized_outputs_are_not_kept(tmp_path, monkeypatch):
    first = folder_with(tmp_path / "first")
    (first / "mid.txt").write_text("0 0.5\n")
    entry = deck_store.STORE / "large"
    monkeypatch.setattr(deck_store, "LARGEST_OUTPUT", 3)
    assert not deck_store.keep(entry, deck(first), first, "log")
    monkeypatch.setattr(deck_store, "LARGEST_OUTPUT", 2**20)
    assert deck_store.keep(entry, deck(first), first, "log")
    assert deck_store.restore(entry, "divider", tmp_path / "first") == "log"


def test_signoff_start_up_file_keys_the_deck(tmp_path, monkeypatch):
    first = folder_with(tmp_path / "first")
    start = tmp_path / "spice"
    start.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(start))
    (start / ".spiceinit").write_text("set num_threads=1\nsetcs sourcepath = ( $sourcepath '/one/root' )\n")
    base = deck_store.key(deck(first), first)
    # the project's root moves in a fault's copy and keeps the key
    (start / ".spiceinit").write_text("set num_threads=1\nsetcs sourcepath = ( $sourcepath '/other/root' )\n")
    assert deck_store.key(deck(first), first) == base
    # any other start-up line changes it
    (start / ".spiceinit").write_text("set num_threads=1\nset numdgt=15\nsetcs sourcepath = ( $sourcepath '/one/root' )\n")
    assert deck_store.key(deck(first), first) != base
