"""Block runs that make the model's tables at this corner, and the model's own runs."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from command import ROOT, deck_text
from command import run_deck as run_any_deck
from meas import model_compare
from meas import model_tables as tables
from meas.acquire import phases_to_lock

OTA_DIFFERENCES = [-0.6, -0.4, -0.25, -0.15, -0.08, -0.04, -0.02, -0.01, -0.005, -0.0025,
                   -0.001, -0.0005, 0.0, 0.0005, 0.001, 0.0025, 0.005, 0.01, 0.02, 0.04, 0.08,
                   0.15, 0.25, 0.4, 0.6, 0.8, 1.0, 1.2]
RAMP_LEVELS = np.round(np.arange(0.30, 1.5001, 0.05), 3)
CAP_LEVELS = np.round(np.arange(0.35, 1.4501, 0.05), 3)
VCTRL_LEVELS = np.round(np.arange(0.2, 1.9001, 0.1), 3)
COMP_LEVELS = [0.45, 0.7, 0.9, 1.1, 1.35]
COMP_SLOPES = [1.0 / 22.756e-6, 2.0 / 22.756e-6]
COMP_LEAD = 0.1          # V above the input at which each stimulus ramp starts
COMP_SETTLE = 1.0e-6     # s after the crossing before the next ramp
START_CLOCKS = list(range(0, 513, 8))
LATER_CLOCKS = list(range(1024, 4097, 512)) + [tables.FALL_CLOCKS]
VTOP = 1.4
VTGT = 0.4
LOCK_FRAMES = 40         # seven acquisition phases and 33 normal ones
STEP_OFF_LOCK = 0.020    # V of ramp end, as the loop bench
HOLD_CLOCKS = 8          # from PHI_SMP rising to S_CAL closing
CAL_CLOCKS = 256
MODEL_SOURCES = ["rtl/ws_gray_counter.sv", "rtl/ws_sync.sv", "rtl/ws_seq.sv", "rtl/ws_ctrl.sv",
                 "model/ws_table.sv", "model/ws_rampgen_model.sv", "model/ws_comp_model.sv"]


def run_deck(name, text, folder):
    """run_deck of the command benches, failing on any error that ngspice logs."""
    figures, log = run_any_deck(name, text, folder)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise RuntimeError(f"{name}: ngspice logged {errors[0].strip()!r}, see {folder}/{name}.log")
    return figures, log


def corner_files():
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def with_load(header, load):
    """Extra deck text that sets the load where the header does not."""
    text = Path(header).read_text()
    return "" if ".param load" in text else f".param load = {load}\n"


def figure(figures, name, deck):
    if name not in figures:
        raise RuntimeError(f"{deck} printed no {name}")
    return figures[name]


# OTA
def ota_tables(folder, header, netlist, vctrl_park):
    extra = f".param vctrl_park = {vctrl_park:.6f}\n.control\n" \
        + listing("ota_differences", OTA_DIFFERENCES) + ".endc\n"
    figures, _ = run_deck("model_ota", deck_text("benches/model_ota.sp", header, netlist, extra),
                          folder)
    figure(figures, "model_ota_sweeps", "model_ota")
    vdda = float(os.environ["SIGNOFF_VDD"])
    outputs = np.round(np.arange(0.0, vdda + 1e-9, 0.02), 4)
    currents = tables.read_transient_sweeps(folder / "ota_table.txt", len(OTA_DIFFERENCES),
                                            outputs)
    tables.write_table(folder / "model_ota.txt", outputs, currents, OTA_DIFFERENCES)

    step = np.loadtxt(folder / "ota_step.txt", ndmin=2)
    if step.shape[1] != 2:
        raise RuntimeError("model_ota wrote an unreadable ota_step.txt")
    # LAG OF THE MIRROR HALF
    # S_CAL closes eight clocks after the input joins RAMP: the OTA's current before that,
    # with the gate feedthrough of the step, goes into the park and is left out of the fit.
    start = figure(figures, "model_ota_step_start_s", "model_ota")
    hold = HOLD_CLOCKS * tables.TCLK
    fast, tau, rms = tables.fit_lag(step[:, 0], step[:, 1], start, skip=hold)
    ratio = tables.lag_charge_ratio(step[:, 0], step[:, 1], start, fast, tau,
                                    (hold, hold + CAL_CLOCKS * tables.TCLK))
    return {"c_inn": figure(figures, "model_c_inn_f", "model_ota"),
            "vpark": figure(figures, "model_vpark_v", "model_ota"),
            "ota_fast": fast, "ota_tau": tau, "ota_lag_rms": rms, "ota_charge_ratio": ratio}


# RAMP NODE AND RAMP CURRENT
def listing(name, values):
    return f"set {name} = ( {' '.join(f'{value:g}' for value in values)} )\n"


def frame_tables(folder, header, netlist, load):
    """Ramp-node capacitance of the frame benches' core, columns and bank, dark and bright."""
    extra = with_load(header, load) + ".control\n" + listing("cap_levels", CAP_LEVELS) \
        + ".endc\n"
    figures, _ = run_deck("model_frame", deck_text("benches/model_frame.sp", header, netlist,
                                                   extra), folder)
    figure(figures, "model_cap_sweeps", "model_frame")
    capacitance = tables.read_capacitance(folder / "cap_table.txt")
    tables.write_table(folder / "model_cap_dark.txt", *capacitance[0])
    tables.write_table(folder / "model_cap_bright.txt", *capacitance[1])
    return capacitance[0]


