import sys

import numpy as np

from mautap import bench
from mautap.waveform import WaveformError, tap_spans

RIPPLE_PERIOD = 50e-9


def main():
    waves = bench.load("ripple.txt")
    level = bench.mid_level(waves)
    spread = {}
    for edge in ("rise", "fall"):
        spans = tap_spans(waves["time"], bench.taps(waves), level, edge, after=5e-9)
        if len(spans) * 8.013e-9 < 4 * RIPPLE_PERIOD:
            raise WaveformError(f"only {len(spans)} {edge} spans, fewer than four ripple periods")
        spread[edge] = float(np.ptp(spans))
        bench.emit(f"span_mean_{edge}_ps", np.mean(spans) * 1e12)
        bench.emit(f"span_pp_{edge}_ps", spread[edge] * 1e12)
    bench.emit("span_pp_ps", max(spread.values()) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"ripple: {error}")
