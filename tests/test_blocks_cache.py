import shutil
import subprocess
import sys

import pytest

from matcid import blocks

PARAMS = blocks.read_param_file(blocks.ROOT / "tests" / "cases" / "blocks" / "good.params")


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* The cells of bench model\n.subckt bias a b\n.ends\n")
    for name, value in (("SIGNOFF_CORNER", "typical"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VDDD", "1.2"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(netlist))):
        monkeypatch.setenv(name, value)
    runs = []
    monkeypatch.setattr(blocks, "simulate", lambda folder: runs.append(folder))
    monkeypatch.setattr(blocks, "measure", lambda *args: (PARAMS, {"check": 1.0}))
    return tmp_path, netlist, runs


def test_second_bench_reuses_the_runs(corner):
    folder, _, runs = corner
    first = blocks.write_params(folder / "a", folder / "a.params", cache=folder / "cache")
    second = blocks.write_params(folder / "b", folder / "b.params", cache=folder / "cache")
    assert len(runs) == 1
    assert second[1] == first[1]
    assert (folder / "b.params").read_text() == (folder / "a.params").read_text()


def test_bench_name_in_a_comment_does_not_count(corner):
    folder, netlist, runs = corner
    blocks.write_params(folder / "a", folder / "a.params", cache=folder / "cache")
    netlist.write_text(netlist.read_text().replace("bench model", "bench loopgain"))
    blocks.write_params(folder / "b", folder / "b.params", cache=folder / "cache")
    assert len(runs) == 1


@pytest.mark.parametrize("change", ["netlist", "corner"])
def test_another_circuit_or_corner_runs_again(corner, monkeypatch, change):
    folder, netlist, runs = corner
    blocks.write_params(folder / "a", folder / "a.params", cache=folder / "cache")
    if change == "netlist":
        netlist.write_text(netlist.read_text().replace(".subckt bias a b", ".subckt bias a b c"))
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", "85")
    blocks.write_params(folder / "b", folder / "b.params", cache=folder / "cache")
    assert len(runs) == 2


def test_a_failed_run_leaves_nothing_to_reuse(corner, monkeypatch):
    folder, _, runs = corner

    def broken(*args):
        raise blocks.MeasureError("no edges")

    monkeypatch.setattr(blocks, "measure", broken)
    with pytest.raises(blocks.MeasureError):
        blocks.write_params(folder / "a", folder / "a.params", cache=folder / "cache")
    monkeypatch.setattr(blocks, "measure", lambda *args: (PARAMS, {"check": 1.0}))
    blocks.write_params(folder / "b", folder / "b.params", cache=folder / "cache")
    assert len(runs) == 2


def _fake_decks(monkeypatch, cco_error):
    started, finished = [], []

    def start(folder, name, replacements=None):
        started.append((name, (replacements or {}).get("$RELTOL")))
        return name

    def finish(folder, name, process):
        finished.append(name)
        if name == "cco" and cco_error and finished.count("cco") == 1:
            raise blocks.MeasureError(f"ngspice failed on the cco deck: {cco_error}")

    monkeypatch.setattr(blocks, "start_deck", start)
    monkeypatch.setattr(blocks, "finish_deck", finish)
    monkeypatch.setattr(blocks, "read_wrdata", lambda path: (_ for _ in ()).throw(OSError("stop here")))
    return started


def test_a_stalled_cco_deck_runs_again_tighter(tmp_path, monkeypatch):
    started = _fake_decks(monkeypatch, "doAnalyses: TRAN:  Timestep too small; trouble with node \"vbc\"")
    with pytest.raises(OSError, match="stop here"):
        blocks.simulate(tmp_path)
    assert [entry for entry in started if entry[0] == "cco"] == [("cco", "5e-4"), ("cco", "2e-4")]


def test_another_cco_failure_is_not_run_again(tmp_path, monkeypatch):
    started = _fake_decks(monkeypatch, "Error: no such vector ckp")
    with pytest.raises(blocks.MeasureError, match="no such vector"):
        blocks.simulate(tmp_path)
    assert [entry for entry in started if entry[0] == "cco"] == [("cco", "5e-4")]


def _deck(tmp_path, cells, header=".temp 27\n"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(cells)
    return (f"title\n.include {tmp_path / 'header.spice'}\n.include {tmp_path / 'cells.spice'}\n"
            "xtop n1 0 top\n+ w=1u\nvdd n1 0 1.2\n")


CELLS = ("* The cells of bench model\n.subckt top a b\nxleaf a b leaf\n.ends\n.subckt leaf a b\nr1 a b 1k\n.ends\n"
         ".subckt other a b\nr1 a b 2k\n.ends\n")


def test_deck_key_follows_the_cells_that_the_deck_reaches(tmp_path):
    base = blocks.deck_key(_deck(tmp_path, CELLS))
    assert blocks.deck_key(_deck(tmp_path, CELLS.replace("bench model", "bench loopgain"))) == base
    assert blocks.deck_key(_deck(tmp_path, CELLS.replace("r1 a b 2k", "r1 a b 3k"))) == base
    assert blocks.deck_key(_deck(tmp_path, CELLS.replace("r1 a b 1k", "r1 a b 3k"))) != base
    assert blocks.deck_key(_deck(tmp_path, CELLS, header=".temp 85\n")) != base


def test_deck_key_refuses_a_missing_include(tmp_path):
    with pytest.raises(OSError):
        blocks.deck_key(f"title\n.include {tmp_path / 'none.spice'}\n")


def test_a_stalled_deck_is_remembered(tmp_path, monkeypatch):
    deck = _deck(tmp_path, CELLS)
    monkeypatch.setattr(blocks, "deck_text", lambda *args: deck)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    cache = tmp_path / "decks"
    started = blocks.start_deck(tmp_path, "cco", cache=cache)
    process, work, _ = started
    process.wait()
    (work / "cco.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node \"vbc\"\n")
    with pytest.raises(blocks.MeasureError, match="too small"):
        blocks.finish_deck(tmp_path, "cco", started)
    again = blocks.start_deck(tmp_path, "cco", cache=cache)
    assert isinstance(again, str)
    with pytest.raises(blocks.MeasureError, match="same inputs"):
        blocks.finish_deck(tmp_path, "cco", again)


def test_the_key_covers_every_module_that_measures():
    # a fresh interpreter, so that only what blocks itself imports is loaded
    script = "import sys, matcid.blocks; print(' '.join(sorted(name for name in sys.modules if name.startswith('matcid'))))"
    loaded = subprocess.run([sys.executable, "-c", script], cwd=blocks.ROOT, capture_output=True, text=True,
                            check=True).stdout.split()
    files = {"__init__.py" if name == "matcid" else name.split(".", 1)[1] + ".py" for name in loaded}
    assert "blocks.py" in files
    assert files <= set(blocks.MEASUREMENTS)


def test_a_change_in_a_measurement_runs_again(corner, monkeypatch, tmp_path):
    folder, _, runs = corner
    blocks.write_params(folder / "a", folder / "a.params", cache=folder / "cache")
    copy = tmp_path / "package"
    shutil.copytree(blocks.ROOT / "matcid", copy)
    (copy / "edges.py").write_text((copy / "edges.py").read_text() + "\n# changed\n")
    monkeypatch.setattr(blocks, "__file__", str(copy / "blocks.py"))
    blocks.write_params(folder / "b", folder / "b.params", cache=folder / "cache")
    assert len(runs) == 2
