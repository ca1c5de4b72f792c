import math

import numpy as np
import pytest

from mautap import model
from mautap.envelope import envelope_spectrum, first_sidelobe
from mautap.model import ModelError, ModelInputs, UnitEdge
from mautap.waveform import WaveformError

TAU = 250e-12
WIDTH = 2.0e-9


def inputs(**changes):
    values = dict(
        rise_delays=[TAU] * 7, fall_delays=[TAU] * 7, pulse_width=WIDTH,
        mismatch_sigma=0.0, mismatch_correlation=0.0,
        span_sensitivity=(0.0, 0.0), width_sensitivity=0.0,
        supply=1.8, ripple_pp=0.1, ripple_frequency=20e6, jitter=0.0,
        edge_rise=UnitEdge.ramp(0.0), edge_fall=UnitEdge.ramp(0.0),
    )
    values.update(changes)
    return ModelInputs.from_mapping(values)


def closed_form(frequency, onsets, width=WIDTH, ramp=0.0):
    """|H(f)| / |H(0)| of equal rectangles with linear edges of the given full ramp time."""
    phasors = np.exp(-2j * np.pi * np.outer(frequency, onsets)).sum(axis=1)
    return np.abs(np.sinc(frequency * width) * np.sinc(frequency * ramp) * phasors) / len(onsets)


def closed_sidelobe(onsets, ramp=0.0):
    frequency = np.arange(0.0, 1.5e9, 1e6)
    magnitude = closed_form(frequency, onsets, ramp=ramp)
    magnitude[0] = 1.0
    return first_sidelobe(frequency, magnitude)


# known answers

def test_ideal_pulse_over_eight_taps():
    dbc, peak, null = model.sidelobe(inputs())
    assert dbc == pytest.approx(-26.06, abs=0.05)
    assert peak == pytest.approx(0.717e9, abs=2e6)
    assert null == pytest.approx(0.5e9, abs=2e6)


def test_spectrum_is_the_closed_form():
    frequency, magnitude = model.spectrum(inputs())
    assert magnitude[0] == pytest.approx(8 * WIDTH, rel=1e-12)
    pick = np.searchsorted(frequency, [0.1e9, 0.3e9, 0.717e9, 1.2e9])
    expected = closed_form(frequency[pick], TAU * np.arange(8))
    assert magnitude[pick] / magnitude[0] == pytest.approx(expected, abs=1e-9)


def test_linear_edges_multiply_by_their_sinc():
    ten_ninety = 60e-12
    edge = UnitEdge.ramp(ten_ninety)
    assert edge.ten_ninety() == pytest.approx(ten_ninety, rel=1e-9)
    got = model.sidelobe(inputs(edge_rise=edge, edge_fall=edge))
    expected = closed_sidelobe(TAU * np.arange(8), ramp=ten_ninety / 0.8)
    assert got[0] == pytest.approx(expected[0], abs=0.01)
    assert got[0] < model.sidelobe(inputs())[0]


def test_spectrum_agrees_with_fft_of_the_envelope():
    rises = [250e-12, 240e-12, 262e-12, 250e-12, 245e-12, 255e-12, 250e-12]
    falls = [244e-12, 250e-12, 250e-12, 258e-12, 250e-12, 246e-12, 252e-12]
    time = np.arange(-80e-12, 650e-12, 10e-12)
    shaped = UnitEdge(time, np.clip((time + 60e-12) / 600e-12, 0, 1) ** 1.5)
    case = inputs(rise_delays=rises, fall_delays=falls, pulse_width=1.95e-9, edge_rise=shaped,
                  edge_fall=UnitEdge.ramp(45e-12, centre=120e-12))
    grid = np.arange(-1e-9, 6e-9, 0.5e-12)
    fft = first_sidelobe(*envelope_spectrum(grid, model.envelope(case, grid), grid[0], grid[-1], 0.0,
                                            step=0.5e-12))
    assert model.sidelobe(case)[0] == pytest.approx(fft[0], abs=0.02)
    assert model.sidelobe(case)[1] == pytest.approx(fft[1], abs=3e6)


def test_doubled_tap_delay_raises_sidelobe_and_lowers_null():
    doubled = [TAU] * 7
    doubled[3] = 2 * TAU
    nominal = model.sidelobe(inputs())
    dbc, _, null = model.sidelobe(inputs(rise_delays=doubled, fall_delays=doubled))
    assert dbc > nominal[0] + 3
    assert null < nominal[2] - 50e6


def test_rise_delays_set_the_on_edges():
    # area of the envelope: falling taps early shorten every unit
    frequency, magnitude = model.spectrum(inputs(fall_delays=[200e-12] * 7))
    assert magnitude[0] == pytest.approx(8 * WIDTH - 28 * 50e-12, rel=1e-12)
    frequency, magnitude = model.spectrum(inputs(rise_delays=[200e-12] * 7))
    assert magnitude[0] == pytest.approx(8 * WIDTH + 28 * 50e-12, rel=1e-12)


def test_late_off_edge_of_the_summer_lengthens_the_envelope():
    late = UnitEdge.ramp(50e-12, centre=30e-12)
    _, magnitude = model.spectrum(inputs(edge_fall=late))
    assert magnitude[0] == pytest.approx(8 * (WIDTH + 30e-12), rel=1e-12)


