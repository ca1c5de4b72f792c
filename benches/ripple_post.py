import sys

import numpy as np

from mautap import bench
from mautap.waveform import (
    EDGES, WaveformError, fitted_swing, interval_means, supply_sensitivity, supply_terms, tap_edges,
)

RIPPLE = 0.1
RIPPLE_PERIOD = 50e-9
PULSE_PERIOD = 8.013e-9
AFTER = 5e-9
ROW_RUN = {"rippled": "ripple.txt"}
TERM_RUNS = {
    "rippled": "ripple.txt",
    "reference_held": "ripple_reference_held.txt",
    "bias_held": "ripple_bias_held.txt",
}


def spans_and_supply(waves, edge):
    edges = tap_edges(waves["time"], bench.taps(waves), bench.mid_level(waves), edge, after=AFTER)
    if len(edges) * PULSE_PERIOD < 4 * RIPPLE_PERIOD:
        raise WaveformError(f"only {len(edges)} {edge} spans, fewer than four ripple periods")
    supply = interval_means(waves["time"], waves["vdd"], edges[:, 0], edges[:, -1])
    return edges[:, -1] - edges[:, 0], supply


def main(terms):
    runs = TERM_RUNS if terms else ROW_RUN

    # the trim search's four to six runs, then the deck's own
    bench.check_operating_points(least=4 + len(runs))

    sensitivity, swing, spread = {}, {}, {}
    for run, name in runs.items():
        waves = bench.load(name, ["time", "vdd", "vbp", *bench.TAPS])
        settled = waves["time"] > AFTER
        bench.emit(f"gate_ripple_{run}_mv", np.ptp((waves["vdd"] - waves["vbp"])[settled]) * 1e3)
        for edge in EDGES:
            spans, supply = spans_and_supply(waves, edge)
            sensitivity[run, edge] = supply_sensitivity(spans, supply)
            swing[run, edge] = fitted_swing(spans, supply, RIPPLE)
            spread[run, edge] = float(np.ptp(spans))
            if run == "rippled":
                bench.emit(f"span_mean_{edge}_ps", np.mean(spans) * 1e12)
                bench.emit(f"span_pp_{edge}_ps", spread[run, edge] * 1e12)
            else:
                bench.emit(f"span_pp_{run}_{edge}_ps", spread[run, edge] * 1e12)
            bench.emit(f"sensitivity_{run}_{edge}", sensitivity[run, edge])

    # worse edge, every block on the rippled supply
    bench.emit("span_pp_ps", max(spread["rippled", edge] for edge in EDGES) * 1e12)

    # signed terms for 100 mV pp, from the runs with the reference and the bias held
    if not terms:
        return
    for edge in EDGES:
        for term, value in supply_terms(*(swing[run, edge] for run in runs)).items():
            bench.emit(f"term_{term}_{edge}_ps", value * 1e12)
        for term, value in supply_terms(*(sensitivity[run, edge] for run in runs)).items():
            bench.emit(f"sensitivity_{term}_{edge}", value)


if __name__ == "__main__":
    try:
        main(terms="--terms" in sys.argv[1:])
    except WaveformError as error:
        sys.exit(f"ripple: {error}")
