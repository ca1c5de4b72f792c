import numpy as np
import pytest

from mautap.waveform import (
    WaveformError, crossings, pulse_widths, read_wrdata, tap_delays, tap_edges,
    tap_spans, unit_delays, within, worst, worst_edge,
)

PS = 1e-12
MID = 0.9


# reading wrdata

def test_read_ngspice_file(synth):
    waves = read_wrdata(synth.CASES / "wrdata_pulse.txt")
    assert waves.columns == ["time", "v(tap0)", "v(tap1)", "i(v1)"]
    assert len(waves["time"]) == 72
    assert waves["tap0"] is waves["v(tap0)"]
    assert "v1" not in waves

    # pulse(0 1.8 0.2n 50p 50p 0.5n) crosses mid-rail at 225 ps and 775 ps
    assert crossings(waves["time"], waves["tap0"], MID, "rise") == pytest.approx([225 * PS])
    assert crossings(waves["time"], waves["tap0"], MID, "fall") == pytest.approx([775 * PS])
    assert pulse_widths(waves["time"], waves["tap0"], MID) == pytest.approx([550 * PS])
    assert crossings(waves["time"], waves["tap1"], MID, "rise")[0] > 225 * PS


def test_requested_signal_missing(synth):
    waves = read_wrdata(synth.CASES / "wrdata_pulse.txt", names=["tap0", "v(tap1)"])
    with pytest.raises(WaveformError, match="tap7"):
        waves["tap7"]
    with pytest.raises(WaveformError, match="env"):
        read_wrdata(synth.CASES / "wrdata_pulse.txt", names=["tap0", "env"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_truncated.txt", "columns"),
    ("wrdata_garbled.txt", "not a number"),
])
def test_damaged_case_files(synth, name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(synth.CASES / name)


def _variant(synth, tmp_path, edit):
    lines = (synth.CASES / "wrdata_pulse.txt").read_text().splitlines()
    path = tmp_path / "out.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "no header"),
    (lambda lines: lines[:20] + [lines[20].replace("e-10", "e-10 nan", 1)] + lines[21:], "columns"),
    (lambda lines: lines[:20] + [" 2.01e-10  nan  0.0  0.0"] + lines[21:], "nan"),
    (lambda lines: lines[:20] + [" 2.01e-10  1.0  inf  0.0"] + lines[21:], "inf"),
    (lambda lines: lines[:20] + [lines[19]] + lines[21:], "does not increase"),
    (lambda lines: lines[:30] + [lines[10]] + lines[31:], "does not increase"),
    (lambda lines: [lines[0]], "fewer than two"),
    (lambda lines: [""], "empty"),
    (lambda lines: [lines[0].replace("time", "frequency")] + lines[1:], "not time"),
    (lambda lines: [" time  v(a)  time  v(b)"] + [" 1 2 1 2", " 2 3 2 3"], "wr_singlescale"),
    (lambda lines: lines + [" 9.9e-10  1.8"], "columns"),
])
def test_bad_files_raise(synth, tmp_path, edit, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(_variant(synth, tmp_path, edit))


def test_missing_and_zero_length_files(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(tmp_path / "empty.txt")


# crossings and widths

def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert crossings(time, volts, 0.5, "rise") == pytest.approx([0.5, 2.25])
    assert crossings(time, volts, 0.5, "fall") == pytest.approx([1.5, 3.75])
    with pytest.raises(ValueError):
        crossings(time, volts, 0.5, "up")


@pytest.mark.parametrize("width, passes", [(2.0e-9, True), (1.6e-9, False), (1.85e-9, True),
                                           (2.2e-9, False)])
def test_pulse_width(synth, width, passes):
    time, taps = synth.tap_waves(pulses=3, width=width, jitter=0.3)
    widths = pulse_widths(time, taps[0], MID)
    assert len(widths) == 3
    assert widths == pytest.approx(width, abs=0.5 * PS)
    assert within(widths, 2.0e-9, 0.08) is passes


def test_pulse_cut_off_at_end_is_not_a_width(synth):
    time, taps = synth.tap_waves(pulses=3, stop=2 * synth.PERIOD + 2.0e-9)
    assert len(crossings(time, taps[0], MID, "rise")) == 3
    assert pulse_widths(time, taps[0], MID) == pytest.approx([2.0e-9, 2.0e-9], abs=0.5 * PS)


# tap delays

def test_nominal_line(synth):
    time, taps = synth.tap_waves(pulses=8, jitter=0.3)
    for edge in ("rise", "fall"):
        delays = tap_delays(time, taps, MID, edge)
        assert delays.shape == (8, 7)
        assert delays == pytest.approx(250 * PS, abs=0.1 * PS)
        assert tap_spans(time, taps, MID, edge) == pytest.approx(1750 * PS, abs=0.1 * PS)
        assert unit_delays(time, taps, MID, edge) == pytest.approx(250 * PS, abs=0.1 * PS)


def test_doubled_tap_delay_is_reported(synth):
    delays_in = np.array([250, 250, 250, 500, 250, 250, 250]) * PS
    time, taps = synth.tap_waves(pulses=7, rise_delays=delays_in)
    for edge in ("rise", "fall"):
        delays = tap_delays(time, taps, MID, edge)
        assert delays == pytest.approx(np.tile(delays_in, (7, 1)), abs=0.1 * PS)
        assert delays[:, 3] == pytest.approx(500 * PS, abs=0.1 * PS)
        units = unit_delays(time, taps, MID, edge)
        assert units == pytest.approx(2000 * PS / 7, abs=0.1 * PS)
        assert worst(delays, 250 * PS) == pytest.approx(500 * PS, abs=0.1 * PS)
        assert not within(delays, 250 * PS, 0.08)


def test_rise_and_fall_are_not_swapped(synth):
    time, taps = synth.tap_waves(pulses=7, rise_delays=(240 * PS,) * 7,
                                 fall_delays=(260 * PS,) * 7, jitter=0.3)
    rise = unit_delays(time, taps, MID, "rise")
    fall = unit_delays(time, taps, MID, "fall")
    assert rise == pytest.approx(240 * PS, abs=0.1 * PS)
    assert fall == pytest.approx(260 * PS, abs=0.1 * PS)
    assert tap_delays(time, taps, MID, "rise") == pytest.approx(240 * PS, abs=0.1 * PS)
    assert tap_delays(time, taps, MID, "fall") == pytest.approx(260 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("tap", [1, 4, 7])
def test_inverted_tap_raises(synth, tap):
    time, taps = synth.tap_waves(pulses=7)
    taps[tap] = synth.VDD - taps[tap]
    for edge in ("rise", "fall"):
        with pytest.raises(WaveformError, match=f"tap{tap} .*inverted"):
            tap_delays(time, taps, MID, edge)


def test_negative_delay_raises(synth):
    delays_in = np.array([250, 250, -100, 250, 250, 250, 250]) * PS
    time, taps = synth.tap_waves(pulses=7, rise_delays=delays_in)
    for edge in ("rise", "fall"):
        with pytest.raises(WaveformError, match="tap3 .*negative"):
            tap_delays(time, taps, MID, edge)


def test_missing_edge_raises(synth):
    time, taps = synth.tap_waves(pulses=7)
    taps[5] = np.where((time > 3 * synth.PERIOD) & (time < 4 * synth.PERIOD), 0.0, taps[5])
    with pytest.raises(WaveformError, match="tap5 has no rise edge"):
        tap_delays(time, taps, MID, "rise")


def test_stuck_tap_raises(synth):
    time, taps = synth.tap_waves(pulses=7)
    taps[2] = np.zeros_like(time)
    with pytest.raises(WaveformError, match="tap2"):
        tap_delays(time, taps, MID, "rise")
    taps[2] = np.full_like(time, synth.VDD)
    with pytest.raises(WaveformError, match="tap2"):
        tap_delays(time, taps, MID, "fall")


def test_delay_beyond_spacing_raises(synth):
    time, taps = synth.tap_waves(pulses=7)
    with pytest.raises(WaveformError, match="tap1 has no rise edge within"):
        tap_delays(time, taps, MID, "rise", max_delay=200 * PS)
    slow = np.array([250, 250, 250, 1300, 250, 250, 250]) * PS
    time, taps = synth.tap_waves(pulses=7, rise_delays=slow, width=4.0e-9)
    with pytest.raises(WaveformError, match="tap4 has no rise edge within"):
        tap_delays(time, taps, MID, "rise")


def test_extra_edge_raises(synth):
    time, taps = synth.tap_waves(pulses=7)
    glitch = (time > 2 * synth.PERIOD + 5e-9) & (time < 2 * synth.PERIOD + 5.1e-9)
    taps[6] = np.where(glitch, synth.VDD, taps[6])
    with pytest.raises(WaveformError, match="tap6 has an extra rise edge"):
        tap_delays(time, taps, MID, "rise")


def test_pulse_cut_off_at_end_is_not_counted(synth):
    first = 1e-9
    stop = first + 6 * synth.PERIOD + 900 * PS
    time, taps = synth.tap_waves(pulses=7, first=first, stop=stop)
    assert len(crossings(time, taps[0], MID, "rise")) == 7
    delays = tap_delays(time, taps, MID, "rise")
    assert delays.shape == (6, 7)
    assert delays == pytest.approx(250 * PS, abs=0.1 * PS)


def test_after_skips_settling(synth):
    time, taps = synth.tap_waves(pulses=9)
    early = time < 5e-9
    taps[3] = np.where(early, synth.VDD - taps[3], taps[3])
    with pytest.raises(WaveformError):
        tap_delays(time, taps, MID, "rise")
    edges = tap_edges(time, taps, MID, "rise", after=5e-9)
    assert len(edges) == 8
    assert edges[0, 0] == pytest.approx(1e-9 + synth.PERIOD)
    assert np.diff(edges, axis=1) == pytest.approx(250 * PS, abs=0.1 * PS)


# judging

@pytest.mark.parametrize("values", [[240, 265], [265, 240], [250, 240, 265, 255],
                                    [255, 265, 240, 250]])
def test_worst_ignores_order(values):
    assert worst(values, 250) == 265
    assert worst(np.array(values) * PS, 250 * PS) == pytest.approx(265 * PS)


def test_worst_below_nominal_and_ties():
    assert worst([235, 260], 250) == 235
    assert worst([260, 235], 250) == 235
    assert worst([240, 260], 250) == 260
    assert worst([260, 240], 250) == 260
    assert worst([240 * PS, 260 * PS], 250 * PS) == 260 * PS
    assert worst([260 * PS, 240 * PS], 250 * PS) == 260 * PS
    assert worst_edge({"rise": [240 * PS], "fall": [260 * PS]}, 250 * PS) == ("fall", 260 * PS)
    assert worst_edge({"fall": [260 * PS], "rise": [240 * PS]}, 250 * PS) == ("fall", 260 * PS)
    assert worst_edge({"rise": [260 * PS], "fall": [240 * PS]}, 250 * PS) == ("rise", 260 * PS)
    with pytest.raises(WaveformError):
        worst([], 250)
    with pytest.raises(WaveformError):
        worst([250, np.nan], 250)


@pytest.mark.parametrize("rise, fall, expected", [
    ([250, 262, 251], [249, 255], ("rise", 262)),
    ([249, 255], [250, 262, 251], ("fall", 262)),
    ([250, 238], [255, 261], ("rise", 238)),
    ([255, 261], [250, 238], ("fall", 238)),
])
def test_worst_edge_both_orders(rise, fall, expected):
    assert worst_edge({"rise": rise, "fall": fall}, 250) == expected
    assert worst_edge({"fall": fall, "rise": rise}, 250) == expected
    assert worst_edge({"rise": rise[::-1], "fall": fall[::-1]}, 250) == expected


def test_within_limits():
    assert within([240, 260], 250, 0.08)
    assert not within([240, 271], 250, 0.08)
    assert not within([229, 250], 250, 0.08)
    assert not within([], 250, 0.08)
