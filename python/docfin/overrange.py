"""Codes and flags of inputs beyond full scale, from a clocked transistor record."""

import argparse
import os
import sys

from .measure import CaptureError
from .record import convert


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--first", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--high", type=int, required=True, help="a sample taken at the positive level")
    parser.add_argument("--low", type=int, required=True, help="a sample taken at the negative level")
    arguments = parser.parse_args(argv)
    try:
        record = convert(os.path.join(arguments.folder, "capture.txt"), arguments.first, arguments.period, arguments.samples,
                         decoder=True)
    except CaptureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    codes, flags = record["codes"], record["flags"]
    print(f"high_code = {codes[arguments.high]}")
    print(f"high_flag = {flags[arguments.high]}")
    print(f"low_code = {codes[arguments.low]}")
    print(f"low_flag = {flags[arguments.low]}")
    print(f"undecided_bits = {record['undecided']}")
    print(f"decoder_mismatches = {record['decoder_mismatches']}")
    print(f"decoder_unknown_bits = {record['decoder_unknown_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