def current_tables(folder, header, netlist):
    """Ramp current against VCTRL and RAMP, and the VCTRL node capacitance."""
    vdda = float(os.environ["SIGNOFF_VDD"])
    extra = ".control\n" + listing("ramp_levels", RAMP_LEVELS) \
        + listing("vctrl_levels", VCTRL_LEVELS[VCTRL_LEVELS <= vdda]) + ".endc\n"
    figures, _ = run_deck("model_current", deck_text("benches/model_current.sp", header, netlist,
                                                     extra), folder)
    figure(figures, "model_current_sweeps", "model_current")
    vctrl_grid = np.round(np.arange(0.0, vdda + 1e-9, 0.01), 4)
    amps = tables.read_transient_sweeps(folder / "current_table.txt", len(RAMP_LEVELS),
                                        vctrl_grid)
    tables.write_table(folder / "model_current.txt", vctrl_grid, amps, RAMP_LEVELS)
    node = np.loadtxt(folder / "vctrl_cap_table.txt", ndmin=2)
    if node.shape[1] != 2 or len(node) < 2 or np.any(node[:, 1] <= 0):
        raise RuntimeError("model_current wrote an unreadable vctrl_cap_table.txt")
    tables.write_table(folder / "model_cap_vctrl.txt", node[:, 0], node[:, 1])
    leak = np.loadtxt(folder / "vctrl_leak_table.txt", ndmin=2)
    if leak.shape != (len(node), 2) or np.any(leak[:, 0] != node[:, 0]):
        raise RuntimeError("model_current wrote an unreadable vctrl_leak_table.txt")
    tables.write_table(folder / "model_leak.txt", leak[:, 0], leak[:, 1])
    return vctrl_grid, RAMP_LEVELS, amps


# SWITCH CHARGE
def charge_table(folder, header, netlist):
    _, log = run_deck("model_charge", deck_text("benches/charge.sp", header, netlist), folder)
    levels, charges = tables.read_switch_charge(log)
    tables.write_table(folder / "model_charge.txt", levels, charges)
    return dict(zip(levels, charges))


