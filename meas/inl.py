"""Ramp integral non-linearity against a best-fit line."""

import sys

import numpy as np

FIT_HIGH_V = 1.35
FIT_LOW_V = 0.45


def read_ramp(path):
    """Time and voltage columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] < 2 or data.shape[0] < 3:
        raise ValueError(f"{path}: expected time and voltage columns")
    time, voltage = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError(f"{path}: non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, voltage


def residual(time, voltage, high=FIT_HIGH_V, low=FIT_LOW_V):
    """Time grid, ramp and deviation (V) from its least-squares line between two levels.

    The window runs from the first crossing of `high` to the first crossing of `low` after it,
    so a ramp that stops short of either level is an error, not a smaller window.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = np.nonzero(voltage <= high)[0]
    if above.size == 0 or voltage[0] < high:
        raise ValueError(f"ramp does not start above {high} V")
    start = above[0]
    below = np.nonzero(voltage[start:] <= low)[0]
    if below.size == 0:
        raise ValueError(f"ramp does not reach {low} V")
    stop = start + below[0]
    window = slice(start, stop + 1)
    if stop - start < 100:
        raise ValueError("too few samples in the fit window")

    # uniform resampling, so that dense timesteps near breakpoints carry no extra weight
    grid = np.linspace(time[start], time[stop], 4096)
    level = np.interp(grid, time[window], voltage[window])
    slope, offset = np.polyfit(grid, level, 1)
    if slope >= 0:
        raise ValueError("ramp is not falling")
    return grid, level, level - (slope * grid + offset)


def inl(time, voltage, high=FIT_HIGH_V, low=FIT_LOW_V):
    """Largest deviation (V) of the falling ramp from its least-squares line between two levels."""
    return float(np.max(np.abs(residual(time, voltage, high, low)[2])))


def main(argv):
    if len(argv) != 2:
        print("usage: inl.py RAMP_FILE", file=sys.stderr)
        return 2
    try:
        time, voltage = read_ramp(argv[1])
        value = inl(time, voltage)
    except ValueError as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    print(f"inl_mv = {value * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
