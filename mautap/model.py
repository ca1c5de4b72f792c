"""Envelope model of the shaper: eight unit steps, one per tap, each turned on by its tap's
rising edge and off by its falling edge, and shaped by the summer's unit edge.

Tap k rises at R_k and falls at F_k (k = 0..7):

    R_k = sum of the first k rising stage delays
    F_k = W + sum of the first k falling stage delays

where W is the chip pulse at tap0. With the summer's normalised unit steps s_r and
s_f, whose derivatives have the spectra E_r and E_f and the centres m_r and m_f,

    env(t) = sum_k [ s_r(t - R_k) - s_f(t - F_k) ]
    H(f)   = sum_k [ E_r(f) exp(-j w R_k) - E_f(f) exp(-j w F_k) ] / (j w)
    H(0)   = sum_k [ (F_k + m_f) - (R_k + m_r) ]

The first sidelobe is taken from |H(f)| / |H(0)| by mautap.envelope.first_sidelobe.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

from mautap.envelope import first_sidelobe
from mautap.waveform import WaveformError

TAPS = 8
STAGES = TAPS - 1
DRAWS = 1000
SEED = 20261220
PERCENTILE = 95
STEP = 1e6


class ModelError(ValueError):
    """An input of the model is missing, garbled or out of range."""


def _number(name, value, low=None, high=None, strict=False):
    if isinstance(value, (bool, str, bytes)) or value is None:
        raise ModelError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite ({number})")
    if low is not None and (number <= low if strict else number < low):
        raise ModelError(f"{name} must be {'above' if strict else 'at least'} {low:g}, not {number:g}")
    if high is not None and number > high:
        raise ModelError(f"{name} must be at most {high:g}, not {number:g}")
    return number


def _vector(name, values, length, positive=True):
    if isinstance(values, (str, bytes)) or values is None:
        raise ModelError(f"{name} must be {length} numbers, not {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise ModelError(f"{name} must be {length} numbers, not {values!r}") from None
    if len(items) != length:
        raise ModelError(f"{name} must hold {length} numbers, not {len(items)}")
    return np.array([_number(f"{name}[{index}]", item, 0.0 if positive else None, strict=positive)
                     for index, item in enumerate(items)])


# summer unit edge

@dataclass(frozen=True, eq=False)
class UnitEdge:
    """Normalised step of the envelope for one unit, piecewise linear in time.

    time is in seconds from the tap's mid-level crossing and step goes from 0 to 1,
    for a falling tap as well (the step is then subtracted). Repeated times make a jump.
    """

    time: np.ndarray
    step: np.ndarray

    def __post_init__(self):
        time = _vector("edge time", self.time, len(self.time) if hasattr(self.time, "__len__") else -1, False)
        step = _vector("edge step", self.step, len(time), False)
        if len(time) < 2:
            raise ModelError("an edge needs at least two points")
        if (np.diff(time) < 0).any():
            raise ModelError("edge time must not decrease")
        if abs(step[0]) > 1e-9 or abs(step[-1] - 1) > 1e-9:
            raise ModelError(f"an edge must go from 0 to 1, not {step[0]:g} to {step[-1]:g}")
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "step", step)

    @classmethod
    def ramp(cls, ten_ninety, centre=0.0):
        """Linear edge with the given 10-90 % time, centred on its crossing; 0 is an ideal step."""
        ten_ninety = _number("edge 10-90 time", ten_ninety, 0.0)
        half = ten_ninety / 0.8 / 2
        return cls(np.array([centre - half, centre + half]), np.array([0.0, 1.0]))

    @classmethod
    def from_waveform(cls, time, volts, crossing, before, after):
        """Edge from a simulated envelope: levels taken at crossing - before and crossing + after."""
        time = np.asarray(time, dtype=float)
        volts = np.asarray(volts, dtype=float)
        if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
            raise WaveformError("edge waveform: time and volts must be one-dimensional and of equal length")
        if not (np.isfinite(time).all() and np.isfinite(volts).all()):
            raise WaveformError("edge waveform is not finite")
        start, stop = crossing - before, crossing + after
        if start < time[0] or stop > time[-1]:
            raise WaveformError("edge waveform does not cover the edge's window")
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(points, time, volts)
        swing = values[-1] - values[0]
        if abs(swing) < 1e-6:
            raise WaveformError("edge waveform does not move")
        return cls(points - crossing, (values - values[0]) / swing)

    @property
    def centre(self):
        """First moment of the edge's derivative, in seconds from the crossing."""
        rise = np.diff(self.step)
        return float(np.sum(rise * (self.time[1:] + self.time[:-1]) / 2))

    def ten_ninety(self):
        return float(self._at(0.9) - self._at(0.1))

    def _at(self, level):
        index = int(np.argmax(self.step >= level))
        if index == 0:
            return float(self.time[0])
        t0, t1 = self.time[index - 1], self.time[index]
        s0, s1 = self.step[index - 1], self.step[index]
        return float(t0 + (level - s0) * (t1 - t0) / (s1 - s0))

    def spectrum(self, frequency):
        """Fourier transform of the step's derivative, exact for a piecewise-linear step."""
        frequency = np.asarray(frequency, dtype=float)
        rise = np.diff(self.step)
        middle = (self.time[1:] + self.time[:-1]) / 2
        width = np.diff(self.time)
        keep = rise != 0
        rise, middle, width = rise[keep], middle[keep], width[keep]
        phase = np.exp(-2j * np.pi * np.outer(frequency, middle))
        return (phase * np.sinc(np.outer(frequency, width))) @ rise


