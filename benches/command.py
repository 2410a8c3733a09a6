"""Decks run by command benches with the corner's models and cells."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.acquire import read_phase_edges, rising_edges  # noqa: E402,F401
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def deck_text(source, header, netlist, extra=""):
    """A bench deck with the corner's models and cells, and $ROOT resolved."""
    lines = (ROOT / source).read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = "\n".join(lines[1:])
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{extra}{body}\n"


def run_deck(name, text, folder, timeout=3600):
    """Runs one deck in folder and returns its 'name = number' lines and its whole log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout,
                                env=dict(os.environ, ROOT=str(ROOT)))
    output = log.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"{deck} failed with exit code {result.returncode}, see {log}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise RuntimeError(f"{log}: cannot read {line.strip()!r}") from error
    return figures, output


# LOGIC SCHEDULE
# The phases that ws_ctrl gives after a power-on with acq high, from the RTL itself.
RTL = ["rtl/ws_gray_counter.sv", "rtl/ws_sync.sv", "rtl/ws_seq.sv", "rtl/ws_ctrl.sv",
       "tb/ws_ctrl_phases.sv"]
TCLK = 5.5556e-9


def logic_edges(folder):
    """(time, phi_rst, phi_ramp, phi_smp, phi_cal) at every phase edge, from Icarus."""
    program = folder / "phases.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "ws_ctrl_phases",
                    *(str(ROOT / source) for source in RTL)], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                            check=True)
    return read_phase_edges(result.stdout.splitlines())
