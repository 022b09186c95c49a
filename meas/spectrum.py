"""FFT SNDR of a coherently sampled tone."""

import argparse
import math
import os
import sys

import numpy as np

from meas.capture import RecordError

BITS = 8
MIN_SAMPLES = 128

# A coherent tone leaves only noise in the bins beside it, some 40 dB below
# this at 8 bits, while a tone off by 0.03 cycles leaks about this much.
LEAKAGE_LIMIT_DBC = -30.0


def read_lines(path):
    """Return (line number, text) for every line of a file that is not blank."""
    if not os.path.isfile(path):
        raise RecordError(f"file {path} does not exist")
    with open(path) as handle:
        lines = [(number, line.strip()) for number, line in enumerate(handle, start=1) if line.strip()]
    if not lines:
        raise RecordError(f"file {path} holds no values")
    return lines


def read_column(path):
    """Read a plain column of numbers, one a line."""
    values = []
    for number, text in read_lines(path):
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {text!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {text!r} is not a finite number")
        values.append(value)
    return np.array(values)


def read_codes(path, bits=BITS):
    """Read a column of decimal codes, each an integer from 0 to 2**bits - 1."""
    full_scale = 2 ** bits
    codes = []
    for number, text in read_lines(path):
        try:
            code = int(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: {text!r} is not a decimal code") from None
        if not 0 <= code < full_scale:
            raise RecordError(f"{path}:{number}: code {code} is outside 0 to {full_scale - 1}")
        codes.append(code)
    return np.array(codes)


def power_spectrum(codes):
    """One-sided power in each bin from DC to fs/2, in codes squared."""
    samples = len(codes)
    if samples < MIN_SAMPLES:
        raise RecordError(f"record of {samples} samples is too short, at least {MIN_SAMPLES} are needed")
    transform = np.fft.rfft(np.asarray(codes, dtype=float)) / samples
    power = np.abs(transform) ** 2

    # Fold the negative frequencies in, except at DC and at fs/2 for an even record
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    return power


def tone_bin(codes, cycles=None, power=None):
    """Bin of the tone, checked for coherence with the record (power: its spectrum, if already taken)."""
    samples = len(codes)
    if power is None:
        power = power_spectrum(codes)
    peak = int(np.argmax(power[1:])) + 1
    if cycles is None:
        cycles = peak
    if cycles != int(cycles) or cycles <= 0 or cycles >= samples / 2:
        raise RecordError(f"a tone of {cycles} cycles does not fit a record of {samples} samples")
    cycles = int(cycles)

    # An odd count prime to the length puts every sample at its own phase
    if cycles % 2 == 0 or math.gcd(cycles, samples) != 1:
        raise RecordError(f"{cycles} cycles in {samples} samples is not coherent: the count must be odd and prime to the length")
    if peak != cycles:
        raise RecordError(f"the largest bin is {peak}, not the tone's bin {cycles}")

    # Catch a tone whose frequency misses its bin
    neighbours = power[[cycles - 1, cycles + 1]] if cycles > 1 else power[[cycles + 1]]
    leakage_dbc = 10 * np.log10(max(neighbours.max(), 1e-300) / power[cycles])
    if leakage_dbc > LEAKAGE_LIMIT_DBC:
        raise RecordError(f"the tone leaks {leakage_dbc:.1f} dBc into the bins beside bin {cycles}: the record is not coherent")
    return cycles


def spectrum_dbfs(codes, bits=BITS):
    """Frequency as a fraction of fs, and each bin in dB against a full-scale sine."""
    power = power_spectrum(codes)
    full_scale_power = (2 ** bits / 2) ** 2 / 2
    frequency = np.arange(len(power)) / len(codes)
    return frequency, 10 * np.log10(np.maximum(power, 1e-30) / full_scale_power)


def tone_figures(codes, cycles=None):
    """SNDR and SFDR in dB, and ENOB in bits, of a coherently sampled tone."""
    power = power_spectrum(codes)
    tone = tone_bin(codes, cycles, power)
    signal = power[tone]

    # Take noise and distortion from every bin but DC and the tone
    rest = np.delete(power, [0, tone])
    noise = rest.sum()
    if noise <= 0:
        raise RecordError("the record holds no noise or distortion to measure")
    sndr_db = 10 * np.log10(signal / noise)
    sfdr_db = 10 * np.log10(signal / rest.max())
    enob = (sndr_db - 1.76) / 6.02
    return {"tone_bin": tone, "sndr_db": sndr_db, "sfdr_db": sfdr_db, "enob": enob}


def print_figures(figures):
    """Print the tone figures as the benches report them."""
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob = {figures['enob']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="codes file, one decimal code a line")
    parser.add_argument("--cycles", type=int, default=None, help="tone cycles in the record (default: the largest bin)")
    parser.add_argument("--bits", type=int, choices=(8, 10), default=BITS, help="resolution of the codes")
    args = parser.parse_args(argv)

    print(f"reading {args.codes}", file=sys.stderr)
    try:
        codes = read_codes(args.codes, args.bits)
        figures = tone_figures(codes, args.cycles)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(codes)} samples, tone in bin {figures['tone_bin']}", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
