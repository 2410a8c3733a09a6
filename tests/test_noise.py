import numpy as np
import pytest

from meas import noise

VALUES = dict(t_ramp=22.756e-6, t_cal=178e-9, t_frame=24.5e-6, c_tot=41e-12, c_cal=40e-12,
              loop_gain_k=0.534, slope_d=4.0, temp_c=27.0)
FREQUENCY = np.geomspace(0.1, 1e9, 500)


def white(power):
    return FREQUENCY, np.full_like(FREQUENCY, np.sqrt(power))


def gain(values=VALUES):
    return values["loop_gain_k"]


def test_white_ramp_noise_matches_the_closed_form():
    power = 1e-24
    result = noise.ramp_end_noise(white(power), white(0.0), VALUES)
    k = gain()
    variance = (power * VALUES["t_ramp"] / 2 / VALUES["c_tot"] ** 2
                + noise.BOLTZMANN * 300.15 / VALUES["c_tot"]) * 2 / (2 - k)
    assert result["loop_gain_k"] == pytest.approx(k)
    assert result["ramp_term"] == pytest.approx(np.sqrt(variance), rel=0.005)
    assert result["ccal_term"] < 1e-12


def test_loop_gain_sets_the_ramp_factor():
    # the same white ramp noise through K = 0.3 and K = 0.9: variance ratio (2 - 0.3) / (2 - 0.9)
    values = dict(VALUES, temp_c=-273.15)
    low = noise.ramp_end_noise(white(1e-24), white(0.0), dict(values, loop_gain_k=0.3))
    high = noise.ramp_end_noise(white(1e-24), white(0.0), dict(values, loop_gain_k=0.9))
    assert (high["ramp_term"] / low["ramp_term"]) ** 2 == pytest.approx(1.7 / 1.1, rel=0.005)


def test_white_ota_noise_matches_the_closed_form():
    power = 4e-25
    result = noise.ramp_end_noise(white(0.0), white(power), VALUES)
    k = gain()
    variance = power * VALUES["t_cal"] / 2 * (VALUES["slope_d"] / VALUES["c_cal"]) ** 2
    assert result["ccal_term"] == pytest.approx(np.sqrt(variance / (k * (2 - k))), rel=0.02)


def test_total_adds_in_power():
    result = noise.ramp_end_noise(white(1e-24), white(4e-25), VALUES)
    assert result["total"] == pytest.approx(np.hypot(result["ramp_term"], result["ccal_term"]))


def test_doubled_density_doubles_the_ramp_variance():
    values = dict(VALUES, temp_c=-273.15)
    single = noise.ramp_end_noise(white(1e-24), white(0.0), values)["ramp_term"]
    double = noise.ramp_end_noise(white(2e-24), white(0.0), values)["ramp_term"]
    assert double**2 == pytest.approx(2 * single**2, rel=1e-3)


def test_loop_removes_slow_ramp_noise():
    # flicker noise far below the frame rate is tracked out by the loop
    frequency = FREQUENCY
    slow = np.sqrt(1e-22 * (frequency < 10.0))
    values = dict(VALUES, temp_c=-273.15)
    result = noise.ramp_end_noise((frequency, slow), white(0.0), values)
    no_loop = np.sqrt(1e-22 * 10.0 * VALUES["t_ramp"] ** 2) / VALUES["c_tot"]
    assert result["ramp_term"] < 0.01 * no_loop


def test_unstable_loop_fails():
    with pytest.raises(ValueError):
        noise.ramp_end_noise(white(1e-24), white(1e-24), dict(VALUES, loop_gain_k=2.1))


def write_case(folder, parameters=VALUES, rows=None):
    ramp = folder / "ramp.txt"
    ota = folder / "ota.txt"
    table = folder / "parameters.txt"
    np.savetxt(ramp, np.column_stack(white(1e-24)))
    np.savetxt(ota, np.column_stack(white(4e-25)))
    text = rows if rows is not None else "".join(f"{k} = {v}\n" for k, v in parameters.items())
    table.write_text(text)
    return ["noise.py", str(ramp), str(ota), str(table)]


def test_command_prints_every_term(tmp_path, capsys):
    assert noise.main(write_case(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "estimate from .noise" in out
    for name in ("ramp_term_uv", "ccal_term_uv", "loop_gain_k", "slope_d", "ramp_end_noise_uv"):
        assert f"{name} = " in out


def test_missing_parameter_fails(tmp_path):
    values = dict(VALUES)
    del values["c_cal"]
    assert noise.main(write_case(tmp_path, values)) == 1


def test_garbled_parameter_fails(tmp_path):
    assert noise.main(write_case(tmp_path, rows="t_ramp 22e-6\n")) == 1
    assert noise.main(write_case(tmp_path, rows="t_ramp = lots\n")) == 1


def test_short_spectrum_fails(tmp_path):
    args = write_case(tmp_path)
    np.savetxt(args[1], np.column_stack((FREQUENCY[:200], np.full(200, 1e-12))))
    assert noise.main(args) == 1


def test_missing_spectrum_fails(tmp_path):
    args = write_case(tmp_path)
    args[2] = str(tmp_path / "absent.txt")
    assert noise.main(args) == 1
