"""Model bench: block runs make the model's tables, the model locks, ramps and steps in Icarus,
and transistor runs of the same corner judge it."""

import os
import sys
from pathlib import Path

import numpy as np

import model_blocks as blocks
from acquire import pwl_sources
from command import TCLK as LOGIC_TCLK
from command import deck_text, logic_edges, rising_edges
from meas.acquire import phases_to_lock
from meas.dnl import dnl, transition_levels
from meas.model_compare import larger_difference, phase_ratio
from meas.model_tables import TCLK, ramp_levels

LOADS = (0.7, 1.0, 1.3)
COMPARED_LOADS = (0.7, 1.3)
FRAMES = 40          # seven acquisition phases and 33 normal ones
STEP = 0.020         # V of ramp end off lock, as the loop bench
ACQUIRE_PHASES = 17  # seven acquisition phases and ten normal ones, as the acquire bench
IDLE_MS = 10.0       # as the idle bench


def tag(load):
    return f"{round(100 * load):03d}"


# MODEL
def model_lock(folder, program, load):
    """(phases into the band, locked ramp end in mV, locked VCTRL) from a discharged C_CAL."""
    name = f"load_{load:.1f}"
    blocks.run_model(folder, program, f"lock_{name}", load=load, acq=1, frames=FRAMES,
                     ends=f"ends_{name}.txt", codes=f"codes_{name}.txt",
                     ramp=f"ramp_{name}.txt")
    ends = blocks.read_ends(folder / f"ends_{name}.txt")
    with open(folder / "lock.txt", "a") as record:
        for frame, clocks, error, vctrl in ends:
            record.write(f"{load:.1f} {int(frame)} {int(clocks)} {error:.4f} {vctrl:.5f}\n")
    phases = phases_to_lock(list(ends[:, 2]))
    if phases is None:
        print(f"model: load {load}: the ramp end is still outside the band after "
              f"{FRAMES} phases ({ends[-1, 2]:.2f} mV)", file=sys.stderr)
        phases = FRAMES + 1
    return phases, float(ends[-1, 2]), float(ends[-1, 3])


def model_dnl(folder, load, delay):
    ramp = np.loadtxt(folder / f"ramp_load_{load:.1f}.txt", ndmin=2)
    if len(ramp) != 4096:
        raise RuntimeError(f"ramp_load_{load:.1f}.txt holds {len(ramp)} clocks, expected 4096")
    values = dnl(transition_levels(ramp[:, 0] * 1e-9, ramp[:, 1], delay))
    lsb = (ramp[0, 1] - ramp[-1, 1]) / (len(ramp) - 1)
    print(f"model load {load}: LSB {1e3 * lsb:.5f} mV over {len(ramp)} clocks "
          f"of {1e9 * TCLK:.4f} ns")
    return float(np.max(np.abs(values)))


def model_step(folder, program, summary, load, vctrl_lock):
    """(ramp end of the first frame in mV, 1 - K) from VCTRL preset STEP off lock."""
    levels, farads = summary["capacitance"]
    shifted = (levels, farads + 20e-12 * (load - 1.0))
    top = blocks.VTOP + summary["top_step"]
    ends = [ramp_levels(summary["current"], shifted, vctrl_lock + sign * 0.005, top,
                        steps_per_clock=1)[-1] for sign in (-1, 1)]
    slope = (ends[1] - ends[0]) / 0.010
    if slope <= 0:
        raise RuntimeError(f"the tables' ramp end falls as VCTRL rises at load {load}")
    name = f"step_{tag(load)}"
    blocks.run_model(folder, program, name, load=load, acq=0, frames=3, ends=f"{name}.txt",
                     codes=f"{name}_codes.txt", vctrl_start=f"{vctrl_lock + STEP / slope:.6f}")
    errors = blocks.read_ends(folder / f"{name}.txt")[:, 2]
    return float(errors[0]), phase_ratio(errors)


def model_idle(folder, program, vctrl_lock):
    """VCTRL change in mV over IDLE_MS of idle after one frame from the lock, at load 1.0."""
    blocks.run_model(folder, program, "idle", load=1.0, acq=0, frames=2, idle_frame=0,
                     idle_ms=IDLE_MS, idle="idle.txt", ends="idle_ends.txt",
                     codes="idle_codes.txt", vctrl_start=f"{vctrl_lock:.6f}")
    record = np.loadtxt(folder / "idle.txt", ndmin=1)
    if record.shape != (3,):
        raise RuntimeError("the model's idle run wrote an unreadable idle.txt")
    return float(record[2])


