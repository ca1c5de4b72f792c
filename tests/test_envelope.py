import numpy as np
import pytest

from mautap.envelope import (
    baseline_levels, count_steps, envelope_spectrum, first_sidelobe, rising_plateaus,
    step_sizes, window_mean,
)
from mautap.waveform import WaveformError, crossings

T = 2.0e-9
TAU = 250e-12
BASE = 0.9
SCALE = 0.4


def closed_form(frequency, onsets, width=T):
    """|H(f)| / |H(0)| of eight rectangles of the given width starting at the onsets."""
    phasors = np.exp(-2j * np.pi * np.outer(frequency, onsets)).sum(axis=1)
    return np.abs(np.sinc(frequency * width) * phasors) / len(onsets)


def closed_sidelobe(onsets, width=T):
    frequency = np.arange(1e6, 2e9, 1e4)
    magnitude = closed_form(frequency, onsets, width)
    null = frequency[np.argmax(np.diff(magnitude) > 0)]
    band = (frequency >= null) & (frequency <= 2 * null)
    peak = np.flatnonzero(band)[np.argmax(magnitude[band])]
    return 20 * np.log10(magnitude[peak]), frequency[peak], null


def measured_sidelobe(time, env, start=0.0, stop=None):
    stop = time[-1] if stop is None else stop
    frequency, magnitude = envelope_spectrum(time, env, start, stop, BASE)
    assert frequency[1] <= 1e6
    return first_sidelobe(frequency, magnitude)


# spectrum

def test_closed_form_of_nominal_pulse():
    onsets = TAU * np.arange(8)
    frequency = np.arange(0.4e9, 1.1e9, 1e4)
    product = np.abs(np.sinc(frequency * T) * np.sin(8 * np.pi * frequency * TAU)
                     / (8 * np.sin(np.pi * frequency * TAU)))
    assert closed_form(frequency, onsets) == pytest.approx(product, abs=1e-12)

    dbc, peak, null = closed_sidelobe(onsets)
    assert dbc == pytest.approx(-26.06, abs=0.005)
    assert peak == pytest.approx(0.717e9, abs=1e6)
    assert null == pytest.approx(0.5e9, abs=1e5)


def test_ideal_trapezoid_sidelobe(synth):
    time, env = synth.ideal_envelope()
    dbc, peak, null = measured_sidelobe(time, env)
    expected_dbc, expected_peak, _ = closed_sidelobe(TAU * np.arange(8))
    assert dbc == pytest.approx(expected_dbc, abs=0.05)
    assert peak == pytest.approx(expected_peak, abs=5e6)
    assert null == pytest.approx(0.5e9, abs=2e6)


def test_sidelobe_with_finite_edges(synth):
    time, taps = synth.tap_waves(pulses=1, stop=8e-9, edge=30e-12, jitter=0.3)
    env = synth.smooth_envelope(time, taps)
    dbc, peak, _ = measured_sidelobe(time, env, 0.5e-9, 5.5e-9)
    assert dbc == pytest.approx(-26.06, abs=0.05)
    assert peak == pytest.approx(0.717e9, abs=5e6)


def test_single_rectangle_sinc():
    time = np.arange(6001) * 1e-12
    env = BASE + SCALE * ((time >= 1e-9) & (time < 3e-9))
    dbc, peak, null = measured_sidelobe(time, env)
    assert dbc == pytest.approx(-13.26, abs=0.02)
    assert peak == pytest.approx(1.4303 / T, abs=2e6)
    assert null == pytest.approx(1 / T, abs=2e6)


def test_doubled_delay_sidelobe_is_worse(synth):
    delays = [250, 250, 250, 500, 250, 250, 250]
    time, env = synth.ideal_envelope(delays_ps=delays)
    dbc, peak, _ = measured_sidelobe(time, env)
    onsets = np.concatenate([[0], np.cumsum(delays)]) * 1e-12
    expected_dbc, expected_peak, _ = closed_sidelobe(onsets)
    assert dbc == pytest.approx(expected_dbc, abs=0.05)
    assert peak == pytest.approx(expected_peak, abs=5e6)

    ideal_dbc, _, _ = measured_sidelobe(*synth.ideal_envelope())
    assert dbc > ideal_dbc + 3.0
    assert dbc > -24


def test_baseline_is_subtracted(synth):
    time, env = synth.ideal_envelope()
    frequency, magnitude = envelope_spectrum(time, env, 0.0, time[-1], BASE)
    assert magnitude[0] == pytest.approx(SCALE * T, rel=1e-6)
    shifted = envelope_spectrum(time, env + 0.3, 0.0, time[-1], BASE + 0.3)[1]
    np.testing.assert_allclose(shifted, magnitude, rtol=1e-9, atol=1e-18)
    wrong = envelope_spectrum(time, env, 0.0, time[-1], BASE - 0.01)[1]
    assert wrong[0] == pytest.approx(SCALE * T + 0.01 * time[-1], rel=1e-3)


def test_window_outside_run_raises(synth):
    time, env = synth.ideal_envelope()
    with pytest.raises(WaveformError, match="outside"):
        envelope_spectrum(time, env, 1e-9, time[-1] + 1e-9, BASE)
    with pytest.raises(WaveformError, match="empty"):
        envelope_spectrum(time, env, 3e-9, 2e-9, BASE)


def test_sidelobe_band_ends_at_twice_the_null():
    frequency = np.arange(0.0, 400e6, 1e6)
    magnitude = np.interp(frequency, [0, 100e6, 150e6, 180e6, 250e6, 400e6],
                          [1.0, 0.01, 0.1, 0.02, 0.3, 0.01])
    dbc, peak, null = first_sidelobe(frequency, 2.0 * magnitude)
    assert null == 100e6
    assert peak == 150e6
    assert dbc == pytest.approx(-20.0)


