import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from matcid.loop_post import main, measure

ROOT = Path(__file__).resolve().parents[1]
TS = 6.25e-9
T_STEP = 32 * TS
VDD = 1.2
VDDD = 1.1
EDGE = 40e-12
CCO_PERIOD = 5e-9


def logic(time, transitions, initial=0):
    times, levels = [time[0]], [initial]
    level = initial
    for instant, new in sorted(transitions):
        times += [instant - EDGE / 2, instant + EDGE / 2]
        levels += [level, new]
        level = new
    times.append(time[-1])
    levels.append(level)
    return VDDD * np.interp(time, times, levels)


def clock(time, rises, high):
    rises = sorted(rises)
    transitions = []
    for index, rise in enumerate(rises):
        gap = rises[index + 1] - rise if index + 1 < len(rises) else np.inf
        transitions += [(rise, 1), (rise + min(high, gap / 2), 0)]
    return logic(time, transitions)


def pfd(ckp_rises, ckn_rises, clock_to_q=100e-12, reset=150e-12, release=100e-12):
    events = sorted([(t, "p") for t in ckp_rises] + [(t, "n") for t in ckn_rises])
    high = {"p": False, "n": False}
    moves = {"p": [], "n": []}
    reset_until = -np.inf
    for instant, side in events:
        if instant < reset_until or high[side]:
            continue
        high[side] = True
        moves[side].append((instant + clock_to_q, 1))
        if high["p"] and high["n"]:
            fall = instant + clock_to_q + reset
            for name in "pn":
                moves[name].append((fall, 0))
                high[name] = False
            reset_until = fall + release
    return moves["p"], moves["n"]


def codes():
    """d for each clock: 3 while settling, the 1.125-mean pattern in the window, -4 after it."""
    d = np.full(130, -2)
    d[32:64] = 3
    d[64:128] = np.tile([1, 1, 1, 2, 1, 1, 1, 1], 8)
    d[128:] = -4
    return d


def bits(d):
    # spread the ones over the five wires, a different wire each clock
    da = np.zeros((5, d.size), dtype=int)
    db = np.zeros((5, d.size), dtype=int)
    for k, code in enumerate(d):
        ones_b = 3 if code >= 0 else 1
        ones_a = ones_b - code
        for count, side in ((ones_a, da), (ones_b, db)):
            side[(k + np.arange(count)) % 5, k] = 1
    return da, db


def write_run(folder, extra_ckp=(), drop=(), params=None):
    time = np.arange(0, 129.5 * TS, 25e-12)
    edges = (np.arange(130) + 0.1) * TS
    columns = {"time": time, "v(clk)": clock(time, edges, 0.5 * TS)}

    ckp_rises = list(0.3e-9 + CCO_PERIOD * np.arange(162)) + list(extra_ckp)
    ckn_rises = list(1.3e-9 + CCO_PERIOD * np.arange(162))
    up, dn = pfd(ckp_rises, ckn_rises)
    columns["v(ckp)"] = clock(time, ckp_rises, CCO_PERIOD / 2)
    columns["v(ckn)"] = clock(time, ckn_rises, CCO_PERIOD / 2)
    columns["v(up)"] = logic(time, up)
    columns["v(dn)"] = logic(time, dn)

    da, db = bits(codes())
    change = edges + 0.2 * TS
    for name, side in (("da", da), ("db", db)):
        for wire in range(5):
            columns[f"v({name}{wire})"] = logic(time, list(zip(change, side[wire])))

    # 250 uA with a ripple of whole clock periods on vdd, 100 uA on vddd with 1 mA before the window
    columns["i(vvdd)"] = -250e-6 + 50e-6 * np.sin(2 * np.pi * time / TS)
    columns["i(vvddd)"] = np.where(time < 395e-9, -1e-3, -100e-6)

    names = [name for name in columns if name not in drop]
    table = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(folder / "loop.dat", table, fmt="% .8e", delimiter=" ", header=header, comments="")

    values = {"step": 0.9, "iu": 8.1e-6, "vdd": VDD, "vddd": VDDD, "t_step": T_STEP, "ts": TS}
    values.update(params or {})
    (folder / "loop.par").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


@pytest.fixture(scope="module")
def base_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("base")
    write_run(folder)
    return folder


