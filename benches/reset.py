"""Icarus reset test of ws_ctrl with acq low and high; prints the unknown output bits of both runs."""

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
PULSES = re.compile(r"^acq \d: \d+ clock edges checked, (\d+) code_valid pulses$", re.MULTILINE)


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


def read_run(text, acq):
    """Unknown output bits of one run, from its vvp output."""
    if "reset test complete" not in text:
        raise ResetTestError(f"acq {acq}: the test did not reach its end")
    counts = UNKNOWN.findall(text)
    pulses = PULSES.findall(text)
    if len(counts) != 1 or len(pulses) != 1:
        raise ResetTestError(f"acq {acq}: cannot read the test's summary")
    if int(pulses[0]) == 0:
        raise ResetTestError(f"acq {acq}: no frame ended after the reset")
    return int(counts[0])


def run_test(program, folder, acq):
    log = folder / f"reset_acq{acq}.log"
    result = subprocess.run(["vvp", "-n", str(program), f"+acq={acq}"], capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"vvp exited with {result.returncode}, see {log}")
    return read_run(result.stdout, acq)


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
            count = run_test(program, folder, acq)
            print(f"acq {acq}: {count} unknown output bits")
            total += count
    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ResetTestError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