# inputs

@dataclass(frozen=True, eq=False)
class ModelInputs:
    """Everything that the model takes, in SI units.

    span_sensitivity is d ln span / d ln VDD at the ripple frequency for the
    rising and the falling edge, and width_sensitivity the same for the chip
    pulse at tap0. mismatch_sigma is relative to one stage delay, and
    mismatch_correlation joins the rising and falling delay of one stage.
    jitter is the rms of one stage's edge.
    """

    rise_delays: tuple
    fall_delays: tuple
    pulse_width: float
    mismatch_sigma: float
    mismatch_correlation: float
    span_sensitivity: tuple
    width_sensitivity: float
    supply: float
    ripple_pp: float
    ripple_frequency: float
    jitter: float
    edge_rise: UnitEdge
    edge_fall: UnitEdge

    def __post_init__(self):
        checked = {
            "rise_delays": _vector("rise_delays", self.rise_delays, STAGES),
            "fall_delays": _vector("fall_delays", self.fall_delays, STAGES),
            "pulse_width": _number("pulse_width", self.pulse_width, 0.0, strict=True),
            "mismatch_sigma": _number("mismatch_sigma", self.mismatch_sigma, 0.0, 0.5),
            "mismatch_correlation": _number("mismatch_correlation", self.mismatch_correlation, -1.0, 1.0),
            "span_sensitivity": _vector("span_sensitivity", self.span_sensitivity, 2, positive=False),
            "width_sensitivity": _number("width_sensitivity", self.width_sensitivity),
            "supply": _number("supply", self.supply, 0.0, strict=True),
            "ripple_pp": _number("ripple_pp", self.ripple_pp, 0.0),
            "ripple_frequency": _number("ripple_frequency", self.ripple_frequency, 0.0, strict=True),
            "jitter": _number("jitter", self.jitter, 0.0, 1e-9),
        }
        for name in ("edge_rise", "edge_fall"):
            if not isinstance(getattr(self, name), UnitEdge):
                raise ModelError(f"{name} must be a UnitEdge, not {getattr(self, name)!r}")
        for name, value in checked.items():
            object.__setattr__(self, name, value)

    @classmethod
    def from_mapping(cls, values):
        """Inputs from a dict, which must name every field and nothing else."""
        if not isinstance(values, dict):
            raise ModelError(f"model inputs must be a mapping, not {type(values).__name__}")
        names = {field.name for field in fields(cls)}
        missing = sorted(names - set(values))
        unknown = sorted(set(values) - names)
        if missing:
            raise ModelError(f"model inputs miss {', '.join(missing)}")
        if unknown:
            raise ModelError(f"model inputs have unknown {', '.join(unknown)}")
        return cls(**values)

    def span(self):
        """Tap span, tap7 less tap0, of the rising and the falling edge."""
        return float(np.sum(self.rise_delays)), float(np.sum(self.fall_delays))


# envelope

def tap_times(rise_delays, fall_delays, pulse_width):
    """Rising and falling edge of every tap, shape (..., 8), from stage delays of shape (..., 7)."""
    rise_delays = np.asarray(rise_delays, dtype=float)
    fall_delays = np.asarray(fall_delays, dtype=float)
    start = np.zeros(rise_delays.shape[:-1] + (1,))
    rises = np.concatenate([start, np.cumsum(rise_delays, axis=-1)], axis=-1)
    falls = np.concatenate([start, np.cumsum(fall_delays, axis=-1)], axis=-1)
    return rises, falls + np.asarray(pulse_width, dtype=float)[..., None]


def frequency_grid(pulse_width, step=STEP):
    """0 Hz to three times the chip pulse's own sinc null, which is above twice the envelope's first null."""
    return np.arange(0.0, 3.0 / pulse_width + step, step)


def _phasors(times, omega_step, count):
    # exp(-j n dw t) for n = 1..count, built by repeated multiplication, which is far faster than exp
    base = np.exp(-1j * omega_step * np.asarray(times, dtype=float))
    return np.cumprod(np.broadcast_to(base[..., None], base.shape + (count,)), axis=-1)


