import numpy as np
import pytest

from mautap.waveform import (
    WaveformError, fitted_swing, interval_means, supply_sensitivity, supply_terms, tap_edges,
)

PS = 1e-12
MID = 0.9
RIPPLE_FREQUENCY = 20e6


def rippled_supply(time, mean=1.8, peak_to_peak=0.1):
    return mean + peak_to_peak / 2 * np.sin(2 * np.pi * RIPPLE_FREQUENCY * time)


def sine_mean(start, stop, mean=1.8, peak_to_peak=0.1):
    omega = 2 * np.pi * RIPPLE_FREQUENCY
    return mean + peak_to_peak / 2 * (np.cos(omega * start) - np.cos(omega * stop)) / (omega * (stop - start))


# interval means

def test_interval_means_of_a_ramp_on_an_uneven_grid():
    time = np.array([0.0, 0.3, 1.0, 1.1, 2.5, 4.0])
    means = interval_means(time, 2 * time, [0.0, 0.2, 1.05], [4.0, 1.2, 3.0])
    assert means == pytest.approx([4.0, 1.4, 4.05])


def test_interval_means_of_the_ripple():
    time = np.arange(0.0, 100e-9, 5 * PS)
    starts = np.array([3e-9, 20e-9, 41e-9, 60e-9])
    stops = starts + np.array([1.75e-9, 1.75e-9, 3.5e-9, 12.5e-9])
    means = interval_means(time, rippled_supply(time), starts, stops)
    assert means == pytest.approx(sine_mean(starts, stops), abs=1e-6)

    # a quarter period around the peak averages to 0.9 of its height, not to the sample at its middle
    peak = 12.5e-9
    quarter = interval_means(time, rippled_supply(time), [peak - 6.25e-9], [peak + 6.25e-9])
    assert quarter == pytest.approx([1.8 + 0.05 * 2 * np.sqrt(2) / np.pi], abs=1e-6)


@pytest.mark.parametrize("starts, stops, message", [
    ([1.0], [1.0], "at or before"),
    ([2.0], [1.0], "at or before"),
    ([-0.5], [1.0], "outside"),
    ([1.0], [5.0], "outside"),
    ([np.nan], [1.0], "not finite"),
    ([1.0, 2.0], [3.0], "equal length"),
    ([], [], "not empty"),
])
def test_interval_means_refuse_bad_intervals(starts, stops, message):
    time = np.linspace(0.0, 4.0, 9)
    with pytest.raises(WaveformError, match=message):
        interval_means(time, time, starts, stops)


def test_interval_means_refuse_a_bad_waveform():
    with pytest.raises(WaveformError):
        interval_means([0.0, 1.0, 2.0], [1.0, 2.0], [0.5], [1.5])
    with pytest.raises(WaveformError):
        interval_means([0.0], [1.0], [0.0], [0.0])


# sensitivity

@pytest.mark.parametrize("exponent", [-0.94, -2.3, 0.3, -0.15])
def test_sensitivity_of_a_power_law(exponent):
    supply = rippled_supply(np.linspace(0.0, 200e-9, 25))
    spans = 1750 * PS * (supply / 1.8) ** exponent
    assert supply_sensitivity(spans, supply) == pytest.approx(exponent, rel=1e-9)


def test_sensitivity_is_a_least_squares_fit():
    supply = np.array([1.75, 1.80, 1.85, 1.80])
    spans = np.array([1.0, 1.1, 1.0, 0.9])
    x = np.log(supply) - np.log(supply).mean()
    assert supply_sensitivity(spans, supply) == pytest.approx(
        np.sum(x * np.log(spans)) / np.sum(x * x), rel=1e-12)


