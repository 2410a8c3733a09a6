import pytest

from meas import acquire


def test_lock_after_a_decaying_search():
    assert acquire.phases_to_lock([990.0, 500.0, 50.0, 5.0, 1.0]) == 3


def test_a_visit_to_the_band_that_leaves_it_does_not_count():
    assert acquire.phases_to_lock([100.0, 5.0, 20.0, -3.0, 1.0]) == 3
    assert acquire.phases_to_lock([100.0, -5.0, -20.0, 3.0, 1.0]) == 3


def test_band_edges_and_sign():
    assert acquire.phases_to_lock([9.0, -8.0, 8.0]) == 1
    assert acquire.phases_to_lock([-9.0, 8.1, -7.9]) == 2


def test_already_locked_and_never_locked():
    assert acquire.phases_to_lock([0.5, -0.2]) == 0
    assert acquire.phases_to_lock([990.0, 20.0, 9.0]) is None


def test_no_ramp_ends_fails():
    with pytest.raises(ValueError):
        acquire.phases_to_lock([])


def test_phase_edges_in_seconds_and_rising_edges():
    edges = acquire.read_phase_edges([
        "75.0006 1 0 0 0",
        "1497.2342 0 0 0 0",
        "24297.4166 0 0 1 0",
        "24341.8614 0 0 1 1",
        "86920.1398 0 0 1 0",
        "",
        "111209.2230 0 0 1 1",
    ])
    assert edges[0] == pytest.approx((75.0006e-9, 1, 0, 0, 0))
    assert acquire.rising_edges(edges, "phi_cal") == pytest.approx([24341.8614e-9, 111209.2230e-9])
    assert acquire.rising_edges(edges, "phi_rst") == pytest.approx([75.0006e-9])
    assert acquire.rising_edges(edges, "phi_smp") == pytest.approx([24297.4166e-9])
    with pytest.raises(ValueError):
        acquire.rising_edges(edges, "phi_hold")


@pytest.mark.parametrize("lines", [
    [],
    ["75.0 1 0 0"],
    ["75.0 1 0 0 2"],
    ["75.0 1 0 0 0", "70.0 0 0 0 0"],
    ["/path/ws_ctrl_phases.sv:35: $finish called at 4371784974 (100fs)"],
])
def test_garbled_phase_edges_fail(lines):
    with pytest.raises(ValueError):
        acquire.read_phase_edges(lines)


def test_main_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    ends = tmp_path / "ends.txt"
    ends.write_text("990.0\n40.0\n-3.0\n0.5\n")
    assert acquire.main(["acquire.py", str(ends)]) == 0
    output = capsys.readouterr().out
    assert "acq_phases = 2" in output
    assert "acq_end_error_mv = 0.5000" in output
    ends.write_text("990.0\nnan-ish\n")
    assert acquire.main(["acquire.py", str(ends)]) == 1
    assert acquire.main(["acquire.py", str(tmp_path / "missing.txt")]) == 1
    ends.write_text("990.0\n40.0\n")
    assert acquire.main(["acquire.py", str(ends)]) == 1
