from typing import NamedTuple

import numpy as np

from mautap.waveform import WaveformError

UNITS = 8


class Plateau(NamedTuple):
    start: float
    stop: float
    level: float


def _window(time, env, start, stop, step):
    time = np.asarray(time, dtype=float)
    env = np.asarray(env, dtype=float)
    if time.shape != env.shape or time.ndim != 1:
        raise ValueError("time and env must be one-dimensional and of equal length")
    if not start < stop:
        raise WaveformError(f"empty window [{start:.4e}, {stop:.4e}] s")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(
            f"window [{start:.4e}, {stop:.4e}] s lies outside the run"
            f" [{time[0]:.4e}, {time[-1]:.4e}] s"
        )
    count = int(np.floor((stop - start) / step + 1e-6)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, env)


# spectrum

def envelope_spectrum(time, env, start, stop, baseline, step=1e-12, resolution=1e6):
    """Magnitude spectrum |H(f)| (V s) of one pulse taken between start and stop.

    The samples are resampled on a uniform grid of the given step and zero
    padded to a power of two long enough for the requested resolution.
    """
    grid, values = _window(time, env, start, stop, step)
    values = values - baseline
    length = 1 << int(np.ceil(np.log2(max(len(values), 1.0 / (step * resolution)))))
    magnitude = np.abs(np.fft.rfft(values, length)) * step
    frequency = np.fft.rfftfreq(length, step)
    return frequency, magnitude


def first_sidelobe(frequency, magnitude):
    """(dBc, sidelobe frequency, first null) of a magnitude spectrum starting at 0 Hz.

    The first null is the first local minimum after the magnitude has fallen
    below half of its value at 0 Hz, and the sidelobe is the highest magnitude
    between the null and twice its frequency. A rise before the half-level
    crossing is ripple on the main lobe, not a null.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency[0] != 0.0:
        raise WaveformError("the spectrum must start at 0 Hz")
    if not magnitude[0] > 0.0:
        raise WaveformError("the pulse has no area above its baseline")

    below = np.flatnonzero(magnitude < 0.5 * magnitude[0])
    if len(below) == 0:
        raise WaveformError("the main lobe never falls to half its peak")
    rising = below[0] + np.flatnonzero(np.diff(magnitude[below[0]:]) > 0)
    if len(rising) == 0:
        raise WaveformError("the spectrum has no null")
    null = frequency[rising[0]]
    if 2 * null > frequency[-1]:
        raise WaveformError("the spectrum ends before twice its first null")

    band = (frequency >= null) & (frequency <= 2 * null)
    peak = np.flatnonzero(band)[np.argmax(magnitude[band])]
    dbc = 20 * np.log10(magnitude[peak] / magnitude[0])
    return float(dbc), float(frequency[peak]), float(null)


# steps

def rising_plateaus(time, env, start, stop, baseline, full_scale,
                    step=1e-12, flat_slope=0.2e9, min_flat=40e-12, span=20e-12):
    """Plateaus on the rising part of one pulse, from the first step to the first top.

    A plateau is a stretch at least min_flat long where the envelope, taken
    over the given span, moves less than flat_slope full scales per second.
    Stretches within a quarter step of each other in level are merged. The
    rising part ends at the first plateau below the one before it.
    """
    if full_scale == 0:
        raise ValueError("full_scale must not be zero")
    grid, values = _window(time, env, start, stop, step)
    scaled = (values - baseline) / full_scale

    half = max(1, int(round(span / (2 * step))))
    ahead = np.minimum(np.arange(len(grid)) + half, len(grid) - 1)
    behind = np.maximum(np.arange(len(grid)) - half, 0)
    slope = (scaled[ahead] - scaled[behind]) / (grid[ahead] - grid[behind])
    flat = np.abs(slope) < flat_slope
    change = np.flatnonzero(np.diff(flat.astype(np.int8)))
    bounds = np.concatenate([[0], change + 1, [len(flat)]])
    stretches = [
        (first, last) for first, last in zip(bounds[:-1], bounds[1:])
        if flat[first] and grid[last - 1] - grid[first] >= min_flat
    ]

    quarter = 0.25 / UNITS
    plateaus = []
    for first, last in stretches:
        total, count = float(scaled[first:last].sum()), last - first
        level = total / count
        if level < 0.5 / UNITS:
            if plateaus:
                break
            continue
        if plateaus:
            merged_first, _, merged_total, merged_count = plateaus[-1]
            if abs(level - merged_total / merged_count) < quarter:
                plateaus[-1] = (merged_first, last, merged_total + total, merged_count + count)
                continue
            if level < merged_total / merged_count:
                break
        plateaus.append((first, last, total, count))

    return [
        Plateau(float(grid[first]), float(grid[last - 1]), baseline + total / count * full_scale)
        for first, last, total, count in plateaus
    ]


def count_steps(time, env, start, stop, baseline, full_scale, **options):
    """Number of distinct plateaus on the rising part of one pulse (eight when correct)."""
    return len(rising_plateaus(time, env, start, stop, baseline, full_scale, **options))


def step_sizes(time, env, start, stop, baseline, full_scale, **options):
    """Height of each rising step (V), the first taken from the baseline."""
    plateaus = rising_plateaus(time, env, start, stop, baseline, full_scale, **options)
    return np.diff([baseline] + [plateau.level for plateau in plateaus])


# rest level

def window_mean(time, volts, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if not start < stop:
        raise WaveformError(f"empty window [{start:.4e}, {stop:.4e}] s")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window [{start:.4e}, {stop:.4e}] s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, volts)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def baseline_levels(time, env, pulse_starts, window):
    """Mean envelope level over the window just before each pulse start."""
    return np.array([window_mean(time, env, start - window, start) for start in pulse_starts])
