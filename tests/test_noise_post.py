import math

import pytest

from matcid import MeasureError
from matcid.noise_post import read_noise, ring_limit, selected_input_noise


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
