"""Acquisition from a discharged C_CAL: phases until the ramp end holds inside the band."""

import sys

BAND_MV = 8.0


def read_phase_edges(lines):
    """(time in s, phi_rst, phi_ramp, phi_smp, phi_cal) from lines 'NS R A S C' of the logic."""
    edges = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5 or any(bit not in ("0", "1") for bit in fields[1:]):
            raise ValueError(f"cannot read phase edge {line.strip()!r}")
        time = float(fields[0]) * 1e-9
        if edges and time <= edges[-1][0]:
            raise ValueError(f"phase edges out of order at {fields[0]} ns")
        edges.append((time, *(int(bit) for bit in fields[1:])))
    if not edges:
        raise ValueError("no phase edges")
    return edges


PHASES = ("phi_rst", "phi_ramp", "phi_smp", "phi_cal")


def rising_edges(edges, phase):
    """Times at which a phase (phi_rst, phi_ramp, phi_smp or phi_cal) rises."""
    index = PHASES.index(phase)
    times = []
    previous = 0
    for edge in edges:
        level = edge[1 + index]
        if level and not previous:
            times.append(edge[0])
        previous = level
    return times


def phases_to_lock(errors_mv, band_mv=BAND_MV):
    """Calibration phases before the ramp end enters the band and stays there.

    errors_mv[k] is the ramp end of frame k, read before its calibration phase, so after
    k phases. None is returned when the last frame is still outside the band.
    """
    if not errors_mv:
        raise ValueError("no ramp ends")
    if abs(errors_mv[-1]) > band_mv:
        return None
    phases = len(errors_mv) - 1
    while phases > 0 and abs(errors_mv[phases - 1]) <= band_mv:
        phases -= 1
    return phases


def main(argv):
    if len(argv) != 2:
        print("usage: acquire.py RAMP_ENDS", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            errors = [float(line) for line in handle if line.strip()]
        phases = phases_to_lock(errors)
    except (OSError, ValueError) as error:
        print(f"acquire: {error}", file=sys.stderr)
        return 1
    for frame, error in enumerate(errors):
        print(f"ramp end after {frame} phases: {error:+.3f} mV")
    print(f"acq_end_error_mv = {errors[-1]:.4f}")
    if phases is None:
        print("acquire: the ramp end is still outside the band after the last phase",
              file=sys.stderr)
        return 1
    print(f"acq_phases = {phases}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
