import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import top_reference  # noqa: E402
from mautap.bench import read_figures  # noqa: E402

DECK = """* top
.option klu reltol=1e-3 bypass=0
.tran 5p 2.52u 0 35p
.control
set xtrtol=7
run
.endc
"""


# reference setting of top

def test_reference_deck_swaps_every_setting():
    deck = top_reference.reference_deck(DECK)
    assert ".option reltol=1e-3 bypass=0\n" in deck
    assert ".tran 5p 2.52u 0 25p\n" in deck
    assert "klu" not in deck and "xtrtol" not in deck and "35p" not in deck


@pytest.mark.parametrize("line", [".option klu reltol=1e-3 bypass=0\n", ".tran 5p 2.52u 0 35p\n"])
def test_reference_deck_needs_each_setting_once(line):
    with pytest.raises(SystemExit):
        top_reference.reference_deck(DECK.replace(line, ""))
    with pytest.raises(SystemExit):
        top_reference.reference_deck(DECK + line)


def test_reference_deck_takes_a_deck_without_xtrtol():
    deck = top_reference.reference_deck(DECK.replace("set xtrtol=7\n", ""))
    assert ".option reltol=1e-3 bypass=0\n" in deck and "xtrtol" not in deck
    with pytest.raises(SystemExit):
        top_reference.reference_deck(DECK + "set xtrtol=7\n")


# ring period in windows

def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def ring_run(folder, first, second, change=600e-9):
    """A run whose ring has one period before the code change and another after it."""
    time = np.arange(0.0, 1.2e-6, 20e-12)
    phase = np.where(time < change, time / first, change / first + (time - change) / second)
    tap0 = np.where(np.mod(phase, 1.0) < 0.5, 1.8, 0.0)
    rst_n = np.where(time > 50e-9, 1.8, 0.0)
    cal = np.where((time > 50e-9) & (time < 1.1e-6), 1.8, 0.0)
    code = np.where(time < change, 9, 13)
    bits = {f"code{bit}": ((code >> bit) & 1) * 1.8 for bit in (3, 2, 1, 0)}
    write_columns(folder / "top_logic.txt", {"time": time, "rst_n": rst_n, "vdd": np.full_like(time, 1.8),
                                             **bits, "cal": cal})
    write_columns(folder / "top_shape.txt", {"time": time, "xdut.tap0": tap0, "vdd": np.full_like(time, 1.8)})


@pytest.mark.parametrize("first, second", [(4.0e-9, 4.2e-9), (4.2e-9, 4.0e-9)])
def test_ring_windows_follow_the_code(tmp_path, first, second):
    ring_run(tmp_path, first, second)
    windows = top_reference.ring_windows(tmp_path)
    assert [index for index, *_ in windows] == [0, 1, 2, 3, 4, 6, 7, 8, 9]
    starts = [start for _, start, *_ in windows]
    assert starts == pytest.approx([50e-9, 150e-9, 250e-9, 350e-9, 450e-9, 650e-9, 750e-9, 850e-9, 950e-9], abs=0.1e-9)
    for _, start, code, period, settled in windows:
        assert code == (9 if start < 600e-9 else 13)
        assert period == pytest.approx(first if start < 600e-9 else second, rel=1e-3)
        first_of_its_code = min(abs(start - 50e-9), abs(start - 650e-9)) < 0.1e-9
        assert settled != first_of_its_code


def test_ring_windows_fail_without_the_logic(tmp_path):
    ring_run(tmp_path, 4e-9, 4e-9)
    (tmp_path / "top_logic.txt").unlink()
    with pytest.raises(Exception):
        top_reference.ring_windows(tmp_path)


# printed figures

def test_read_figures_keeps_every_value_in_order(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("unit_delay_ps = 245.1\nunit_delay_ps = 249.9\nnote: first run\nsearch_us = 1.729\n")
    assert read_figures(log) == {"unit_delay_ps": [245.1, 249.9], "search_us": [1.729]}


def test_read_figures_fails_on_a_missing_log(tmp_path):
    with pytest.raises(OSError):
        read_figures(tmp_path / "post.log")


# cpu recorder

def record(tmp_path, *command):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cpu_record.py"), "--out", str(tmp_path / "cpu.csv"),
                           "--interval", "0.2", "--", *command], capture_output=True, text=True)


def test_cpu_record_sees_a_busy_child(tmp_path):
    burn = "import time\nend = time.process_time() + 1.5\nwhile time.process_time() < end: pass\n"
    done = record(tmp_path, sys.executable, "-c", burn)
    assert done.returncode == 0
    with (tmp_path / "cpu.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 1
    seen = float(rows[0]["cpu_s"])
    assert 1.0 < seen < 2.5
    assert "sum of the processes seen" in done.stdout


def test_cpu_record_passes_on_the_exit_status(tmp_path):
    assert record(tmp_path, sys.executable, "-c", "raise SystemExit(3)").returncode == 3


def test_cpu_record_needs_a_command(tmp_path):
    assert record(tmp_path).returncode != 0


def test_cpu_table_groups_runs_by_bench(tmp_path):
    path = tmp_path / "cpu.csv"
    rows = [
        ("1", "ngspice", "600", "/c/build/signoff/mautap/spec/top/tt"),
        ("2", "ngspice", "540", "/c/build/signoff/mautap/spec/top/ss"),
        ("3", "ngspice", "120", "/c/build/signoff/mautap/faults/slip/run/spec/ripple/ff"),
        ("4", "magic", "6", "/c/build/signoff/mt_core/drc"),
    ]
    path.write_text("pid,comm,start_s,end_s,cpu_s,cwd,args\n"
                    + "".join(f"{pid},{comm},0,1,{cpu},{cwd},x\n" for pid, comm, cpu, cwd in rows))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cpu_record.py"), "--table", str(path)],
                          capture_output=True, text=True)
    lines = done.stdout.splitlines()
    assert lines[0].split() == ["19.00", "min", "2", "runs", "mautap:", "top"]
    assert lines[1].split()[:4] == ["2.00", "min", "1", "runs"] and lines[1].endswith("mautap: ripple, fault slip")
    assert lines[-1].split() == ["21.10", "min", "in", "all"]