@pytest.mark.parametrize("spans, supply, message", [
    ([1.0, 1.1], [1.75, 1.85], "too few"),
    ([1.0, 1.1, 1.2], [1.8, 1.8, 1.8], "does not move"),
    ([1.0, np.nan, 1.2], [1.75, 1.8, 1.85], "not finite"),
    ([1.0, 1.1, 1.2], [1.75, np.inf, 1.85], "not finite"),
    ([1.0, 0.0, 1.2], [1.75, 1.8, 1.85], "not positive"),
    ([1.0, 1.1, 1.2], [1.75, 1.8], "equal length"),
])
def test_sensitivity_refuses_bad_input(spans, supply, message):
    with pytest.raises(WaveformError, match=message):
        supply_sensitivity(spans, supply)


# signed swing

def test_swing_for_100_mv():
    supply = rippled_supply(np.linspace(0.0, 200e-9, 81))
    spans = 1750 * PS * (supply / 1.8) ** -1.0
    swing = fitted_swing(spans, supply, 0.1)
    assert swing == pytest.approx(-1750 * PS * 0.1 / 1.8, rel=2e-3)
    assert abs(swing) == pytest.approx(np.ptp(spans), rel=2e-3)
    assert fitted_swing(spans, supply, 0.05) == pytest.approx(swing / 2)

    rising = 1750 * PS * (supply / 1.8) ** 0.5
    assert fitted_swing(rising, supply, 0.1) == pytest.approx(0.5 * 1750 * PS * 0.1 / 1.8, rel=2e-3)


@pytest.mark.parametrize("ripple", [0.0, -0.1, np.nan])
def test_swing_refuses_a_bad_ripple(ripple):
    supply = rippled_supply(np.linspace(0.0, 200e-9, 25))
    with pytest.raises(WaveformError, match="ripple"):
        fitted_swing(1750 * PS * supply / 1.8, supply, ripple)


# terms

def test_terms_are_signed_differences():
    assert supply_terms(-0.9, -0.5, -0.2) == pytest.approx(
        {"reference": -0.4, "dac_mirror": -0.3, "stages": -0.2})
    assert supply_terms(0.25, -0.5, 0.3) == pytest.approx(
        {"reference": 0.75, "dac_mirror": -0.8, "stages": 0.3})
    terms = supply_terms(-97e-12, 40e-12, 106e-12)
    assert sum(terms.values()) == pytest.approx(-97e-12)
    assert terms["reference"] == pytest.approx(-137e-12)


@pytest.mark.parametrize("values", [(None, -0.5, -0.2), (-0.9, "x", -0.2), (-0.9, -0.5, np.nan)])
def test_terms_refuse_a_missing_value(values):
    with pytest.raises(WaveformError):
        supply_terms(*values)


# from tap waveforms

def test_sensitivity_from_rippled_taps(synth):
    """Each edge's unit delay follows the supply over its own span, rising and falling edges unlike."""
    exponents, nominal = {"rise": -1.2, "fall": 0.4}, 250 * PS
    starts = 1e-9 + synth.PERIOD * np.arange(28)
    time = synth.time_grid(starts[-1] + synth.PERIOD, step=5 * PS)

    # unit delays from the supply averaged over each span, found by iteration
    firsts = {"rise": starts, "fall": starts + synth.CHIP}
    delays = {}
    for edge, exponent in exponents.items():
        delays[edge] = np.full(starts.size, nominal)
        for _ in range(5):
            mean = sine_mean(firsts[edge], firsts[edge] + 7 * delays[edge])
            delays[edge] = nominal * (mean / 1.8) ** exponent

    taps = [synth.edge_wave(time, firsts["rise"] + tap * delays["rise"], firsts["fall"] + tap * delays["fall"])
            for tap in range(8)]
    for edge, exponent in exponents.items():
        edges = tap_edges(time, taps, MID, edge)
        assert len(edges) == starts.size
        supply = interval_means(time, rippled_supply(time), edges[:, 0], edges[:, -1])
        spans = edges[:, -1] - edges[:, 0]
        assert spans == pytest.approx(7 * delays[edge], abs=0.1 * PS)
        assert supply_sensitivity(spans, supply) == pytest.approx(exponent, rel=0.01)
