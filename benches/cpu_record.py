"""Run a command and record the CPU time of every process under it, grouped by run folder.

Usage: python3 benches/cpu_record.py --out build/cpu/ci.csv [--interval 1] -- bash .ci/run
       python3 benches/cpu_record.py --table build/cpu/ci.csv

Each process is read from /proc once a second until it ends, so a process
loses at most its last second, and one shorter than a second can be missed.
The command's own total (every child it waited for) is exact and is printed
beside the sum of the processes, so the part not seen is known.
"""

import argparse
import csv
import os
import re
import resource
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
TOOLS = ("ngspice", "magic", "netgen", "klayout", "yosys", "openroad", "iverilog", "vvp", "python3", "make", "bash")


def stat(pid):
    """(parent, cpu seconds) of a live process, or None once it is gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    fields = text[text.rindex(")") + 2:].split()
    return int(fields[1]), (int(fields[11]) + int(fields[12])) / TICK


def describe(pid):
    try:
        cwd = os.readlink(f"/proc/{pid}/cwd")
        args = " ".join(Path(f"/proc/{pid}/cmdline").read_bytes().decode(errors="replace").split())
        comm = Path(f"/proc/{pid}/comm").read_text().strip()
    except OSError:
        return None
    return {"comm": comm, "cwd": cwd, "args": args[:300]}


def record(command, interval):
    root = subprocess.Popen(command)
    started = time.monotonic()
    seen = {}
    while root.poll() is None:
        parents = {}
        for entry in os.listdir("/proc"):
            if entry.isdigit():
                found = stat(int(entry))
                if found:
                    parents[int(entry)] = found
        inside = {root.pid}
        grew = True
        while grew:
            grew = False
            for pid, (parent, _) in parents.items():
                if parent in inside and pid not in inside:
                    inside.add(pid)
                    grew = True
        now = time.monotonic() - started
        for pid in inside:
            cpu = parents[pid][1]
            if pid not in seen:
                info = describe(pid)
                if info is None:
                    continue
                seen[pid] = {**info, "pid": pid, "start_s": now, "end_s": now, "cpu_s": cpu}
            seen[pid]["cpu_s"] = max(seen[pid]["cpu_s"], cpu)
            seen[pid]["end_s"] = now
        time.sleep(interval)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    return root.returncode, seen, wall, usage


def run_key(row):
    """The run a process belongs to: a simulation's run folder below build/, or the tool's name."""
    match = re.search(r"/build/(.*)$", row["cwd"])
    if row["comm"] == "ngspice" and match:
        return match.group(1)
    tool = next((name for name in TOOLS if row["comm"].startswith(name)), row["comm"])
    return f"{tool}: {match.group(1) if match else Path(row['cwd']).name}"


def bench_key(key):
    """The bench, configuration and fault that a run folder belongs to, for the table by bench."""
    match = re.match(r"signoff/([^/]+)/(?:faults/([^/]+)/run/)?spec/([^/]+)/", key + "/")
    if match:
        config, fault, bench = match.groups()
        return f"{config}: {bench}" + (f", fault {fault}" if fault else "")
    return key


def table(path):
    """CPU minutes and run count by bench, from a recorded CSV."""
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"cpu_record: {path} holds no process")
    runs = defaultdict(float)
    for row in rows:
        runs[run_key({**row, "cpu_s": float(row["cpu_s"])})] += float(row["cpu_s"])
    benches = defaultdict(lambda: [0.0, 0])
    for key, cpu in runs.items():
        benches[bench_key(key)][0] += cpu
        benches[bench_key(key)][1] += 1
    for key, (cpu, count) in sorted(benches.items(), key=lambda item: -item[1][0]):
        print(f"{cpu / 60:9.2f} min  {count:3d} runs  {key}")
    print(f"{sum(runs.values()) / 60:9.2f} min  in all")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, help="the CSV to record into")
    parser.add_argument("--table", type=Path, help="print a recorded CSV by bench, and run nothing")
    parser.add_argument("--interval", type=float, default=1.0)
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    if args.table:
        return table(args.table)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command or not args.out:
        parser.error("give --out and a command, or --table")

    status, seen, wall, usage = record(command, args.interval)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    rows = sorted(seen.values(), key=lambda row: row["start_s"])
    with args.out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ["pid", "comm", "start_s", "end_s", "cpu_s", "cwd", "args"])
        writer.writeheader()
        writer.writerows(rows)

    # only processes that did their own work: a shell or make waiting on others has little CPU of its own
    runs = defaultdict(float)
    for row in rows:
        runs[run_key(row)] += row["cpu_s"]
    summary = args.out.with_suffix(".txt")
    with summary.open("w") as handle:
        for key, cpu in sorted(runs.items(), key=lambda item: -item[1]):
            handle.write(f"{cpu / 60:9.2f} min  {key}\n")
        total = sum(runs.values())
        handle.write(f"{total / 60:9.2f} min  sum of the processes seen\n")
        exact = usage.ru_utime + usage.ru_stime
        handle.write(f"{exact / 60:9.2f} min  the command's own total, children included\n")
        handle.write(f"{wall / 60:9.2f} min  wall time, exit status {status}\n")
    print(summary.read_text(), end="")
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
