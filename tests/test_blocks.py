from pathlib import Path

import numpy as np
import pytest

from matcid import MeasureError, blocks, model_params
from matcid.noise_post import thermal_current
from matcid.waves import Waves

CASES = Path(__file__).parent / "cases" / "blocks"


def ring_taps(time, phase, swing):
    """Five taps of a ring whose phase in cycles is given; tap k is 0.4 k cycle later than tap 0."""
    return [swing * (np.sin(2 * np.pi * (phase - 0.4 * k)) > 0.2) for k in range(5)]


def smooth_taps(time, phase, swing):
    # finite slopes, so that crossings interpolate
    return [swing * (0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * (phase - 0.4 * k)))) for k in range(5)]


# ring frequency

def test_ring_frequency_known():
    time = np.arange(0, 200e-9, 5e-12)
    taps = smooth_taps(time, 193e6 * time, 0.55)
    assert blocks.ring_frequency(time, taps, 0.275, 20e-9, 180e-9) == pytest.approx(193e6, rel=1e-4)


def test_ring_frequency_unequal_edges():
    # a tap that is high 20% of the period still gives whole periods
    time = np.arange(0, 100e-9, 5e-12)
    taps = ring_taps(time, 150e6 * time, 0.5)
    assert blocks.ring_frequency(time, taps, 0.25, 10e-9, 90e-9) == pytest.approx(150e6, rel=1e-3)


def test_ring_frequency_too_few_crossings():
    time = np.arange(0, 100e-9, 5e-12)
    taps = smooth_taps(time, 10e6 * time, 0.5)
    with pytest.raises(MeasureError):
        blocks.ring_frequency(time, taps, 0.25, 10e-9, 60e-9)


# staircase

def test_staircase_and_windows():
    steps = ((0.0, 40e-9, 10e-9), (-20e-6, 30e-9, 10e-9), (10e-6, 30e-9, 10e-9))
    text = blocks.staircase(steps, edge=1e-9)
    numbers = [float(word) for word in text.split()]
    moments, levels = numbers[0::2], numbers[1::2]
    assert moments == pytest.approx([0, 40e-9, 41e-9, 70e-9, 71e-9, 100e-9])
    assert levels == pytest.approx([0, 0, -20e-6, -20e-6, 10e-6, 10e-6])
    opposite = [float(word) for word in blocks.staircase(steps, edge=1e-9, sign=-1.0).split()][1::2]
    assert opposite == pytest.approx([0, 0, 20e-6, 20e-6, -10e-6, -10e-6])
    windows = blocks.step_windows(steps)
    assert windows == [(0.0, pytest.approx(30e-9), pytest.approx(40e-9)),
                       (-20e-6, pytest.approx(60e-9), pytest.approx(70e-9)),
                       (10e-6, pytest.approx(90e-9), pytest.approx(100e-9))]


def test_window_longer_than_step_fails():
    with pytest.raises(MeasureError):
        blocks.step_windows(((0.0, 10e-9, 12e-9),))


# cco tables

STEPS = ((0.0, 40e-9, 20e-9), (-40e-6, 60e-9, 40e-9), (0.0, 40e-9, 20e-9), (40e-6, 40e-9, 20e-9))


def cco_waves(slope_p=2.5e12, slope_n=2.5e12, repeat_shift=0.0, source_error=0.0):
    """Rings whose frequency is 200 MHz plus slope times their current, phase continuous."""
    time = np.arange(0, 180e-9, 5e-12)
    step = np.zeros_like(time)
    boundaries = np.cumsum([length for _, length, _ in STEPS])
    for index, (level, _, _) in enumerate(STEPS):
        begin = boundaries[index - 1] if index else 0.0
        step[(time >= begin) & (time < boundaries[index] + 1e-15)] = level
    second_zero = (time >= boundaries[1]) & (time < boundaries[2])
    freq_p = 200e6 + slope_p * step + repeat_shift * second_zero
    freq_n = 200e6 - slope_n * step + repeat_shift * second_zero
    columns = {"time": time, "@iextp[current]": step + source_error, "@iextn[current]": -step,
               "ringp": 0.55 + 1e3 * step, "ringn": 0.55 - 1e3 * step}
    for side, freq in (("p", freq_p), ("n", freq_n)):
        phase = np.concatenate([[0], np.cumsum((freq[1:] + freq[:-1]) / 2 * np.diff(time))])
        taps = smooth_taps(time, phase, 0.5)
        columns[f"out{side}"] = taps[0]
        for k in range(2, 6):
            columns[f"xcco.{side}{k}"] = taps[k - 1]
    return Waves("synthetic", list(columns), list(columns.values()))