# edges from waveforms

def test_edge_from_rising_and_falling_waveforms():
    time = np.arange(0, 2e-9, 1e-12)
    rising = 0.9 + 0.09 * np.clip((time - 1.0e-9) / 100e-12, 0, 1)
    edge = UnitEdge.from_waveform(time, rising, 0.95e-9, 0.1e-9, 0.5e-9)
    assert edge.ten_ninety() == pytest.approx(80e-12, abs=1e-13)
    assert edge.centre == pytest.approx(100e-12, abs=1e-13)
    falling = 1.8 - rising
    assert UnitEdge.from_waveform(time, falling, 0.95e-9, 0.1e-9, 0.5e-9).centre == pytest.approx(edge.centre)


def test_edge_waveform_must_cover_and_move():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(WaveformError):
        UnitEdge.from_waveform(time, np.full_like(time, 0.9), 0.5e-9, 0.1e-9, 0.3e-9)
    with pytest.raises(WaveformError):
        UnitEdge.from_waveform(time, time * 1e9, 0.8e-9, 0.1e-9, 0.5e-9)
    with pytest.raises(WaveformError):
        UnitEdge.from_waveform(time[:-5], time * 1e9, 0.5e-9, 0.1e-9, 0.3e-9)


# draws

def test_draws_without_spread_give_the_nominal_value():
    case = inputs(span_sensitivity=(-0.4, 0.3), width_sensitivity=-0.5, ripple_pp=0.0,
                  edge_rise=UnitEdge.ramp(60e-12))
    assert model.sidelobe_percentile(case) == pytest.approx(model.sidelobe(case)[0], abs=1e-9)
    assert np.ptp(model.sidelobe_draws(case, draws=50)) < 1e-9


def test_equal_supply_terms_only_rescale_time():
    case = inputs(span_sensitivity=(-0.5, -0.5), width_sensitivity=-0.5)
    assert model.sidelobe_percentile(case, draws=200) == pytest.approx(model.sidelobe(case)[0], abs=0.01)


def test_ripple_on_the_width_alone_acts_as_a_width_error():
    # 0.18 V pp on 1.8 V moves the chip pulse by 5 % either way
    case = inputs(width_sensitivity=1.0, ripple_pp=0.18)
    draws = model.sidelobe_draws(case, draws=200)
    assert draws.max() == pytest.approx(model.sidelobe(case)[0], abs=0.01)
    longest = model.sidelobe(inputs(pulse_width=1.05 * WIDTH))[0]
    assert draws.min() == pytest.approx(longest, abs=0.01)


def test_larger_mismatch_ranks_worse_in_both_orders():
    small, large = inputs(mismatch_sigma=0.02), inputs(mismatch_sigma=0.05)
    for cases in ([small, large], [large, small]):
        values = [model.sidelobe_percentile(case, draws=300) for case in cases]
        assert cases[int(np.argmax(values))] is large
    assert max(values) == pytest.approx(-25.5, abs=0.3)


def test_draws_repeat_with_their_seed():
    case = inputs(mismatch_sigma=0.03, jitter=1e-12)
    first = model.sidelobe_draws(case, draws=100, seed=7)
    assert np.array_equal(first, model.sidelobe_draws(case, draws=100, seed=7))
    assert not np.array_equal(first, model.sidelobe_draws(case, draws=100, seed=8))


# inputs

def test_missing_and_unknown_inputs_fail():
    values = dict(inputs().__dict__)
    del values["jitter"]
    with pytest.raises(ModelError, match="jitter"):
        ModelInputs.from_mapping(values)
    with pytest.raises(ModelError, match="colour"):
        ModelInputs.from_mapping(dict(inputs().__dict__, colour=1))
    with pytest.raises(TypeError):
        ModelInputs(rise_delays=[TAU] * 7)


@pytest.mark.parametrize("name, value", [
    ("rise_delays", [TAU] * 6),
    ("rise_delays", [TAU] * 6 + [math.nan]),
    ("fall_delays", "250p"),
    ("fall_delays", [TAU] * 6 + [-TAU]),
    ("pulse_width", "2n"),
    ("pulse_width", math.inf),
    ("pulse_width", None),
    ("mismatch_sigma", -0.01),
    ("mismatch_correlation", 1.5),
    ("span_sensitivity", 0.3),
    ("width_sensitivity", True),
    ("supply", 0.0),
    ("jitter", math.nan),
    ("edge_rise", 60e-12),
])
def test_garbled_inputs_fail(name, value):
    with pytest.raises(ModelError):
        inputs(**{name: value})


def test_garbled_edges_fail():
    with pytest.raises(ModelError):
        UnitEdge(np.array([0.0, 1e-12, 2e-12]), np.array([0.0, 0.5, 0.9]))
    with pytest.raises(ModelError):
        UnitEdge(np.array([0.0, 2e-12, 1e-12]), np.array([0.0, 0.5, 1.0]))
    with pytest.raises(ModelError):
        UnitEdge.ramp(-1e-12)
