import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from matcid import MeasureError
from matcid.power_post import main, measure

ROOT = Path(__file__).resolve().parents[1]
TS = 6.25e-9
T_START = 100e-9
T_STOP = T_START + 32 * TS
VDD = 1.2
VDDD = 1.1

# drawn current in uA and the rail of each block source
DRAWN = {
    "i(vcco)": (90.0, "vdd"),
    "i(vbias)": (35.0, "vdd"),
    "i(vdac)": (80.0, "vdd"),
    "i(vdacd)": (6.0, "vddd"),
    "i(vsroa)": (20.0, "vdd"),
    "i(vsrob)": (22.0, "vdd"),
    "i(vrestore)": (15.0, "vddd"),
    "i(vpfd)": (30.0, "vddd"),
    "i(vbank)": (60.0, "vddd"),
    "i(vclock)": (40.0, "vddd"),
}


def write_run(folder, scale=None, drop=(), params=None):
    scale = scale or {}
    time = np.linspace(0, T_STOP, 4001)
    columns = {"time": time, "clk": np.where((time % TS) < TS / 2, 0.0, VDDD)}

    # every source draws 1 mA before the window, so only the window may count
    early = time < T_START - TS
    rails = {"vdd": np.zeros_like(time), "vddd": np.zeros_like(time)}
    for name, (microamps, rail) in DRAWN.items():
        current = np.where(early, -1e-3, -microamps * 1e-6)
        rails[rail] += current
        columns[name] = current * scale.get(name, 1.0)
    columns["i(vvdd)"] = rails["vdd"] * scale.get("i(vvdd)", 1.0)
    columns["i(vvddd)"] = rails["vddd"] * scale.get("i(vvddd)", 1.0)

    names = [name for name in columns if name not in drop]
    table = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(folder / "power.dat", table, fmt="% .10e", header=header, comments="")

    values = {"step": 0, "vdd": VDD, "vddd": VDDD, "ts": TS, "t_start": T_START, "t_stop": T_STOP}
    values.update(params or {})
    (folder / "power.par").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return folder


def expected(name):
    microamps, rail = DRAWN[name]
    return microamps * (VDD if rail == "vdd" else VDDD)


def test_known_run(tmp_path, run_post):
    status, out, err = run_post(main, write_run(tmp_path))

    assert status == 0, err
    values = {name: float(value) for name, _, value in (line.partition(" = ") for line in out.splitlines())}
    assert list(values) == ["cco_uw", "bias_uw", "dac_uw", "dac_driver_uw", "sro_a_uw", "sro_b_uw", "restorers_uw",
                            "pfd_uw", "bank_uw", "clock_uw", "total_uw", "supply_uw", "difference_pct",
                            "window_clocks"]
    assert values["cco_uw"] == pytest.approx(108.0, rel=1e-5)
    assert values["dac_driver_uw"] == pytest.approx(6.6, rel=1e-5)
    assert values["clock_uw"] == pytest.approx(44.0, rel=1e-5)
    total = sum(expected(name) for name in DRAWN)
    assert total == pytest.approx(462.5)
    assert values["total_uw"] == pytest.approx(total, rel=1e-5)
    assert values["supply_uw"] == pytest.approx(total, rel=1e-5)
    assert abs(values["difference_pct"]) < 1e-6
    assert values["window_clocks"] == pytest.approx(32)


def test_each_block_at_its_own_rail(tmp_path):
    values = measure(write_run(tmp_path, params={"vddd": 2 * VDDD}))

    assert values["bias_uw"] == pytest.approx(42.0, rel=1e-5)
    assert values["pfd_uw"] == pytest.approx(66.0, rel=1e-5)


@pytest.mark.parametrize("name", ["i(vdac)", "i(vclock)"])
def test_doubled_block_fails(tmp_path, name):
    with pytest.raises(MeasureError, match="add up to"):
        measure(write_run(tmp_path, scale={name: 2.0}))


@pytest.mark.parametrize("name", ["i(vvdd)", "i(vvddd)"])
def test_doubled_main_source_fails(tmp_path, name):
    with pytest.raises(MeasureError, match="add up to"):
        measure(write_run(tmp_path, scale={name: 2.0}))


def test_tolerance_is_one_percent_either_way(tmp_path):
    # the cco is 108 of 462.5 uW, so 4.3% more or less of it moves the sum by 1%
    assert measure(write_run(tmp_path, scale={"i(vcco)": 1.04}))["difference_pct"] == pytest.approx(0.934, rel=1e-3)
    assert measure(write_run(tmp_path, scale={"i(vcco)": 0.96}))["difference_pct"] == pytest.approx(-0.934, rel=1e-3)
    for factor in (1.045, 0.955):
        with pytest.raises(MeasureError, match="add up to"):
            measure(write_run(tmp_path, scale={"i(vcco)": factor}))


@pytest.mark.parametrize("name", ["i(vbias)", "i(vpfd)"])
def test_swapped_block_sign_fails(tmp_path, name):
    with pytest.raises(MeasureError, match=r"i\(v\w+\) draws -"):
        measure(write_run(tmp_path, scale={name: -1.0}))


def test_swapped_main_sign_fails(tmp_path):
    with pytest.raises(MeasureError, match="main sources deliver -"):
        measure(write_run(tmp_path, scale={"i(vvdd)": -1.0, "i(vvddd)": -1.0}))


def test_dead_block_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"i\(vsrob\) draws 0"):
        measure(write_run(tmp_path, scale={"i(vsrob)": 0.0}))


@pytest.mark.parametrize("vector", [*DRAWN, "i(vvdd)", "i(vvddd)"])
def test_missing_column_fails(tmp_path, vector, run_post):
    status, out, err = run_post(main, write_run(tmp_path, drop=[vector]))

    assert status != 0
    assert f"no vector {vector}" in err
    assert out == ""


@pytest.mark.parametrize("name", ["vdd", "vddd", "ts", "t_start", "t_stop"])
def test_missing_parameter_fails(tmp_path, name, run_post):
    write_run(tmp_path)
    path = tmp_path / "power.par"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(name + " ")))
    status, out, err = run_post(main, tmp_path)

    assert status != 0
    assert f"missing {name}" in err
    assert out == ""


def test_short_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="at least 32"):
        measure(write_run(tmp_path, params={"t_start": T_STOP - 31 * TS}))


def test_run_that_stops_early_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "power.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")

    with pytest.raises(MeasureError, match="not inside the trace"):
        measure(tmp_path)


def test_garbled_data_fails(tmp_path, run_post):
    write_run(tmp_path)
    path = tmp_path / "power.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:50]
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run_post(main, tmp_path)

    assert status != 0
    assert ":301:" in err
    assert out == ""


@pytest.mark.parametrize("name", ["power.par", "power.dat"])
def test_missing_file_fails(tmp_path, name, run_post):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    status, out, err = run_post(main, tmp_path)

    assert status != 0
    assert name in err
    assert out == ""


def test_missing_run_folder_variable_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "matcid.power_post"], cwd=ROOT, env=environment, capture_output=True, text=True
    )

    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
