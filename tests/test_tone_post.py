import numpy as np
import pytest

from matcid import MeasureError, tone
from matcid.tone_post import main, measure, read_codes
from test_loop_post import CCO_PERIOD, TS, VDDD, clock, logic, pfd

LEAD, CLOCKS = 16, 1024
FTONE = 7 / (2048 * TS)


def tone_codes():
    # a coarse tone that fits the five units a side, and -5 in the lead-in, which the record must leave out
    n = np.arange(LEAD + CLOCKS + 2)
    d = np.round(4.4 * np.sin(2 * np.pi * FTONE * TS * (n - LEAD))).astype(int)
    d[:LEAD] = -5
    return d


def bits(d):
    # the code on side b when positive and on side a when negative, from wire 0 up
    wires = np.arange(5)[:, None]
    return (wires < np.maximum(-d, 0)).astype(int), (wires < np.maximum(d, 0)).astype(int)


def write_run(folder, extra_ckp=(), params=None):
    count = LEAD + CLOCKS + 2
    time = np.arange(0, (count - 0.5) * TS, 25e-12)
    edges = (np.arange(count) + 0.1) * TS
    columns = {"time": time, "v(clk)": clock(time, edges, 0.5 * TS)}
    ckp_rises = list(0.3e-9 + CCO_PERIOD * np.arange(int(time[-1] / CCO_PERIOD) + 1)) + list(extra_ckp)
    ckn_rises = list(1.3e-9 + CCO_PERIOD * np.arange(int(time[-1] / CCO_PERIOD) + 1))
    up, dn = pfd(ckp_rises, ckn_rises)
    columns["v(ckp)"] = clock(time, ckp_rises, CCO_PERIOD / 2)
    columns["v(ckn)"] = clock(time, ckn_rises, CCO_PERIOD / 2)
    columns["v(up)"] = logic(time, up)
    columns["v(dn)"] = logic(time, dn)
    da, db = bits(tone_codes())
    for name, side in (("da", da), ("db", db)):
        for wire in range(5):
            columns[f"v({name}{wire})"] = logic(time, list(zip(edges + 0.2 * TS, side[wire])))
    names = list(columns)
    np.savetxt(folder / "tone.dat", np.column_stack([columns[name] for name in names]), fmt="% .8e",
               header="".join(f" {name:<15}" for name in names), comments="")
    values = {"vddd": VDDD, "tstart": LEAD * TS, "ts": TS, "ftone": FTONE, "clocks": CLOCKS}
    values.update(params or {})
    (folder / "tone.par").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_known_record(tmp_path):
    write_run(tmp_path)
    found = measure(tmp_path)
    record = read_codes(tmp_path / "codes.txt", CLOCKS)

    # the clock at 0.1 Ts after tstart is the first of the record
    np.testing.assert_array_equal(record, tone_codes()[LEAD : LEAD + CLOCKS])
    assert found["clocks"] == CLOCKS
    assert found["slips"] == 0
    assert found["sndr_db"] == pytest.approx(tone.figures(record, 1 / TS, FTONE)["sndr_db"], abs=1e-9)
    assert found["amplitude"] == pytest.approx(4.4, rel=0.05)


def test_slip_in_the_record_is_counted(tmp_path):
    write_run(tmp_path, extra_ckp=[0.3e-9 + CCO_PERIOD * 300 + 0.5e-9])
    assert measure(tmp_path)["slips"] == 1


def test_short_trace_fails(tmp_path):
    write_run(tmp_path, params={"clocks": CLOCKS + 10})
    with pytest.raises(MeasureError, match="clocks after the tone starts"):
        measure(tmp_path)


def test_missing_parameter_fails(tmp_path, run_post):
    write_run(tmp_path)
    (tmp_path / "tone.par").write_text("vddd = 1.1\n")
    status, output, error = run_post(main, tmp_path)
    assert status == 1 and output == "" and "tstart" in error


def test_garbled_codes_file_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("# codes\n1\n-2\nthree\n")
    with pytest.raises(MeasureError, match="line 4"):
        read_codes(tmp_path / "codes.txt")
    (tmp_path / "codes.txt").write_text("1\n-2\n")
    with pytest.raises(MeasureError, match="holds 2 codes"):
        read_codes(tmp_path / "codes.txt", 3)
