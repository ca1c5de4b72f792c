import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from mautap import bench, model
from mautap.waveform import (
    EDGES, WaveformError, crossings, interval_means, pulse_widths, read_wrdata, supply_sensitivity, tap_delays,
    tap_edges,
)

HERE = Path(__file__).resolve().parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file"
    r"|too (few|many) parameters for subcircuit|singular matrix|not available or has zero length",
    re.I | re.M,
)

RIPPLE_PP = 0.1
RIPPLE_FREQUENCY = 20e6
TAPS_AFTER = 3e-9
RIPPLE_AFTER = 5e-9
RIPPLE_PULSES = 6
CHAIN = 40
SUMMER_NODE = 20
SLOPE_CELL = 10
DRAWN_CELL = 4
CHAIN_AFTER = 2e-9
EDGE_BEFORE = 0.1e-9
EDGE_AFTER = 1.0e-9
NOISE_BAND = ("10meg", "50g")
TRIP_STEPS = 14


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    return {name: os.environ[name] for name in names}


def kit_cells(env, names):
    # only the kit cells that the decks use, to keep the parse short
    text = Path(env["PDK_ROOT"], KIT_CELLS).read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise BenchError(f"kit cell {name} not found in {KIT_CELLS}")
        found.append(match[0])
    return "\n\n".join(found) + "\n"


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(env, name, parts, folder, operating_points=1):
    """Run one deck on one thread; returns its log and the CPU seconds it took.

    Any ngspice error raises, as does an operating point that fell back to
    ngspice's transient one, or a log with fewer operating points than given.
    """
    deck = folder / f"{name}.sp"
    lines = [
        f"* model bench, {name} at {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {folder / 'kit_cells.spice'}",
        *parts,
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    started = child_cpu()
    with log.open("w") as output:
        done = subprocess.run(
            ["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)),
        )
    seconds = child_cpu() - started
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}: {shown} (see {log})")
    bench.check_operating_points(log, least=operating_points)
    return text, seconds


def printed(text, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not values:
        raise BenchError(f"{name} was not printed")
    value = float(values[-1])
    if not np.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def code_parameters(code):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    return ".param " + " ".join(f"bit{bit}={value}" for bit, value in zip((3, 2, 1, 0), bits))


def tap_load(node, cap, summer=True, divider=True):
    """What a tap of the line carries besides the next cell: a summer input, a divider input and its wire."""
    lines = []
    if summer:
        lines += [
            f"xls_{node}n 0 {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
            f"xls_{node}p vdd {node} vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38",
        ]
    if divider:
        lines += [
            f"xld_{node}n 0 {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
            f"xld_{node}p vdd {node} vdd vdd sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22",
        ]
    return lines + [f"cw_{node} {node} 0 {cap:.4e}"]


def extracted_core(netlist):
    text = Path(netlist).read_text()
    core = re.search(r"^\.subckt mt_core .*?^\.ends", text, re.M | re.S)
    if not core:
        raise BenchError("the cells' netlist lacks the extracted mt_core")
    return core[0].splitlines()[1:-1]


def drawn_cell(core):
    """Delay cell 4 of the extracted core as a subcircuit of its own: its devices and its wiring.

    Capacitance between the cell's nodes stays between them, and anything to
    another net goes to VSS. What a tap carries outside its cells is in tap_load.
    """
    names = {f"tap{DRAWN_CELL - 1}": "in", f"tap{DRAWN_CELL}": "out", "vbp": "vbp", "VDD": "VDD", "VSS": "VSS"}
    inner = {f"xd{DRAWN_CELL}_{node}": node for node in ("mid", "sp1", "sp2")}
    names.update(inner)
    devices, wires = [], []
    for line in core:
        words = line.split()
        if not words or not any(word in inner for word in words[1:5]):
            continue
        if words[0].lower().startswith("x"):
            nets = words[1:5]
            if any(net not in names for net in nets):
                raise BenchError(f"a device of cell {DRAWN_CELL} reaches outside it: {line}")
            devices.append(" ".join([f"x{len(devices)}", *(names[net] for net in nets), *words[5:]]))
        elif words[0].lower().startswith("c") and len(words) == 4:
            ends = [names.get(node, "VSS") for node in words[1:3]]
            if ends[0] != ends[1]:
                wires.append(f"cw{len(wires)} {ends[0]} {ends[1]} {words[3]}")
    if len(devices) < 6 or not wires:
        raise BenchError(f"cell {DRAWN_CELL} of the extracted core has {len(devices)} devices and {len(wires)} wires")
    return "\n".join([".subckt mt_dcell_drawn in out vbp VDD VSS", *devices, *wires, ".ends mt_dcell_drawn"]) + "\n"


def tap_wire_cap(core, taps):
    """Mean wiring capacitance of the given taps that no cell's inner node shares, every other end taken as ground."""
    totals = {f"tap{index}": 0.0 for index in taps}
    for line in core:
        words = line.split()
        if len(words) != 4 or not words[0].lower().startswith("c"):
            continue
        if any(re.match(r"xd\d_", node) for node in words[1:3]):
            continue
        for node in words[1:3]:
            if node in totals:
                totals[node] += float(words[3])
    if min(totals.values()) <= 0:
        raise BenchError(f"the extracted mt_core carries no wiring capacitance on tap {min(totals, key=totals.get)}")
    return float(np.mean(list(totals.values())))


# line: trim, taps and supply

def line_figures(folder, code):
    taps = read_wrdata(folder / f"trim_search_{code}.txt")
    level = bench.mid_level(taps)
    delays = {edge: np.mean(tap_delays(taps["time"], bench.taps(taps), level, edge, after=TAPS_AFTER), axis=0)
              for edge in EDGES}
    after = taps["time"] > TAPS_AFTER
    widths = pulse_widths(taps["time"][after], taps["tap0"][after], level)
    if len(widths) == 0:
        raise WaveformError("no whole chip pulse at tap0")

    rippled = read_wrdata(folder / "model_ripple.txt")
    time, supply = rippled["time"], rippled["vdd"]
    level = bench.mid_level(rippled)
    sensitivity = {}
    for edge in EDGES:
        edges = tap_edges(time, bench.taps(rippled), level, edge, after=RIPPLE_AFTER)
        if len(edges) < RIPPLE_PULSES:
            raise WaveformError(f"only {len(edges)} {edge} spans under ripple, fewer than {RIPPLE_PULSES}")
        means = interval_means(time, supply, edges[:, 0], edges[:, -1])
        sensitivity[edge] = supply_sensitivity(edges[:, -1] - edges[:, 0], means)

    rises = crossings(time, rippled["tap0"], level, "rise")
    rises = rises[rises > RIPPLE_AFTER]
    falls = crossings(time, rippled["tap0"], level, "fall")
    index = np.searchsorted(falls, rises)
    whole = index < len(falls)
    if whole.sum() < RIPPLE_PULSES:
        raise WaveformError(f"only {whole.sum()} chip pulses under ripple")
    starts, stops = rises[whole], falls[index[whole]]
    width_sensitivity = supply_sensitivity(stops - starts, interval_means(time, supply, starts, stops))
    return delays, float(np.mean(widths)), sensitivity, width_sensitivity


# cells: chain of separate delay cells and one summer unit

def chain_parts(caps):
    lines = ["* chain, each cell its own instance and mismatch draw"]
    lines += tap_load("n0", caps["middle"])
    for index in range(1, CHAIN + 2):
        lines.append(f"xc{index} n{index - 1} n{index} vbp vdd 0 mt_dcell_drawn")
        lines += tap_load(f"n{index}", caps["middle"], summer=index != SUMMER_NODE)

    lines.append("* ends of the line: e0 as tap0 behind the mux, e3 as tap7 before the calibration mux and divider")
    lines += tap_load("e0", caps["first"])
    for index in range(1, 4):
        lines.append(f"xe{index} e{index - 1} e{index} vbp vdd 0 mt_dcell_drawn")
    lines += tap_load("e1", caps["middle"]) + tap_load("e2", caps["middle"])
    lines += tap_load("e3", caps["last"], divider=False)

    # the chain at rest, a first guess for the operating point as in cells.sp
    lines.append(".nodeset " + " ".join(f"v(n{index})=0" for index in range(CHAIN + 2)))

    nodes = " ".join(f"v(n{index})" for index in range(CHAIN + 1))
    probes = f"{nodes} v(e0) v(e1) v(e2) v(e3) v(env) v(xc{SLOPE_CELL}.mid) v(vdd)"
    lines += [
        f".save {probes}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "tran 2p 17n 0 25p",
        f"wrdata model_cells.txt {probes}",
        ".endc",
    ]
    return lines


def single_crossing(time, volts, level, edge, name):
    found = crossings(time, volts, level, edge)
    found = found[found > CHAIN_AFTER]
    if len(found) != 1:
        raise WaveformError(f"{name} crosses mid-level {len(found)} times on its {edge} edge, not once")
    return float(found[0])


def slope_at(time, volts, moment, half_width=5e-12):
    later, earlier = np.interp([moment + half_width, moment - half_width], time, volts)
    return float((later - earlier) / (2 * half_width))


def cell_figures(folder):
    waves = read_wrdata(folder / "model_cells.txt")
    time, level = waves["time"], bench.mid_level(waves)
    stage_delays, end_delays = {}, {}
    for edge in EDGES:
        moments = [single_crossing(time, waves[f"n{index}"], level, edge, f"n{index}") for index in range(CHAIN + 1)]
        stage_delays[edge] = np.diff(moments)
        ends = [single_crossing(time, waves[f"e{index}"], level, edge, f"e{index}") for index in range(4)]
        end_delays[edge] = (ends[1] - ends[0], ends[3] - ends[2])
        if (stage_delays[edge] <= 0).any() or min(end_delays[edge]) <= 0:
            raise WaveformError(f"a chain cell has no positive {edge} delay")

    edges = {}
    for edge in EDGES:
        moment = single_crossing(time, waves[f"n{SUMMER_NODE}"], level, edge, "summer input")
        edges[edge] = model.UnitEdge.from_waveform(time, waves["env"], moment, EDGE_BEFORE, EDGE_AFTER)

    # the starved node rises on the falling edge
    mid = waves[f"xc{SLOPE_CELL}.mid"]
    moment = single_crossing(time, mid, level, "rise", "starved node")
    slope = slope_at(time, mid, moment)
    if slope <= 0:
        raise WaveformError("the starved node's edge has no positive slope")
    return stage_delays, end_delays, edges, slope


# noise at the starved node

def noise_parts(cap, supply):
    half = supply / 2
    return tap_load("nout", cap) + [
        ".control",
        "option numdgt=10",
        "let low = 0",
        f"let high = {supply}",
        f"repeat {TRIP_STEPS}",
        "  let trial = (low + high) / 2",
        "  alter vin = trial",
        "  op",
        f"  if v(xdut.mid) > {half}",
        "    let low = trial",
        "  else",
        "    let high = trial",
        "  end",
        "  destroy all",
        "end",
        "print low high",
        "let trial = (low + high) / 2",
        "alter vin = trial",
        f"noise v(xdut.mid) vin dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]} 1",
        "print all",
        ".endc",
    ]


def noise_figures(text, supply):
    low, high = printed(text, "low"), printed(text, "high")
    if not (0 < low < high < supply) or high - low > 1e-3:
        raise BenchError(f"the trip point search ended between {low} and {high} V")
    total = printed(text, "onoise_total")
    resistors = {}
    for name, value in re.findall(r"^onoise_total_r\.(\S+)\.(?:rbody|rhead)\s*=\s*(\S+)", text, re.M):
        block = name.split(".")[0]
        resistors[block] = resistors.get(block, 0.0) + float(value) ** 2
    if not resistors or min(resistors.values()) <= 0:
        raise BenchError("no poly resistor shows noise in the noise run")
    return total, {block: float(np.sqrt(power)) for block, power in resistors.items()}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    supply = float(env["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    (folder / "kit_cells.spice").write_text(kit_cells(env, ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"]))
    core = extracted_core(env["SIGNOFF_NETLIST"])
    (folder / "drawn_cell.spice").write_text(drawn_cell(core))
    caps = {"first": tap_wire_cap(core, [0]), "middle": tap_wire_cap(core, range(1, 7)), "last": tap_wire_cap(core, [7])}

    # line at the corner: own trim search of four to six runs, then the line under ripple
    text, line_seconds = simulate(env, "line", [f".include {HERE / 'line.sp'}"], folder, operating_points=5)
    code = int(round(printed(text, "trim_code")))
    delays, width, sensitivity, width_sensitivity = line_figures(folder, code)

    # separate cells and one summer unit at the trimmed bias
    bias = [code_parameters(code), f".include {folder / 'drawn_cell.spice'}", f".include {HERE / 'bias.spice'}"]
    _, cells_seconds = simulate(env, "cells", bias + [f".include {HERE / 'cells.sp'}", *chain_parts(caps)], folder)
    stage_delays, end_delays, edges, slope = cell_figures(folder)

    # noise, an estimate from an operating point
    text, noise_seconds = simulate(env, "noise", bias + [f".include {HERE / 'noise.sp'}", *noise_parts(caps["middle"], supply)],
                                   folder, operating_points=TRIP_STEPS + 1)
    noise, resistors = noise_figures(text, supply)
    jitter = noise / slope

    # model
    started = time.process_time()
    sigma = {edge: float(np.std(stage_delays[edge], ddof=1) / np.mean(stage_delays[edge])) for edge in EDGES}
    correlation = float(np.corrcoef(stage_delays["rise"], stage_delays["fall"])[0, 1])
    inputs = model.ModelInputs(
        rise_delays=delays["rise"], fall_delays=delays["fall"], pulse_width=width,
        mismatch_sigma=max(sigma.values()), mismatch_correlation=correlation,
        span_sensitivity=(sensitivity["rise"], sensitivity["fall"]), width_sensitivity=width_sensitivity,
        supply=supply, ripple_pp=RIPPLE_PP, ripple_frequency=RIPPLE_FREQUENCY, jitter=jitter,
        edge_rise=edges["rise"], edge_fall=edges["fall"],
    )
    nominal = model.sidelobe(inputs)[0]
    percentile = model.sidelobe_percentile(inputs)
    model_seconds = time.process_time() - started

    bench.emit("sidelobe_p95_dbc", percentile)
    for edge, line_span in zip(EDGES, inputs.span()):
        model_span = sum(end_delays[edge]) + (model.TAPS - 3) * float(np.mean(stage_delays[edge]))
        bench.emit("span_agree_pct", abs(model_span - line_span) / line_span * 100)
        bench.emit(f"span_line_{edge}_ps", line_span * 1e12)
        bench.emit(f"span_cells_{edge}_ps", model_span * 1e12)

    # inputs, judged by no row
    bench.emit("sidelobe_nominal_dbc", nominal)
    bench.emit("trim_code", code)
    for edge in EDGES:
        bench.emit(f"unit_delay_{edge}_ps", np.mean(delays[edge]) * 1e12)
        bench.emit(f"mismatch_sigma_{edge}_pct", sigma[edge] * 100)
        bench.emit(f"supply_sensitivity_{edge}", sensitivity[edge])
        bench.emit(f"edge_10_90_{edge}_ps", edges[edge].ten_ninety() * 1e12)
        bench.emit(f"edge_centre_{edge}_ps", edges[edge].centre * 1e12)
    bench.emit("pulse_width_ps", width * 1e12)
    bench.emit("mismatch_sigma_pct", inputs.mismatch_sigma * 100)
    bench.emit("mismatch_correlation", correlation)
    bench.emit("width_supply_sensitivity", width_sensitivity)
    for place, value in caps.items():
        bench.emit(f"tap_wire_{place}_ff", value * 1e15)
    for edge in EDGES:
        bench.emit(f"stage_first_{edge}_ps", end_delays[edge][0] * 1e12)
        bench.emit(f"stage_middle_{edge}_ps", np.mean(stage_delays[edge]) * 1e12)
        bench.emit(f"stage_last_{edge}_ps", end_delays[edge][1] * 1e12)
    bench.emit("noise_starved_node_uv", noise * 1e6)
    for block, value in sorted(resistors.items()):
        bench.emit(f"noise_resistors_{block}_uv", value * 1e6)
    bench.emit("starved_slope_v_per_ns", slope * 1e-9)
    bench.emit("jitter_rms_fs", jitter * 1e15)
    for step, seconds in (("line", line_seconds), ("cells", cells_seconds), ("noise", noise_seconds),
                          ("model", model_seconds)):
        bench.emit(f"cpu_{step}_s", seconds)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, model.ModelError, OSError) as error:
        sys.exit(f"model: {error}")
