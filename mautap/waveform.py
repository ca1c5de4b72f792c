from pathlib import Path

import numpy as np

TAPS = 8
EDGES = ("rise", "fall")


class WaveformError(ValueError):
    """A waveform file or a measurement on it cannot be trusted."""


class Waveforms(dict):
    """Columns of one wrdata file by name. A missing name raises WaveformError."""

    def __init__(self, columns, header, path):
        super().__init__(columns)
        self.columns = list(header)
        self.path = path

    def __missing__(self, name):
        raise WaveformError(
            f"{self.path}: no signal {name!r} (columns: {', '.join(self.columns)})"
        )


# file reading

def read_wrdata(path, names=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty file")

    _, header = numbered[0]
    if _is_number(header[0]):
        raise WaveformError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if header[0] != "time":
        raise WaveformError(f"{path}: first column is {header[0]!r}, not time")
    if header.count("time") > 1:
        raise WaveformError(f"{path}: time repeats in the header (set wr_singlescale before wrdata)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: a column name repeats in the header")

    rows = numbered[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")
    data = _parse_rows(path, rows, len(header))

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(
            f"{path}: line {rows[row][0]}: {header[column]} is {data[row, column]}"
        )

    time = data[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}: line {rows[row][0]}: time {time[row]:.6e} does not increase"
        )

    columns = {name: data[:, index] for index, name in enumerate(header)}
    for name in header:
        node = _node_name(name)
        if node and node not in columns:
            columns[node] = columns[name]
    waveforms = Waveforms(columns, header, path)

    missing = [name for name in names if name not in waveforms]
    if missing:
        raise WaveformError(
            f"{path}: no signal {', '.join(missing)} (columns: {', '.join(header)})"
        )
    return waveforms


def _parse_rows(path, rows, width):
    for number, tokens in rows:
        if len(tokens) != width:
            raise WaveformError(
                f"{path}: line {number} has {len(tokens)} columns, the header has {width}"
                " (truncated write?)"
            )
    try:
        return np.loadtxt([" ".join(tokens) for _, tokens in rows], ndmin=2, comments=None)
    except ValueError:
        pass
    for number, tokens in rows:
        for token in tokens:
            if not _is_number(token):
                raise WaveformError(f"{path}: line {number}: {token!r} is not a number")
    raise WaveformError(f"{path}: cannot parse the data rows")


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return "_" not in token


def _node_name(name):
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        return name[2:-1]
    return None


# edges

def _check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")


def crossings(time, volts, level, edge):
    """Times where volts crosses level in the direction of edge, interpolated linearly."""
    _check_edge(edge)
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1:
        raise ValueError("time and volts must be one-dimensional and of equal length")

    above = volts >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def tap_edges(time, taps, level, edge, after=0.0, max_delay=None):
    """Edge times of every complete pulse on all taps, shape (pulses, 8).

    Pulses are the edges of tap0 after `after`. The matching edge on each
    later tap is the first one at or after the previous tap's edge. The
    default max_delay is the shortest tap0 edge spacing divided by seven.
    """
    _check_edge(edge)
    if len(taps) != TAPS:
        raise ValueError(f"expected {TAPS} taps, got {len(taps)}")
    time = np.asarray(time, dtype=float)
    taps = [np.asarray(tap, dtype=float) for tap in taps]
    edges = [crossings(time, tap, level, edge) for tap in taps]

    starts = edges[0][edges[0] > after]
    if len(starts) == 0:
        raise WaveformError(f"no {edge} edge on tap0 after {after:.4g} s")
    if max_delay is None:
        max_delay = np.diff(starts).min() / (TAPS - 1) if len(starts) > 1 else np.inf

    result = np.empty((len(starts), TAPS))
    result[:, 0] = starts
    complete = len(starts)
    for tap in range(1, TAPS):
        references = result[:complete, tap - 1]

        # the tap must still be on the near side of level when the previous tap switches
        states = np.interp(references, time, taps[tap])
        passed = states > level if edge == "rise" else states < level
        if passed.any():
            reference = references[np.argmax(passed)]
            raise WaveformError(
                f"tap{tap} has already passed its {edge} edge at tap{tap - 1}'s"
                f" ({reference:.4e} s): negative delay or inverted tap"
            )

        index = np.searchsorted(edges[tap], references, side="left")
        found = index < len(edges[tap])
        delays = np.full(complete, np.inf)
        delays[found] = edges[tap][index[found]] - references[found]
        missing = delays > max_delay
        if missing.any():
            pulse = int(np.argmax(missing))

            # a pulse cut off by the end of the run is dropped, not judged
            if references[pulse] + max_delay <= time[-1]:
                raise WaveformError(
                    f"tap{tap} has no {edge} edge within {max_delay:.4g} s of tap{tap - 1}'s"
                    f" at {references[pulse]:.4e} s"
                )
            complete = pulse

        if (np.diff(index[:complete]) != 1).any():
            pulse = int(np.argmax(np.diff(index[:complete]) != 1)) + 1
            raise WaveformError(
                f"tap{tap} has an extra {edge} edge before {references[pulse]:.4e} s"
            )
        result[:complete, tap] = edges[tap][index[:complete]]

    if complete == 0:
        raise WaveformError(f"no complete {edge} pulse on all taps after {after:.4g} s")
    return result[:complete]


def tap_delays(time, taps, level, edge, after=0.0, max_delay=None):
    """Tap-to-tap delays (tap k+1 minus tap k) of every complete pulse, shape (pulses, 7)."""
    return np.diff(tap_edges(time, taps, level, edge, after, max_delay), axis=1)


def tap_spans(time, taps, level, edge, after=0.0, max_delay=None):
    """Tap7 minus tap0 of every complete pulse."""
    edges = tap_edges(time, taps, level, edge, after, max_delay)
    return edges[:, -1] - edges[:, 0]


def unit_delays(time, taps, level, edge, after=0.0, max_delay=None):
    """Open tap span over seven, one value per complete pulse."""
    return tap_spans(time, taps, level, edge, after, max_delay) / (TAPS - 1)


def pulse_widths(time, volts, level):
    """Width of each complete high pulse, from a rise crossing to the next fall crossing."""
    rises = crossings(time, volts, level, "rise")
    falls = crossings(time, volts, level, "fall")
    index = np.searchsorted(falls, rises, side="right")
    complete = index < len(falls)
    return falls[index[complete]] - rises[complete]


# supply response

def interval_means(time, volts, starts, stops):
    """Time average of volts over each interval from start to stop, the waveform taken as piecewise linear."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if time.shape != volts.shape or time.ndim != 1 or time.size < 2:
        raise WaveformError("time and volts must be one-dimensional, of equal length and at least two samples")
    if starts.shape != stops.shape or starts.ndim != 1 or starts.size == 0:
        raise WaveformError("starts and stops must be one-dimensional, of equal length and not empty")
    if not (np.isfinite(starts).all() and np.isfinite(stops).all()):
        raise WaveformError("an interval end is not finite")
    if (stops <= starts).any():
        raise WaveformError("an interval ends at or before its start")
    if starts.min() < time[0] or stops.max() > time[-1]:
        raise WaveformError(f"an interval lies outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return (_integral(time, volts, stops) - _integral(time, volts, starts)) / (stops - starts)


def _integral(time, volts, points):
    # trapezoid sum to the sample before each point, then the part of the segment up to it
    areas = np.concatenate([[0.0], np.cumsum(np.diff(time) * (volts[1:] + volts[:-1]) / 2)])
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    step = points - time[index]
    slope = (volts[index + 1] - volts[index]) / (time[index + 1] - time[index])
    return areas[index] + volts[index] * step + slope * step ** 2 / 2


def supply_sensitivity(spans, supply):
    """d ln span / d ln supply: least-squares slope of ln span against ln supply, one pair a pulse."""
    spans = np.asarray(spans, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if spans.shape != supply.shape or spans.ndim != 1:
        raise WaveformError("spans and supply must be one-dimensional and of equal length")
    if spans.size < 3:
        raise WaveformError(f"{spans.size} spans are too few for a fit")
    if not (np.isfinite(spans).all() and np.isfinite(supply).all()):
        raise WaveformError("a span or a supply value is not finite")
    if (spans <= 0).any() or (supply <= 0).any():
        raise WaveformError("a span or a supply value is not positive")
    x = np.log(supply) - np.mean(np.log(supply))
    y = np.log(spans) - np.mean(np.log(spans))
    if np.sum(x * x) <= 0:
        raise WaveformError("the supply does not move over the spans, so there is no slope")
    return float(np.sum(x * y) / np.sum(x * x))


def fitted_swing(spans, supply, ripple):
    """Signed peak-to-peak span for a ripple of `ripple` volts peak-to-peak, from the fitted sensitivity."""
    if not (np.isfinite(ripple) and ripple > 0):
        raise WaveformError(f"ripple must be a positive number, not {ripple}")
    sensitivity = supply_sensitivity(spans, supply)
    return sensitivity * float(np.mean(spans)) * ripple / float(np.mean(supply))


def supply_terms(rippled, reference_held, bias_held):
    """Reference, DAC and mirror, and stages terms of a supply response, each found by holding it still.

    rippled has every block on the rippled supply, reference_held the
    reference on a clean one, bias_held also the starve gate held to the
    supply. The terms are signed and add up to rippled.
    """
    try:
        values = np.array([rippled, reference_held, bias_held], dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("a supply response to split is missing or not a number") from None
    if values.shape != (3,) or not np.isfinite(values).all():
        raise WaveformError("a supply response to split is not finite")
    return {
        "reference": float(values[0] - values[1]),
        "dac_mirror": float(values[1] - values[2]),
        "stages": float(values[2]),
    }


# judging

def worst(values, nominal):
    """The value farthest from nominal. A tie goes to the larger value."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise WaveformError("no values to judge")
    if not np.isfinite(values).all():
        raise WaveformError("a value to judge is not finite")
    distance = np.abs(values - nominal)
    return float(values[distance >= distance.max() - _tie(nominal)].max())


def worst_edge(by_edge, nominal):
    """(edge, value) of the worst value over all edges, given a mapping edge -> values."""
    if not by_edge:
        raise WaveformError("no edges to judge")
    picks = sorted((edge, worst(values, nominal)) for edge, values in by_edge.items())
    farthest = max(abs(value - nominal) for _, value in picks)
    ties = [pick for pick in picks if abs(pick[1] - nominal) >= farthest - _tie(nominal)]
    return max(ties, key=lambda pick: pick[1])


def _tie(nominal):
    # distances within this margin count as equal to keep the pick independent of input order
    return 1e-9 * max(abs(nominal), np.finfo(float).tiny)


def within(values, nominal, fraction):
    """True when every value lies within fraction of nominal."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        return False
    return bool((np.abs(values - nominal) <= fraction * abs(nominal)).all())
