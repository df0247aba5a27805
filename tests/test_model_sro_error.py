import numpy as np
import pytest

from matcid import MeasureError, blocks, sro_error

TS = 6.25e-9
F_LOW, F_HIGH, DELAY = 50e6, 150e6, 0.2e-9


def smooth_taps(phase, swing):
    return [swing * (0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * (phase - 0.4 * k)))) for k in range(5)]


def synthetic_ring(errors, sign=1.0, seed=3, delay=DELAY):
    """A ring on a pulse train of unequal widths that runs as the ideal two-rate sro, plus errors[k] states stepped
    in at (k + 1.5) TS, halfway between the clock's rises at (k + 1) TS and (k + 2) TS."""
    rng = np.random.default_rng(seed)
    stop = (len(errors) + 2) * TS
    time = np.arange(0, stop, 2e-12)
    period = 5.2e-9
    starts = np.arange(1e-9, stop, period)
    widths = rng.uniform(0.2e-9, 4.5e-9, starts.size)
    sw = np.zeros_like(time)
    for begin, width in zip(starts, widths):
        sw[(time >= begin) & (time < begin + width)] = 1.0
    rises, falls = blocks.high_intervals(time, sw, 0.5)
    states = blocks.two_rate_states(time, rises, falls, 0.0, F_LOW, F_HIGH, delay)
    for k, error in enumerate(errors):
        states = states + sign * error * (time >= (k + 1.5) * TS)
    clock = (np.mod(time, TS) < 0.5 * TS).astype(float)
    return time, smooth_taps(states / 10, 1.2), 1.2 * sw, 1.2 * clock, states, rises, falls


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_clock_errors_known(sign):
    errors = np.random.default_rng(7).normal(0, 0.05, 16)
    time, taps, sw, clock, states, rises, falls = synthetic_ring(errors, sign)
    found = sro_error.clock_errors(time, taps, sw, clock, 1.2, 1.2, F_LOW, F_HIGH, DELAY)
    got = found["error"]
    assert got.size == errors.size
    assert got == pytest.approx(sign * errors, abs=0.005)
    edges = TS * np.arange(1, errors.size + 2)
    edges = edges[edges < time[-1]]
    high = np.diff(blocks.high_time(rises + DELAY, falls + DELAY, edges[0], edges)) / TS
    assert found["duty"][:high.size] == pytest.approx(high, abs=1e-3)


def test_clock_errors_phase_at_the_first_pulse():
    errors = np.zeros(12)
    time, taps, sw, clock, states, rises, falls = synthetic_ring(errors)
    found = sro_error.clock_errors(time, taps, sw, clock, 1.2, 1.2, F_LOW, F_HIGH, DELAY)
    # the measurement counts states from the ring's first crossing
    first = round(float(np.interp(blocks.ring_states(time, taps, 0.6)[0], time, states)))
    edges = TS * np.arange(1, 15)
    for k in range(found["phase"].size):
        inside = rises[(rises + DELAY >= edges[k]) & (rises + DELAY < edges[k + 1])] + DELAY
        moment = inside[0] if inside.size else edges[k]
        expected = np.mod(np.interp(moment, time, states) - first, 2.0)
        assert np.mod(found["phase"][k] - expected + 1.0, 2.0) == pytest.approx(1.0, abs=0.01)


def test_clock_errors_duty_correction():
    # a constant excess of 1 MHz adds 10 x 1 MHz x the period between falls at every fall
    time, taps, sw, clock, *_ = synthetic_ring(np.zeros(12))
    excess = (np.array([0.0, 1.0]), np.array([1e6, 1e6]))
    found = sro_error.clock_errors(time, taps, sw, clock, 1.2, 1.2, F_LOW, F_HIGH, DELAY, excess)
    rises, falls = blocks.high_intervals(time, sw, 0.6)
    falls = falls[np.isfinite(falls)] + DELAY
    counted = falls[1:][(falls[1:] >= TS) & (falls[1:] < TS * np.floor(time[-1] / TS))]
    periods = counted - falls[np.searchsorted(falls, counted) - 1]
    assert np.sum(found["correction"]) == pytest.approx(10 * 1e6 * np.sum(periods), rel=1e-6)
    assert np.count_nonzero(found["correction"]) >= 0.6 * found["correction"].size