@pytest.fixture
def run_folder(base_run, tmp_path):
    for name in ("loop.dat", "loop.par"):
        shutil.copy(base_run / name, tmp_path / name)
    return tmp_path


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "matcid.loop_post"], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def edit(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def test_known_run(run_folder):
    result = run_post(run_folder)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["code_error_pct", "slips", "peak_phase_cycles", "power_mw", "mean_code", "ideal_code",
                            "iu_ua", "peak_up_cycles", "peak_dn_cycles", "cco_period_ns"]
    assert values["mean_code"] == pytest.approx(1.125)
    assert values["ideal_code"] == pytest.approx(18 / 16.2, rel=1e-5)
    # (1.125 - 18/16.2) * 16.2 uA / 40 uA = 0.5625 %
    assert values["code_error_pct"] == pytest.approx(0.5625, rel=1e-5)
    assert values["slips"] == 0
    assert values["power_mw"] == pytest.approx(0.25 * VDD + 0.1 * VDDD, rel=1e-5)
    assert values["iu_ua"] == pytest.approx(8.1)
    # UP from 100 ps after each P edge to 150 ps after the N edge, 1 ns later: 1.15 ns of a 5 ns period
    assert values["peak_phase_cycles"] == pytest.approx(0.23, rel=1e-3)
    assert values["peak_up_cycles"] == pytest.approx(0.23, rel=1e-3)
    assert values["peak_dn_cycles"] == pytest.approx(0.03, rel=1e-2)
    assert values["cco_period_ns"] == pytest.approx(5.0, rel=1e-6)
    assert "widest pulse on UP" in result.stderr


def test_negative_step(run_folder):
    edit(run_folder / "loop.par", lambda lines: ["step = -0.9"] + [line for line in lines if not line.startswith("step ")])
    values, _, _ = measure(run_folder)

    assert values["ideal_code"] == pytest.approx(-18 / 16.2)
    assert values["code_error_pct"] == pytest.approx((1.125 + 18 / 16.2) * 16.2 / 40 * 100)


def test_slip_after_the_step_is_counted(tmp_path):
    # an extra P edge 0.5 ns after an ordinary one, while UP is asserted
    write_run(tmp_path, extra_ckp=[0.3e-9 + CCO_PERIOD * 80 + 0.5e-9])
    values, times, _ = measure(tmp_path)

    assert values["slips"] == 1
    np.testing.assert_allclose(times, [0.3e-9 + CCO_PERIOD * 80 + 0.5e-9], atol=1e-12)


def test_slip_before_the_step_is_not_counted(tmp_path):
    write_run(tmp_path, extra_ckp=[0.3e-9 + CCO_PERIOD * 20 + 0.5e-9])
    values, _, _ = measure(tmp_path)

    assert values["slips"] == 0


def test_missing_run_folder_variable_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "matcid.loop_post"], cwd=ROOT, env=environment, capture_output=True, text=True
    )

    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["loop.par", "loop.dat"])
def test_missing_file_fails(run_folder, name, run_post):
    (run_folder / name).unlink()
    status, out, err = run_post(main, run_folder)

    assert status != 0
    assert name in err
    assert out == ""


@pytest.mark.parametrize("vector", ["v(clk)", "v(up)", "v(dn)", "v(ckn)", "v(db4)", "i(vvddd)"])
def test_missing_vector_fails(run_folder, vector, run_post):
    def drop(lines):
        column = lines[0].split().index(vector)
        rows = [line.split() for line in lines]
        return [" ".join(fields[:column] + fields[column + 1 :]) for fields in rows]

    edit(run_folder / "loop.dat", drop)
    status, out, err = run_post(main, run_folder)

    assert status != 0
    assert f"no vector {vector}" in err
    assert out == ""


@pytest.mark.parametrize("name", ["iu", "t_step", "vddd", "ts"])
def test_missing_parameter_fails(run_folder, name, run_post):
    edit(run_folder / "loop.par", lambda lines: [line for line in lines if not line.startswith(name + " ")])
    status, out, err = run_post(main, run_folder)

    assert status != 0
    assert f"missing {name}" in err
    assert out == ""


def test_short_run_fails(run_folder, run_post):
    # a run that stops before clock 95 after the step has no full window
    edit(run_folder / "loop.dat", lambda lines: lines[: len(lines) * 3 // 4])
    status, out, err = run_post(main, run_folder)

    assert status != 0
    assert "clock 95 after the step" in err
    assert out == ""


def test_garbled_data_fails(run_folder, run_post):
    def cut(lines):
        lines[500] = lines[500][:40]
        return lines

    edit(run_folder / "loop.dat", cut)
    status, out, err = run_post(main, run_folder)

    assert status != 0
    assert ":501:" in err
    assert out == ""


def test_later_step_moves_the_window(run_folder):
    # a step 3 ns later starts the window one clock later, so it takes in the -4 of clock 128 for the 1 of clock 64
    edit(run_folder / "loop.par", lambda lines: [line for line in lines if not line.startswith("t_step ")] + [f"t_step = {T_STEP + 3e-9}"])
    values, _, _ = measure(run_folder)

    assert values["mean_code"] == pytest.approx(67 / 64)
