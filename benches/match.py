"""Match bench: the model's calibrated ramp end against the transistors' at the nominal load."""

import os
import sys
from pathlib import Path

import model_blocks as blocks
from command import deck_text

LOAD = 1.0
FRAMES = 48          # seven acquisition phases and 41 normal ones


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = blocks.corner_files()

    # MODEL, FROM TABLES OF THIS CORNER
    blocks.make_tables(folder, load=LOAD)
    program = blocks.compile_model(folder)
    blocks.run_model(folder, program, "lock", load=LOAD, acq=1, frames=FRAMES, ends="ends.txt",
                     codes="codes.txt")
    ends = blocks.read_ends(folder / "ends.txt")
    model = ends[-1, 2]
    settling = abs(ends[-1, 2] - ends[-2, 2])
    if settling > 0.01:
        raise RuntimeError(f"the model's ramp end still moves {settling:.3f} mV a frame")

    # TRANSISTORS
    figures, _ = blocks.run_deck("match", deck_text("benches/match.sp", header, netlist,
                                             blocks.with_load(header, LOAD)), folder)
    transistors = blocks.figure(figures, "match_transistor_mv", "match")

    print(f"match_model_mv = {model:.4f}")
    print(f"match_transistor_mv = {transistors:.4f}")
    print(f"bottom_match_mv = {abs(model - transistors):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"match: {error}", file=sys.stderr)
        sys.exit(1)