def test_clock_errors_refuse_garbled_input():
    time, taps, sw, clock, *_ = synthetic_ring(np.zeros(8))
    broken = [values.copy() for values in taps]
    broken[3][(time > 20e-9) & (time < 20.1e-9)] = 1.2 - broken[3][(time > 20e-9) & (time < 20.1e-9)]
    with pytest.raises(MeasureError):
        sro_error.clock_errors(time, broken, sw, clock, 1.2, 1.2, F_LOW, F_HIGH, DELAY)
    with pytest.raises(MeasureError):
        sro_error.clock_errors(time, taps, sw, np.zeros_like(time), 1.2, 1.2, F_LOW, F_HIGH, DELAY)
    nan = sw.copy()
    nan[100] = np.nan
    with pytest.raises(MeasureError):
        sro_error.clock_errors(time, taps, nan, clock, 1.2, 1.2, F_LOW, F_HIGH, DELAY)


def test_read_edges(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("# header\na 1 1.0\nb 1 1.5\na 0 2.0\nb 0 2.5\na 1 6.0\nb 1 6.5\na 0 7.0\nb 0 7.5\n")
    edges = sro_error.read_edges(path)
    assert edges["a"][0] == pytest.approx([1e-9, 2e-9, 6e-9, 7e-9])
    assert list(edges["b"][1]) == [1, 0, 1, 0]
    for text in ("a 1 1.0\na 1 2.0\na 0 3.0\na 1 4.0\n", "a 1 1.0\nc 0 2.0\n", "a 1 x\n", "a 2 1.0\n", "a 1\n"):
        path.write_text(text + "b 1 1.5\nb 0 2.5\nb 1 6.5\nb 0 7.5\n")
        with pytest.raises(MeasureError):
            sro_error.read_edges(path)
    with pytest.raises(OSError):
        sro_error.read_edges(tmp_path / "missing.txt")


def test_window_start_centres_on_a_rising_zero():
    target = np.sin(2 * np.pi * np.arange(2000) / 500 + 0.3)
    first = sro_error.window_start(target, 600, 90)
    assert target[first + 44] < 0 <= target[first + 45]
    assert first >= 600
    with pytest.raises(MeasureError):
        sro_error.window_start(np.ones(2000), 600, 90)


def test_drive_text_round_trip():
    times = np.array([1e-9, 2e-9, 7e-9, 7.3e-9, 12e-9, 15e-9])
    levels = np.array([1, 0, 1, 0, 1, 0])
    text = sro_error.drive_text(times, levels, 1.5e-9, 14e-9)
    numbers = text.replace("{vddd}", "1").split()
    moments, values = np.array(numbers[0::2], dtype=float), np.array(numbers[1::2], dtype=float)
    # sw is high from the start (its rise came before the window), so the driver's input starts low
    assert values[0] == 0
    time = np.arange(0, 12.5e-9, 1e-12)
    sw = 1 - np.interp(time, moments, values)
    rises, falls = blocks.high_intervals(time, sw, 0.5)
    assert falls[np.isfinite(falls)] == pytest.approx([0.5e-9, 5.8e-9], abs=2e-12)
    assert rises[np.isfinite(rises)] == pytest.approx([5.5e-9, 10.5e-9], abs=2e-12)
    with pytest.raises(MeasureError):
        sro_error.drive_text(np.array([1e-9, 1.02e-9, 3e-9]), np.array([1, 0, 1]), 0.0, 5e-9)


def test_trains_replacements_clock():
    edges = {side: (np.array([100e-9, 102e-9, 104e-9, 106e-9]), np.array([1, 0, 1, 0])) for side in "ab"}
    replacements = sro_error.trains_replacements(edges, 17, 3, TS, 0.3e-9, preroll=1, lead=2e-9)
    # model clock 16 at deck time 2 ns, so the rise at 100 ns less the switch delay comes at 1.7 ns
    start = 16 * TS - 2e-9
    first = float(replacements["$DRIVE_A"].split()[2])
    assert first == pytest.approx(100e-9 - 0.3e-9 - start - 25e-12, abs=1e-15)
    assert float(replacements["$CLOCK_DELAY"]) == pytest.approx(2e-9 - 25e-12)
    assert float(replacements["$STOP"]) == pytest.approx(2e-9 + 5.5 * TS)


def test_error_table_known():
    # two duty bands and two phase bands, each cell with its own mean, both signs
    rng = np.random.default_rng(11)
    duty = np.repeat([0.05, 0.05, 0.6, 0.6], 50)
    phase = np.repeat([0.3, 1.4, 0.3, 1.4], 50)
    means = np.repeat([0.04, -0.03, -0.06, 0.02], 50)
    noise = rng.normal(0, 0.01, means.size)
    table, residual = sro_error.error_table(duty, phase, means + noise, duty_edges=(0.0, 0.1, 1.0), phase_cells=2,
                                            shrink=0.0)
    assert table == pytest.approx(np.array([[0.04, -0.03], [-0.06, 0.02]]), abs=0.004)
    # the residual of each clock leaves its own clock out, so it stands a little above the noise
    assert np.sqrt(np.mean(residual ** 2)) == pytest.approx(0.01 * np.sqrt(50 / 49), rel=0.15)
    assert np.sqrt(np.mean(residual ** 2)) > np.std(noise)


def test_error_table_shrinks_a_thin_cell():
    duty = np.array([0.05] * 20 + [0.6])
    phase = np.array([0.3] * 21)
    error = np.array([0.0] * 20 + [0.2])
    table, residual = sro_error.error_table(duty, phase, error, duty_edges=(0.0, 0.1, 1.0), phase_cells=1, shrink=4.0)
    overall = 0.2 / 21
    assert table[1, 0] == pytest.approx((0.2 + 4 * overall) / 5)
    # left out, the lone clock's cell has nothing but the pull toward the mean
    assert residual[-1] == pytest.approx(0.2 - overall)


def test_error_table_refuses_garbled_input():
    good = np.full(20, 0.1)
    with pytest.raises(MeasureError):
        sro_error.error_table(good, good[:-1], good)
    with pytest.raises(MeasureError):
        sro_error.error_table(np.append(good[:-1], np.nan), good, good)
    with pytest.raises(MeasureError):
        sro_error.error_table(np.append(good[:-1], 1.5), good, good)
    with pytest.raises(MeasureError):
        sro_error.error_table(good, np.append(good[:-1], 2.0), good)


def test_worst_of_the_pair():
    assert sro_error.worst({"x_a": 0.03, "x_b": 0.05}, "x_{side}") == 0.05
    assert sro_error.worst({"x_a": 0.05, "x_b": 0.03}, "x_{side}") == 0.05


@pytest.mark.parametrize("delay", [0.35e-9, 0.6e-9])
def test_trains_delay_finds_the_ring_s_own(delay):
    errors = np.random.default_rng(5).normal(0, 0.01, 40)
    time, taps, sw, clock, *_ = synthetic_ring(errors, delay=delay)

    def columns_at(tried):
        return [sro_error.clock_errors(time, taps, sw, clock, 1.2, 1.2, F_LOW, F_HIGH, tried)["unexplained"]]

    assert sro_error.trains_delay(columns_at) == pytest.approx(delay, abs=15e-12)
    with pytest.raises(MeasureError, match="end of the delays"):
        sro_error.trains_delay(columns_at, np.arange(0.0, 0.3e-9, 25e-12))


def test_low_frequency_factor():
    draws = np.random.default_rng(17).normal(0, 1, 20001)
    # each value shares a draw with its neighbour: correlation 0.5 at lag one, power near zero twice that of white
    assert sro_error.low_frequency_factor(draws[1:] + draws[:-1]) == pytest.approx(2.0, abs=0.05)
    assert sro_error.low_frequency_factor(draws) == pytest.approx(1.0, abs=0.03)
    # a first difference has less power near zero than white draws, which is held at white
    assert sro_error.low_frequency_factor(np.diff(draws)) == 1.0
    with pytest.raises(MeasureError):
        sro_error.low_frequency_factor(np.zeros(100))
    with pytest.raises(MeasureError):
        sro_error.low_frequency_factor(draws[:6])
