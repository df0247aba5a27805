import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from matcid.freq_post import main, measure

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
PARAMS = """start = 20e-9
stop = 190e-9
level = 0.6
fs = 160e6
f_outp = v(xdut.outp)
f_ring = v(xdut.x1.n3) 0.525
"""


def square(time, frequency, edge=30e-12):
    phase = np.mod(time * frequency, 1.0) / frequency
    return 1.2 * (np.clip(phase / edge, 0, 1) - np.clip((phase - 0.5 / frequency) / edge, 0, 1))


@pytest.fixture
def run_folder(tmp_path):
    time = np.arange(0, 200 * NS, 5e-12)
    columns = {
        "time": time,
        "v(xdut.outp)": square(time, 200e6),
        "v(xdut.x1.n3)": 0.525 + 0.105 * np.sin(2 * np.pi * 198e6 * time),
        "v(xdut.outn)": square(time, 202e6),
    }
    header = "".join(f" {name:<15}" for name in columns)
    table = np.column_stack(list(columns.values()))
    np.savetxt(tmp_path / "freq.dat", table, fmt="% .8e", header=header, comments="")
    (tmp_path / "freq.par").write_text(PARAMS)
    return tmp_path


def test_frequencies_in_units_of_fs(run_folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder))
    result = subprocess.run(
        [sys.executable, "-m", "matcid.freq_post"], cwd=ROOT, env=environment, capture_output=True, text=True
    )

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["f_outp", "f_ring"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["f_outp"] == pytest.approx(1.25, rel=1e-5)
    assert values["f_ring"] == pytest.approx(198 / 160, rel=1e-5)


def test_frequencies_in_hertz_without_fs(run_folder):
    (run_folder / "freq.par").write_text(PARAMS.replace("fs = 160e6\n", "") + "f_outn = v(xdut.outn)\n")
    figures = measure(run_folder)

    assert figures["f_outp"] == pytest.approx(200e6, rel=1e-5)
    assert figures["f_outn"] == pytest.approx(202e6, rel=1e-5)


def test_ring_node_needs_its_own_level(run_folder, run_post):
    (run_folder / "freq.par").write_text(PARAMS.replace("v(xdut.x1.n3) 0.525", "v(xdut.x1.n3)"))
    status, out, err = run_post(main, run_folder)

    assert status != 0
    assert "whole periods" in err
    assert out == ""


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("start = 20e-9\n", "", "missing start"),
        ("level = 0.6", "level = high", "level is not a number"),
        ("v(xdut.outp)", "v(xdut.outq)", "no vector v(xdut.outq)"),
        ("0.525", "0.525 0.1", "should read 'vector' or 'vector level'"),
        ("0.525", "half", "level of f_ring is not a number"),
        ("stop = 190e-9", "stop = 300e-9", "not inside the trace"),
        ("fs = 160e6", "fs = 0", "fs must be positive"),
    ],
)
def test_bad_settings_fail(run_folder, old, new, message, run_post):
    (run_folder / "freq.par").write_text(PARAMS.replace(old, new))
    status, out, err = run_post(main, run_folder)

    assert status != 0
    assert message in err
    assert out == ""


def test_no_vector_to_measure_fails(run_folder, run_post):
    (run_folder / "freq.par").write_text("start = 20e-9\nstop = 190e-9\nlevel = 0.6\n")
    status, _, err = run_post(main, run_folder)

    assert status != 0
    assert "names no vector" in err


def test_missing_data_fails(run_folder, run_post):
    (run_folder / "freq.dat").unlink()
    status, out, err = run_post(main, run_folder)

    assert status != 0
    assert "freq.dat" in err
    assert out == ""
