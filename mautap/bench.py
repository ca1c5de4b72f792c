"""Helpers shared by the benches' post scripts: the run folder, its waveforms and the printed figures."""

import math
import os
from pathlib import Path

import numpy as np

from .waveform import WaveformError, read_wrdata

TAPS = [f"tap{index}" for index in range(8)]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def load(name, names=()):
    return read_wrdata(run_folder() / name, names)


def taps(waves, prefix=""):
    return [waves[prefix + tap] for tap in TAPS]


def mid_level(waves, supply="vdd"):
    return float(np.mean(waves[supply])) / 2


def emit(name, value, digits=6):
    """Print one figure as 'name = value'. A figure that is not a finite number is an error, never a zero."""
    value = float(value)
    if not math.isfinite(value):
        raise WaveformError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.{digits}g}")


def read_figures(path):
    """Every 'name = value' line of a post script's log, as lists of values in printed order."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values.setdefault(words[0], []).append(float(words[2]))
            except ValueError:
                continue
    return values
