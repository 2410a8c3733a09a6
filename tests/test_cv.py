import numpy as np
import pytest

from meas import cv

SLOPE = 1.0 / 22.756e-6
C_BELOW = 1.0e-15
C_RISE = 0.2e-15
STEP = 0.3e-15


def state_capacitance(voltage, level, step=STEP):
    """Input below RAMP: C_BELOW rising by C_RISE per volt; input above RAMP: STEP more."""
    below = C_BELOW + C_RISE * (voltage - 0.4)
    return np.where(voltage > level, below, below + step)


def sweep(step=STEP, slope=SLOPE, bump=0.0, samples=40001, levels=cv.LEVELS):
    """RAMP held at 1.48 V, then falling to 0.32 V; each column draws C(V) dV/dt."""
    t_fall = 1.16 / slope
    time = np.linspace(0.0, 1e-6 + t_fall, samples)
    ramp = np.where(time < 1e-6, 1.48, 1.48 - slope * (time - 1e-6))
    falling = np.where(time < 1e-6, 0.0, -slope)
    currents = []
    for level in levels:
        capacitance = state_capacitance(ramp, level, step)
        # a trip bump of 20 mV sigma holding `bump` coulombs at the column's input level
        capacitance = capacitance + bump / (0.02 * np.sqrt(2 * np.pi)) * np.exp(
            -0.5 * ((ramp - level) / 0.02) ** 2)
        currents.append(capacitance * falling)
    return time, ramp, np.column_stack(currents)


def test_flat_states_are_read_back():
    values = cv.figures(*sweep())
    assert values["cv_below_min_ff"] == pytest.approx(1.001, abs=2e-3)
    assert values["cv_below_max_ff"] == pytest.approx(1.199, abs=2e-3)
    assert values["cv_above_min_ff"] == pytest.approx(1.301, abs=2e-3)
    assert values["cv_above_max_ff"] == pytest.approx(1.499, abs=2e-3)


def test_state_step_and_span():
    values = cv.figures(*sweep())
    assert values["cv_state_step_ff"] == pytest.approx(0.3, abs=2e-3)
    assert values["cv_span_ff"] == pytest.approx(0.498, abs=4e-3)


def test_step_of_either_sign():
    assert cv.figures(*sweep(step=-0.3e-15))["cv_state_step_ff"] == pytest.approx(0.3, abs=2e-3)


def test_image_charge_has_its_sign():
    # a bright column spends 0.8 V more of the ramp with its input below RAMP, 0.3 fF lower
    assert cv.figures(*sweep())["cv_image_charge_fc"] == pytest.approx(-0.24, abs=2e-3)
    assert cv.figures(*sweep(step=-0.3e-15))["cv_image_charge_fc"] == pytest.approx(
        0.24, abs=2e-3)


def test_slope_does_not_change_the_capacitance():
    slow = cv.figures(*sweep())
    fast = cv.figures(*sweep(slope=2 * SLOPE))
    for name in slow:
        assert fast[name] == pytest.approx(slow[name], abs=2e-3)


def test_doubled_current_doubles_the_capacitance():
    time, ramp, currents = sweep()
    values = cv.figures(time, ramp, 2 * currents)
    assert values["cv_below_max_ff"] == pytest.approx(2 * 1.199, abs=4e-3)


def test_trip_bump_is_in_the_span_but_not_in_the_image_charge():
    values = cv.figures(*sweep(bump=1e-15))
    peak = 1e-15 / (0.02 * np.sqrt(2 * np.pi)) * 1e15
    assert values["cv_span_ff"] > 0.9 * peak
    assert values["cv_image_charge_fc"] == pytest.approx(-0.24, abs=5e-3)


def test_sweep_that_stops_short_fails():
    time, ramp, currents = sweep()
    with pytest.raises(ValueError):
        cv.figures(time, np.maximum(ramp, 0.45), currents)


def write(path, time, ramp, currents):
    np.savetxt(path, np.column_stack((time, ramp, currents)))


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "cv_sweep.txt"
    write(path, *sweep())
    assert cv.main(["cv.py", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cv_state_step_ff"]) == pytest.approx(0.3, abs=2e-3)


def test_missing_file_fails(tmp_path):
    assert cv.main(["cv.py", str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cv_sweep.txt"
    write(path, *sweep(samples=200))
    text = path.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    path.write_text("\n".join(text))
    assert cv.main(["cv.py", str(path)]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "cv_sweep.txt"
    time, ramp, currents = sweep(samples=200)
    write(path, time, ramp, currents[:, :4])
    assert cv.main(["cv.py", str(path)]) == 1
