"""DNL of the first codes of a transistor ramp, read at every counting clock."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.inl import read_ramp  # noqa: E402

TCLK = 5.5556e-9
CODES = 4096
FIRST_CODES = 512


def clock_levels(time, voltage, clock=TCLK, codes=CODES):
    """RAMP at the codes + 1 counting clocks of a record that starts at the first of them."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    edges = time[0] + np.arange(codes + 1) * clock
    if edges[-1] > time[-1] * (1 + 1e-9):
        raise ValueError(f"the record ends {1e9 * (edges[-1] - time[-1]):.1f} ns before the last clock")
    if np.max(np.diff(time)) > clock:
        raise ValueError("the record has a step longer than a clock")
    return np.interp(edges, time, voltage)


def start_dnl(levels, first=FIRST_CODES):
    """DNL (LSB) of the first codes, in units of the whole ramp's mean code width."""
    widths = -np.diff(np.asarray(levels, dtype=float))
    if len(widths) < first or np.sum(widths) <= 0:
        raise ValueError("the ramp must fall over more codes than are read")
    return widths[:first] / widths.mean() - 1.0


def worst(values):
    """Code and DNL of the largest DNL magnitude."""
    code = int(np.argmax(np.abs(values)))
    return code, float(values[code])


def main(argv):
    if len(argv) != 2:
        print("usage: start_dnl.py RAMP_FILE (ngspice wrdata from the first counting clock)",
              file=sys.stderr)
        return 2
    try:
        time, voltage = read_ramp(argv[1])
        values = start_dnl(clock_levels(time, voltage))
    except ValueError as error:
        print(f"start_dnl: {error}", file=sys.stderr)
        return 1
    code, value = worst(values)
    print(f"start_dnl_lsb = {value:.5f}")
    print(f"start_dnl_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
