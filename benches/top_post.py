import sys

import numpy as np

from mautap import bench
from mautap.envelope import baseline_levels, count_steps, envelope_spectrum, first_sidelobe, window_mean
from mautap.waveform import WaveformError, crossings, pulse_widths, unit_delays, worst

NOMINAL_TAU = 250e-12
NOMINAL_WIDTH = 2.0e-9
PERIOD = 8.013e-9
SETTLE = 20e-9


def logic_times(waves):
    level = bench.mid_level(waves)
    release = crossings(waves["time"], waves["rst_n"], level, "rise")
    if len(release) != 1:
        raise WaveformError(f"reset released {len(release)} times, not once")

    # The bridges start done at their undefined level, which can cross mid-rail
    # at time zero, so only edges after reset release count.
    done = crossings(waves["time"], waves["done"], level, "rise")
    done = done[done > release[0]]
    if len(done) != 1:
        raise WaveformError(f"done rose {len(done)} times after reset release, not once")
    bits = np.stack([waves[f"code{bit}"] > level for bit in (3, 2, 1, 0)])
    code = (bits * np.array([[8], [4], [2], [1]])).sum(axis=0)
    changes = np.flatnonzero(np.diff(code)) + 1
    final = waves["time"][changes[-1]] if len(changes) else waves["time"][0]
    if done[0] < final:
        raise WaveformError("done rose before the code stopped moving")
    # cal falls a cycle ahead of done, and mute falls on done's own edge
    after = waves["time"] > done[0] + 1e-9
    if np.any(waves["cal"][after] > level) or np.any(waves["mute"][after] > level):
        raise WaveformError("cal or mute is still high after done")
    return release[0], final, done[0], int(code[-1])


def main():
    bench.check_operating_points()

    logic = bench.load("top_logic.txt")
    shape = bench.load("top_shape.txt")
    release, final, done, code = logic_times(logic)
    bench.emit("search_us", (final - release) * 1e6)
    bench.emit("final_code", code)

    time, level = shape["time"], bench.mid_level(shape)
    start = done + SETTLE
    taps = bench.taps(shape, "xdut.")

    # unit delay, worst pulse on each edge
    for edge in ("rise", "fall"):
        delays = unit_delays(time, taps, level, edge, after=start)
        if len(delays) < 7:
            raise WaveformError(f"only {len(delays)} {edge} pulses after done, fewer than seven")
        bench.emit("unit_delay_ps", worst(delays, NOMINAL_TAU) * 1e12)
        bench.emit(f"unit_delay_mean_{edge}_ps", np.mean(delays) * 1e12)

    # chip pulse width at tap0
    rises = crossings(time, shape["xdut.tap0"], level, "rise")
    rises = rises[rises > start]
    after = time > start
    widths = pulse_widths(time[after], shape["xdut.tap0"][after], level)
    if len(widths) < 7:
        raise WaveformError(f"only {len(widths)} chip pulses at tap0 after done")
    bench.emit("pulse_width_ps", worst(widths, NOMINAL_WIDTH) * 1e12)

    # envelope: rest level, steps and first sidelobe of each whole pulse
    starts = rises[rises + PERIOD - 0.2e-9 < time[-1]] - 0.3e-9
    rest = baseline_levels(time, shape["env"], starts, 0.2e-9)
    middle = np.array([window_mean(time, shape["vdd"], begin - 0.2e-9, begin) / 2 for begin in starts])
    bench.emit("env_rest_offset_mv", np.max(np.abs(rest - middle)) * 1e3)
    sidelobes, steps, scales = [], [], []
    for begin, baseline in zip(starts, rest):
        stop = begin + PERIOD - 0.2e-9
        inside = (time >= begin) & (time <= stop)
        scale = float(np.max(shape["env"][inside]) - baseline)
        scales.append(scale)
        steps.append(count_steps(time, shape["env"], begin, stop, baseline, scale))
        sidelobes.append(first_sidelobe(*envelope_spectrum(time, shape["env"], begin, stop, baseline))[0])
    bench.emit("env_sidelobe_dbc", max(sidelobes))
    bench.emit("env_steps", min(steps))
    bench.emit("env_full_scale_mv", np.mean(scales) * 1e3)

    # average power with the ring open, whole pulse periods
    count = int((time[-1] - start) // PERIOD)
    stop = start + count * PERIOD
    power = window_mean(time, -shape["vdd"] * shape["i(vdd)"], start, stop)
    bench.emit("power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"top: {error}")
