import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

VDD = 1.8
TAU = 250e-12
CHIP = 2.0e-9
PERIOD = 1 / 124.8e6
CASES = Path(__file__).parent / "cases"


def edge_wave(time, rises, falls, low=0.0, high=VDD, edge=30e-12):
    """Piecewise-linear pulses whose mid-level crossings fall exactly on rises and falls."""
    points = []
    for rise, fall in sorted(zip(rises, falls)):
        points += [(rise - edge / 2, low), (rise + edge / 2, high),
                   (fall - edge / 2, high), (fall + edge / 2, low)]
    corners, levels = np.array(points).T
    return np.interp(time, corners, levels)


def time_grid(stop, step=5e-12, breakpoints=(), jitter=0.0, seed=1):
    """Uniform grid with the breakpoints added, optionally jittered like a variable timestep."""
    grid = np.arange(0.0, stop, step)
    if jitter:
        grid = grid + np.random.default_rng(seed).uniform(-jitter, jitter, grid.size) * step
        grid[0] = 0.0
    grid = np.concatenate([grid, np.asarray(breakpoints, dtype=float)])
    grid = np.unique(grid[(grid >= 0.0) & (grid <= stop)])
    return grid


def tap_waves(pulses=8, rise_delays=(TAU,) * 7, fall_delays=None, width=CHIP,
              first=1e-9, period=PERIOD, stop=None, edge=30e-12, step=5e-12, jitter=0.0):
    """Time and the eight tap voltages of a pulse stream through the delay line."""
    fall_delays = rise_delays if fall_delays is None else fall_delays
    starts = first + period * np.arange(pulses)
    rise_offsets = np.concatenate([[0.0], np.cumsum(rise_delays)])
    fall_offsets = np.concatenate([[0.0], np.cumsum(fall_delays)]) + width
    stop = starts[-1] + period if stop is None else stop

    breakpoints = []
    for offsets in (rise_offsets, fall_offsets):
        for offset in offsets:
            for shift in (-edge / 2, edge / 2):
                breakpoints.append(starts + offset + shift)
    time = time_grid(stop, step, np.concatenate(breakpoints), jitter)
    taps = [edge_wave(time, starts + rise, starts + fall, edge=edge)
            for rise, fall in zip(rise_offsets, fall_offsets)]
    return time, taps


def ideal_envelope(width_ps=2000, delays_ps=(250,) * 7, span_ps=6000, lead_ps=1000,
                   baseline=VDD / 2, full_scale=0.4):
    """Sum of eight shifted rectangles on an exact 1 ps grid, in volts."""
    ticks = np.arange(span_ps + 1)
    onsets = lead_ps + np.concatenate([[0], np.cumsum(delays_ps)])
    units = sum(((ticks >= onset) & (ticks < onset + width_ps)).astype(float) for onset in onsets)
    return ticks * 1e-12, baseline + full_scale / 8 * units


def smooth_envelope(time, taps, baseline=VDD / 2, full_scale=0.4):
    """Envelope summed from tap voltages, each scaled to one eighth of full scale."""
    return baseline + full_scale / 8 * sum(tap / VDD for tap in taps)


@pytest.fixture
def synth():
    return SimpleNamespace(
        VDD=VDD, TAU=TAU, CHIP=CHIP, PERIOD=PERIOD, CASES=CASES,
        edge_wave=edge_wave, time_grid=time_grid, tap_waves=tap_waves,
        ideal_envelope=ideal_envelope, smooth_envelope=smooth_envelope,
    )
