"""Column codes: Gray decoding with the column's start value, dark subtraction and span."""

import sys

START = {"even": 0x000, "odd": 0xFFF}
FULL_SCALE = 4095


def gray_to_binary(gray):
    binary = 0
    while gray:
        binary ^= gray
        gray >>= 1
    return binary


def decode(raw, column):
    """Count of clocks from the raw Gray register of an even or odd column."""
    if column not in START:
        raise ValueError(f"unknown column {column!r}")
    if not 0 <= raw <= FULL_SCALE:
        raise ValueError(f"code {raw} out of range")
    return gray_to_binary(raw ^ START[column])


def read_codes(path):
    """Raw codes from lines 'FRAME COLUMN RAW' (dark or signal, even or odd, an integer)."""
    codes = {}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error
    for fields in lines:
        if len(fields) != 3 or fields[0] not in ("dark", "signal") or fields[1] not in START:
            raise ValueError(f"{path}: cannot read {' '.join(fields)!r}")
        value = float(fields[2])
        if value != int(value):
            raise ValueError(f"{path}: code {fields[2]} is not an integer")
        key = (fields[0], fields[1])
        if key in codes:
            raise ValueError(f"{path}: {key} given twice")
        codes[key] = int(value)
    missing = [f"{frame} {column}" for frame in ("dark", "signal") for column in START
               if (frame, column) not in codes]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return codes


def span(codes, column):
    """Signal code less the dark code of one column."""
    return decode(codes[("signal", column)], column) - decode(codes[("dark", column)], column)


def main(argv):
    if len(argv) != 2:
        print("usage: codes.py CODES_FILE", file=sys.stderr)
        return 2
    try:
        codes = read_codes(argv[1])
        spans = {column: span(codes, column) for column in START}
    except ValueError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    for column in START:
        print(f"code_dark_{column} = {decode(codes[('dark', column)], column)}")
    print(f"code_span_even = {spans['even']}")
    print(f"code_span_odd = {spans['odd']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