# TRANSISTORS
def transistor_loop(folder, header, netlist, load):
    """Figures of the transistor lock from the searched preset and of the loop bench's step."""
    name = f"loop_{tag(load)}"
    figures, _ = blocks.run_deck(name, deck_text("benches/model_loop.sp", header, netlist,
                                                 blocks.with_load(header, load)), folder)
    return {key: blocks.figure(figures, key, name)
            for key in ("loop_lock_mv", "loop_lock_settle_mv", "loop_vctrl_v", "loop_step_mv",
                        "loop_phase_ratio")}


def transistor_acquisition(folder, header, netlist, load, starts):
    """Phases into the band of the acquire bench's transistor run at this load."""
    name = f"acquire_{tag(load)}"
    reads = "\n".join(f"meas tran end_{index} find v(ramp) at={start - LOGIC_TCLK:.6e}\n"
                      f"let error_{index} = 1000 * (end_{index} - 0.4)\n"
                      f"echo \"ramp_end_{index} = $&error_{index}\""
                      for index, start in enumerate(starts))
    text = deck_text("benches/acquire.sp", header, netlist, blocks.with_load(header, load))
    if "run\n.endc" not in text:
        raise RuntimeError("benches/acquire.sp has no 'run' at the end of its control block")
    figures, _ = blocks.run_deck(name, text.replace("run\n.endc", f"run\n{reads}\n.endc"),
                                 folder)
    errors = [blocks.figure(figures, f"ramp_end_{index}", name) for index in range(len(starts))]
    phases = phases_to_lock(errors)
    if phases is None:
        print(f"model: the transistors' ramp end at load {load} is still outside the band "
              f"after {len(starts) - 1} phases ({errors[-1]:.2f} mV)", file=sys.stderr)
        phases = len(starts)
    return phases


def acquisition_schedule(folder):
    """The logic's phases from power-on, written for the acquire deck; the phase starts."""
    edges = logic_edges(folder)
    starts = rising_edges(edges, "phi_cal")
    if len(starts) < ACQUIRE_PHASES:
        raise RuntimeError(f"the logic gave {len(starts)} calibration phases, "
                           f"expected {ACQUIRE_PHASES}")
    starts = starts[:ACQUIRE_PHASES]
    (folder / "acquire_phases.inc").write_text(
        pwl_sources(edges) + f".param t_stop = {starts[-1] + LOGIC_TCLK:.6e}\n")
    return starts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = blocks.corner_files()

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
        locks[load] = model_lock(folder, program, load)
        phases, end, vctrl = locks[load]
        print(f"model load {load}: {phases} phases, last ramp end {end:+.4f} mV, "
              f"VCTRL {vctrl:.5f} V")
        worst_dnl = max(worst_dnl, model_dnl(folder, load, delay))
    print(f"cal_phases = {max(lock[0] for lock in locks.values())}")
    print(f"dnl_lsb = {worst_dnl:.5f}")
    print(f"model_idle_drift_mv = {model_idle(folder, program, locks[1.0][2]):+.5f}")

    # MODEL AGAINST TRANSISTORS
    starts = acquisition_schedule(folder)
    ratios, vctrls, phases, ends = [], [], [], []
    for load in COMPARED_LOADS:
        model_phases, model_end, model_vctrl = locks[load]
        step, model_ratio = model_step(folder, program, summary, load, model_vctrl)
        loop = transistor_loop(folder, header, netlist, load)
        acquired = transistor_acquisition(folder, header, netlist, load, starts)
        name = tag(load)
        print(f"model load {load}: step {step:+.3f} mV against {loop['loop_step_mv']:+.3f} mV "
              f"on transistors, whose lock settles {loop['loop_lock_settle_mv']:+.4f} mV "
              "in its last phase")
        print(f"loop_ratio_model_{name} = {model_ratio:.4f}")
        print(f"loop_ratio_transistors_{name} = {loop['loop_phase_ratio']:.4f}")
        print(f"vctrl_model_{name}_v = {model_vctrl:.5f}")
        print(f"vctrl_transistors_{name}_v = {loop['loop_vctrl_v']:.5f}")
        print(f"acq_phases_model_{name} = {model_phases}")
        print(f"acq_phases_transistors_{name} = {acquired}")
        print(f"lock_model_{name}_mv = {model_end:.4f}")
        print(f"lock_transistors_{name}_mv = {loop['loop_lock_mv']:.4f}")
        ratios.append((model_ratio, loop["loop_phase_ratio"]))
        vctrls.append((1e3 * model_vctrl, 1e3 * loop["loop_vctrl_v"]))
        phases.append((model_phases, acquired))
        ends.append((model_end, loop["loop_lock_mv"]))
    print(f"loop_ratio_difference = {larger_difference(ratios):.4f}")
    print(f"vctrl_difference_mv = {larger_difference(vctrls):.4f}")
    print(f"acq_phase_difference = {larger_difference(phases):.0f}")
    print(f"lock_match_mv = {abs(larger_difference(ends)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
