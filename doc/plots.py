"""Draw the datasheet's curves from signoff's run folders.

Usage: python3 doc/plots.py RUNS [RUNS ...]

Each RUNS folder is one that `signoff run` or `signoff sim --out` left, holding
spec/BENCH/CORNER run folders and spec/values.csv. The first folder that holds
a run is used for it. Needed: sweep at tt, ss and ff (make curves), top at tt,
and ripple at tt, ss and ff. A missing run is an error.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mautap import bench  # noqa: E402
from mautap.envelope import baseline_levels, envelope_spectrum, first_sidelobe  # noqa: E402
from mautap.waveform import WaveformError, crossings, read_wrdata, tap_edges  # noqa: E402

DOC = Path(__file__).resolve().parent
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SWEEP = re.compile(r"^sweep code (\d+) rise (\S+) fall (\S+) ps")
PERIOD = 8.013e-9
SIZE = (6.0, 3.4)


def find(roots, bench_name, corner):
    for root in roots:
        folder = Path(root) / "spec" / bench_name / corner
        if folder.is_dir():
            return folder
    raise WaveformError(f"no {bench_name} run at {corner} in {', '.join(map(str, roots))}")


def row_values(roots):
    values = {}
    for root in roots:
        path = Path(root) / "spec" / "values.csv"
        if path.exists():
            with path.open() as handle:
                for line in csv.DictReader(handle):
                    values.setdefault((line["row"], line["where"]), float(line["value"]))
    return values


# unit delay against code

def delay_curve(roots):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(230, 270, color="0.9", label="250 ps within 8 %")
    for corner in CORNERS:
        points = []
        for line in (find(roots, "sweep", corner) / "run.log").read_text().splitlines():
            match = SWEEP.match(line.strip())
            if match:
                points.append(tuple(float(value) for value in match.groups()))
        if len(points) != 16:
            raise WaveformError(f"sweep at {corner} gave {len(points)} codes, not 16")
        code, rise, fall = np.array(sorted(points)).T
        axes.plot(code, rise, "o-", color=COLOURS[corner], markersize=3, label=f"{corner} rise")
        axes.plot(code, fall, "s--", color=COLOURS[corner], markersize=3, label=f"{corner} fall")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("unit delay (ps)")
    axes.set_xticks(range(16))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / "delay_vs_code.png", dpi=100)


# envelope and spectrum

def envelope(roots, values):
    folder = find(roots, "top", "tt")
    logic = read_wrdata(folder / "top_logic.txt", ["time", "done", "vdd"])
    shape = read_wrdata(folder / "top_shape.txt", ["time", "env", "vdd", "xdut.tap0"])
    level = float(np.mean(logic["vdd"])) / 2
    done = crossings(logic["time"], logic["done"], level, "rise")
    if len(done) != 1:
        raise WaveformError("top at tt: done did not rise once")
    time = shape["time"]
    rises = crossings(time, shape["xdut.tap0"], level, "rise")
    rises = rises[(rises > done[0] + 20e-9) & (rises + PERIOD < time[-1])]
    if len(rises) < 2:
        raise WaveformError("top at tt: no whole pulse after done")
    begin = rises[-2] - 0.3e-9
    stop = begin + PERIOD - 0.2e-9
    baseline = float(baseline_levels(time, shape["env"], [begin], 0.2e-9)[0])
    inside = (time >= begin) & (time <= stop)

    frequency, magnitude = envelope_spectrum(time, shape["env"], begin, stop, baseline)
    sidelobe, where, null = first_sidelobe(frequency, magnitude)
    row = values.get(("envelope_typical", "tt"))

    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    left.plot((time[inside] - begin) * 1e9, (shape["env"][inside] - baseline) * 1e3, color="tab:blue")
    left.set_xlabel("time (ns)")
    left.set_ylabel("env above rest (mV)")
    left.set_xlim(0, 5.0)
    left.grid(alpha=0.3)
    shown = frequency < 3e9
    right.plot(frequency[shown] / 1e9, 20 * np.log10(magnitude[shown] / magnitude[0]), color="tab:blue")
    right.axhline(-24, color="tab:red", linestyle=":", label="-24 dBc")
    right.plot(where / 1e9, sidelobe, "o", color="tab:red", label=f"first sidelobe {sidelobe:.1f} dBc")
    right.axvline(null / 1e9, color="0.6", linestyle="--", linewidth=0.8)
    right.set_ylim(-60, 3)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("|H(f)| / |H(0)| (dB)")
    right.grid(alpha=0.3)
    right.legend(fontsize=7)
    title = "top at tt, one pulse after the search"
    if row is not None:
        title += f" (worst pulse {row:.1f} dBc)"
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "envelope.png", dpi=100)


# span under ripple

def ripple(roots, values):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        waves = read_wrdata(find(roots, "ripple", corner) / "ripple.txt", ["time", "vdd", *bench.TAPS])
        edges = tap_edges(waves["time"], bench.taps(waves), bench.mid_level(waves), "rise", after=5e-9)
        spans = (edges[:, -1] - edges[:, 0]) * 1e12
        label = f"{corner}, mean {np.mean(spans):.0f} ps"
        row = values.get(("ripple_span", corner))
        if row is not None:
            label += f", {row:.1f} ps pp worse edge"
        axes.plot(edges[:, 0] * 1e9, spans - np.mean(spans), "o-", color=COLOURS[corner], markersize=3, label=label)
    axes.axhspan(-25, 25, color="0.9")
    axes.set_xlabel("pulse start (ns)")
    axes.set_ylabel("rising tap span less its mean (ps)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "ripple_span.png", dpi=100)


def main():
    roots = sys.argv[1:]
    if not roots:
        sys.exit(__doc__)
    values = row_values(roots)
    delay_curve(roots)
    envelope(roots, values)
    ripple(roots, values)


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError) as error:
        sys.exit(f"plots: {error}")
