"""Histogram DNL and INL from a ramp."""

import argparse
import sys

import numpy as np

from meas.capture import RecordError
from meas.spectrum import BITS, read_codes

# Resolve DNL to 1/16 LSB, an eighth of the ramp row's limit
MIN_HITS_PER_CODE = 16


def histogram(codes, bits=BITS):
    """Hits on each code from 0 to 2**bits - 1."""
    full_scale = 2 ** bits
    codes = np.asarray(codes, dtype=int)
    if len(codes) == 0:
        raise RecordError("the ramp holds no codes")
    if codes.min() < 0 or codes.max() >= full_scale:
        raise RecordError(f"a code lies outside 0 to {full_scale - 1}")
    return np.bincount(codes, minlength=full_scale)


def dnl_inl(codes, bits=BITS):
    """DNL and INL in LSB of every code but the two end codes, from a uniform ramp over the whole range.

    The end codes take the overdrive, so they are left out and the mean hit count
    of the inner codes is one LSB. INL is read at each code's upper transition,
    with the transitions into code 1 and into the last code as end points.
    """
    hits = histogram(codes, bits)
    last = 2 ** bits - 1

    # Check that the ramp overdrives both ends
    if hits[0] == 0:
        raise RecordError("the ramp never reaches code 0, so code 1's width is not known")
    if hits[last] == 0:
        raise RecordError(f"the ramp never reaches code {last}, so code {last - 1}'s width is not known")

    inner = hits[1:last].astype(float)
    mean = inner.mean()
    if mean < MIN_HITS_PER_CODE:
        raise RecordError(
            f"record too short: {mean:.1f} hits a code on average between codes 1 and {last - 1}, "
            f"at least {MIN_HITS_PER_CODE} are needed"
        )
    dnl = inner / mean - 1
    inl = np.cumsum(dnl)
    return np.arange(1, last), dnl, inl


def worst(codes, values):
    """Largest magnitude of a per-code figure, and the code where it occurs."""
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), int(codes[index])


def dnl_max(codes, bits=BITS):
    """Largest DNL magnitude in LSB, and its code."""
    inner, dnl, _ = dnl_inl(codes, bits)
    return worst(inner, dnl)


def print_figures(inner, dnl, inl):
    """Print the largest DNL and INL and their codes as the benches report them."""
    dnl_max, dnl_code = worst(inner, dnl)
    inl_max, inl_code = worst(inner, inl)
    print(f"dnl_max_lsb = {dnl_max:.4f}")
    print(f"dnl_max_code = {dnl_code}")
    print(f"inl_max_lsb = {inl_max:.4f}")
    print(f"inl_max_code = {inl_code}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="codes file of the ramp, one decimal code a line")
    parser.add_argument("--bits", type=int, choices=(8, 10), default=BITS, help="resolution of the codes")
    args = parser.parse_args(argv)

    print(f"reading {args.codes}", file=sys.stderr)
    try:
        codes = read_codes(args.codes, args.bits)
        inner, dnl, inl = dnl_inl(codes, args.bits)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    missing = inner[dnl == -1]
    print(f"{len(codes)} samples, {len(missing)} missing codes", file=sys.stderr)
    print_figures(inner, dnl, inl)
    print(f"missing_codes = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
