"""Tables of the real-number model from the block runs' raw output."""

import re

import numpy as np

TCLK = 5.5556e-9
RAMP_CLOCKS = 4096
FALL_CLOCKS = RAMP_CLOCKS + 4   # RAMP falls from S_RST opening, four clocks before counting
CHARGE_LINE = re.compile(r"^VCTRL (\S+) V: switch charge (\S+) fC")


def read_sweeps(path, count, columns):
    """A wrdata file of `count` equal sweeps as an array [count, points, columns]."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns, found {data.shape[1]}")
    if count < 1 or len(data) % count:
        raise ValueError(f"{path}: {len(data)} lines do not split into {count} sweeps")
    return data.reshape(count, len(data) // count, columns)


def read_blocks(path, count):
    """Splits a wrdata file of `count` equal sweeps into (scale, values[count, points])."""
    data = read_sweeps(path, count, 2).reshape(-1, 2)
    points = len(data) // count
    scale = data[:points, 0]
    if not np.allclose(data[:, 0].reshape(count, points), scale, atol=1e-9):
        raise ValueError(f"{path}: the sweeps do not share one scale")
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: the sweep scale does not rise")
    return scale, data[:, 1].reshape(count, points)


def read_transient_sweeps(path, count, grid):
    """Currents on a VCTRL grid from `count` transient sweeps of 'time vctrl current' lines.

    Each sweep takes VCTRL up and back down. The mean of the two halves cancels the current
    that the moving gate displaces.
    """
    result = []
    for sweep in read_sweeps(path, count, 3):
        turn = int(np.argmax(sweep[:, 1]))
        halves = []
        for part in (sweep[:turn + 1], sweep[turn:][::-1]):
            swept, current = part[:, 1], part[:, 2]
            if len(part) < 2 or np.any(np.diff(swept) <= 0):
                raise ValueError(f"{path}: VCTRL does not rise and fall once in a sweep")
            if swept[0] > grid[0] + 1e-6 or swept[-1] < grid[-1] - 1e-6:
                raise ValueError(f"{path}: a sweep covers {swept[0]:.3f} to {swept[-1]:.3f} V")
            halves.append(np.interp(grid, swept, current))
        result.append((halves[0] + halves[1]) / 2)
    return np.array(result)


def read_capacitance(path):
    """{image: (levels, farads)} from lines 'image level farads'."""
    tables = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}: cannot read {line.strip()!r}")
            image, level, farads = int(float(fields[0])), float(fields[1]), float(fields[2])
            if farads <= 0:
                raise ValueError(f"{path}: capacitance {farads} at {level} V")
            tables.setdefault(image, []).append((level, farads))
    if set(tables) != {0, 1}:
        raise ValueError(f"{path}: expected the dark (0) and bright (1) bank")
    result = {}
    for image, pairs in tables.items():
        pairs.sort()
        levels = np.array([pair[0] for pair in pairs])
        if np.any(np.diff(levels) <= 0):
            raise ValueError(f"{path}: repeated level in image {image}")
        result[image] = (levels, np.array([pair[1] for pair in pairs]))
    return result


def read_switch_charge(log_text):
    """(VCTRL levels, charges in C) from the charge bench's per-preset lines."""
    pairs = []
    for line in log_text.splitlines():
        match = CHARGE_LINE.match(line.strip())
        if match:
            pairs.append((float(match.group(1)), float(match.group(2)) * 1e-15))
    if len(pairs) < 2:
        raise ValueError(f"the charge run printed {len(pairs)} presets, expected at least 2")
    pairs.sort()
    return np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs])


def write_table(path, xs, values, ys=None):
    """A table file for ws_table: sizes, x grid, y grid, then one row of values a y point."""
    xs = np.asarray(xs, dtype=float)
    values = np.atleast_2d(np.asarray(values, dtype=float))
    ys = np.array([0.0]) if ys is None else np.asarray(ys, dtype=float)
    if values.shape != (len(ys), len(xs)):
        raise ValueError(f"{path}: values {values.shape} against grid {len(ys)} x {len(xs)}")
    for name, grid in (("x", xs), ("y", ys)):
        if len(grid) > 1 and np.any(np.diff(grid) <= 0):
            raise ValueError(f"{path}: {name} grid does not rise")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    with open(path, "w") as handle:
        handle.write(f"{len(xs)} {len(ys)}\n")
        handle.write(" ".join(f"{x:.6g}" for x in xs) + "\n")
        handle.write(" ".join(f"{y:.6g}" for y in ys) + "\n")
        for row in values:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


# OPEN-LOOP RAMP
# The ramp equation of the model, for choosing the block run's preset and checking the tables
# against it: dV/dt = -I_R(VCTRL, V) / C_TOT(V).

def ramp_levels(current, capacitance, vctrl, top, clocks=FALL_CLOCKS, steps_per_clock=4):
    """RAMP at every clock of an open-loop ramp from `top`.

    current is (vctrl grid, ramp grid, amps[ramp, vctrl]) and capacitance (levels, farads).
    """
    vctrl_grid, ramp_grid, amps = current
    row = np.array([np.interp(vctrl, vctrl_grid, amps[index]) for index in range(len(ramp_grid))])
    levels, farads = capacitance
    step = TCLK / steps_per_clock
    level = top
    result = [level]
    for _ in range(clocks):
        for _ in range(steps_per_clock):
            level -= np.interp(level, ramp_grid, row) / np.interp(level, levels, farads) * step
        result.append(level)
    return np.array(result)


def preset_for_end(current, capacitance, top, end, low, high, tolerance=1e-4):
    """VCTRL at which the open-loop ramp from `top` ends at `end`, by bisection.

    The ramp current falls as VCTRL rises, so the end rises with VCTRL.
    """
    def end_at(vctrl):
        return ramp_levels(current, capacitance, vctrl, top, steps_per_clock=1)[-1]

    if not end_at(low) < end < end_at(high):
        raise ValueError(f"no VCTRL between {low} and {high} V ends the ramp at {end} V")
    while high - low > tolerance:
        middle = (low + high) / 2
        if end_at(middle) < end:
            low = middle
        else:
            high = middle
    return (low + high) / 2
