"""Figures of a transistor sine record: worst code error, fitted aperture delay, SNDR and SFDR."""

import argparse
import os
import sys

import numpy as np

from .measure import CaptureError, fit_aperture, spectrum_figures, worst_error
from .record import convert


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--capture", default="capture.txt")
    parser.add_argument("--first", type=float, required=True, help="first sampling edge, s")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--bin", type=int, required=True, help="signal bin of the record")
    arguments = parser.parse_args(argv)

    path = os.path.join(arguments.folder, arguments.capture)
    try:
        record = convert(path, arguments.first, arguments.period, arguments.samples, decoder=True)
    except CaptureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    delay, errors = fit_aperture(record["codes"], record["edges"], record["source"], record["full_scale"])
    worst, where = worst_error(errors)
    sndr, sfdr, spur = spectrum_figures(record["codes"], arguments.bin)

    with open(os.path.join(arguments.folder, "codes.txt"), "w") as stream:
        stream.write("sample code flag error reference_code reference_flag\n")
        rows = zip(record["codes"], record["flags"], errors, record["reference_codes"], record["reference_flags"])
        for index, (code, flag, error, reference, raised) in enumerate(rows):
            stream.write(f"{index} {code} {flag} {error} {reference} {raised}\n")

    print(f"max_error_lsb = {worst}")
    print(f"worst_sample = {where}")
    print(f"rms_error_lsb = {float(np.sqrt(np.mean(errors.astype(float) ** 2))):.4f}")
    print(f"aperture_delay_ps = {delay * 1e12:.1f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"undecided_bits = {record['undecided']}")
    print(f"overrange_flags = {int(record['flags'].sum())}")
    print(f"full_scale_v = {record['full_scale']:.4f}")
    print(f"decoder_mismatches = {record['decoder_mismatches']}")
    print(f"decoder_unknown_bits = {record['decoder_unknown_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
