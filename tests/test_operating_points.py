import pytest

from mautap import bench
from mautap.bench import OperatingPointError, check_operating_points, operating_points

# logs written by ngspice 45 from the decks beside them
RESCUED = "op_rescued.log"
FALLBACK = "op_fallback.log"
FAILED = "op_failed.log"


def first_analysis(text):
    """The log up to its second operating point: one clean transient."""
    marker = "Doing analysis at TEMP"
    return text[:text.index(marker, text.index(marker) + 1)]


def test_clean_operating_point_passes(synth, tmp_path):
    log = tmp_path / "run.log"
    log.write_text(first_analysis((synth.CASES / RESCUED).read_text()))
    counts = check_operating_points(log)
    assert counts == {"analyses": 1, "gmin_stepping": 0, "source_stepping": 0, "transient_fallback": 0, "failed": 0}


def test_gmin_and_source_stepping_pass_and_are_counted(synth):
    counts = check_operating_points(synth.CASES / RESCUED, least=3)
    assert counts["analyses"] == 3
    assert counts["gmin_stepping"] == 1
    assert counts["source_stepping"] == 1
    assert counts["transient_fallback"] == 0


def test_transient_fallback_fails(synth):
    with pytest.raises(OperatingPointError, match="1 of 3 operating points converged only by ngspice's transient"):
        check_operating_points(synth.CASES / FALLBACK)


def test_one_fallback_among_several_clean_ones_fails(synth, tmp_path):
    clean = first_analysis((synth.CASES / RESCUED).read_text())
    fallback = (synth.CASES / FALLBACK).read_text()
    log = tmp_path / "run.log"
    log.write_text(clean * 5 + fallback)
    assert operating_points(log.read_text())["analyses"] == 8
    with pytest.raises(OperatingPointError, match="1 of 8"):
        check_operating_points(log, least=8)


def test_failed_operating_point_fails(synth):
    assert operating_points((synth.CASES / FAILED).read_text())["failed"] >= 1
    with pytest.raises(OperatingPointError, match="failed"):
        check_operating_points(synth.CASES / FAILED)


def test_fewer_operating_points_than_expected_fail(synth):
    with pytest.raises(OperatingPointError, match="3 operating points in the log, fewer than the 4 expected"):
        check_operating_points(synth.CASES / RESCUED, least=4)


def test_log_without_an_analysis_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * a deck that never ran\n")
    with pytest.raises(OperatingPointError, match="0 operating points"):
        check_operating_points(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="cannot read"):
        check_operating_points(tmp_path / "run.log")


def test_unreadable_log_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="cannot read"):
        check_operating_points(tmp_path)


def test_log_from_the_run_folder(synth, tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text((synth.CASES / FALLBACK).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OperatingPointError, match=str(tmp_path / "run.log")):
        bench.check_operating_points()


def test_run_folder_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OperatingPointError, match="cannot read"):
        bench.check_operating_points()


def test_note_cut_into_a_line_of_stdout_is_found(synth, tmp_path):
    # a block-buffered stdout can be cut anywhere by a note on stderr
    text = (synth.CASES / FALLBACK).read_text().replace(
        "Initial Transient Solution", "Initial TransiNote: Transient op started\nent Solution", 1,
    )
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(OperatingPointError, match="2 of 3"):
        check_operating_points(log)
