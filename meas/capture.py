"""Code capture from the digital outputs of a converter run."""

import argparse
import os
import sys

import numpy as np

HELD_INPUTS_MV = (537.790, 799.560, 617.310, 374.780, 143.500, 1.120)
EXPECTED_CODES = (0b10101100, 0b11111111, 0b11000101, 0b01110111, 0b00101101, 0b00000000)
EXPECTED_CODES_10 = (688, 1023, 790, 479, 183, 1)


def data_columns(pins=8):
    """Names of the data outputs, MSB first."""
    return tuple(f"data{bit}" for bit in range(pins - 1, -1, -1))


DATA_COLUMNS = data_columns(8)


def expected_codes(resolution):
    """Codes of the six held inputs at 8 or 10 bits."""
    return {8: EXPECTED_CODES, 10: EXPECTED_CODES_10}[resolution]


class RecordError(ValueError):
    """A simulation record that is missing, short or malformed."""


def read_record(path, columns):
    """Read an ngspice wrdata table with a header line of vector names."""
    if not os.path.isfile(path):
        raise RecordError(f"record {path} does not exist")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(rows[-1]) != len(header):
                raise RecordError(f"{path}:{number}: {len(rows[-1])} fields under {len(header)} names")
    if not rows:
        raise RecordError(f"record {path} holds no samples")
    names = [name.lower().split(".")[-1].strip("v()") for name in header]
    table = np.array(rows)
    record = {"time": table[:, 0]}
    for name in columns:
        if name not in names:
            raise RecordError(f"record {path} has no column {name} (has {' '.join(names)})")
        record[name] = table[:, names.index(name)]
    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"record {path}: time does not increase")
    return record


def crossings(time, wave, threshold, rising):
    """Times at which a wave crosses a threshold, linearly interpolated."""
    above = wave > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def codes_at_eoc(record, vdd, columns=DATA_COLUMNS):
    """Return (time, code) for every falling edge of eoc, MSB first in the first column."""
    threshold = vdd / 2
    result = []

    # Read data at the falling edge of eoc, where it has been stable for a cycle
    for instant in crossings(record["time"], record["eoc"], threshold, rising=False):
        code = 0
        for name in columns:
            level = np.interp(instant, record["time"], record[name])
            code = (code << 1) | int(level > threshold)
        result.append((instant, code))
    return result


def code_error_max(codes, expected):
    """Largest distance from the expected codes, in codes."""
    if len(codes) < len(expected):
        raise RecordError(f"{len(codes)} codes captured, {len(expected)} expected")
    return max(abs(code - want) for code, want in zip(codes, expected))


def left_aligned(codes, pins, resolution):
    """Codes of a given resolution read from more data pins, the lower pins checked low."""
    shift = pins - resolution
    for code in codes:
        if code & ((1 << shift) - 1):
            raise RecordError(f"code {code:0{pins}b} has a low bit set at {resolution}-bit resolution")
    return [code >> shift for code in codes]


def first_code_cycles(record, vdd, expected, tolerance=1, columns=DATA_COLUMNS):
    """Clock cycles from power-down release to the first code within tolerance."""
    threshold = vdd / 2
    releases = crossings(record["time"], record["pd"], threshold, rising=False)
    if len(releases) == 0:
        raise RecordError("pd is never released in the record")
    release = releases[-1]
    clock_edges = crossings(record["time"], record["clk"], threshold, rising=True)
    eoc_rises = crossings(record["time"], record["eoc"], threshold, rising=True)
    for instant, code in codes_at_eoc(record, vdd, columns):
        if instant < release or abs(code - expected) > tolerance:
            continue

        # Count edges up to the one that raised this eoc
        raised = eoc_rises[(eoc_rises > release) & (eoc_rises < instant)]
        if len(raised) == 0:
            raise RecordError("eoc falls without having risen after pd release")
        return int(np.count_nonzero((clock_edges > release) & (clock_edges <= raised[-1])))
    raise RecordError("no valid code after pd release")


def comp_hold_ns(record, vdd, period):
    """Shortest time from a rising clk to a rising comp within the same half cycle, in ns."""
    threshold = vdd / 2
    releases = crossings(record["time"], record["pd"], threshold, rising=False)
    start = releases[-1] if len(releases) else record["time"][0]
    comp_rises = crossings(record["time"], record["comp"], threshold, rising=True)
    holds = []

    # Take only edges at which comp was low, since only those see it change
    for edge in crossings(record["time"], record["clk"], threshold, rising=True):
        if edge < start or np.interp(edge, record["time"], record["comp"]) > threshold:
            continue
        after = comp_rises[(comp_rises > edge) & (comp_rises < edge + period / 2)]
        if len(after):
            holds.append(after[0] - edge)
    if not holds:
        raise RecordError("comp never rises after a rising clk edge")
    return 1e9 * min(holds)


def trial_thresholds_lsb(code, bits=8):
    """Threshold that each trial of the binary search tests for a given final code, MSB first."""
    thresholds = []
    for bit in range(bits - 1, -1, -1):
        above = (code >> (bit + 1)) << (bit + 1)
        thresholds.append(above | (1 << bit))
    return thresholds


