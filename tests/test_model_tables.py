import numpy as np
import pytest

from meas import model_tables as tables


def write_lines(path, rows):
    path.write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))
    return path


def test_blocks_split_in_order(tmp_path):
    scale = np.linspace(0, 1.8, 10)
    rows = [(x, 1e-6 * sweep + x) for sweep in range(3) for x in scale]
    found_scale, values = tables.read_blocks(write_lines(tmp_path / "t.txt", rows), 3)
    assert np.allclose(found_scale, scale)
    assert values.shape == (3, 10)
    assert np.allclose(values[2] - values[0], 2e-6)


def test_blocks_that_do_not_split_fail(tmp_path):
    rows = [(x, x) for x in np.linspace(0, 1, 7)]
    with pytest.raises(ValueError):
        tables.read_blocks(write_lines(tmp_path / "t.txt", rows), 2)


def test_blocks_with_different_scales_fail(tmp_path):
    rows = [(x, x) for x in np.linspace(0, 1, 5)] + [(x, x) for x in np.linspace(0, 2, 5)]
    with pytest.raises(ValueError):
        tables.read_blocks(write_lines(tmp_path / "t.txt", rows), 2)


def test_garbled_block_file_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("0 1\n0.5 nan-ish\n")
    with pytest.raises(ValueError):
        tables.read_blocks(path, 1)


def sweep_rows(current, displacement, points=201, top=1.8):
    """Up and down sweeps of VCTRL with a displacement current of opposite sign each way."""
    up = np.linspace(0, top, points)
    times = np.arange(2 * points - 1)
    swept = np.concatenate([up, up[-2::-1]])
    sign = np.concatenate([np.ones(points), -np.ones(points - 1)])
    return [(t, v, current(v) + s * displacement) for t, v, s in zip(times, swept, sign)]


def test_transient_sweeps_cancel_the_displacement(tmp_path):
    grid = np.round(np.arange(0, 1.8001, 0.01), 4)
    rows = sweep_rows(lambda v: 5e-6 * np.exp(-v), 3e-9) + sweep_rows(lambda v: 1e-6 * v, -2e-9)
    found = tables.read_transient_sweeps(write_lines(tmp_path / "t.txt", rows), 2, grid)
    # the turning point is one sample, shared by both halves, so it keeps its displacement
    assert np.allclose(found[0][:-1], 5e-6 * np.exp(-grid[:-1]), rtol=1e-4)
    assert np.allclose(found[1][:-1], 1e-6 * grid[:-1], atol=1e-12)


def test_transient_sweep_that_misses_the_grid_fails(tmp_path):
    grid = np.round(np.arange(0, 1.8001, 0.01), 4)
    rows = sweep_rows(lambda v: v, 0.0, top=1.5)
    with pytest.raises(ValueError):
        tables.read_transient_sweeps(write_lines(tmp_path / "t.txt", rows), 1, grid)


def test_transient_sweep_that_turns_twice_fails(tmp_path):
    grid = np.linspace(0, 1, 11)
    rows = [(0, 0.0, 0), (1, 1.0, 0), (2, 0.5, 0), (3, 1.0, 0), (4, 0.0, 0)]
    with pytest.raises(ValueError):
        tables.read_transient_sweeps(write_lines(tmp_path / "t.txt", rows), 1, grid)


def test_capacitance_of_both_banks(tmp_path):
    rows = [(1, 0.9, 2e-12), (0, 0.9, 1e-12), (0, 0.4, 3e-12), (1, 0.4, 4e-12)]
    found = tables.read_capacitance(write_lines(tmp_path / "c.txt", rows))
    assert np.allclose(found[0][0], [0.4, 0.9])
    assert np.allclose(found[0][1], [3e-12, 1e-12])
    assert np.allclose(found[1][1], [4e-12, 2e-12])


def test_capacitance_without_the_bright_bank_fails(tmp_path):
    with pytest.raises(ValueError):
        tables.read_capacitance(write_lines(tmp_path / "c.txt", [(0, 0.4, 1e-12)]))


