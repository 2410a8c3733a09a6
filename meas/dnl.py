"""Code widths of a single-slope conversion from the ramp at its counting clocks."""

import sys

import numpy as np


def transition_levels(times, levels, delay):
    """Input level at which each clock's count flips, for the clocks that the record covers.

    A column whose input is v stops counting at the first clock after RAMP passed v plus the
    comparator's delay at v, so the flip at clock k happens for the input that RAMP held
    delay(v) before that clock. The first clocks of a ramp, whose lagged time falls before the
    record, belong to inputs above the top and are left out. A column stops at its first flip,
    so where RAMP rises again the transitions hold the lowest level reached, and the codes in
    between are missing. delay takes levels and returns seconds.
    """
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(times) != len(levels) or len(times) < 3:
        raise ValueError("the ramp record needs matching times and levels, three at least")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the ramp record's times do not rise")
    if levels[-1] >= levels[0]:
        raise ValueError("the ramp record does not fall")
    lagged = times - np.asarray(delay(levels), dtype=float)
    inside = lagged >= times[0]
    if np.count_nonzero(inside) < 3:
        raise ValueError("the delay is longer than the ramp record")
    return np.minimum.accumulate(np.interp(lagged[inside], times, levels))


def dnl(transitions):
    """DNL of every code between the transitions, in LSB of the mean code width.

    A missing code has a DNL of -1.
    """
    widths = -np.diff(np.asarray(transitions, dtype=float))
    if len(widths) < 2 or np.any(widths < 0) or np.sum(widths) <= 0:
        raise ValueError("the transitions must not rise, with two codes at least")
    return widths / widths.mean() - 1.0


def main(argv):
    if len(argv) != 2:
        print("usage: dnl.py RAMP_RECORD", file=sys.stderr)
        return 2
    try:
        record = np.loadtxt(argv[1], ndmin=2)
        if record.shape[1] != 2:
            raise ValueError(f"{argv[1]}: expected 'time_ns level' lines")
        values = dnl(transition_levels(record[:, 0] * 1e-9, record[:, 1], lambda v: 0.0 * v))
    except (OSError, ValueError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {np.max(np.abs(values)):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