def test_cco_tables_known():
    tables, figures = blocks.cco_tables(cco_waves(slope_p=2.5e12, slope_n=2.0e12), STEPS)
    current_p, freq_p = tables["p"]
    current_n, freq_n = tables["n"]
    assert current_p == pytest.approx([-40e-6, 0, 40e-6])
    assert current_n == pytest.approx([-40e-6, 0, 40e-6])
    assert freq_p == pytest.approx([100e6, 200e6, 300e6], rel=2e-3)
    assert freq_n == pytest.approx([120e6, 200e6, 280e6], rel=2e-3)
    assert blocks.slope_at_zero(current_p, freq_p) == pytest.approx(2.5e12, rel=5e-3)
    assert figures["ring_p_volts"] == pytest.approx(0.55, abs=1e-3)


def test_cco_falling_table_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        blocks.cco_tables(cco_waves(slope_p=-1e12), STEPS)


def test_cco_zero_repeat_disagrees():
    with pytest.raises(MeasureError, match="zero step"):
        blocks.cco_tables(cco_waves(repeat_shift=5e6), STEPS)


def test_cco_source_off_program():
    with pytest.raises(MeasureError, match="programmed"):
        blocks.cco_tables(cco_waves(source_error=2e-6), STEPS)


def test_check_rising():
    blocks.check_rising("sro", np.array([0, 0.5, 1]), np.array([1, 2, 3]))
    with pytest.raises(MeasureError):
        blocks.check_rising("sro", np.array([0, 0.5, 1]), np.array([1, 3, 2]))
    with pytest.raises(MeasureError):
        blocks.check_rising("sro", np.array([0, 1, 0.5]), np.array([1, 2, 3]))


# pfd

def test_pulse_width_known():
    time = np.arange(0, 80e-9, 1e-12)
    values = np.where(np.mod(time, 5e-9) < 0.166e-9, 1.2, 0.0)
    assert blocks.pulse_width(time, values, 0.6, 10e-9, 70e-9) == pytest.approx(166e-12, abs=3e-12)


def test_pfd_duty_sign():
    time = np.arange(0, 80e-9, 1e-12)
    up = np.where(np.mod(time - 1e-9, 5e-9) < 1.5e-9, 1.2, 0.0)
    down = np.zeros_like(time)
    assert blocks.pfd_duty(time, up, down, 1.2) == pytest.approx(0.3, abs=2e-3)
    assert blocks.pfd_duty(time, down, up, 1.2) == pytest.approx(-0.3, abs=2e-3)


def test_pfd_range():
    offsets = [0.90, 0.94, 0.96, 0.98]
    assert blocks.pfd_range(offsets, [0.899, 0.935, 0.95, 0.90], 160e-12) == pytest.approx(0.96)
    # the same cases in the other order
    assert blocks.pfd_range(offsets[::-1], [0.90, 0.95, 0.935, 0.899], 160e-12) == pytest.approx(0.96)
    # a lost edge below a good offset ends the range there
    assert blocks.pfd_range(offsets, [0.899, 0.02, 0.95, 0.97], 160e-12) == pytest.approx(0.90)
    with pytest.raises(MeasureError):
        blocks.pfd_range(offsets, [0.5, 0.5, 0.5, 0.5], 160e-12)


# input stage

def test_input_stage_known():
    current = np.arange(0, 24.001e-6, 2e-6)
    gm = 2e-4 + 10 * current
    # v(inp) falls as the integral of 1/(gm + 1/R)
    conductance = gm + 1 / blocks.RPD
    node = 0.3 - np.concatenate([[0], np.cumsum(np.diff(current) * 2 / (conductance[1:] + conductance[:-1]))])
    held = 40e-6 - 0.97 * current
    measured_gm, gain = blocks.input_stage(current, node, held)
    assert measured_gm[1:-1] == pytest.approx(gm[1:-1], rel=0.02)
    assert gain == pytest.approx(0.97, rel=1e-6)


