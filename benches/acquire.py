"""Acquisition bench: the core from a discharged C_CAL, phased by the logic's own schedule."""

import os
import subprocess
import sys
from pathlib import Path

from command import ROOT, TCLK, deck_text, logic_edges, rising_edges, run_deck

T_EDGE = 200e-12


def pwl_sources(edges):
    """One PWL source a phase, each edge T_EDGE long."""
    names = ("phi_rst", "phi_ramp", "phi_smp", "phi_cal")
    lines = []
    for index, name in enumerate(names):
        points = ["0 0"]
        level = 0
        for edge in edges:
            new = edge[1 + index]
            if new != level:
                start = edge[0]
                points.append(f"{start:.6e} {{{level} * vdd}}")
                points.append(f"{start + T_EDGE:.6e} {{{new} * vdd}}")
                level = new
        lines.append(f"v{name} {name}_drive 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # SCHEDULE FROM THE LOGIC
    edges = logic_edges(folder)
    starts = rising_edges(edges, "phi_cal")
    if len(starts) < 17:
        raise RuntimeError(f"the logic gave {len(starts)} calibration phases, expected 17")
    t_stop = starts[-1] + TCLK
    (folder / "acquire_phases.inc").write_text(
        pwl_sources(edges) + f".param t_stop = {t_stop:.6e}\n")

    # CORE FROM A DISCHARGED C_CAL
    reads = "\n".join(f"meas tran end_{index} find v(ramp) at={start - TCLK:.6e}"
                      for index, start in enumerate(starts))
    echoes = "\n".join(f"let error_{index} = 1000 * (end_{index} - 0.4)\n"
                       f"echo \"ramp_end_{index} = $&error_{index}\"" for index in range(len(starts)))
    reads += (f"\nmeas tran vctrl_end find v(xgen.vctrl) at={t_stop:.6e}\n"
              f"echo \"vctrl_end = $&vctrl_end\"\n{echoes}\n")
    text = deck_text("benches/acquire.sp", header, netlist)
    if "run\n.endc" not in text:
        raise RuntimeError("benches/acquire.sp has no 'run' at the end of its control block")
    text = text.replace("run\n.endc", "run\n" + reads + ".endc")
    figures, _ = run_deck("acquire", text, folder)
    errors = []
    for index in range(len(starts)):
        name = f"ramp_end_{index}"
        if name not in figures:
            raise RuntimeError(f"acquire deck printed no {name}")
        errors.append(figures[name])
    (folder / "ramp_ends.txt").write_text("".join(f"{error:.6f}\n" for error in errors))
    if "vctrl_end" not in figures:
        raise RuntimeError("acquire deck printed no vctrl_end")
    print(f"acq_vctrl_end_v = {figures['vctrl_end']:.4f}")

    # PHASES TO LOCK
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "acquire.py"),
                             str(folder / "ramp_ends.txt")], capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return result.returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, subprocess.SubprocessError) as error:
        print(f"acquire: {error}", file=sys.stderr)
        sys.exit(1)
