"""Icarus reset test of ws_ctrl with acq and enable low and high; prints the unknown output bits of every run."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["ws_gray_counter.sv", "ws_sync.sv", "ws_seq.sv", "ws_ctrl.sv"]
TESTBENCH = ROOT / "tb" / "ws_ctrl_reset.sv"
UNKNOWN = re.compile(r"^unknown output bits: (\d+)$", re.MULTILINE)
PULSES = re.compile(r"^acq \d enable \d: \d+ clock edges checked, (\d+) code_valid pulses, "
                    r"(\d+) idle clocks$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def compile_test(rtl_folder, folder):
    sources = [rtl_folder / name for name in RTL]
    for source in sources:
        if not source.is_file():
            raise ResetTestError(f"{source} is missing")
    program = folder / "ws_ctrl_reset.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "ws_ctrl_reset",
                             *map(str, sources), str(TESTBENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def read_run(text, acq, enable=1):
    """Unknown output bits of one run, from its vvp output.

    A run with enable low must end in idle, and one with enable high must never idle.
    """
    name = f"acq {acq} enable {enable}"
    if "reset test complete" not in text:
        raise ResetTestError(f"{name}: the test did not reach its end")
    counts = UNKNOWN.findall(text)
    summaries = PULSES.findall(text)
    if len(counts) != 1 or len(summaries) != 1:
        raise ResetTestError(f"{name}: cannot read the test's summary")
    pulses, idle_clocks = (int(value) for value in summaries[0])
    if pulses == 0:
        raise ResetTestError(f"{name}: no frame ended after the reset")
    if enable and idle_clocks:
        raise ResetTestError(f"{name}: {idle_clocks} idle clocks with enable high")
    if not enable and not idle_clocks:
        raise ResetTestError(f"{name}: no idle with enable low")
    return int(counts[0])


def run_test(program, folder, acq, enable=1):
    log = folder / f"reset_acq{acq}_enable{enable}.log"
    result = subprocess.run(["vvp", "-n", str(program), f"+acq={acq}", f"+enable={enable}"],
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"vvp exited with {result.returncode}, see {log}")
    return read_run(result.stdout, acq, enable)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as scratch:
        folder = arguments.out or Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        program = compile_test(arguments.rtl, folder)
        total = 0
        for acq in (0, 1):
            for enable in (1, 0):
                count = run_test(program, folder, acq, enable)
                print(f"acq {acq} enable {enable}: {count} unknown output bits")
                total += count
    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ResetTestError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