def test_ripple_on_the_main_lobe_is_no_null():
    frequency = np.arange(0.0, 400e6, 1e6)
    magnitude = np.interp(frequency, [0, 100e6, 150e6, 180e6, 250e6, 400e6],
                          [1.0, 0.01, 0.1, 0.02, 0.3, 0.01])
    magnitude[1] = 1.001
    dbc, peak, null = first_sidelobe(frequency, magnitude)
    assert null == 100e6
    assert dbc == pytest.approx(-20.0)


def test_flat_spectrum_has_no_null():
    with pytest.raises(WaveformError):
        first_sidelobe(np.linspace(0, 1e9, 11), np.linspace(1, 0.1, 11))
    with pytest.raises(WaveformError):
        first_sidelobe(np.linspace(0, 1e9, 11), np.zeros(11))


# steps

def test_nominal_pulse_has_eight_equal_steps(synth):
    time, env = synth.ideal_envelope()
    assert count_steps(time, env, 0.0, time[-1], BASE, SCALE) == 8
    steps = step_sizes(time, env, 0.0, time[-1], BASE, SCALE)
    assert steps == pytest.approx(SCALE / 8, abs=1e-9)

    plateaus = rising_plateaus(time, env, 0.0, time[-1], BASE, SCALE)
    assert plateaus[-1].level == pytest.approx(BASE + SCALE)
    assert plateaus[0].start == pytest.approx(1e-9, abs=20e-12)
    assert plateaus[-1].start == pytest.approx(2.75e-9, abs=20e-12)


def test_short_chip_pulse_has_seven_steps(synth):
    time, env = synth.ideal_envelope(width_ps=1600)
    assert count_steps(time, env, 0.0, time[-1], BASE, SCALE) == 7
    assert step_sizes(time, env, 0.0, time[-1], BASE, SCALE) == pytest.approx(SCALE / 8, abs=1e-9)


@pytest.mark.parametrize("width, steps", [(2.0e-9, 8), (1.6e-9, 7)])
def test_steps_with_finite_edges(synth, width, steps):
    time, taps = synth.tap_waves(pulses=1, stop=8e-9, width=width, edge=30e-12, jitter=0.3)
    env = synth.smooth_envelope(time, taps)
    assert count_steps(time, env, 0.5e-9, 6e-9, BASE, SCALE) == steps
    assert step_sizes(time, env, 0.5e-9, 6e-9, BASE, SCALE) == pytest.approx(SCALE / 8, rel=1e-3)


def test_weak_unit_breaks_step_budget(synth):
    time, taps = synth.tap_waves(pulses=1, stop=8e-9)
    taps[5] = 0.9 * taps[5]
    env = synth.smooth_envelope(time, taps)
    steps = step_sizes(time, env, 0.5e-9, 6e-9, BASE, SCALE)
    assert len(steps) == 8
    assert steps[5] == pytest.approx(0.9 * SCALE / 8, rel=1e-3)
    budget = np.abs(steps - SCALE / 8) <= 0.05 * SCALE / 8
    assert budget.tolist() == [True] * 5 + [False] + [True] * 2


def test_falling_envelope_counts_with_negative_scale(synth):
    time, env = synth.ideal_envelope()
    mirrored = 2 * BASE - env
    assert count_steps(time, mirrored, 0.0, time[-1], BASE, -SCALE) == 8
    assert step_sizes(time, mirrored, 0.0, time[-1], BASE, -SCALE) == pytest.approx(-SCALE / 8)


def test_doubled_delay_loses_the_top_step(synth):
    # with a 2 ns span the last unit switches on as the first one switches off
    time, env = synth.ideal_envelope(delays_ps=[250, 250, 250, 500, 250, 250, 250])
    plateaus = rising_plateaus(time, env, 0.0, time[-1], BASE, SCALE)
    assert len(plateaus) == 7
    assert plateaus[-1].level == pytest.approx(BASE + 7 * SCALE / 8)
    lengths = np.array([plateau.stop - plateau.start for plateau in plateaus[:-1]])
    assert np.argmax(lengths) == 3
    assert lengths[3] == pytest.approx(2 * lengths[2], rel=0.1)


# rest level

def test_window_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    volts = np.array([0.0, 0.0, 3.0, 0.0, 0.0])
    assert window_mean(time, volts, 0.0, 4.0) == pytest.approx(0.3 / 2 / 4.0 * 2)
    with pytest.raises(WaveformError):
        window_mean(time, volts, -1.0, 1.0)


def test_steady_stream_rests_at_mid_rail(synth):
    time, taps = synth.tap_waves(pulses=8)
    env = synth.smooth_envelope(time, taps)
    starts = crossings(time, taps[0], 0.9, "rise") - 50e-12
    levels = baseline_levels(time, env, starts, 0.5e-9)
    assert levels == pytest.approx(synth.VDD / 2, abs=1e-12)


def test_drifting_rest_level_is_reported(synth):
    time, taps = synth.tap_waves(pulses=8)
    drift = 2e-3 / synth.PERIOD
    env = synth.smooth_envelope(time, taps) + drift * time
    starts = crossings(time, taps[0], 0.9, "rise") - 50e-12
    levels = baseline_levels(time, env, starts, 0.5e-9)
    assert len(levels) == 8
    assert levels == pytest.approx(synth.VDD / 2 + drift * (starts - 0.25e-9), abs=1e-9)
    assert levels[-1] - levels[0] == pytest.approx(14e-3, abs=1e-6)
    assert np.abs(levels - synth.VDD / 2).max() > 14e-3

    with pytest.raises(WaveformError):
        baseline_levels(time, env, [0.2e-9], 0.5e-9)
