import numpy as np
import pytest

from meas import inl

T_RAMP = 22.756e-6


def ramp(bow=0.0, step=0.0, offset=0.0, samples=20001):
    """Falling 1.4 to 0.4 V ramp with a parabolic bow and a step, both centred in the fit window."""
    time = np.linspace(0.0, T_RAMP, samples)
    voltage = 1.4 - time / T_RAMP + offset
    middle = 0.5 * (inl.FIT_HIGH_V + inl.FIT_LOW_V)
    half = 0.5 * (inl.FIT_HIGH_V - inl.FIT_LOW_V)
    x = (voltage - offset - middle) / half
    voltage = voltage + bow * x**2 + step * (x > 0)
    return time, voltage


def test_straight_ramp_has_no_inl():
    assert inl.inl(*ramp()) < 1e-6


def test_offset_is_not_inl():
    assert inl.inl(*ramp(offset=3e-3)) < 1e-6


def test_bow_gives_two_thirds_of_its_height():
    # x^2 on [-1, 1] against its best line leaves 2/3 at the ends and -1/3 in the middle
    assert inl.inl(*ramp(bow=1e-3)) == pytest.approx(2e-3 / 3, rel=0.01)


def test_bow_of_either_sign():
    assert inl.inl(*ramp(bow=-1.5e-3)) == pytest.approx(1e-3, rel=0.01)
    assert inl.inl(*ramp(bow=1.5e-3)) == pytest.approx(1e-3, rel=0.01)


def test_step_gives_half_its_height():
    assert inl.inl(*ramp(step=1e-3)) == pytest.approx(0.5e-3, rel=0.02)
    assert inl.inl(*ramp(step=-1e-3)) == pytest.approx(0.5e-3, rel=0.02)


def test_curve_outside_the_window_is_ignored():
    time = np.linspace(0.0, T_RAMP, 20001)
    voltage = 1.4 - time / T_RAMP
    voltage = np.where(voltage < 0.44, voltage + 20 * (0.44 - voltage) ** 2, voltage)
    assert inl.inl(time, voltage) < 1e-6


def test_short_ramp_fails():
    time, voltage = ramp()
    with pytest.raises(ValueError):
        inl.inl(time, np.maximum(voltage, 0.5))
    with pytest.raises(ValueError):
        inl.inl(time, np.minimum(voltage, 1.3))


def test_rising_ramp_fails():
    time, voltage = ramp()
    with pytest.raises(ValueError):
        inl.inl(time, voltage[::-1])


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack(ramp(bow=1e-3)))
    assert inl.main(["inl.py", str(path)]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(2 / 3, rel=0.01)


def test_missing_file_fails(tmp_path):
    assert inl.main(["inl.py", str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0 1.4\n1e-9 not-a-number\n2e-9 1.3\n")
    assert inl.main(["inl.py", str(path)]) == 1


def test_empty_file_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("")
    assert inl.main(["inl.py", str(path)]) == 1
