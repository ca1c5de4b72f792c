import sys

import numpy as np

from mautap import bench
from mautap.waveform import WaveformError, tap_delays

# the middle tap stands for every tap, one value a draw
TAP = 3

# the first pulse carries the start-up, so the second, from 10 ns, is measured
SECOND_PULSE = 10e-9


def main():
    bench.check_operating_points()

    waves = bench.load("mismatch.txt")
    level = bench.mid_level(waves)
    for edge in ("rise", "fall"):
        delays = tap_delays(waves["time"], bench.taps(waves), level, edge, after=SECOND_PULSE)[0]
        bench.emit(f"tap_{edge}_ps", delays[TAP] * 1e12)
        bench.emit(f"adjacent_sigma_{edge}_ps", np.std(np.diff(delays), ddof=1) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"mismatch: {error}")
