import sys

import numpy as np

from mautap import bench
from mautap.waveform import WaveformError, crossings, pulse_widths, unit_delays

NOMINAL = 250e-12
# trim search, four to six codes, then the six runs of the deck
OPERATING_POINTS = 10


def unit_delay(name, edge):
    waves = bench.load(name)
    level = bench.mid_level(waves)
    return float(np.mean(unit_delays(waves["time"], bench.taps(waves), level, edge, after=3e-9)))


def main():
    bench.check_operating_points(least=OPERATING_POINTS)

    delays = {}
    for code in ("code0", "code8", "code15", "code8_high", "code8_low"):
        for edge in ("rise", "fall"):
            delays[code, edge] = unit_delay(f"dline_{code}.txt", edge)

    # code range, each end and edge
    for edge in ("rise", "fall"):
        bench.emit("code_range_pct", 100 * (delays["code0", edge] - NOMINAL) / NOMINAL)
        bench.emit("code_range_pct", 100 * (NOMINAL - delays["code15", edge]) / NOMINAL)
    for edge in ("rise", "fall"):
        bench.emit("mid_code_err_pct", 100 * (delays["code8", edge] - NOMINAL) / NOMINAL)
        bench.emit(f"unit_delay_code8_{edge}_ps", delays["code8", edge] * 1e12)
        bench.emit(f"step_{edge}_ps", (delays["code0", edge] - delays["code15", edge]) / 15 * 1e12)

    # chip pulse at tap0, open loop at code 8
    waves = bench.load("dline_code8.txt")
    widths = pulse_widths(waves["time"], waves["tap0"], bench.mid_level(waves))
    bench.emit("pulse_width_code8_ps", np.mean(widths) * 1e12)
    bench.emit("pulse_width_code8_taus", np.mean(widths) / np.mean([delays["code8", edge] for edge in ("rise", "fall")]))

    # static supply slope at code 8, from runs 50 mV either side
    high, low = bench.load("dline_code8_high.txt"), bench.load("dline_code8_low.txt")
    ratio = np.log(np.mean(high["vdd"]) / np.mean(low["vdd"]))
    for edge in ("rise", "fall"):
        bench.emit(f"supply_slope_{edge}", np.log(delays["code8_high", edge] / delays["code8_low", edge]) / ratio)

    # mux delay: ring half-period less seven open unit delays
    ring = bench.load("dline_ring8.txt")
    edges = crossings(ring["time"], ring["tap7"], bench.mid_level(ring), "rise")
    edges = edges[edges > 10e-9]
    if len(edges) < 4:
        raise WaveformError(f"the ring gave {len(edges)} rising edges on tap7 after 10 ns, too few for a period")
    half_period = float(np.mean(np.diff(edges))) / 2
    open_delay = (delays["code8", "rise"] + delays["code8", "fall"]) / 2
    bench.emit("ring_half_period_ps", half_period * 1e12)
    bench.emit("mux_delay_ps", (half_period - 7 * open_delay) * 1e12)
    bench.emit("mux_fraction", (half_period - 7 * open_delay) / open_delay)


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"dline: {error}")