def closest_residuals(record, vdd, inputs_v, codes, lsb, bits=8):
    """Z - Y at each conversion's closest decision, against the ideal VIN - threshold.

    A decision is taken when the latch fires at a falling clk edge, and the last
    of a conversion's decisions is half a cycle before eoc rises. For each conversion
    the trial whose ideal threshold lies nearest its input is taken, and Z - Y is
    read 1 ns before the clk fall that fires it. Returns (bit, measured, ideal)
    in volts for each conversion.
    """
    threshold = vdd / 2
    falls = crossings(record["time"], record["clk"], threshold, rising=False)
    rises = crossings(record["time"], record["eoc"], threshold, rising=True)
    if len(rises) < len(codes):
        raise RecordError(f"{len(rises)} rises of eoc, {len(codes)} expected")
    result = []
    for rise, vin, code in zip(rises, inputs_v, codes):
        before = falls[falls < rise]
        if len(before) < bits:
            raise RecordError(f"fewer than {bits} clk falls before the eoc rise at {rise:.4e} s")
        ideal = [vin - level * lsb for level in trial_thresholds_lsb(code, bits)]
        index = int(np.argmin(np.abs(ideal)))
        instant = before[-bits + index] - 1e-9
        measured = np.interp(instant, record["time"], record["z"] - record["y"])
        result.append((bits - 1 - index, float(measured), ideal[index]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("convert", "wake", "run", "hold", "macro",
                                          "convert10", "convert8_mode", "wake10", "run10"))
    parser.add_argument("--record", help="wrdata file (default: $SIGNOFF_DIR/BENCH.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--pins", type=int, choices=(8, 10), default=8, help="data outputs of the converter")
    parser.add_argument("--resolution", type=int, choices=(8, 10), default=None,
                        help="resolution of the codes, left-aligned on the pins (default: one bit a pin)")
    parser.add_argument("--expected", type=int, default=None, help="wake, run, hold, macro: expected code "
                        "(default: the first held input's)")
    parser.add_argument("--conversions", type=int, default=1, help="run, hold, macro: fewest codes the record must hold")
    parser.add_argument("--period", type=float, default=None, help="clock period (default: 1/$SIGNOFF_FCLK)")
    parser.add_argument("--vref", type=float, default=None, help="convert: reference (default: $SIGNOFF_VREF)")
    args = parser.parse_args(argv)

    resolution = args.resolution or args.pins
    if resolution > args.pins:
        parser.error(f"{resolution}-bit codes do not fit on {args.pins} pins")
    wanted = expected_codes(resolution)
    expected = args.expected if args.expected is not None else wanted[0]
    columns = data_columns(args.pins)
    kind = args.bench.removesuffix("10").removesuffix("8_mode")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    path = args.record or os.path.join(os.environ["SIGNOFF_DIR"], f"{args.bench}.txt")
    print(f"reading {path}, {resolution}-bit codes on {args.pins} data pins", file=sys.stderr)
    try:
        if kind == "convert":
            record = read_record(path, ("clk", "eoc", "z", "y") + columns)
            codes = left_aligned([code for _, code in codes_at_eoc(record, vdd, columns)], args.pins, resolution)
            for number, (code, want) in enumerate(zip(codes, wanted), start=1):
                print(f"code_{number} = {code}")
                print(f"expected_{number} = {want}", file=sys.stderr)
            print(f"code_error_max = {code_error_max(codes, wanted)}")

            # Margin at each input's closest decision, Z - Y against the ideal
            vref = args.vref if args.vref is not None else float(os.environ["SIGNOFF_VREF"])
            inputs = [held / 1000 for held in HELD_INPUTS_MV]
            residuals = closest_residuals(record, vdd, inputs, wanted, vref / 2 ** resolution, resolution)
            for number, (bit, measured, ideal) in enumerate(residuals, start=1):
                print(f"residual_{number}_bit = {bit}")
                print(f"residual_{number}_mv = {1000 * measured:.4f}")
                print(f"ideal_{number}_mv = {1000 * ideal:.4f}")
        elif kind == "wake":
            record = read_record(path, ("clk", "pd", "eoc") + columns)
            shift = args.pins - resolution
            print(f"first_code_cycles = {first_code_cycles(record, vdd, expected << shift, 1 << shift, columns)}")
        else:
            names = ("clk", "pd", "eoc", "comp") if kind == "hold" else ("eoc",)
            record = read_record(path, names + columns)
            codes = left_aligned([code for _, code in codes_at_eoc(record, vdd, columns)], args.pins, resolution)
            print(f"codes read: {' '.join(str(code) for code in codes)}", file=sys.stderr)
            print(f"code_error = {code_error_max(codes, [expected] * max(len(codes), args.conversions))}")
            if kind == "hold":
                period = args.period or 1 / float(os.environ["SIGNOFF_FCLK"])
                print(f"comp_hold_ns = {comp_hold_ns(record, vdd, period):.4f}")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