# COMPARATOR
def comp_table(folder, header, netlist):
    segments = [(level, slope) for slope in COMP_SLOPES for level in COMP_LEVELS]
    segment_time = COMP_LEAD / min(COMP_SLOPES) + COMP_SETTLE
    ramp_points = []
    input_points = []
    for index, (level, slope) in enumerate(segments):
        start = index * segment_time
        ramp_points += [(start + 10e-9, level + COMP_LEAD),
                        (start + segment_time - 10e-9,
                         level + COMP_LEAD - slope * (segment_time - 20e-9))]
        input_points += [(start + 5e-9, level), (start + segment_time - 5e-9, level)]

    def pwl(points):
        return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)

    stimulus = (f"vcramp cramp_drive 0 pwl(0 {segments[0][0] + COMP_LEAD:.6f} {pwl(ramp_points)})\n"
                f"vcin cin_drive 0 pwl(0 {segments[0][0]:.6f} {pwl(input_points)})\n")
    (folder / "comp_stimulus.inc").write_text(stimulus)
    extra = (f".control\nset comp_stop = {len(segments) * segment_time:.6e}\n"
             f"set comp_segments = {len(segments)}\n"
             f"set comp_segment_time = {segment_time:.6e}\n.endc\n")
    figures, _ = run_deck("model_comp", deck_text("benches/model_comp.sp", header, netlist, extra),
                          folder)
    delays = np.array([figure(figures, f"comp_delay_{index}", "model_comp")
                       for index in range(len(segments))]).reshape(len(COMP_SLOPES),
                                                                   len(COMP_LEVELS))
    if np.any(delays <= 0):
        raise RuntimeError(f"model_comp read a delay that is not positive: {delays}")
    tables.write_table(folder / "model_comp.txt", COMP_LEVELS, delays, COMP_SLOPES)
    return delays


# ONE OPEN-LOOP FRAME
def lock_preset(current, capacitance):
    """VCTRL at which the tables end the ramp on the target."""
    return tables.preset_for_end(current, capacitance, VTOP, VTGT, 0.0,
                                 float(current[0][-1]) - 0.01)


def frame_check(folder, header, netlist, load, current, capacitance, c_inn, preset):
    """Top and ramp-end steps from one transistor frame at the preset that the tables give."""
    extra = with_load(header, load) + f".control\nalterparam vic = {preset:.6f}\n.endc\n"
    figures, _ = run_deck("model_ramp", deck_text("benches/model_ramp.sp", header, netlist, extra),
                          folder)
    top = figure(figures, "frame_top_v", "model_ramp")
    vtop = figure(figures, "frame_vtop_v", "model_ramp")
    held = figure(figures, "frame_held_v", "model_ramp")
    clocks = np.array(START_CLOCKS + LATER_CLOCKS)
    measured = np.array([figure(figures, f"frame_ramp_{clock}", "model_ramp")
                         for clock in clocks])
    predicted = tables.ramp_levels(current, capacitance, preset, top)[clocks]

    # TURN-ON OF THE SINK
    # The excess drop over the first 512 clocks, against the DC tables, becomes the model's
    # start table; what is left after it is the tables' own error.
    start = len(START_CLOCKS)
    excess = measured[:start] - predicted[:start]
    tables.write_table(folder / "model_start.txt", clocks[:start] * tables.TCLK, excess)
    left = measured[start:] - predicted[start:] - excess[-1]

    end = measured[-1]
    levels, farads = capacitance
    c_end = np.interp(end, levels, farads)
    shared = (c_end * end + c_inn * VTGT) / (c_end + c_inn)
    return {"preset": preset, "top_step": top - vtop, "end_step": held - shared,
            "start_excess": float(excess[-1]), "table_error": float(np.max(np.abs(left)))}


def make_tables(folder, load=1.0):
    """Every table of the model in folder, from block runs at this corner. Returns a summary."""
    header, netlist = corner_files()
    capacitance = frame_tables(folder, header, netlist, load)
    current = current_tables(folder, header, netlist)
    preset = lock_preset(current, capacitance)
    summary = ota_tables(folder, header, netlist, preset)
    summary["current"] = current
    summary["capacitance"] = capacitance
    summary["charge"] = charge_table(folder, header, netlist)
    summary["delays"] = comp_table(folder, header, netlist)
    summary.update(frame_check(folder, header, netlist, load, current, capacitance,
                               summary["c_inn"], preset))
    vdda = float(current[0][-1])
    with open(folder / "model_scalars.txt", "w") as handle:
        handle.write(f"top_step {summary['top_step']:.9g}\n")
        handle.write(f"end_step {summary['end_step']:.9g}\n")
        handle.write(f"c_inn {summary['c_inn']:.9g}\n")
        handle.write(f"table_load {load:.6g}\n")
        handle.write(f"vdda {vdda:.6g}\n")
        handle.write(f"ota_tau {summary['ota_tau']:.9g}\n")
        handle.write(f"ota_fast {summary['ota_fast']:.9g}\n")
    return summary


