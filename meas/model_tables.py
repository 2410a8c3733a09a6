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

    Each sweep takes VCTRL up and back down, in time steps of its own. The mean of the two halves cancels the current
    that the moving gate displaces.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] != 3:
        raise ValueError(f"{path}: expected 3 columns, found {data.shape[1]}")
    # each sweep is a transient of its own, with its own time steps, from time 0
    starts = np.flatnonzero(np.diff(data[:, 0]) < 0) + 1
    if len(starts) + 1 != count:
        raise ValueError(f"{path}: {len(starts) + 1} sweeps, expected {count}")
    result = []
    for sweep in np.split(data, starts):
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


# OTA LAG
# The OTA's step response, with OUT held: i(t) = i_0 + A (1 - (1 - f) exp(-(t - t_0) / tau))
# after the input steps at t_0. f is the share that follows the input at once.

def fit_lag(times, currents, start, skip=0.0, taus=np.geomspace(10e-9, 20e-6, 600)):
    """(fast share f, time constant tau, rms residual as a share of A) of a step response.

    The first `skip` seconds after the step are left out of the fit.
    """
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if times.shape != currents.shape or times.ndim != 1 or np.any(np.diff(times) <= 0):
        raise ValueError("a step response needs rising times and one current a time")
    before = (times > 0.5 * start) & (times < start)
    after = times > start + skip
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 20:
        raise ValueError("the step response holds too few points before or after the step")
    if times[-1] - start < 5 * taus[0]:
        raise ValueError("the step response ends too soon after the step")
    settled = currents[before].mean()
    elapsed = times[after] - start
    change = currents[after] - settled

    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(elapsed), -np.exp(-elapsed / tau)])
        coefficients, _, _, _ = np.linalg.lstsq(basis, change, rcond=None)
        residual = float(np.sum((basis @ coefficients - change) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    residual, tau, (final, lagging) = best
    if abs(final) < 1e-15:
        raise ValueError("the step response does not move")
    if tau in (taus[0], taus[-1]):
        raise ValueError(f"the lag {tau:.3g} s lies on the end of the fitted range")
    share = 1.0 - lagging / final
    rms = np.sqrt(residual / len(elapsed)) / abs(final)
    if not -0.5 <= share <= 1.0 or rms > 0.2:
        raise ValueError(f"the step response is no single lag (f {share:.3f}, rms {rms:.3f})")
    return share, tau, rms


def lag_charge_ratio(times, currents, start, share, tau, window):
    """Charge of the fitted lag over `window` (from, to, in s after the step) against the
    step response's own, each less the current before the step."""
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    before = (times > 0.5 * start) & (times < start)
    inside = (times >= start + window[0]) & (times <= start + window[1])
    if np.count_nonzero(before) < 3 or np.count_nonzero(inside) < 10:
        raise ValueError("the step response does not cover the window")
    change = currents - currents[before].mean()
    final = change[-1]
    elapsed = times[inside] - start
    lag = final * (1 - (1 - share) * np.exp(-elapsed / tau))
    measured = np.trapezoid(change[inside], elapsed)
    if abs(measured) < 1e-24:
        raise ValueError("the step response carries no charge in the window")
    return float(np.trapezoid(lag, elapsed) / measured)
