"""Match bench: the model against the transistors of its own corner, at the lock, after a step
and through the acquisition."""

import os
import sys
from pathlib import Path

import model_blocks as blocks
from acquire import pwl_sources
from command import TCLK as LOGIC_TCLK
from command import deck_text, logic_edges, rising_edges
from meas.acquire import phases_to_lock
from meas.model_compare import larger_difference

LOAD = 1.0
FRAMES = 48          # seven acquisition phases and 41 normal ones
COMPARED_LOADS = (0.7, 1.3)
ACQUIRE_PHASES = 17  # seven acquisition phases and ten normal ones, as the acquire bench


# TRANSISTORS
def transistor_loop(folder, header, netlist, load):
    """Figures of the transistor lock from the searched preset and of the loop bench's step."""
    name = f"loop_{blocks.tag(load)}"
    figures, _ = blocks.run_deck(name, deck_text("benches/model_loop.sp", header, netlist,
                                                 blocks.with_load(header, load)), folder)
    return {key: blocks.figure(figures, key, name)
            for key in ("loop_lock_mv", "loop_lock_settle_mv", "loop_vctrl_v", "loop_step_mv",
                        "loop_phase_ratio")}


def transistor_acquisition(folder, header, netlist, load, starts):
    """Phases into the band of the acquire bench's transistor run at this load."""
    name = f"acquire_{blocks.tag(load)}"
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
        print(f"match: the transistors' ramp end at load {load} is still outside the band "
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

    # MODEL, FROM TABLES OF THIS CORNER
    summary = blocks.make_tables(folder, load=LOAD)
    print(f"model_table_check_mv = {1e3 * summary['table_error']:.4f}")
    program = blocks.compile_model(folder)
    blocks.run_model(folder, program, "lock", load=LOAD, acq=1, frames=FRAMES, ends="ends.txt",
                     codes="codes.txt")
    ends = blocks.read_ends(folder / "ends.txt")
    model = ends[-1, 2]
    settling = abs(ends[-1, 2] - ends[-2, 2])
    if settling > 0.01:
        raise RuntimeError(f"the model's ramp end still moves {settling:.3f} mV a frame")

    # TRANSISTORS AT THE NOMINAL LOAD
    figures, _ = blocks.run_deck("match", deck_text("benches/match.sp", header, netlist,
                                             blocks.with_load(header, LOAD)), folder)
    transistors = blocks.figure(figures, "match_transistor_mv", "match")
    print(f"match_model_mv = {model:.4f}")
    print(f"match_transistor_mv = {transistors:.4f}")
    print(f"bottom_match_mv = {abs(model - transistors):.4f}")

    # STEP, LOCK AND ACQUISITION AT BOTH ENDS OF THE LOAD
    (folder / "lock.txt").write_text("# load phase cal_clocks ramp_end_error_mv vctrl_v\n")
    starts = acquisition_schedule(folder)
    ratios, vctrls, phases, ends = [], [], [], []
    for load in COMPARED_LOADS:
        model_phases, model_end, model_vctrl = blocks.model_lock(folder, program, load)
        step, model_ratio = blocks.model_step(folder, program, summary, load, model_vctrl)
        loop = transistor_loop(folder, header, netlist, load)
        acquired = transistor_acquisition(folder, header, netlist, load, starts)
        name = blocks.tag(load)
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
        print(f"match: {error}", file=sys.stderr)
        sys.exit(1)
