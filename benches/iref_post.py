import sys

from mautap import bench
from mautap.waveform import WaveformError

# the operating point, then one for each of the two AC points
OPERATING_POINTS = 3


def main():
    bench.check_operating_points(least=OPERATING_POINTS)


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"iref: {error}")
