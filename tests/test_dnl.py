import numpy as np
import pytest

from meas.dnl import dnl, transition_levels

TCLK = 5.5556e-9
CLOCKS = 4096


def ramp(bow=0.0, step=0.0, step_clock=2000):
    """RAMP at each counting clock: 1 V over 4096 clocks, a parabolic bow and one step."""
    times = np.arange(CLOCKS) * TCLK
    x = np.arange(CLOCKS) / (CLOCKS - 1)
    levels = 1.4 - x + bow * 4 * x * (1 - x)
    levels[step_clock:] -= step
    return times, levels


def no_delay(levels):
    return 0.0 * levels


def test_straight_ramp_has_no_dnl():
    assert np.max(np.abs(dnl(transition_levels(*ramp(), no_delay)))) < 1e-9


def test_constant_delay_is_not_dnl():
    transitions = transition_levels(*ramp(), lambda levels: 0 * levels + 30e-9)
    assert len(transitions) == CLOCKS - 6
    assert np.max(np.abs(dnl(transitions))) < 1e-9


def test_step_of_one_lsb_doubles_one_code():
    times, levels = ramp(step=1.0 / (CLOCKS - 1))
    values = dnl(transition_levels(times, levels, no_delay))
    assert np.argmax(values) == 1999
    assert values[1999] == pytest.approx(1.0, abs=0.01)


def test_bow_gives_its_slope_spread():
    # 4 b x (1 - x) changes the code width by 4 b (1 - 2 x) / (1 V), largest at the ends
    values = dnl(transition_levels(*ramp(bow=0.01), no_delay))
    assert np.max(np.abs(values)) == pytest.approx(0.04, rel=0.02)
    assert values[0] < 0 < values[-1]


def test_delay_that_grows_with_level_stretches_codes():
    # a delay of k x (V - 0.4) raises each transition by slope x k x (V - 0.4), so every code
    # widens by the factor 1 + k x slope and the DNL stays zero
    slope = 1.0 / ((CLOCKS - 1) * TCLK)
    gain = 1e-9 / 1.0
    transitions = transition_levels(*ramp(), lambda levels: gain * (levels - 0.4))
    assert np.max(np.abs(dnl(transitions))) < 1e-6
    assert -np.diff(transitions)[100] == pytest.approx((1 + gain * slope) / (CLOCKS - 1),
                                                       rel=1e-6)


def test_rising_record_fails():
    times, levels = ramp()
    with pytest.raises(ValueError):
        transition_levels(times, levels[::-1], no_delay)


def test_kick_up_at_the_start_gives_missing_codes():
    # RAMP sits 1 LSB above its top on its second and third clocks: two codes never occur and the
    # code after them takes their width
    times, levels = ramp()
    lsb = 1.0 / (CLOCKS - 1)
    levels[1:3] += np.array([2.0, 3.0]) * lsb
    values = dnl(transition_levels(times, levels, no_delay))
    assert values[0] == pytest.approx(-1.0, abs=0.01)
    assert values[1] == pytest.approx(-1.0, abs=0.01)
    assert values[2] == pytest.approx(2.0, abs=0.01)
    assert np.max(np.abs(values[3:])) < 0.01


def test_rising_transitions_fail():
    with pytest.raises(ValueError):
        dnl([1.0, 0.9, 0.95, 0.8])


def test_mismatched_record_fails():
    times, levels = ramp()
    with pytest.raises(ValueError):
        transition_levels(times[:-1], levels, no_delay)


def test_command_line_reads_and_fails(tmp_path, capsys):
    from meas.dnl import main
    times, levels = ramp(step=1.0 / (CLOCKS - 1))
    record = tmp_path / "ramp.txt"
    np.savetxt(record, np.column_stack([times * 1e9, levels]))
    assert main(["dnl.py", str(record)]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("=")[1]) == pytest.approx(1.0, abs=0.01)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 1.4\nnot a number\n")
    assert main(["dnl.py", str(garbled)]) == 1
    assert main(["dnl.py", str(tmp_path / "missing.txt")]) == 1
