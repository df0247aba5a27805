import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from matcid import MeasureError
from matcid.noise_post import (SINK_DEVICES, cco_labels, check_groups, check_known_answer, read_noise, resistor_input_noise,
                               ring_limit, selected_input_noise, thermal_current)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def _values(**devices):
    values = {"onoise_spectrum": 4.0e-8, "inoise_spectrum": 1.0e-11}
    values.update({f"onoise_n.{path.replace('__', '.')}.nsg13_lv_pmos": value for path, value in devices.items()})
    return values


def test_tails_and_dac_are_summed_in_power():
    # gain 4000 V/A; 3 uV and 4 uV give 5 uV, so 1.25 nA/rtHz
    values = _values(xcco__xmtp=3e-6, xdac__xa0__xm1=4e-6)
    assert selected_input_noise(values) == pytest.approx(1.25e-9)


def test_ring_and_input_devices_are_left_out():
    values = _values(xcco__xmtp=3e-6, xcco__xmrpp1=100e-6, xcco__xmip=100e-6, xcco__xmsn=100e-6, xbias__xm1=100e-6)
    assert selected_input_noise(values) == pytest.approx(3e-6 / 4000)


def test_cascodes_of_both_tails_count():
    values = _values(xcco__xmcp=3e-6, xcco__xmcn=4e-6)
    assert selected_input_noise(values) == pytest.approx(5e-6 / 4000)


def test_no_row_device_fails():
    with pytest.raises(MeasureError):
        selected_input_noise(_values(xcco__xmrpp1=1e-6))


def test_ring_limit_at_the_plan_point():
    # 55 uA at 0.55 V, 200 MHz, 2.8 MHz/uA, 85 C: about 3.5 pA/rtHz for one ring
    one = ring_limit(55e-6, 0.55, 200e6, 2.8e12, 358.15)
    expected = math.sqrt(2 * 7.33 * 1.380649e-23 * 358.15 / (55e-6 * 0.55)) * 200e6 / 2.8e12
    assert one == pytest.approx(expected)
    assert one == pytest.approx(3.5e-12, rel=0.03)


def test_ring_limit_scales_with_frequency_and_gain():
    base = ring_limit(55e-6, 0.55, 200e6, 2.8e12, 300)
    assert ring_limit(55e-6, 0.55, 400e6, 2.8e12, 300) == pytest.approx(2 * base)
    assert ring_limit(55e-6, 0.55, 200e6, 5.6e12, 300) == pytest.approx(base / 2)
    assert ring_limit(220e-6, 0.55, 200e6, 2.8e12, 300) == pytest.approx(base / 2)


def test_ring_limit_rejects_a_zero():
    with pytest.raises(MeasureError):
        ring_limit(0, 0.55, 200e6, 2.8e12, 300)


def test_read_noise_takes_names_with_spaces(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_spectrum = 4.0e-08\ninoise_spectrum = 1.0e-11\n"
                    "onoise_n.xbias.xr1.nr1_body 1/f noise = 0.0e+00\nfrequency = 1.0e+06\n")
    values = read_noise(path)
    assert values["onoise_n.xbias.xr1.nr1_body 1/f noise"] == 0
    assert values["onoise_spectrum"] == 4e-8


def test_read_noise_without_spectra_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency = 1.0e+06\n")
    with pytest.raises(MeasureError):
        read_noise(path)


def test_read_noise_with_text_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_spectrum = lots\ninoise_spectrum = 1.0e-11\n")
    with pytest.raises(MeasureError):
        read_noise(path)


# photodiode resistor, the known answer


def _with_resistors(p_scale=1.0, n_scale=1.0, **devices):
    # gain 4000 V/A; 100 MOhm at 85 C gives 14.0639 fA/rtHz at the input
    values = _values(**devices)
    values["onoise_rpdp"] = 4000 * 1.40639e-14 * p_scale
    values["onoise_rpdn"] = 4000 * 1.40639e-14 * n_scale
    return values


def _figures(values, kelvin=358.15):
    return {
        "pd_resistor_pa": resistor_input_noise(values, "rpdp") * 1e12,
        "pd_expected_pa": thermal_current(100e6, kelvin) * 1e12,
        "pd_resistor_inn_pa": resistor_input_noise(values, "rpdn") * 1e12,
        "pd_expected_inn_pa": thermal_current(100e6, kelvin) * 1e12,
    }


def test_thermal_current_of_the_photodiode_resistor():
    assert thermal_current(100e6, 358.15) == pytest.approx(1.40639e-14, rel=1e-4)
    assert thermal_current(25e6, 358.15) == pytest.approx(2 * 1.40639e-14, rel=1e-4)


