"""Run top with the sign-off's simulator setting and with a tight reference setting, and record how far they differ.

Usage: python3 benches/top_reference.py [--corners tt,ss,ff] [--jobs N] [--remeasure]

The reference is the Sparse solver, the transient tolerance that the cosim
bridges force (trtol 1), reltol 1e-3, no device bypass and a 25 ps step
limit. Runs are kept under build/top-reference/CORNER/{signoff,reference},
and the record is written from every corner whose two runs are kept.
"""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mautap import bench  # noqa: E402
from mautap.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "top-reference"
RECORD = ROOT / "doc" / "top_reference.rst"
SETTINGS = ("signoff", "reference")
WINDOW = 100e-9

# figure, digits, tolerance and its kind: the two settings must agree within it
FIGURES = (
    ("final_code", 0, 0, "abs"),
    ("search_us", 4, 1e-4, "abs"),
    ("unit_delay_ps", 2, 1.0, "abs"),
    ("pulse_width_ps", 1, 2.0, "abs"),
    ("env_sidelobe_dbc", 3, 0.05, "abs"),
    ("env_rest_offset_mv", 2, 1.0, "abs"),
    ("power_mw", 4, 0.5, "pct"),
)
LABELS = {
    "final_code": "Final code",
    "search_us": "Search (us)",
    "unit_delay_ps": "Unit delay, worst pulse, rise / fall (ps)",
    "pulse_width_ps": "Chip pulse, worst (ps)",
    "env_sidelobe_dbc": "First sidelobe, worst (dBc)",
    "env_rest_offset_mv": "Rest level from mid-rail (mV)",
    "power_mw": "Average power (mW)",
}


def reference_deck(text):
    """The top deck with the reference setting in place of the sign-off's."""
    rules = (
        (r"^\.option .*$", ".option reltol=1e-3 bypass=0", (1,)),
        (r"^(\.tran \S+ \S+ 0) \S+$", r"\1 25p", (1,)),
        (r"^set xtrtol=\S+\n", "", (0, 1)),
    )
    for pattern, replacement, allowed in rules:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count not in allowed:
            raise SystemExit(f"top_reference: {pattern!r} matched {count} lines of benches/top.sp")
    return text


def prepare(corner):
    tree = WORK / corner / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    tree.mkdir(parents=True)
    subprocess.run(["rsync", "-a", "--exclude", "/build", "--exclude", "/.git", f"{ROOT}/", f"{tree}/"], check=True)
    for part in ("layout", "logic"):
        shutil.copytree(ROOT / "build" / part, tree / "build" / part)
    deck = tree / "benches" / "top.sp"
    deck.write_text(reference_deck(deck.read_text()))
    return tree


def simulate(corner, setting, tree):
    out = WORK / corner / setting
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    command = ["signoff", "sim", "signoff/mautap.toml", "top", "--corner", corner, "--out", str(out)]
    with (out / "sim.log").open("w") as handle:
        subprocess.run(["/usr/bin/time", "-f", "cpu_s = %U %S", "-o", str(out / "cpu.txt"), *command],
                       cwd=tree, stdout=handle, stderr=subprocess.STDOUT)


def cpu_minutes(out):
    path = out / "cpu.txt"
    if not path.exists():
        return None
    match = re.search(r"cpu_s = (\S+) (\S+)", path.read_text())
    return (float(match.group(1)) + float(match.group(2))) / 60 if match else None


def ring_windows(folder):
    """Ring period in each 100 ns window from reset release that lies wholly inside one code of the search.

    Each window is (index, start, code, period, settled), counted from reset
    release, where settled means that the window before it held the same code,
    so the bias has had 100 ns to settle.
    """
    logic = read_wrdata(folder / "top_logic.txt")
    shape = read_wrdata(folder / "top_shape.txt", ["time", "xdut.tap0"])
    level = bench.mid_level(logic)
    time = logic["time"]
    bits = np.stack([logic[f"code{bit}"] > level for bit in (3, 2, 1, 0)])
    code = (bits * np.array([[8], [4], [2], [1]])).sum(axis=0)
    release = crossings(time, logic["rst_n"], level, "rise")[0]
    rises = crossings(shape["time"], shape["xdut.tap0"], level, "rise")
    periods = []
    index, before = 0, None
    while release + (index + 1) * WINDOW <= time[-1]:
        start = release + index * WINDOW
        inside = (time >= start) & (time <= start + WINDOW)
        steady = np.all(logic["cal"][inside] > level) and np.ptp(code[inside]) == 0
        edges = rises[(rises >= start) & (rises < start + WINDOW)]
        held = int(code[inside][0]) if steady else None
        if steady and len(edges) > 2:
            periods.append((index, start, held, float(np.mean(np.diff(edges))), held == before))
        index, before = index + 1, held
    return periods


def measure(corner):
    result = {"corner": corner}
    for setting in SETTINGS:
        folder = WORK / corner / setting / "spec" / "top" / corner
        post = folder / "post.log"
        result[setting] = bench.read_figures(post) if post.exists() else {}
        result[f"{setting}_cpu"] = cpu_minutes(WORK / corner / setting)
        try:
            result[f"{setting}_ring"] = ring_windows(folder)
        except (WaveformError, IndexError) as error:
            result[f"{setting}_ring"] = []
            result[f"{setting}_error"] = str(error)
    return result


