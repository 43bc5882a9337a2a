import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402


def damped(f0, q, times, offset=0.0, phase=0.3):
    sigma = 2 * math.pi * f0 / (2 * q)
    omega_d = math.sqrt((2 * math.pi * f0) ** 2 - sigma ** 2)
    return 0.1 * np.exp(-sigma * times) * np.sin(omega_d * times + phase) + offset


def uneven(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_ringdown_gives_natural_frequency_not_damped():
    times = uneven(6e-3, 4000)
    f0, q = measure.ringdown(times, damped(2000, 5, times, offset=0.013), 0.2e-3, 5.5e-3, 2000)
    assert f0 == pytest.approx(2000, rel=5e-4)
    assert q == pytest.approx(5, rel=5e-3)


def test_ringdown_separates_q_values():
    times = uneven(12e-3, 6000)
    low = measure.ringdown(times, damped(1000, 2, times), 0.5e-3, 10e-3, 1000)
    high = measure.ringdown(times, damped(1000, 10, times), 0.5e-3, 10e-3, 1000)
    assert low[1] == pytest.approx(2, rel=5e-3)
    assert high[1] == pytest.approx(10, rel=5e-3)


def test_ringdown_refuses_a_plain_sine_growth_and_flat_line():
    times = np.linspace(0, 5e-3, 2001)
    with pytest.raises(measure.MeasureError):
        measure.ringdown(times, 0.1 * np.exp(500 * times) * np.sin(2 * math.pi * 2000 * times), 0, 5e-3, 2000)
    with pytest.raises(measure.MeasureError):
        measure.ringdown(times, np.full_like(times, 0.4), 0, 5e-3, 2000)


def test_settling_finds_the_last_exit_from_the_band():
    times = np.linspace(0, 30e-3, 30001)
    wave = 0.2 * (1 - np.exp(-times / 2e-3))
    settled, final = measure.settling(times, wave, 0, 30e-3, 2e-3)
    assert final == pytest.approx(0.2, rel=1e-3)
    assert settled == pytest.approx(2e-3 * math.log(100), rel=2e-2)


def test_settling_reports_none_when_still_moving_and_signs_do_not_matter():
    times = np.linspace(0, 30e-3, 3001)
    ramp = 0.01 + times * 5
    assert measure.settling(times, ramp, 0, 30e-3, 2e-3)[0] is None
    falling = -0.2 * (1 - np.exp(-times / 2e-3))
    settled, final = measure.settling(times, falling, 0, 30e-3, 2e-3)
    assert final == pytest.approx(-0.2, rel=1e-3)
    assert settled == pytest.approx(2e-3 * math.log(100), rel=2e-2)


def test_overshoot_is_measured_in_the_direction_of_approach():
    times = np.linspace(0, 20e-3, 20001)
    rising = 0.2 * (1 - np.exp(-times / 1e-3) * np.cos(2 * math.pi * 200 * times))
    assert measure.overshoot(times, rising, 0, 20e-3, 0.2) == pytest.approx(
        np.max(rising - 0.2) / 0.2, rel=1e-6)
    falling = 0.4 - rising
    assert measure.overshoot(times, falling, 0, 20e-3, 0.2) == pytest.approx(
        np.max(rising - 0.2) / 0.2, rel=1e-6)
    assert measure.overshoot(times, 0.2 * (1 - np.exp(-times / 1e-3)), 0, 20e-3, 0.2) == 0


def test_ripple_is_half_the_peak_to_peak():
    times = np.linspace(0, 10e-3, 10001)
    wave = 0.2 + 0.001 * np.sin(2 * math.pi * 4000 * times)
    assert measure.ripple(times, wave, 0, 10e-3, 0.2) == pytest.approx(0.005, rel=1e-3)


def test_thd_of_known_harmonics():
    times = np.linspace(0, 10e-3, 20001)
    wave = 0.1 * np.sin(2 * math.pi * 1000 * times) + 0.001 * np.sin(2 * math.pi * 3000 * times) \
        + 0.0005 * np.cos(2 * math.pi * 2000 * times)
    amplitudes = measure.harmonics(times, wave, 0, 10, 1000)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.0005, rel=1e-2)
    assert amplitudes[2] == pytest.approx(0.001, rel=1e-2)
    assert measure.thd_dbc(amplitudes) == pytest.approx(10 * math.log10((1e-6 + 2.5e-7) / 1e-2), abs=0.05)


def test_spectrum_needs_whole_periods_inside_the_run():
    times = np.linspace(0, 5e-3, 5001)
    wave = np.sin(2 * math.pi * 1000 * times)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(times, wave, 0, 2.5, 1000)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(times, wave, 0, 10, 1000)


def test_average_of_a_known_current():
    times = np.linspace(0, 1e-3, 1001)
    assert measure.average(times, 100e-6 + 10e-6 * np.sin(2 * math.pi * 5000 * times), 0, 1e-3) == pytest.approx(100e-6, rel=1e-4)


@pytest.mark.parametrize("times, values", [
    (np.array([0.0, 1.0, 2.0]), np.array([1.0, 2.0, 3.0])),
    (np.array([0.0, 2.0, 1.0, 3.0, 4.0]), np.zeros(5)),
    (np.linspace(0, 1, 10), np.array([0.0] * 9 + [math.nan])),
    (np.linspace(0, 1, 10), np.zeros(9)),
])
def test_garbled_waves_fail(times, values):
    with pytest.raises(measure.MeasureError):
        measure.average(times, values, 0, 0.5)
