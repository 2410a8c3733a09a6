import numpy as np
import pytest

from meas import start_dnl

TCLK = start_dnl.TCLK
LSB = 1.0 / 4096


def record(widths, samples_per_clock=4):
    """A ramp record from 1.4 V whose codes have the given widths (LSB), sampled finely."""
    edges = 1.4 - np.concatenate([[0.0], np.cumsum(widths)]) * LSB
    clocks = np.arange(len(edges)) * TCLK
    time = np.linspace(0.0, clocks[-1], (len(edges) - 1) * samples_per_clock + 1)
    return time, np.interp(time, clocks, edges)


def first_dnl(widths):
    time, voltage = record(widths)
    return start_dnl.start_dnl(start_dnl.clock_levels(time, voltage))


def test_straight_ramp():
    assert np.max(np.abs(first_dnl(np.ones(4096)))) < 1e-9


def test_wide_code_reads_its_excess():
    widths = np.ones(4096)
    widths[10] = 1.3
    values = first_dnl(widths)
    assert values[10] == pytest.approx(1.3 / widths.mean() - 1.0, abs=1e-6)
    assert values[10] == pytest.approx(0.3, abs=0.01)


def test_narrow_code_keeps_its_sign():
    widths = np.ones(4096)
    widths[5] = 0.6
    code, value = start_dnl.worst(first_dnl(widths))
    assert code == 5
    assert value == pytest.approx(-0.4, abs=0.01)


def test_fast_start_is_read_against_the_whole_ramp():
    widths = np.ones(4096)
    widths[:100] = 1.4
    values = first_dnl(widths)
    assert values[50] == pytest.approx(1.4 / widths.mean() - 1.0, abs=1e-6)
    assert values[300] < -0.005


def test_worst_in_either_order():
    widths = np.ones(4096)
    widths[5], widths[300] = 1.2, 0.7
    assert start_dnl.worst(first_dnl(widths))[0] == 300
    widths[5], widths[300] = 1.3, 0.8
    assert start_dnl.worst(first_dnl(widths))[0] == 5


def test_codes_past_the_first_are_not_read():
    widths = np.ones(4096)
    widths[600] = 2.0
    assert np.max(np.abs(first_dnl(widths))) < 0.001


def test_short_record_fails():
    time, voltage = record(np.ones(2000))
    with pytest.raises(ValueError):
        start_dnl.clock_levels(time, voltage)


def test_coarse_record_fails():
    time, voltage = record(np.ones(4096), samples_per_clock=1)
    with pytest.raises(ValueError):
        start_dnl.clock_levels(time[::2], voltage[::2])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0 1.4\nnot a number\n")
    assert start_dnl.main(["start_dnl.py", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert start_dnl.main(["start_dnl.py", str(tmp_path / "none.txt")]) == 1
