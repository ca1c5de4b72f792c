"""Helpers shared by the benches' post scripts: the run folder, its log and waveforms, and the printed figures."""

import argparse
import math
import os
import re
from pathlib import Path

import numpy as np

from .waveform import WaveformError, read_wrdata

TAPS = [f"tap{index}" for index in range(8)]

# ngspice's own lines, counted over the whole log and not anchored, because its
# notes go to stderr and can land inside or out of order with what the deck prints
ANALYSIS = re.compile(r"Doing analysis at TEMP")
CONVERGENCE = {
    "gmin_stepping": re.compile(r"Starting (dynamic|true|spice3) gmin stepping", re.I),
    "source_stepping": re.compile(r"Starting source stepping", re.I),
    "transient_fallback": re.compile(r"Transient op started", re.I),
    "failed": re.compile(
        r"Transient op failed|(DC|Transient) solution failed|operating point could not be simulated"
        r"|iteration limit reached|simulation\(s\) aborted", re.I,
    ),
}


class OperatingPointError(WaveformError):
    """An operating point in a run's log did not converge cleanly, or the log cannot be read."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def operating_points(text):
    """How the operating points in one ngspice log converged, as counts.

    Every analysis starts from an operating point, so 'analyses' counts them;
    the other counts are of the rescues that ngspice needed.
    """
    counts = {"analyses": len(ANALYSIS.findall(text))}
    for name, pattern in CONVERGENCE.items():
        counts[name] = len(pattern.findall(text))
    return counts


def check_operating_points(log=None, least=1):
    """Fail unless the log holds at least `least` operating points and none fell back or failed.

    Gmin and source stepping pass, since they end on a solution of the
    circuit itself. The transient fallback ends wherever a pseudo-transient
    settles, which leaves a latch or a floating node wherever it happened to be.
    """
    path = run_folder() / "run.log" if log is None else Path(log)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise OperatingPointError(f"{path}: cannot read the run's log ({error.strerror or error})") from None
    counts = operating_points(text)
    if counts["analyses"] < least:
        raise OperatingPointError(
            f"{path}: {counts['analyses']} operating points in the log, fewer than the {least} expected"
        )
    if counts["failed"]:
        raise OperatingPointError(f"{path}: an operating point failed ({counts['failed']} failure lines)")
    if counts["transient_fallback"]:
        raise OperatingPointError(
            f"{path}: {counts['transient_fallback']} of {counts['analyses']} operating points converged only by "
            "ngspice's transient fallback"
        )
    return counts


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


def recorder_arguments(jobs):
    """Options of the recorded make targets: the corners, the jobs side by side, and whether to simulate."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--jobs", type=int, default=jobs)
    parser.add_argument("--remeasure", action="store_true", help="write the record from the kept runs alone")
    args = parser.parse_args()
    args.corners = args.corners.split(",")
    return args