def test_resistor_is_referred_through_the_gain():
    assert resistor_input_noise(_with_resistors(), "rpdp") == pytest.approx(1.40639e-14)
    check_known_answer(_figures(_with_resistors()))


def test_source_between_inp_and_inn_is_caught():
    # such a source doubles the gain, so the resistor reads half its 4kT/R
    with pytest.raises(MeasureError, match="referral"):
        check_known_answer(_figures(_with_resistors(p_scale=0.5, n_scale=0.5)))


@pytest.mark.parametrize("scale", [0.94, 1.06])
def test_known_answer_fails_beyond_five_percent(scale):
    with pytest.raises(MeasureError):
        check_known_answer(_figures(_with_resistors(p_scale=scale)))


@pytest.mark.parametrize("scale", [0.96, 1.04])
def test_known_answer_holds_within_five_percent(scale):
    check_known_answer(_figures(_with_resistors(p_scale=scale, n_scale=scale)))


@pytest.mark.parametrize("p_scale, n_scale", [(1.0, 1.1), (1.1, 1.0)])
def test_either_resistor_off_fails(p_scale, n_scale):
    with pytest.raises(MeasureError):
        check_known_answer(_figures(_with_resistors(p_scale, n_scale)))


def test_known_answer_follows_the_temperature():
    # at 27 C the same output is 5.6% above 4kT/R
    with pytest.raises(MeasureError):
        check_known_answer(_figures(_with_resistors(), kelvin=300.15))


def test_missing_resistor_fails():
    values = _with_resistors()
    del values["onoise_rpdn"]
    with pytest.raises(MeasureError, match="onoise_rpdn"):
        resistor_input_noise(values, "rpdn")


def test_sinks_are_their_own_group():
    values = _values(xcco__xmtp=3e-6, xcco__xmsp=4e-6, xcco__xmsn=3e-6, xcco__xmip=100e-6)
    assert selected_input_noise(values, SINK_DEVICES, "the input sinks") == pytest.approx(5e-6 / 4000)
    assert selected_input_noise(values) == pytest.approx(3e-6 / 4000)


def test_split_tails_are_matched_by_prefix():
    values = _values(xcco__xmtp1=3e-6, xcco__xmtp2=4e-6, xcco__xmcp1=12e-6, xcco__xmrpp1=100e-6)
    assert selected_input_noise(values) == pytest.approx(13e-6 / 4000)


def test_no_sink_fails():
    with pytest.raises(MeasureError, match="input sinks"):
        selected_input_noise(_values(xcco__xmtp=3e-6), SINK_DEVICES, "the input sinks")


def test_zero_gain_fails():
    values = _with_resistors()
    values["inoise_spectrum"] = 0.0
    with pytest.raises(MeasureError):
        resistor_input_noise(values, "rpdp")


# whole post-processing on a written run


def _square(time, frequency_hz):
    return np.where(np.mod(time * frequency_hz, 1.0) < 0.5, 1.2, 0.0)


def _write_run(folder, p_scale=1.0):
    lines = [f"{name.replace('__', '.')} = {value:.10e}" for name, value in
             _with_resistors(p_scale, xcco__xmtp=3e-6, xcco__xmtn=3e-6, xdac__xa0__xm1=4e-6,
                             xcco__xmsp=2e-6, xcco__xmsn=2e-6).items()]
    (folder / "noise.txt").write_text("frequency = 1.0e+06\n" + "\n".join(lines) + "\n")
    shutil.copy(CASES / "cco_pair_schematic.spice", folder / "cells.spice")
    (folder / "noise.par").write_text("ring_current = 55e-6\nrpdp_ohm = 1e8\nrpdn_ohm = 1e8\nring_voltage = 0.55\n")
    time = np.arange(0, 352e-9, 10e-12)
    for name, (f_p, f_n) in (("ring_minus.dat", (205.6e6, 194.4e6)), ("ring_plus.dat", (194.4e6, 205.6e6))):
        with open(folder / name, "w") as stream:
            stream.write(" time v(ckp) v(ckn)\n")
            np.savetxt(stream, np.column_stack([time, _square(time, f_p), _square(time, f_n)]))