def test_input_stage_wrong_sign_fails():
    current = np.arange(0, 24.001e-6, 2e-6)
    node = 0.3 + current * 1e3
    with pytest.raises(MeasureError):
        blocks.input_stage(current, node, 40e-6 - current)
    with pytest.raises(MeasureError):
        blocks.input_stage(current, 0.3 - current * 1e3, 40e-6 + current)
    with pytest.raises(MeasureError):
        blocks.input_stage(current[:2], node[:2], current[:2])


# dac

def dac_values(scale_a=1.0):
    values = {f"@n.xdac.x{side}{k}.xm1.nsg13_lv_pmos[ids]": -(8e-6 + k * 1e-8) for side in "ab" for k in range(5)}
    values["i(vdacp)"] = -5 * 8.02e-6 * scale_a
    values["i(vdacn)"] = -5 * 8.02e-6
    return values


def test_dac_units():
    side_a, side_b = blocks.dac_units(dac_values())
    assert side_a == pytest.approx([8e-6, 8.01e-6, 8.02e-6, 8.03e-6, 8.04e-6])
    assert side_b == pytest.approx(side_a)
    with pytest.raises(MeasureError):
        blocks.dac_units(dac_values(scale_a=2.0))
    with pytest.raises(KeyError):
        blocks.dac_units({"i(vdacp)": 1.0})