# MODEL RUNS
def compile_model(folder, testbench="model/ws_model_tb.sv", top="ws_model_tb", root=ROOT):
    """The logic, the model and a testbench compiled by Icarus into folder."""
    sources = [root / name for name in MODEL_SOURCES + [testbench]]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise RuntimeError(f"missing {', '.join(missing)}")
    program = folder / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", top,
                             *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def comp_delay(folder):
    """Comparator delay (s) against level at the calibrated slope, from the model's table."""
    table = np.loadtxt(folder / "model_comp.txt", skiprows=3, ndmin=2)
    return lambda level: np.interp(level, COMP_LEVELS, table[0]) * 1e-9


def run_model(folder, program, name, **settings):
    """Runs the compiled model with +key=value settings; returns its log text."""
    arguments = [f"+tables={folder}"] + [f"+{key}={value}" for key, value in settings.items()]
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text()
    if result.returncode != 0 or "model frames =" not in text:
        raise RuntimeError(f"model run {name} failed, see {log}")
    return text


def read_ends(path):
    """(frame, calibration clocks, ramp-end error in mV, VCTRL) a line."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or len(data) == 0:
        raise RuntimeError(f"{path} is not a model record of ramp ends")
    return data


# MODEL LOCK AND STEP
def tag(load):
    return f"{round(100 * load):03d}"


def model_lock(folder, program, load):
    """(phases into the band, locked ramp end in mV, locked VCTRL) from a discharged C_CAL."""
    name = f"load_{load:.1f}"
    run_model(folder, program, f"lock_{name}", load=load, acq=1, frames=LOCK_FRAMES,
              ends=f"ends_{name}.txt", codes=f"codes_{name}.txt", ramp=f"ramp_{name}.txt")
    ends = read_ends(folder / f"ends_{name}.txt")
    with open(folder / "lock.txt", "a") as record:
        for frame, clocks, error, vctrl in ends:
            record.write(f"{load:.1f} {int(frame)} {int(clocks)} {error:.4f} {vctrl:.5f}\n")
    phases = phases_to_lock(list(ends[:, 2]))
    if phases is None:
        print(f"model: load {load}: the ramp end is still outside the band after "
              f"{LOCK_FRAMES} phases ({ends[-1, 2]:.2f} mV)", file=sys.stderr)
        phases = LOCK_FRAMES + 1
    return phases, float(ends[-1, 2]), float(ends[-1, 3])


def model_step(folder, program, summary, load, vctrl_lock):
    """(ramp end of the first frame in mV, 1 - K) from VCTRL preset STEP_OFF_LOCK off lock."""
    levels, farads = summary["capacitance"]
    shifted = (levels, farads + 20e-12 * (load - 1.0))
    top = VTOP + summary["top_step"]
    ends = [tables.ramp_levels(summary["current"], shifted, vctrl_lock + sign * 0.005, top,
                               steps_per_clock=1)[-1] for sign in (-1, 1)]
    slope = (ends[1] - ends[0]) / 0.010
    if slope <= 0:
        raise RuntimeError(f"the tables' ramp end falls as VCTRL rises at load {load}")
    name = f"step_{tag(load)}"
    start = vctrl_lock + STEP_OFF_LOCK / slope
    run_model(folder, program, name, load=load, acq=0, frames=3, ends=f"{name}.txt",
              codes=f"{name}_codes.txt", vctrl_start=f"{start:.6f}")
    errors = read_ends(folder / f"{name}.txt")[:, 2]
    return float(errors[0]), model_compare.phase_ratio(errors)