def compare(result):
    """Each figure's values in both runs, the largest difference and whether it is within its tolerance."""
    rows = []
    for name, digits, tolerance, kind in FIGURES:
        ours, theirs = result["signoff"].get(name), result["reference"].get(name)
        if not ours or not theirs or len(ours) != len(theirs):
            rows.append((name, digits, ours, theirs, None, tolerance, kind, False))
            continue
        gaps = [abs(a - b) / abs(b) * 100 if kind == "pct" else abs(a - b) for a, b in zip(ours, theirs)]
        rows.append((name, digits, ours, theirs, max(gaps), tolerance, kind, max(gaps) <= tolerance + 1e-12))
    return rows


def ring_summary(result):
    ours = {index: rest for index, _, *rest in result["signoff_ring"]}
    theirs = {index: rest for index, _, *rest in result["reference_ring"]}
    shared = sorted(index for index in set(ours) & set(theirs) if ours[index][0] == theirs[index][0])
    if not shared:
        return None
    gaps = [abs(ours[index][1] - theirs[index][1]) / theirs[index][1] * 100 for index in shared]
    wander = {}
    for setting, periods in (("signoff", ours), ("reference", theirs)):
        by_code = {}
        for index in shared:
            code, period, settled = periods[index]
            if settled:
                by_code.setdefault(code, []).append(period)
        wander[setting] = max((np.ptp(values) / np.mean(values) * 100 for values in by_code.values()), default=0.0)
    return len(shared), max(gaps), wander


def values_text(values, digits):
    return " / ".join(f"{value:.{digits}f}" for value in values) if values else "missing"


def record(results, command, simulated):
    lines = [
        ".. generated by benches/top_reference.py (make top-reference); do not edit by hand",
        "",
        "Simulator setting of top against a tight reference",
        "==================================================",
        "",
        "``top`` was run at each corner with the setting in ``benches/top.sp`` and with",
        "a tight reference setting (Sparse solver, trtol 1 as the cosim bridges force",
        "it, reltol 1e-3, no device bypass, 25 ps step limit), same design, in a copy",
        "of the project. Figures are from the transistors, with ``mt_core`` extracted",
        "and the other blocks as schematics. The ring period is the mean tap0 period",
        "in each 100 ns window from reset release that lies inside one code of the",
        "search. Wander is the largest spread of those periods within one code,",
        "leaving out the first window of each code, in which the bias still settles.",
        "The search time may differ by one step of the logic's time base (100 ps).",
        f"Command: ``{command}``.",
    ]
    if not simulated:
        lines.append("The record was written from kept runs, with no new simulation.")
    lines.append("")
    for result in results:
        corner = result["corner"]
        lines += [corner, "-" * len(corner), ""]
        for setting in SETTINGS:
            if f"{setting}_error" in result:
                lines += [f"The {setting} run could not be read: {result[setting + '_error']}.", ""]
        lines += [
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Figure",
            "     - Sign-off setting",
            "     - Reference",
            "     - Largest difference",
            "     - Tolerance",
            "     - Within",
        ]
        for name, digits, ours, theirs, gap, tolerance, kind, within in compare(result):
            unit = " %" if kind == "pct" else ""
            lines += [
                f"   * - {LABELS[name]}",
                f"     - {values_text(ours, digits)}",
                f"     - {values_text(theirs, digits)}",
                f"     - {'missing' if gap is None else f'{gap:.{max(digits, 2)}f}{unit}'}",
                f"     - {tolerance:g}{unit}",
                f"     - {'yes' if within else 'no'}",
            ]
        ring = ring_summary(result)
        if ring is None:
            lines += ["   * - Ring period", "     - missing", "     - missing", "     - missing", "     - 0.05 %, wander 0.1 %",
                      "     - no"]
        else:
            count, gap, wander = ring
            lines += [
                f"   * - Ring period, {count} windows, wander within a code",
                f"     - {wander['signoff']:.3f} %",
                f"     - {wander['reference']:.3f} %",
                f"     - {gap:.3f} %",
                "     - 0.05 %, wander 0.1 %",
                f"     - {'yes' if gap <= 0.05 and wander['signoff'] <= 0.1 else 'no'}",
            ]
        cpu = [result[f"{setting}_cpu"] for setting in SETTINGS]
        lines += [
            "   * - CPU time (min)",
            *(f"     - {'not timed' if value is None else f'{value:.1f}'}" for value in cpu),
            "     -",
            "     -",
            "     -",
            "",
        ]
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    args = bench.recorder_arguments(jobs=2)
    corners = args.corners
    if not (ROOT / "build" / "layout" / "mt_core.gds").exists() or not (ROOT / "build" / "logic").is_dir():
        sys.exit("top_reference: run make logic layout first")

    if not args.remeasure:
        trees = {corner: prepare(corner) for corner in corners}
        jobs = [(corner, setting) for corner in corners for setting in SETTINGS]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda job: simulate(job[0], job[1], ROOT if job[1] == "signoff" else trees[job[0]]), jobs))

    kept = [corner for corner in ("tt", "ss", "ff") if all((WORK / corner / setting).is_dir() for setting in SETTINGS)]
    results = [measure(corner) for corner in kept]
    record(results, " ".join(["python3", "benches/top_reference.py"] + sys.argv[1:]), not args.remeasure)
    within = True
    for result in results:
        misses = [name for name, *_, ok in compare(result) if not ok]
        within &= not misses
        print(f"{result['corner']}: {'within' if not misses else 'outside: ' + ', '.join(misses)}")
    return 0 if within and kept else 1


if __name__ == "__main__":
    sys.exit(main())