def _run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDDD="1.2", SIGNOFF_TEMP="85")
    done = subprocess.run([sys.executable, "-m", "matcid.noise_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return done, values


def test_written_run(tmp_path):
    _write_run(tmp_path)
    done, values = _run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    # tails 3, 3 and dac 4 uV: sqrt(34) uV over 4000 V/A
    assert values["in_1mhz"] == pytest.approx(math.sqrt(34) / 4000 * 1e6, rel=1e-5)
    assert values["sinks_1mhz"] == pytest.approx(math.sqrt(8) / 4000 * 1e6, rel=1e-5)
    assert values["pd_resistor_pa"] == pytest.approx(0.0140639, rel=1e-4)
    assert values["pd_expected_pa"] == pytest.approx(0.0140639, rel=1e-4)
    assert values["kcco_mhz_per_ua"] == pytest.approx(2.8, rel=1e-3)
    assert values["ring_1mhz"] == pytest.approx(math.sqrt(2) * 1e12 * ring_limit(55e-6, 0.55, 200e6, 2.8e12, 358.15), rel=1e-3)


def test_written_run_with_half_referral_fails(tmp_path):
    _write_run(tmp_path, p_scale=0.5)
    done, values = _run_post(tmp_path)
    assert done.returncode != 0
    assert "rpdp" in done.stderr
    assert values["pd_resistor_pa"] == pytest.approx(0.5 * values["pd_expected_pa"], rel=1e-4)


@pytest.mark.parametrize("name", ["noise.txt", "noise.par", "ring_plus.dat"])
def test_written_run_missing_file_fails(tmp_path, name):
    _write_run(tmp_path)
    (tmp_path / name).unlink()
    done, _ = _run_post(tmp_path)
    assert done.returncode != 0
    assert name in done.stderr
    assert done.stdout == ""


def test_written_run_without_resistance_fails(tmp_path):
    _write_run(tmp_path)
    (tmp_path / "noise.par").write_text("ring_current = 55e-6\nring_voltage = 0.55\n")
    done, _ = _run_post(tmp_path)
    assert done.returncode != 0
    assert "rpdp_ohm" in done.stderr


def test_poly_resistor_of_a_tail_counts_once():
    values = _values(xcco__xmtp=3e-6)
    values["onoise_n.xcco.xrtp.nr1"] = 4e-6
    values["onoise_n.xcco.xrtp.nr1_body thermal noise"] = 4e-6
    assert selected_input_noise(values) == pytest.approx(5e-6 / 4000)


def test_every_cco_device_is_in_a_group():
    check_groups(_values(xcco__xmtp1=1e-6, xcco__xmcn=1e-6, xcco__xmsp=1e-6, xcco__xmin=1e-6, xcco__xmrpp1=1e-6))


def test_cco_device_in_no_group_fails():
    values = _values(xcco__xmtp=1e-6, xcco__xmdummy=1e-6)
    with pytest.raises(MeasureError, match="xcco.xmdummy"):
        check_groups(values)


def test_noise_output_without_the_cco_pair_fails():
    with pytest.raises(MeasureError, match="cco pair"):
        check_groups(_values(xdac__xa0__xm1=1e-6))


def test_extracted_devices_are_labelled_by_connection():
    labels = cco_labels(CASES / "cco_pair_extracted.spice")
    assert labels == {"xcco.x0": "xcco.xmtx0", "xcco.x1": "xcco.xmix1", "xcco.x2": "xcco.xmcx2",
                      "xcco.x3": "xcco.xmrx3", "xcco.x8": "xcco.xmsx8", "xcco.x9": "xcco.dummyx9",
                      "xcco.x23": "xcco.xrtx23"}


def test_extracted_tails_and_resistors_make_the_row():
    # gain 4000 V/A: tail finger 3 uV and tail resistor 4 uV give 5 uV; the sink's 100 uV stays out
    values = {"onoise_spectrum": 4.0e-8, "inoise_spectrum": 1.0e-11, "onoise_n.xcco.x0.nsg13_lv_pmos": 3e-6,
              "onoise_n.xcco.x23.nr1": 4e-6, "onoise_n.xcco.x8.nsg13_lv_nmos": 100e-6}
    labels = cco_labels(CASES / "cco_pair_extracted.spice")
    assert selected_input_noise(values, labels=labels) == pytest.approx(1.25e-9)
    check_groups(values, labels)


def test_unlabelled_extracted_device_fails():
    values = {"onoise_spectrum": 4.0e-8, "inoise_spectrum": 1.0e-11, "onoise_n.xcco.x0.nsg13_lv_pmos": 3e-6}
    with pytest.raises(MeasureError, match="no noise group"):
        check_groups(values)


def test_schematic_devices_keep_their_prefix():
    labels = cco_labels(CASES / "cco_pair_schematic.spice")
    assert labels["xcco.xmtp"].startswith("xcco.xmt") and labels["xcco.xmsn"].startswith("xcco.xms")
    assert labels["xcco.xrtp"].startswith("xcco.xrt")


def test_foreign_device_in_the_core_fails():
    with pytest.raises(MeasureError, match="neither"):
        cco_labels(CASES / "cco_pair_foreign_device.spice")


def test_cells_without_the_core_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt bias vdd vss\n.ends\n")
    with pytest.raises(MeasureError, match="0 subcircuits"):
        cco_labels(tmp_path / "cells.spice")
