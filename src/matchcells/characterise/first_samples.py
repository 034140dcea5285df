# ============================================================================
# first_samples.py        short offset row against the first full-row samples
# ============================================================================
import argparse
import re
import sys

from matchcells.characterise.benches import VALUES, ChecksError, read_values

SHORT = "offset_first_samples"
FULL  = "offset_samples"
COUNT = 4

SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


def samples(values, row):
    """{(corner, number): value} of a row's mismatch samples."""
    found = {}
    for where, value in values.get(row, []):
        match = SAMPLE.match(where.strip())
        if not match:
            raise ChecksError(f"{row}: {where!r} is not a sample of a corner")
        key = (match.group(1), int(match.group(2)))
        if key in found:
            raise ChecksError(f"{row}: {where} is listed twice")
        found[key] = value
    if not found:
        raise ChecksError(f"values.csv holds no samples of {row}")
    return found


def compare(values, count=COUNT, tolerance_mv=1e-9):
    """Lines that hold the short row's samples to the first `count` of the full row."""
    short, full = samples(values, SHORT), samples(values, FULL)
    corners = {corner for corner, _ in short}
    if len(corners) != 1:
        raise ChecksError(f"{SHORT} holds samples of {sorted(corners)}, one corner was expected")
    corner = corners.pop()
    numbers = sorted(number for _, number in short)
    if numbers != list(range(1, count + 1)):
        raise ChecksError(f"{SHORT} holds samples {numbers}, not 1 to {count}")
    later = sorted(number for key, number in full if key == corner and number > count)
    if not later:
        raise ChecksError(f"{FULL} holds no sample after the first {count} at {corner}")
    lines = []
    for number in numbers:
        key = (corner, number)
        if key not in full:
            raise ChecksError(f"{FULL} has no sample {number} at {corner}")
        difference = short[key] - full[key]
        if abs(difference) > tolerance_mv:
            raise ChecksError(f"sample {number}: {SHORT} reads {short[key]:.6g} mV, {FULL} {full[key]:.6g} mV")
        lines.append(f"sample {number} at {corner}: {short[key]:+.6f} mV in both rows")
    lines.append(f"{SHORT} holds samples 1 to {count} of the {len(later) + count} of {FULL}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.first_samples")
    parser.add_argument("--values", default=str(VALUES), help="sign-off values.csv")
    arguments = parser.parse_args(argv)
    try:
        lines = compare(read_values(arguments.values))
    except ChecksError as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
