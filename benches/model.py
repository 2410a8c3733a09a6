"""Model bench: block runs make the model's tables, then the model locks, ramps and idles in Icarus."""

import os
import sys
from pathlib import Path

import numpy as np

import model_blocks as blocks
from meas.dnl import dnl, transition_levels
from meas.model_tables import TCLK

LOADS = (0.7, 1.0, 1.3)
IDLE_MS = 10.0       # as the idle bench


# MODEL
def model_dnl(folder, load, delay):
    ramp = np.loadtxt(folder / f"ramp_load_{load:.1f}.txt", ndmin=2)
    if len(ramp) != 4096:
        raise RuntimeError(f"ramp_load_{load:.1f}.txt holds {len(ramp)} clocks, expected 4096")
    values = dnl(transition_levels(ramp[:, 0] * 1e-9, ramp[:, 1], delay))
    lsb = (ramp[0, 1] - ramp[-1, 1]) / (len(ramp) - 1)
    print(f"model load {load}: LSB {1e3 * lsb:.5f} mV over {len(ramp)} clocks "
          f"of {1e9 * TCLK:.4f} ns")
    return float(np.max(np.abs(values)))


def model_idle(folder, program, vctrl_lock):
    """VCTRL change in mV over IDLE_MS of idle after one frame from the lock, at load 1.0."""
    blocks.run_model(folder, program, "idle", load=1.0, acq=0, frames=2, idle_frame=0,
                     idle_ms=IDLE_MS, idle="idle.txt", ends="idle_ends.txt",
                     codes="idle_codes.txt", vctrl_start=f"{vctrl_lock:.6f}")
    record = np.loadtxt(folder / "idle.txt", ndmin=1)
    if record.shape != (3,):
        raise RuntimeError("the model's idle run wrote an unreadable idle.txt")
    return float(record[2])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # TABLES FROM THE BLOCKS
    summary = blocks.make_tables(folder)
    print(f"model_vpark_v = {summary['vpark']:.4f}")
    print(f"model_top_step_mv = {1e3 * summary['top_step']:.4f}")
    print(f"model_end_step_mv = {1e3 * summary['end_step']:.4f}")
    print(f"model_start_excess_mv = {1e3 * summary['start_excess']:.4f}")
    print(f"model_ota_tau_us = {1e6 * summary['ota_tau']:.4f}")
    print(f"model_ota_fast_share = {summary['ota_fast']:.4f}")
    print(f"model_ota_lag_residual = {summary['ota_lag_rms']:.5f}")
    print(f"model_ota_phase_charge_ratio = {summary['ota_charge_ratio']:.5f}")
    print(f"model_table_check_mv = {1e3 * summary['table_error']:.4f}")

    # LOCK FROM A DISCHARGED C_CAL AND THE LOCKED RAMP
    program = blocks.compile_model(folder)
    delay = blocks.comp_delay(folder)
    (folder / "lock.txt").write_text("# load phase cal_clocks ramp_end_error_mv vctrl_v\n")
    locks = {}
    worst_dnl = 0.0
    for load in LOADS:
        locks[load] = blocks.model_lock(folder, program, load)
        phases, end, vctrl = locks[load]
        print(f"model load {load}: {phases} phases, last ramp end {end:+.4f} mV, "
              f"VCTRL {vctrl:.5f} V")
        worst_dnl = max(worst_dnl, model_dnl(folder, load, delay))
    print(f"cal_phases = {max(lock[0] for lock in locks.values())}")
    print(f"dnl_lsb = {worst_dnl:.5f}")
    print(f"model_idle_drift_mv = {model_idle(folder, program, locks[1.0][2]):+.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
