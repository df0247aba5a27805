import numpy as np
import pytest

from matcid import MeasureError
from matcid.delay_post import (
    clock_to_outputs,
    follow_delays,
    measure,
    phase_lag,
    ring_phase,
    sequence_differences,
    train_delays,
)

NS = 1e-9


def _ring(time, frequency_of):
    """Five stage outputs of an ideal ring whose frequency follows frequency_of(time)."""
    phase = np.cumsum(frequency_of(time)) * (time[1] - time[0])
    taps = []
    for stage in range(5):
        shifted = np.mod(phase + stage * 0.4, 1.0)
        taps.append(np.where(shifted < 0.5, 0.5, 0.0))
    return taps


def test_follow_delay_of_a_shifted_copy():
    time = np.arange(0, 100 * NS, 5e-12)
    cause = np.where(np.mod(time, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    effect = np.where(np.mod(time - 0.3 * NS, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    assert follow_delays(time, cause, effect, 0.6, 0.6, (10 * NS, 90 * NS)) == pytest.approx(0.3 * NS, abs=1e-11)


def test_follow_delay_is_not_read_backwards():
    time = np.arange(0, 100 * NS, 5e-12)
    cause = np.where(np.mod(time - 0.3 * NS, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    effect = np.where(np.mod(time, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    assert follow_delays(time, cause, effect, 0.6, 0.6, (10 * NS, 90 * NS), limit=6 * NS) == pytest.approx(4.7 * NS, abs=1e-11)


def test_unfollowed_edges_fail():
    time = np.arange(0, 100 * NS, 5e-12)
    cause = np.where(np.mod(time, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    with pytest.raises(MeasureError):
        follow_delays(time, cause, np.zeros_like(time), 0.6, 0.6, (10 * NS, 90 * NS))


def test_phase_counts_ten_crossings_a_cycle():
    time = np.arange(0, 100 * NS, 2e-12)
    crossings, phases = ring_phase(time, _ring(time, lambda t: np.full(t.size, 200e6)), 0.25)
    slope = np.polyfit(crossings, phases, 1)[0]
    assert slope == pytest.approx(200e6, rel=2e-3)


def test_known_lag_of_a_frequency_step():
    time = np.arange(0, 120 * NS, 2e-12)
    lag = 0.8 * NS

    def stepped(t):
        return 200e6 - 20e6 * (1 - np.exp(-np.clip(t - 50 * NS, 0, None) / lag)) * (t > 50 * NS)

    flipped = ring_phase(time, _ring(time, stepped), 0.25)
    held = ring_phase(time, _ring(time, lambda t: np.full(t.size, 200e6)), 0.25)
    found, slope = phase_lag(flipped, held, 50 * NS)
    assert found == pytest.approx(lag, abs=0.1 * NS)
    assert slope == pytest.approx(-20e6, rel=0.02)


def test_no_step_fails():
    time = np.arange(0, 120 * NS, 2e-12)
    held = ring_phase(time, _ring(time, lambda t: np.full(t.size, 200e6)), 0.25)
    with pytest.raises(MeasureError):
        phase_lag(held, held, 50 * NS)


def test_follow_delay_of_each_pair_of_edge_senses():
    time = np.arange(0, 100 * NS, 5e-12)
    cause = np.where(np.mod(time, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    effect = np.where(np.mod(time - 0.2 * NS, 5 * NS) < 2.7 * NS, 1.2, 0.0)
    window = (10 * NS, 90 * NS)
    expected = {("rising", "rising"): 0.2, ("falling", "falling"): 0.4, ("falling", "rising"): 2.7, ("rising", "falling"): 2.9}
    for senses, delay in expected.items():
        found = follow_delays(time, cause, effect, 0.6, 0.6, window, limit=4 * NS, senses=senses)
        assert found == pytest.approx(delay * NS, abs=1e-11)


def test_effect_ahead_of_its_cause_within_the_lead():
    time = np.arange(0, 100 * NS, 5e-12)
    cause = np.where(np.mod(time, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    effect = np.where(np.mod(time + 0.1 * NS, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    window = (10 * NS, 90 * NS)
    assert follow_delays(time, cause, effect, 0.6, 0.6, window, lead=0.3 * NS) == pytest.approx(-0.1 * NS, abs=1e-11)
    with pytest.raises(MeasureError):
        follow_delays(time, cause, effect, 0.6, 0.6, window)


def test_unknown_edge_sense_fails():
    time = np.arange(0, 100 * NS, 5e-12)
    cause = np.where(np.mod(time, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    with pytest.raises(MeasureError):
        follow_delays(time, cause, cause, 0.6, 0.6, (10 * NS, 90 * NS), senses=("rising", "both"))


def _stepped_sro(low, high, t_step, delay, sw_rises):
    """Rate of an ideal sro whose sw steps at t_step and whose rate follows delay later."""
    before, after = (low, high) if sw_rises else (high, low)
    return lambda t: np.where(t < t_step + delay, before, after)


@pytest.mark.parametrize("sw_rises", [True, False])
def test_known_switching_lag_in_both_directions(sw_rises):
    time = np.arange(0, 200 * NS, 5e-12)
    fixed = 20e6 if sw_rises else 60e6
    flipped = ring_phase(time, _ring(time, _stepped_sro(20e6, 60e6, 60 * NS, 0.4 * NS, sw_rises)), 0.25)
    held = ring_phase(time, _ring(time, lambda t: np.full(t.size, fixed)), 0.25)
    found, slope = phase_lag(flipped, held, 60 * NS, (5 * NS, 80 * NS))
    assert found == pytest.approx(0.4 * NS, abs=0.02 * NS)
    assert slope == pytest.approx(40e6 if sw_rises else -40e6, rel=0.02)


def test_fit_window_outside_the_crossings_fails():
    time = np.arange(0, 100 * NS, 5e-12)
    held = ring_phase(time, _ring(time, lambda t: np.full(t.size, 200e6)), 0.25)
    with pytest.raises(MeasureError):
        phase_lag(held, held, 60 * NS, (5 * NS, 80 * NS))


def _clocked(time, period, delay, pattern):
    """Output that takes pattern[k] delay after the k-th rising clock edge at k * period."""
    index = np.floor((time - delay) / period).astype(int)
    return np.where(index >= 0, np.asarray(pattern)[np.clip(index, 0, len(pattern) - 1)] * 1.2, 0.0)


def test_clock_to_output_of_both_edge_senses():
    period = 6.25 * NS
    time = np.arange(0, 30 * period, 5e-12)
    clock = np.where(np.mod(time, period) < period / 2, 1.2, 0.0)
    early = _clocked(time, period, 0.3 * NS, [0, 1, 0, 0, 1, 1, 0, 1] * 4)
    late = _clocked(time, period, 0.5 * NS, [1, 0, 1, 1, 0, 0, 1, 0] * 4)
    for outputs in ([early, early, late], [late, early, early]):
        found, measured_period = clock_to_outputs(time, clock, outputs, 0.6, (5 * NS, 180 * NS), 2 * NS)
        assert found == pytest.approx(0.3 * NS, abs=1e-11)
        assert measured_period == pytest.approx(period, rel=1e-4)


def test_outputs_that_never_move_fail():
    period = 6.25 * NS
    time = np.arange(0, 30 * period, 5e-12)
    clock = np.where(np.mod(time, period) < period / 2, 1.2, 0.0)
    with pytest.raises(MeasureError):
        clock_to_outputs(time, clock, [np.zeros_like(time)], 0.6, (5 * NS, 180 * NS), 2 * NS)
    with pytest.raises(MeasureError):
        clock_to_outputs(time, np.zeros_like(time), [clock], 0.6, (5 * NS, 180 * NS), 2 * NS)


def _write(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" ".join(["time", *names]) + "\n")
        for row in zip(*columns):
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure(tmp_path, 1.2, 1.2)


def test_flat_waveforms_fail(tmp_path):
    time = np.arange(0, 200 * NS, 50e-12)
    names = ["outp", "ringp", "ckp", "up"]
    columns = [time, *[np.zeros_like(time)] * len(names)]
    _write(tmp_path / "delay_flip.dat", names, columns)
    _write(tmp_path / "delay_hold.dat", names, columns)
    with pytest.raises(MeasureError):
        measure(tmp_path, 1.2, 1.2)


def _uneven_ring(time, frequency_of, high_share):
    """Five stage outputs of an ideal ring whose outputs are high for high_share of each cycle."""
    phase = np.cumsum(frequency_of(time)) * (time[1] - time[0])
    return [(time, np.where(np.mod(phase + stage * 0.4, 1.0) < high_share, 1.2, 0.0)) for stage in range(5)]


def _train(time, first, period, width, start_delay, end_delay):
    """1 inside each delayed interval of a pulse train, and the undelayed interval edges."""
    starts = first + period * np.arange(int((time[-1] - first) / period))
    ends = starts + width
    inside = np.zeros(time.size)
    for begin, finish in zip(starts + start_delay, ends + end_delay):
        inside[(time >= begin) & (time < finish)] = 1.0
    return inside, starts, ends


@pytest.mark.parametrize("delays", [(0.2 * NS, 0.5 * NS), (0.5 * NS, 0.2 * NS)])
@pytest.mark.parametrize("held_high", [False, True])
def test_train_delays_of_an_uneven_ring(delays, held_high):
    time = np.arange(0, 140 * NS, 5e-12)
    low, high = 20e6, 60e6
    inside, starts, ends = _train(time, 50 * NS, 5 * NS, 2.5 * NS, *delays)
    base, change = (high, low - high) if held_high else (low, high - low)
    flipped = _uneven_ring(time, lambda t: base + change * inside, 0.44)
    held = _uneven_ring(time, lambda t: np.full(t.size, base), 0.44)
    times, differences = sequence_differences(flipped, held, 0.6, 50 * NS, (0.0, 80 * NS))
    coarse = np.arange(-400e-12, 1500e-12, 20e-12)
    first, second, rate = train_delays(times, differences, starts, ends, coarse, coarse)
    assert (first, second) == pytest.approx(delays, abs=15e-12)
    assert rate == pytest.approx(change, rel=0.02)


def test_train_without_a_change_fails():
    time = np.arange(0, 140 * NS, 5e-12)
    _, starts, ends = _train(time, 50 * NS, 5 * NS, 2.5 * NS, 0.0, 0.0)
    held = _uneven_ring(time, lambda t: np.full(t.size, 60e6), 0.44)
    times, differences = sequence_differences(held, held, 0.6, 50 * NS, (0.0, 80 * NS))
    with pytest.raises(MeasureError):
        train_delays(times, differences, starts, ends, np.arange(-400e-12, 1500e-12, 20e-12), np.arange(-400e-12, 1500e-12, 20e-12))


def test_delay_beyond_the_candidates_fails():
    time = np.arange(0, 140 * NS, 5e-12)
    inside, starts, ends = _train(time, 50 * NS, 5 * NS, 2.5 * NS, 1.0 * NS, 1.0 * NS)
    flipped = _uneven_ring(time, lambda t: 20e6 + 40e6 * inside, 0.44)
    held = _uneven_ring(time, lambda t: np.full(t.size, 20e6), 0.44)
    times, differences = sequence_differences(flipped, held, 0.6, 50 * NS, (0.0, 80 * NS))
    grid = np.arange(-400e-12, 500e-12, 20e-12)
    with pytest.raises(MeasureError):
        train_delays(times, differences, starts, ends, grid, grid)


def test_runs_that_part_before_the_change_fail():
    time = np.arange(0, 140 * NS, 5e-12)
    flipped = _uneven_ring(time, lambda t: np.full(t.size, 61e6), 0.44)
    held = _uneven_ring(time, lambda t: np.full(t.size, 60e6), 0.44)
    with pytest.raises(MeasureError):
        sequence_differences(flipped, held, 0.6, 50 * NS, (0.0, 80 * NS))
