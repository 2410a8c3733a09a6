"""Model bench: block runs make the model's tables, then the model locks and ramps in Icarus."""

import os
import sys
from pathlib import Path

import numpy as np

import model_blocks as blocks
from meas.acquire import phases_to_lock
from meas.dnl import dnl, transition_levels
from meas.model_tables import TCLK

LOADS = (0.7, 1.0, 1.3)
FRAMES = 40          # seven acquisition phases and 33 normal ones


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # TABLES FROM THE BLOCKS
    summary = blocks.make_tables(folder)
    print(f"model_vpark_v = {summary['vpark']:.4f}")
    print(f"model_top_step_mv = {1e3 * summary['top_step']:.4f}")
    print(f"model_end_step_mv = {1e3 * summary['end_step']:.4f}")
    print(f"model_start_excess_mv = {1e3 * summary['start_excess']:.4f}")
    print(f"model_table_check_mv = {1e3 * summary['table_error']:.4f}")

    # LOCK FROM A DISCHARGED C_CAL AND THE LOCKED RAMP
    program = blocks.compile_model(folder)
    delay = blocks.comp_delay(folder)
    worst_phases = 0
    worst_dnl = 0.0
    with open(folder / "lock.txt", "w") as record:
        record.write("# load phase cal_clocks ramp_end_error_mv vctrl_v\n")
        for load in LOADS:
            name = f"load_{load:.1f}"
            blocks.run_model(folder, program, f"lock_{name}", load=load, acq=1, frames=FRAMES,
                             ends=f"ends_{name}.txt", codes=f"codes_{name}.txt",
                             ramp=f"ramp_{name}.txt")
            ends = blocks.read_ends(folder / f"ends_{name}.txt")
            for frame, clocks, error, vctrl in ends:
                record.write(f"{load:.1f} {int(frame)} {int(clocks)} {error:.4f} {vctrl:.5f}\n")
            phases = phases_to_lock(list(ends[:, 2]))
            if phases is None:
                print(f"model: load {load}: the ramp end is still outside the band after "
                      f"{FRAMES} phases ({ends[-1, 2]:.2f} mV)", file=sys.stderr)
                phases = FRAMES + 1
            print(f"model load {load}: {phases} phases, last ramp end {ends[-1, 2]:+.3f} mV")
            worst_phases = max(worst_phases, phases)

            ramp = np.loadtxt(folder / f"ramp_{name}.txt", ndmin=2)
            if len(ramp) != 4096:
                raise RuntimeError(f"ramp_{name}.txt holds {len(ramp)} clocks, expected 4096")
            values = dnl(transition_levels(ramp[:, 0] * 1e-9, ramp[:, 1], delay))
            worst_dnl = max(worst_dnl, float(np.max(np.abs(values))))
            lsb = (ramp[0, 1] - ramp[-1, 1]) / (len(ramp) - 1)
            print(f"model load {load}: LSB {1e3 * lsb:.5f} mV over {len(ramp)} clocks "
                  f"of {1e9 * TCLK:.4f} ns")

    print(f"cal_phases = {worst_phases}")
    print(f"dnl_lsb = {worst_dnl:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