def test_garbled_capacitance_fails(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text("0 0.4\n1 0.4 1e-12\n")
    with pytest.raises(ValueError):
        tables.read_capacitance(path)


def test_switch_charge_lines():
    log = ("VCTRL 0.9 V: switch charge -12.5 fC, OTA current over the phase 3 fC\n"
           "noise\nVCTRL 0.3 V: switch charge 20 fC, OTA current over the phase 1 fC\n")
    levels, charges = tables.read_switch_charge(log)
    assert np.allclose(levels, [0.3, 0.9])
    assert np.allclose(charges, [20e-15, -12.5e-15])


def test_switch_charge_needs_two_presets():
    with pytest.raises(ValueError):
        tables.read_switch_charge("VCTRL 0.3 V: switch charge 20 fC\n")


def test_table_file_layout(tmp_path):
    path = tmp_path / "table.txt"
    tables.write_table(path, [0.0, 1.0, 2.0], [[1, 2, 3], [4, 5, 6]], [0.5, 0.7])
    lines = path.read_text().splitlines()
    assert lines[0] == "3 2"
    assert lines[2].split() == ["0.5", "0.7"]
    assert lines[4].split() == ["4", "5", "6"]


def test_table_of_wrong_shape_fails(tmp_path):
    with pytest.raises(ValueError):
        tables.write_table(tmp_path / "t.txt", [0.0, 1.0], [[1, 2, 3]])


def test_table_with_falling_grid_fails(tmp_path):
    with pytest.raises(ValueError):
        tables.write_table(tmp_path / "t.txt", [1.0, 0.0], [[1, 2]])


def flat_current(amps):
    vctrl = np.linspace(0, 1.8, 19)
    ramp = np.linspace(0.3, 1.5, 5)
    return vctrl, ramp, np.full((5, 19), amps)


def test_open_loop_ramp_falls_as_current_over_capacitance():
    levels = tables.ramp_levels(flat_current(4.4e-6), ([0.3, 1.5], [100e-12, 100e-12]), 0.6, 1.4)
    drop = 4.4e-6 / 100e-12 * tables.FALL_CLOCKS * tables.TCLK
    assert levels[-1] == pytest.approx(1.4 - drop, abs=1e-9)


def test_preset_finds_the_vctrl_of_a_known_end():
    vctrl = np.linspace(0, 1.8, 181)
    ramp = np.linspace(0.3, 1.5, 5)
    wanted = 4.4e-6
    amps = np.tile(wanted * np.exp(-4 * (vctrl - 0.6)), (5, 1))
    drop = wanted / 100e-12 * tables.FALL_CLOCKS * tables.TCLK
    preset = tables.preset_for_end((vctrl, ramp, amps), ([0.3, 1.5], [100e-12, 100e-12]), 1.4,
                                   1.4 - drop, 0.0, 1.7)
    assert preset == pytest.approx(0.6, abs=2e-3)


def test_preset_out_of_range_fails():
    with pytest.raises(ValueError):
        tables.preset_for_end(flat_current(1e-9), ([0.3, 1.5], [100e-12, 100e-12]), 1.4, 0.4,
                              0.0, 1.7)


def step_response(share, tau, final=-3e-9, start=1e-6, stop=9e-6, offset=2e-11):
    times = np.arange(0.0, stop, 5e-9)
    elapsed = np.clip(times - start, 0.0, None)
    currents = offset + np.where(times > start,
                                 final * (1 - (1 - share) * np.exp(-elapsed / tau)), 0.0)
    return times, currents


@pytest.mark.parametrize("share, tau", [(0.5, 0.7e-6), (0.0, 1.4e-6), (0.3, 0.35e-6)])
def test_lag_of_a_known_step_response(share, tau):
    found_share, found_tau, rms = tables.fit_lag(*step_response(share, tau), 1e-6)
    assert found_share == pytest.approx(share, abs=0.01)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert rms < 0.01


def test_lag_tells_a_doubled_time_constant():
    _, short, _ = tables.fit_lag(*step_response(0.5, 0.5e-6), 1e-6)
    _, long, _ = tables.fit_lag(*step_response(0.5, 1.0e-6), 1e-6)
    assert long / short == pytest.approx(2.0, rel=0.03)


def test_lag_of_either_sign():
    positive = tables.fit_lag(*step_response(0.4, 0.6e-6, final=3e-9), 1e-6)
    negative = tables.fit_lag(*step_response(0.4, 0.6e-6, final=-3e-9), 1e-6)
    assert positive[:2] == pytest.approx(negative[:2], rel=1e-3)


def test_lag_of_a_flat_response_fails():
    times = np.arange(0.0, 9e-6, 5e-9)
    with pytest.raises(ValueError):
        tables.fit_lag(times, np.full_like(times, 1e-11), 1e-6)


def test_lag_of_a_record_that_stops_at_the_step_fails():
    times, currents = step_response(0.5, 0.7e-6, stop=1.05e-6)
    with pytest.raises(ValueError):
        tables.fit_lag(times, currents, 1e-6)


def test_lag_of_a_ringing_response_fails():
    times, currents = step_response(0.5, 0.7e-6)
    ringing = currents + np.where(times > 1e-6, 2e-9 * np.sin(2 * np.pi * 2e6 * times), 0.0)
    with pytest.raises(ValueError):
        tables.fit_lag(times, ringing, 1e-6)


def test_lag_of_garbled_times_fails():
    times, currents = step_response(0.5, 0.7e-6)
    with pytest.raises(ValueError):
        tables.fit_lag(times[::-1], currents, 1e-6)


def test_transient_sweeps_of_unequal_length(tmp_path):
    grid = np.round(np.arange(0, 1.8001, 0.01), 4)
    rows = sweep_rows(lambda v: 2e-6 * v, 0.0, points=201) \
        + sweep_rows(lambda v: -1e-6 * v, 0.0, points=317)
    found = tables.read_transient_sweeps(write_lines(tmp_path / "t.txt", rows), 2, grid)
    assert np.allclose(found[0], 2e-6 * grid, atol=1e-12)
    assert np.allclose(found[1], -1e-6 * grid, atol=1e-12)


def test_transient_sweeps_of_the_wrong_count_fail(tmp_path):
    grid = np.round(np.arange(0, 1.8001, 0.01), 4)
    rows = sweep_rows(lambda v: v, 0.0) + sweep_rows(lambda v: v, 0.0)
    with pytest.raises(ValueError):
        tables.read_transient_sweeps(write_lines(tmp_path / "t.txt", rows), 3, grid)


def test_lag_skips_the_feedthrough_after_the_step():
    times, currents = step_response(0.4, 0.7e-6)
    spike = (times > 1e-6) & (times < 1.03e-6)
    currents = currents + np.where(spike, 5e-9, 0.0)
    share, tau, _ = tables.fit_lag(times, currents, 1e-6, skip=44e-9)
    assert share == pytest.approx(0.4, abs=0.01)
    assert tau == pytest.approx(0.7e-6, rel=0.02)


def test_charge_of_the_right_lag_matches():
    times, currents = step_response(0.4, 0.7e-6)
    ratio = tables.lag_charge_ratio(times, currents, 1e-6, 0.4, 0.7e-6, (44e-9, 1.47e-6))
    assert ratio == pytest.approx(1.0, abs=2e-3)


def test_charge_of_a_lag_with_no_fast_share_falls_short():
    times, currents = step_response(0.5, 0.7e-6)
    slow = tables.lag_charge_ratio(times, currents, 1e-6, 0.0, 0.7e-6, (44e-9, 1.47e-6))
    expected = (1.47e-6 - 44e-9 - 0.7e-6 * (np.exp(-44e-9 / 0.7e-6) - np.exp(-1.47e-6 / 0.7e-6))) \
        / (1.47e-6 - 44e-9 - 0.35e-6 * (np.exp(-44e-9 / 0.7e-6) - np.exp(-1.47e-6 / 0.7e-6)))
    assert slow == pytest.approx(expected, rel=3e-3)


def test_charge_outside_the_record_fails():
    times, currents = step_response(0.5, 0.7e-6, stop=1.2e-6)
    with pytest.raises(ValueError):
        tables.lag_charge_ratio(times, currents, 1e-6, 0.5, 0.7e-6, (2e-6, 3e-6))
