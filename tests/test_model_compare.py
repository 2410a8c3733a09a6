import pytest

from meas.model_compare import larger_difference, phase_ratio


def geometric_ends(step, ratio, count=4, lock=0.03):
    return [lock + step * ratio ** phase for phase in range(count)]


@pytest.mark.parametrize("ratio", [0.094, 0.417, 0.677, -0.255])
def test_ratio_of_a_geometric_record(ratio):
    assert phase_ratio(geometric_ends(20.0, ratio)) == pytest.approx(ratio, abs=1e-9)


def test_ratio_ignores_the_lock_offset_and_the_step_sign():
    assert phase_ratio(geometric_ends(-20.0, 0.4, lock=1.5)) == pytest.approx(0.4)


def test_ratio_tells_a_doubled_loop_gain():
    # 1 - K = 0.6 against 1 - 2K = 0.2
    assert phase_ratio(geometric_ends(20.0, 0.6)) - phase_ratio(geometric_ends(20.0, 0.2)) \
        == pytest.approx(0.4)


def test_ratio_of_too_short_a_record_fails():
    with pytest.raises(ValueError):
        phase_ratio([20.0, 8.0])


def test_ratio_of_a_record_that_does_not_move_fails():
    with pytest.raises(ValueError):
        phase_ratio([20.0, 20.0, 20.0])


def test_ratio_of_a_garbled_record_fails():
    with pytest.raises(ValueError):
        phase_ratio([20.0, float("nan"), 3.0])


def test_larger_difference_in_either_order_keeps_its_sign():
    assert larger_difference([(0.50, 0.45), (0.30, 0.40)]) == pytest.approx(-0.10)
    assert larger_difference([(0.30, 0.40), (0.50, 0.45)]) == pytest.approx(-0.10)
    assert larger_difference([(0.62, 0.40), (0.30, 0.40)]) == pytest.approx(0.22)


def test_larger_difference_of_nothing_fails():
    with pytest.raises(ValueError):
        larger_difference([])


def test_larger_difference_of_a_garbled_pair_fails():
    with pytest.raises(ValueError):
        larger_difference([(0.5, float("nan"))])
