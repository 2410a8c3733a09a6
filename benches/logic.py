"""Logic bench: ws_ctrl around the real-number model in Icarus, with tables from this corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

import model_blocks as blocks
from command import ROOT

TESTBENCH = "tb/ws_ctrl_logic_tb.sv"
TOP = "ws_ctrl_logic_tb"
FAILURES = re.compile(r"^failures = (\S*)$", re.MULTILINE)
COMPLETE = re.compile(r"^logic bench complete: \d+ frames$", re.MULTILINE)
TIME_OUT = re.compile(r"^FAIL at \S+ ns: time-out$", re.MULTILINE)
SHOWN = ("FAIL", "frame ", "settled", "even span", "odd span", "idle from", "reset in idle",
         "logic bench complete")


class LogicBenchError(RuntimeError):
    pass


def compile_bench(folder, root=ROOT):
    try:
        return blocks.compile_model(folder, TESTBENCH, TOP, root)
    except RuntimeError as error:
        raise LogicBenchError(str(error)) from error


def read_log(text):
    """Failures that the testbench counted. Its own time-out counts as one of them."""
    counts = FAILURES.findall(text)
    if len(counts) != 1:
        raise LogicBenchError(f"the testbench printed {len(counts)} failures lines, expected 1")
    if not counts[0].isdigit():
        raise LogicBenchError(f"cannot read 'failures = {counts[0]}'")
    if not COMPLETE.search(text) and not TIME_OUT.search(text):
        raise LogicBenchError("the testbench stopped before its end")
    return int(counts[0])


def run_bench(folder, program, tables):
    log = folder / "logic.log"
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(program), f"+tables={tables}"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text()
    if result.returncode != 0:
        raise LogicBenchError(f"vvp exited with {result.returncode}, see {log}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # TABLES FROM THE BLOCKS
    blocks.make_tables(folder)

    # LOGIC AROUND THE MODEL
    program = compile_bench(folder)
    text = run_bench(folder, program, folder)
    failures = read_log(text)
    for line in text.splitlines():
        if line.startswith(SHOWN):
            print(f"logic: {line}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