def test_read_print(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("tail = 4.5e-05\ndac = 4e-05\n")
    assert blocks.read_print(path) == {"tail": 4.5e-05, "dac": 4e-05}
    path.write_text("tail = lots\n")
    with pytest.raises(MeasureError):
        blocks.read_print(path)


# noise

def noise_columns(referral=1.0):
    freq = np.logspace(4, 8, 21)
    gain = 1e4 / (1 + freq / 1e8)
    kelvin = 300.15
    resistor = thermal_current(100e6, kelvin) * gain * referral
    tail = 3e-12 * np.sqrt(1 + 1e5 / freq) * gain
    return {
        "frequency": freq,
        "onoise_spectrum": 10 * tail,
        "inoise_spectrum": 10 * tail / gain,
        "onoise_rpdp": resistor,
        "onoise_n.xcco.xmtp.nsg13_lv_pmos": tail,
        "onoise_n.xdac.xa0.xm1.nsg13_lv_pmos": tail,
        "onoise_n.xcco.xmsp.nsg13_lv_nmos": 2 * tail,
        "onoise_n.xcco.xmrp1.nsg13_lv_nmos": 5 * tail,
    }, freq, kelvin


def test_noise_spectra_known():
    columns, freq, kelvin = noise_columns()
    got_freq, rows, sinks, resistor, expected = blocks.noise_spectra(columns, {}, kelvin, 100e6)
    assert got_freq == pytest.approx(freq)
    assert rows == pytest.approx(np.sqrt(2) * 3e-12 * np.sqrt(1 + 1e5 / freq), rel=1e-9)
    assert sinks == pytest.approx(6e-12 * np.sqrt(1 + 1e5 / freq), rel=1e-9)
    assert resistor == pytest.approx(expected, rel=1e-9)


def test_noise_referral_off_by_two_fails():
    columns, _, kelvin = noise_columns(referral=0.5)
    with pytest.raises(MeasureError, match="referral"):
        blocks.noise_spectra(columns, {}, kelvin, 100e6)


def test_read_table(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text("frequency onoise_spectrum\n1e4 2e-6\n1e5 1e-6\n")
    table = blocks.read_table(path)
    assert table["onoise_spectrum"] == pytest.approx([2e-6, 1e-6])
    path.write_text("frequency onoise_spectrum\n1e4 2e-6\n1e5\n")
    with pytest.raises(MeasureError):
        blocks.read_table(path)
    path.write_text("frequency onoise_spectrum\n1e4 nan\n1e5 1e-6\n")
    with pytest.raises(MeasureError):
        blocks.read_table(path)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    params = blocks.read_param_file(CASES / "good.params")
    path = tmp_path / "again.params"
    blocks.write_param_file(path, params)
    again = blocks.read_param_file(path)
    assert again["corner"] == params["corner"]
    for key in model_params.BLOCK_KEYS[1:]:
        assert np.atleast_1d(again[key]) == pytest.approx(np.atleast_1d(params[key]), rel=1e-5)
    assert again["cco_p_current"][0] == pytest.approx(-50e-6)


@pytest.mark.parametrize("name, message", [
    ("unknown_key.params", "unknown key"),
    ("missing_key.params", "missing"),
    ("text_value.params", "not a number"),
    ("unequal_tables.params", "unequal length"),
    ("no_equals.params", "expected"),
])
def test_parameter_file_refused(name, message):
    with pytest.raises(MeasureError, match=message):
        blocks.read_param_file(CASES / name)


def test_writer_refuses_missing_key(tmp_path):
    params = blocks.read_param_file(CASES / "good.params")
    del params["pfd_range"]
    with pytest.raises(MeasureError):
        blocks.write_param_file(tmp_path / "out.params", params)
    assert not (tmp_path / "out.params").exists()


# stimuli of the sro and the dac unit

def test_select_pwl():
    numbers = blocks.select_pwl(40e-9, 80e-9).replace("{vddd}", "1").split()
    assert [float(word) for word in numbers[1::2]] == [0, 0, 1, 1, 0]
    assert float(numbers[4]) == pytest.approx(40.04e-9)


def stepped_phase(time, instant, rate_before, rate_after):
    return np.where(time < instant, rate_before * time, rate_before * instant + rate_after * (time - instant))


def pair_waves(lag, slow_p=True):
    """Ring pair at 200 MHz; at 50 ns plus lag ring p slows and ring n speeds up by 10 MHz each."""
    time = np.arange(0, 100e-9, 5e-12)
    change = 10e6 if slow_p else -10e6
    phase_p = stepped_phase(time, 50e-9 + lag, 200e6, 200e6 - change)
    phase_n = stepped_phase(time, 50e-9 + lag, 200e6, 200e6 + change) + 0.3
    columns = {"time": time, "ringp": np.full_like(time, 0.55), "ringn": np.full_like(time, 0.55),
               "sel": np.where(time > 50e-9, 1.2, 0.0)}
    for side, phase in (("p", phase_p), ("n", phase_n)):
        taps = smooth_taps(time, phase, 0.55)
        columns[f"out{side}"] = taps[0]
        for k in range(2, 6):
            columns[f"xcco.{side}{k}"] = taps[k - 1]
    return Waves("synthetic", list(columns), list(columns.values()))


def test_dac_lag_known():
    steps = ((0.0, 50e-9, 10e-9), (0.0, 40e-9, 0.0), (0.0, 10e-9, 5e-9))
    lag, step = blocks.dac_lag(pair_waves(0.8e-9), 1.2, steps)
    assert lag == pytest.approx(0.8e-9, abs=20e-12)
    assert step == pytest.approx(-20e6, rel=0.01)


def test_dac_lag_wrong_sign_fails():
    steps = ((0.0, 50e-9, 10e-9), (0.0, 40e-9, 0.0), (0.0, 10e-9, 5e-9))
    with pytest.raises(MeasureError, match="did not slow"):
        blocks.dac_lag(pair_waves(0.8e-9, slow_p=False), 1.2, steps)


def write_noise_points(folder, freqs, shifted=False):
    for value in freqs:
        text = f"frequency = {value * (1.1 if shifted else 1):.6e}\nonoise_spectrum = 2e-08\ninoise_spectrum = 1e-11\n"
        (folder / f"noise_{value:.6g}.txt").write_text(text)


def test_noise_points(tmp_path):
    freqs = np.array([1e4, 1e5, 1e6])
    write_noise_points(tmp_path, freqs)
    columns = blocks.noise_points(tmp_path, freqs)
    assert columns["frequency"] == pytest.approx(freqs)
    assert columns["onoise_spectrum"] == pytest.approx([2e-8] * 3)


def test_noise_points_wrong_frequency_or_missing(tmp_path):
    freqs = np.array([1e4, 1e5])
    write_noise_points(tmp_path, freqs, shifted=True)
    with pytest.raises(MeasureError):
        blocks.noise_points(tmp_path, freqs)
    with pytest.raises(OSError):
        blocks.noise_points(tmp_path, np.array([3e4]))


@pytest.mark.parametrize("key, factor", [("dac_a", 2.5), ("pfd_reset", 10.0), ("input_gain", -1.0), ("delay_clk_dac", -1.0)])
def test_writer_refuses_out_of_range(tmp_path, key, factor):
    params = blocks.read_param_file(CASES / "good.params")
    params[key] = params[key] * factor
    # a negative delay is refused by the parser before the range check
    with pytest.raises(MeasureError, match="outside|must be positive"):
        blocks.write_param_file(tmp_path / "out.params", params)
    assert not (tmp_path / "out.params").exists()


# sro pair against duty

SCHEDULE = ((0.0, 1.0, 14, 9), (1.0, 0.0, 10, 9), (0.1, 0.9, 7, 6), (0.4, 0.6, 7, 6), (0.7, 0.3, 7, 6))
PERIOD = 5.2e-9


def logic_wave(time, text):
    numbers = text.replace("{vddd}", "1").split()
    return np.interp(time, np.array(numbers[0::2], dtype=float), np.array(numbers[1::2], dtype=float))


def pair_sro_waves(f_low=(20e6, 20e6), f_high=(60e6, 60e6), rise=0.1e-9, fall=0.4e-9, kick=(0.0, 0.0),
                   schedule=SCHEDULE, period=PERIOD, glitch=False):
    """Both sros of the duty bench: each ring follows its sw, rising rise and falling fall later, and gains kick
    states at the end of every pulse."""
    drives = blocks.sro_drives(schedule, period)
    stop = sum(segment[2] for segment in schedule) * period + 2e-9
    time = np.arange(0, stop, 2e-12)
    columns = {"time": time}
    for side, name, drive, low, high, extra in zip("ab", ("up", "dn"), drives, f_low, f_high, kick):
        sw = 1.2 * (1 - logic_wave(time, drive))
        columns[name] = sw
        rises, falls = blocks.high_intervals(time, sw, 0.6)
        rate = np.full_like(time, low)
        for begin, end in zip(rises + rise, falls + fall):
            rate[(time >= begin) & (time < end)] = high
        phase = np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
        for end in falls[np.isfinite(falls)] + fall:
            phase[time >= end] += extra / 10
        taps = smooth_taps(time, phase + (0.13 if side == "b" else 0.0), 1.2)
        if glitch and side == "a":
            taps[2] = taps[2].copy()
            taps[2][(time > 150e-9) & (time < 150.2e-9)] = 1.2 - taps[2][(time > 150e-9) & (time < 150.2e-9)]
        for k, values in enumerate(taps):
            columns[f"ph{side}{k}"] = values
    return Waves("synthetic", list(columns), list(columns.values()))


def expected_freq(duty, low, high, rise, fall, kick, rate):
    """Mean frequency of a ring whose pulses, rate a second, are widened by fall - rise and add kick states."""
    inner = (duty > 0) & (duty < 1)
    return low + (high - low) * (duty + inner * (fall - rise) * rate) + inner * kick / 10 * rate


def pulse_rates(column):
    """Pulses a second in the window of each segment, in the order of that sro's table (by duty)."""
    rows = blocks.schedule_windows(SCHEDULE, PERIOD)
    found = [(segment[column], segment[3] / (end - begin)) for segment, (_, begin, end) in zip(SCHEDULE, rows)]
    return np.array([rate for _, rate in sorted(found)])


def test_sro_periods_spread_and_sum():
    lengths = blocks.sro_periods(SCHEDULE, PERIOD)
    for segment, periods in zip(SCHEDULE, lengths):
        assert periods.size == segment[2]
        assert periods.sum() == pytest.approx(segment[2] * PERIOD)
        pulsed = any(0 < duty < 1 for duty in segment[:2])
        assert np.ptp(periods) > (0.3 * PERIOD if pulsed else -1) and np.ptp(periods) <= (1.2 * PERIOD if pulsed else 0)
    again = blocks.sro_periods(SCHEDULE, PERIOD)
    assert all(np.array_equal(first, second) for first, second in zip(lengths, again))


def test_sro_drives_end_pulses_together():
    up, down = (logic_wave(np.arange(0, 200e-9, 1e-12), text) for text in blocks.sro_drives(SCHEDULE, PERIOD))
    time = np.arange(0, 200e-9, 1e-12)
    up, down = 1 - up, 1 - down
    rows = blocks.schedule_windows(SCHEDULE, PERIOD)
    for segment, (_, begin, end) in zip(SCHEDULE, rows):
        inside = (time >= begin) & (time < end)
        if end > time[-1]:
            continue
        assert np.mean(up[inside] > 0.5) == pytest.approx(segment[0], abs=0.01)
        assert np.mean(down[inside] > 0.5) == pytest.approx(segment[1], abs=0.01)
    # inside a pulsed segment both pulses end at the period's end
    a_falls = blocks.high_intervals(time, up, 0.5)[1]
    b_falls = blocks.high_intervals(time, down, 0.5)[1]
    late = a_falls[(a_falls > rows[2][0] + 1e-9) & (a_falls < rows[3][0])]
    assert np.min(np.abs(b_falls[:, None] - late[None, :]), axis=0) == pytest.approx(0, abs=1e-12)
    with pytest.raises(MeasureError):
        blocks.sro_drives(((1.5, 0.0, 4, 2),), PERIOD)


@pytest.mark.parametrize("kick", [0.05, -0.04])
def test_sro_tables_known(kick):
    # a kick at every fall, the static step's too, reads as part of the fall delay
    waves = pair_sro_waves(kick=(kick, kick))
    tables, figures = blocks.sro_tables(waves, 1.2, 1.2, PERIOD, SCHEDULE)
    fall = 0.4e-9 + kick / (10 * 40e6)
    assert figures["sro_delay_rise_s"] == pytest.approx(0.1e-9, abs=5e-12)
    assert figures["sro_delay_fall_s"] == pytest.approx(fall, abs=5e-12)
    for side, column, programmed in (("a", 0, (0, 0.1, 0.4, 0.7, 1)), ("b", 1, (0, 0.3, 0.6, 0.9, 1))):
        duty, freq = tables[side]
        assert duty == pytest.approx(programmed, abs=2e-3)
        expected = expected_freq(duty, 20e6, 60e6, 0.1e-9, fall, 0.0, pulse_rates(column))
        assert freq == pytest.approx(expected, abs=0.1e6)
        departure = 100 * np.max(np.abs(blocks.end_point_departure(duty, expected)))
        assert figures[f"sro_{side}_nonlinearity_pct"] == pytest.approx(departure, abs=0.3)
        assert departure > 3


def test_end_point_departure_signs():
    duty = np.array([0, 0.5, 1.0])
    assert blocks.end_point_departure(duty, np.array([20e6, 41e6, 60e6])) == pytest.approx([0, 0.025, 0])
    assert blocks.end_point_departure(duty, np.array([20e6, 39e6, 60e6])) == pytest.approx([0, -0.025, 0])


def test_sro_tables_refuse_a_glitch():
    with pytest.raises(MeasureError, match="out of order"):
        blocks.sro_tables(pair_sro_waves(glitch=True), 1.2, 1.2, PERIOD, SCHEDULE)


def test_sro_tables_refuse_unequal_static_rates():
    with pytest.raises(MeasureError, match="same static duty"):
        blocks.sro_tables(pair_sro_waves(f_low=(20e6, 21e6)), 1.2, 1.2, PERIOD, SCHEDULE)


def test_sro_tables_refuse_a_wrong_duty():
    # the bench's sw trains read against a schedule that programs other duties
    other = SCHEDULE[:2] + ((0.15, 0.85, 7, 6),) + SCHEDULE[3:]
    with pytest.raises(MeasureError, match="programmed"):
        blocks.sro_tables(pair_sro_waves(), 1.2, 1.2, PERIOD, other)


def test_sro_tables_refuse_a_slower_high_rate():
    with pytest.raises(MeasureError):
        blocks.sro_tables(pair_sro_waves(f_low=(60e6, 60e6), f_high=(20e6, 20e6)), 1.2, 1.2, PERIOD, SCHEDULE)


def test_ring_states_order():
    time = np.arange(0, 200e-9, 5e-12)
    crossings = blocks.ring_states(time, smooth_taps(time, 30e6 * time, 1.2), 0.6)
    assert np.diff(crossings) == pytest.approx(1 / 300e6, rel=1e-3)
    # the taps in the other order are a ring running the other way round, which is as good
    reverse = blocks.ring_states(time, smooth_taps(time, 30e6 * time, 1.2)[::-1], 0.6)
    assert reverse.size == crossings.size
    swapped = smooth_taps(time, 30e6 * time, 1.2)
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(MeasureError, match="out of order"):
        blocks.ring_states(time, swapped, 0.6)


def test_two_rate_states():
    rises, falls = np.array([-np.inf, 10e-9]), np.array([2e-9, 15e-9])
    states = blocks.two_rate_states([0.0, 5e-9, 20e-9], rises, falls, 0.0, 20e6, 60e6, 1e-9)
    # high from 0 to 3 ns and from 11 to 16 ns
    assert states == pytest.approx(10 * (20e6 * np.array([0, 5e-9, 20e-9]) + 40e6 * np.array([0, 3e-9, 8e-9])))
