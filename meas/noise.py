"""Ramp-end noise of the calibrated ramp, estimated from .noise spectra.

The ramp end of frame n is e(n) = V_BOT(n) - V_TGT. With K the loop gain, r(n) the ramp's own
error and u(n) the OTA noise charge of one phase referred to the ramp end (D / C_CAL times the
charge),

    e(n+1) = (1 - K) e(n) + r(n+1) - r(n) + u(n)

so r reaches e through (1 - z^-1) / (1 - (1 - K) z^-1) and u through
1 / (1 - (1 - K) z^-1), with z = exp(j 2 pi f T_FRAME). Each frame integrates the sink current
noise over T_RAMP and the OTA current noise over T_CAL, whose windows weigh the one-sided
spectra by (T sinc(pi f T))^2. For white spectra the terms reduce to
sigma_ramp^2 * 2 / (2 - K) and sigma_u^2 / (K (2 - K)).
"""

import sys

import numpy as np

BOLTZMANN = 1.380649e-23
F_LOW = 1.0        # below this, OTA flicker noise is offset drift, not frame noise
F_HIGH = 50e6
F_STEP = 200.0

trapezoid = getattr(np, "trapezoid", None) or np.trapz

PARAMETERS = ("t_ramp", "t_cal", "t_frame", "c_tot", "c_cal", "loop_gain_k", "slope_d", "temp_c")


def read_spectrum(path):
    """Frequency and noise density (A/sqrt(Hz)) from an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected frequency and density columns")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError(f"{path}: invalid noise density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > F_LOW or frequency[-1] < F_HIGH:
        raise ValueError(f"{path}: spectrum must rise from {F_LOW} Hz to {F_HIGH} Hz")
    return frequency, density


def read_parameters(path):
    """Lines 'name = value' for every name of PARAMETERS."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                if not line.strip():
                    continue
                name, separator, value = line.partition("=")
                if not separator:
                    raise ValueError(f"{path}: cannot read {line.strip()!r}")
                values[name.strip()] = float(value)
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for name in PARAMETERS:
        if name != "temp_c" and not values[name] > 0:
            raise ValueError(f"{path}: {name} must be positive")
    return values


def grid():
    return np.concatenate([np.geomspace(F_LOW, 1e3, 400)[:-1], np.arange(1e3, F_HIGH, F_STEP)])


def on_grid(frequency, density, points):
    """Power density on the grid, interpolated in log-log."""
    log_density = np.log(np.maximum(density, 1e-40))
    return np.exp(2 * np.interp(np.log(points), np.log(frequency), log_density))


def window(points, duration):
    return (duration * np.sinc(points * duration)) ** 2   # numpy sinc is sin(pi x) / (pi x)


def loop_gains(points, t_frame, gain):
    z_inverse = np.exp(-2j * np.pi * points * t_frame)
    denominator = np.abs(1 - (1 - gain) * z_inverse) ** 2
    return np.abs(1 - z_inverse) ** 2 / denominator, 1 / denominator


def ramp_end_noise(ramp_spectrum, ota_spectrum, values):
    """Ramp-end noise terms in volts rms."""
    gain = values["loop_gain_k"]
    if not 0 < gain < 2:
        raise ValueError(f"loop gain K = {gain:.3f} is outside the stable range")
    points = grid()
    ramp_gain, ota_gain = loop_gains(points, values["t_frame"], gain)

    ramp_power = on_grid(*ramp_spectrum, points) * window(points, values["t_ramp"])
    ramp_variance = trapezoid(ramp_power * ramp_gain, points) / values["c_tot"] ** 2
    reset_variance = BOLTZMANN * (values["temp_c"] + 273.15) / values["c_tot"] * 2 / (2 - gain)

    ota_power = on_grid(*ota_spectrum, points) * window(points, values["t_cal"])
    ota_variance = (trapezoid(ota_power * ota_gain, points)
                    * (values["slope_d"] / values["c_cal"]) ** 2)

    ramp_term = np.sqrt(ramp_variance + reset_variance)
    ccal_term = np.sqrt(ota_variance)
    return {
        "loop_gain_k": gain,
        "ramp_term": ramp_term,
        "ccal_term": ccal_term,
        "total": float(np.hypot(ramp_term, ccal_term)),
    }


def main(argv):
    if len(argv) != 4:
        print("usage: noise.py RAMP_SPECTRUM OTA_SPECTRUM PARAMETERS", file=sys.stderr)
        return 2
    try:
        values = read_parameters(argv[3])
        result = ramp_end_noise(read_spectrum(argv[1]), read_spectrum(argv[2]), values)
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("ramp-end noise: an estimate from .noise, ngspice has no periodic noise analysis")
    print(f"ramp_term_uv = {result['ramp_term'] * 1e6:.2f}")
    print(f"ccal_term_uv = {result['ccal_term'] * 1e6:.2f}")
    print(f"loop_gain_k = {result['loop_gain_k']:.4f}")
    print(f"slope_d = {values['slope_d']:.4f}")
    print(f"ramp_end_noise_uv = {result['total'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
