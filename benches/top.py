"""Whole-circuit bench: lock search with bench phases, then the circuit with its logic off lock."""

import os
import subprocess
import sys
from pathlib import Path

from command import ROOT, deck_text, run_deck


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # LOCK SEARCH
    search, _ = run_deck("lock_search", deck_text("benches/lock_search.sp", header, netlist,
                                                  ".param load = 1.0\n"), folder)
    if "vctrl_search" not in search:
        raise RuntimeError("lock search printed no vctrl_search")
    if "slope_search" not in search or not search["slope_search"] > 0:
        raise RuntimeError("lock search printed no positive slope_search")
    print(f"vctrl_search = {search['vctrl_search']:.6f}")

    # WHOLE CIRCUIT WITH ITS LOGIC, 3 MV OFF LOCK
    # Three phases leave 0.9 mV of the start at the smallest loop gain (0.32); a loop of the
    # wrong sign grows it to 11 mV at tt. No start does both below 0.3 mV and past 8 mV in three
    # phases: the ratio of the two is 22 even between ff_cold and ss_hot.
    # d_cosim runs on without its logic when the program is missing, so check it first.
    logic = ROOT / "build" / "rtl" / "ws_ctrl_cosim.vvp"
    if not logic.is_file():
        raise RuntimeError(f"{logic} is missing: run make rtl")
    start = f".param vic = {search['vctrl_search'] + 0.003 / search['slope_search']:.6f}\n"
    figures, output = run_deck("top", deck_text("benches/top.sp", header, netlist, start),
                               folder)
    for line in output.splitlines():
        if line.startswith("bottom error,"):
            print(line)
    # Icarus cannot step back when ngspice rejects a time step after a logic event; the
    # spans, read from both columns, show whether a code was taken at the wrong clock.
    reversals = sum("time reversal" in line for line in output.splitlines())
    print(f"cosim_time_reversals = {reversals}")
    for name in ("bottom_error_mv", "analog_power_mw"):
        if name not in figures:
            raise RuntimeError(f"top deck printed no {name}")
        print(f"{name} = {figures[name]:.4f}")

    # CODES
    codes = subprocess.run([sys.executable, str(ROOT / "meas" / "codes.py"),
                            str(folder / "codes.txt")], capture_output=True, text=True)
    sys.stdout.write(codes.stdout)
    sys.stderr.write(codes.stderr)
    return codes.returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"top: {error}", file=sys.stderr)
        sys.exit(1)