def envelope_spectrum(rises, falls, edge_rise, edge_fall, frequency):
    """|H(f)| in unit steps times seconds for tap edges of shape (..., 8); frequency starts at 0 Hz."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    step = frequency[1] - frequency[0] if len(frequency) > 1 else 0.0
    if frequency[0] != 0.0 or step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-9, atol=0):
        raise ModelError("the frequency grid must start at 0 Hz and rise in equal steps")
    omega = 2 * np.pi * frequency[1:]
    on = _phasors(rises, 2 * np.pi * step, len(omega)).sum(axis=-2)
    off = _phasors(falls, 2 * np.pi * step, len(omega)).sum(axis=-2)
    spectrum = (edge_rise.spectrum(frequency[1:]) * on - edge_fall.spectrum(frequency[1:]) * off) / (1j * omega)
    area = np.sum((falls + edge_fall.centre) - (rises + edge_rise.centre), axis=-1)
    return np.concatenate([np.abs(area)[..., None], np.abs(spectrum)], axis=-1)


def envelope(inputs, time):
    """Envelope in unit steps at the given times, tap0's rising edge at 0 s."""
    rises, falls = tap_times(inputs.rise_delays, inputs.fall_delays, inputs.pulse_width)
    time = np.asarray(time, dtype=float)
    units = [np.interp(time - rise, inputs.edge_rise.time, inputs.edge_rise.step, 0.0, 1.0)
             - np.interp(time - fall, inputs.edge_fall.time, inputs.edge_fall.step, 0.0, 1.0)
             for rise, fall in zip(rises, falls)]
    return np.sum(units, axis=0)


def spectrum(inputs):
    """(frequency, |H(f)|) of the envelope at the inputs' own delays."""
    frequency = frequency_grid(inputs.pulse_width)
    rises, falls = tap_times(inputs.rise_delays, inputs.fall_delays, inputs.pulse_width)
    return frequency, envelope_spectrum(rises, falls, inputs.edge_rise, inputs.edge_fall, frequency)


def sidelobe(inputs):
    """(dBc, sidelobe frequency, first null) at the inputs' own delays."""
    return first_sidelobe(*spectrum(inputs))


# draws

def draw_taps(inputs, draws=DRAWS, seed=SEED):
    """Tap edges of shape (draws, 8) with stage mismatch, a random ripple phase and jitter."""
    random = np.random.default_rng(seed)
    sigma, rho = inputs.mismatch_sigma, inputs.mismatch_correlation

    # stage mismatch, rise and fall of one stage correlated
    rise_error = random.standard_normal((draws, STAGES))
    fall_error = rho * rise_error + math.sqrt(1 - rho ** 2) * random.standard_normal((draws, STAGES))
    rise_delays = inputs.rise_delays * (1 + sigma * rise_error)
    fall_delays = inputs.fall_delays * (1 + sigma * fall_error)
    width = np.full(draws, inputs.pulse_width)

    # ripple, taken as still over each stage
    phase = random.uniform(0, 2 * np.pi, (draws, 1))
    rises, falls = tap_times(inputs.rise_delays, inputs.fall_delays, inputs.pulse_width)

    def ripple(at):
        return inputs.ripple_pp / 2 * np.sin(2 * np.pi * inputs.ripple_frequency * at + phase) / inputs.supply

    rise_sensitivity, fall_sensitivity = inputs.span_sensitivity
    rise_delays = rise_delays * (1 + rise_sensitivity * ripple(rises[:-1]))
    fall_delays = fall_delays * (1 + fall_sensitivity * ripple(falls[:-1]))
    width = width * (1 + inputs.width_sensitivity * ripple(np.zeros(1))[:, 0])

    # jitter adds up along the line; the chip pulse is eight unit delays long
    rise_delays = rise_delays + inputs.jitter * random.standard_normal((draws, STAGES))
    fall_delays = fall_delays + inputs.jitter * random.standard_normal((draws, STAGES))
    width = width + inputs.jitter * math.sqrt(TAPS) * random.standard_normal(draws)

    return tap_times(rise_delays, fall_delays, width)


def sidelobe_draws(inputs, draws=DRAWS, seed=SEED, chunk=100):
    """First sidelobe (dBc) of every draw."""
    draws = int(_number("draws", draws, 1))
    rises, falls = draw_taps(inputs, draws, seed)
    frequency = frequency_grid(inputs.pulse_width)
    result = np.empty(draws)
    for first in range(0, draws, chunk):
        magnitudes = envelope_spectrum(rises[first:first + chunk], falls[first:first + chunk],
                                       inputs.edge_rise, inputs.edge_fall, frequency)
        for index, magnitude in enumerate(magnitudes):
            result[first + index] = first_sidelobe(frequency, magnitude)[0]
    return result


def sidelobe_percentile(inputs, draws=DRAWS, seed=SEED, percentile=PERCENTILE):
    """The given percentile (95 by default) of the first sidelobe over the draws, dBc."""
    return float(np.percentile(sidelobe_draws(inputs, draws, seed), percentile))
