"""RAMP-side capacitance of the comparator columns from a slow sweep of RAMP."""

import sys

import numpy as np

# Column inputs of the comp_cv bench, in the order of its wrdata columns.
LEVELS = (0.30, 0.50, 0.90, 1.30, 1.50)
BELOW, BRIGHT, DARK, ABOVE = 0, 1, 3, 4

RANGE_LOW_V = 0.40
RANGE_HIGH_V = 1.40
CELL_V = 0.01


def read_sweep(path, columns=len(LEVELS)):
    """Time, RAMP and one INP current per column from an ngspice wrdata file (single scale)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] != 2 + columns or data.shape[0] < 100:
        raise ValueError(f"{path}: expected time, RAMP and {columns} current columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, data[:, 1], data[:, 2:]


def charge_at(time, ramp, current, levels):
    """Charge (C) that the current has carried when the falling RAMP first reaches each level."""
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    values = []
    for level in levels:
        crossing = np.nonzero((ramp[:-1] > level) & (ramp[1:] <= level))[0]
        if crossing.size == 0:
            raise ValueError(f"RAMP never falls through {level:.3f} V")
        k = crossing[0]
        share = (ramp[k] - level) / (ramp[k] - ramp[k + 1])
        values.append(charge[k] + share * (charge[k + 1] - charge[k]))
    return np.array(values)


def capacitance(time, ramp, current, low=RANGE_LOW_V, high=RANGE_HIGH_V, cell=CELL_V):
    """Cell middles (V) and capacitance (F) from the charge given back between cell edges."""
    count = int(round((high - low) / cell))
    edges = low + cell * np.arange(count + 1)
    charge = charge_at(time, ramp, current, edges)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(charge) / cell


def figures(time, ramp, currents):
    """The bench's figures from the five columns of the sweep."""
    per_column = [capacitance(time, ramp, currents[:, k])[1] for k in range(currents.shape[1])]
    below, above = per_column[BELOW], per_column[ABOVE]
    every = np.concatenate(per_column)
    bright = charge_at(time, ramp, currents[:, BRIGHT], (RANGE_HIGH_V, RANGE_LOW_V))
    dark = charge_at(time, ramp, currents[:, DARK], (RANGE_HIGH_V, RANGE_LOW_V))
    return {
        "cv_below_min_ff": below.min() * 1e15,
        "cv_below_max_ff": below.max() * 1e15,
        "cv_above_min_ff": above.min() * 1e15,
        "cv_above_max_ff": above.max() * 1e15,
        "cv_state_step_ff": np.max(np.abs(above - below)) * 1e15,
        "cv_span_ff": (every.max() - every.min()) * 1e15,
        "cv_mean_ff": np.mean(every) * 1e15,
        "cv_image_charge_fc": ((bright[0] - bright[1]) - (dark[0] - dark[1])) * 1e15,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: cv.py SWEEP_FILE", file=sys.stderr)
        return 2
    try:
        values = figures(*read_sweep(argv[1]))
    except ValueError as error:
        print(f"cv: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
