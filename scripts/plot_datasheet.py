#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import capture, linearity, spectrum
from meas.capture import RecordError

GENERATOR = "scripts/plot_datasheet.py"
SIZE_INCHES = (6.4, 4.0)
DPI = 100
DNL_LIMIT_LSB = 0.5
RECORD_COLUMNS = ("clk", "pd", "eoc", "z", "y", "comp", "latch_late") + capture.DATA_COLUMNS

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "axes.grid": True, "grid.alpha": 0.3})


def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, axes


def save(figure, path, title, run):
    figure.suptitle(f"{title}\n{run}", fontsize=9)
    figure.tight_layout()
    metadata = {"Software": GENERATOR, "Description": f"{title}, {run}"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    print(f"wrote {path}")


def check_paths(paths):
    for path in paths:
        if not pathlib.Path(path).is_file():
            raise RecordError(f"input {path} does not exist")


# Ramp: transfer, DNL and INL

def plot_ramp(inputs_v, codes, vref, path, run, bits=8):
    last = 2 ** bits - 1
    lsb = vref / 2 ** bits
    order = np.argsort(inputs_v)
    vin_mv = 1000 * inputs_v[order]
    ordered = codes[order]
    ideal = np.clip(np.floor(inputs_v[order] / lsb), 0, last)
    inner, dnl, inl = linearity.dnl_inl(codes, bits)
    dnl_max, dnl_code = linearity.worst(inner, dnl)
    inl_max, inl_code = linearity.worst(inner, inl)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_INCHES, dpi=DPI)
    top.plot(vin_mv, ideal, color="0.6", linestyle="--", linewidth=1, label="floor(VIN / LSB)")
    top.step(vin_mv, ordered, where="post", color="C0", linewidth=1, label="code")
    top.set_xlabel("VIN (mV)", labelpad=1)
    top.set_ylabel("code")
    top.legend(loc="upper left")

    # Zoom on the MSB transition, where the largest group changes
    inset = top.inset_axes([0.70, 0.10, 0.28, 0.55])
    middle = np.abs(vin_mv - 500 * vref) < 4000 * lsb * 2 ** (bits - 8)
    inset.plot(vin_mv[middle], ideal[middle], color="0.6", linestyle="--", linewidth=1)
    inset.step(vin_mv[middle], ordered[middle], where="post", color="C0", linewidth=1)
    inset.set_title("around VREF/2", fontsize=7, pad=2)
    inset.tick_params(labelsize=6)

    bottom.vlines(inner, 0, dnl, color="C0", linewidth=1 if bits == 8 else 0.5, label="DNL")
    bottom.plot(inner, inl, color="C1", linewidth=1, label="INL")
    for limit in (-DNL_LIMIT_LSB, DNL_LIMIT_LSB):
        bottom.axhline(limit, color="C3", linestyle="--", linewidth=0.8)
    bottom.set_xlim(0, last)
    bottom.set_xlabel("code", labelpad=1)
    bottom.set_ylabel("LSB")
    bottom.legend(loc="lower left", ncol=2)
    bottom.set_title(f"largest |DNL| {dnl_max:.3f} LSB at code {dnl_code} (dashed: 0.5 LSB), "
                     f"largest |INL| {inl_max:.3f} LSB at code {inl_code}", fontsize=8)
    save(figure, path, f"Transfer, DNL and INL from a ramp, {bits} bits", run)


# Tone: spectrum

def plot_spectrum(codes, cycles, sample_rate, path, run, bits=8):
    figures = spectrum.tone_figures(codes, cycles)
    frequency, level = spectrum.spectrum_dbfs(codes, bits)

    figure, axes = new_figure()
    axes.plot(frequency[1:] * sample_rate / 1e3, level[1:], color="C0", linewidth=0.7)
    axes.set_xlim(0, sample_rate / 2e3)
    axes.set_ylim(min(-120, level[1:].min() - 5), 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    tone_khz = figures["tone_bin"] * sample_rate / len(codes) / 1e3
    summary = (f"{len(codes)} samples, tone {tone_khz:.2f} kHz (bin {figures['tone_bin']})\n"
               f"SNDR {figures['sndr_db']:.2f} dB, SFDR {figures['sfdr_db']:.2f} dB, "
               f"ENOB {figures['enob']:.2f} bits")
    axes.text(0.98, 0.96, summary, transform=axes.transAxes, ha="right", va="top",
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    save(figure, path, f"Spectrum of a tone at {bits} bits, rectangular window", run)


# Converter record: one conversion and the timing

def bus_codes(record, vdd):
    code = np.zeros(len(record["time"]), dtype=int)
    for name in capture.DATA_COLUMNS:
        code = (code << 1) | (record[name] > vdd / 2)
    return code


def plot_conversion(record, vdd, number, path, run):
    time = record["time"]
    threshold = vdd / 2
    rises = capture.crossings(time, record["clk"], threshold, rising=True)
    period = float(np.median(np.diff(rises)))
    eoc_rises = capture.crossings(time, record["eoc"], threshold, rising=True)
    if len(eoc_rises) < number:
        raise RecordError(f"the record holds {len(eoc_rises)} conversions, not {number}")

    # Show the cycle that releases Y, then the eight trials up to the code load
    end = eoc_rises[number - 1]
    start = end - 9.5 * period
    window = (time >= start) & (time <= end + 0.5 * period)
    shown = time[window] * 1e6

    figure, (top, bottom) = new_figure(2, heights=[3, 2])
    top.plot(shown, 1000 * record["z"][window], color="C0", linewidth=1, label="Z")
    top.plot(shown, 1000 * record["y"][window], color="C1", linewidth=1, label="Y")
    top.set_ylabel("mV")
    top.legend(loc="lower center", ncol=2)

    traces = (("clk", "CLK"), ("latch_late", "latch clock"), ("comp", "comp"))
    for offset, (name, label) in enumerate(reversed(traces)):
        bottom.plot(shown, record[name][window] / vdd + 1.5 * offset, linewidth=1, color=f"C{offset + 2}")
        bottom.text(-0.01, 1.5 * offset + 0.5, label, transform=bottom.get_yaxis_transform(), ha="right", va="center")
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(shown[0], shown[-1])

    # Mark the sampling instant, the rising edge that clears the sample flag
    sampled = end - 8 * period
    for axes in (top, bottom):
        axes.axvline(sampled * 1e6, color="0.4", linestyle=":", linewidth=0.8)
    top.text(sampled * 1e6, 0.5 * top.get_ylim()[1], "sampled ", ha="right", va="center", fontsize=7)

    # Label each trial with the decision taken at its capturing edge
    trial_edges = rises[(rises > end - 8.5 * period) & (rises <= end + 0.1 * period)]
    for bit, edge in zip(range(7, -1, -1), trial_edges[-8:]):
        decision = int(np.interp(edge - 2e-9, time, record["comp"]) > threshold)
        top.text((edge - 0.5 * period) * 1e6, top.get_ylim()[1], f"b{bit}={decision}",
                 ha="center", va="bottom", fontsize=7)
    code = bus_codes(record, vdd)[np.searchsorted(time, end + 0.4 * period)]
    save(figure, path, f"Conversion {number}, code {code}", run)


def digital(axes, time_us, wave, vdd, level, label, color):
    axes.plot(time_us, 0.8 * (wave > vdd / 2) + level, color=color, linewidth=1, drawstyle="steps-post")
    axes.text(-0.01, level + 0.4, label, transform=axes.get_yaxis_transform(), ha="right", va="center")


def plot_timing(record, vdd, path, run):
    time = record["time"]
    threshold = vdd / 2
    release = capture.crossings(time, record["pd"], threshold, rising=False)
    if len(release) == 0:
        raise RecordError("pd is never released in the record")
    release = release[-1]
    rises = capture.crossings(time, record["clk"], threshold, rising=True)
    period = float(np.median(np.diff(rises)))
    eoc_rises = capture.crossings(time, record["eoc"], threshold, rising=True)
    eoc_falls = capture.crossings(time, record["eoc"], threshold, rising=False)
    eoc_rises = eoc_rises[eoc_rises > release]
    if len(eoc_rises) < 2:
        raise RecordError("the record holds fewer than two codes after pd release")

    # Measure the setup of PD and the cycle counts from the record itself
    first_edge = rises[rises > release][0]
    setup_ns = 1e9 * (first_edge - release)
    first_cycles = int(np.count_nonzero((rises > release) & (rises <= eoc_rises[0] + period / 4)))
    between_cycles = int(round((eoc_rises[1] - eoc_rises[0]) / period))

    start = release - 1.5 * period
    end = eoc_rises[1] + 2 * period
    window = (time >= start) & (time <= end)
    shown = time[window] * 1e6

    figure, axes = new_figure()
    digital(axes, shown, record["pd"][window], vdd, 4.5, "PD", "C3")
    digital(axes, shown, record["clk"][window], vdd, 3.0, "CLK", "C0")
    digital(axes, shown, record["eoc"][window], vdd, 1.5, "EOC", "C2")

    # Draw DATA as a bus, with its value between changes
    code = bus_codes(record, vdd)[window]
    changes = np.concatenate(([0], np.nonzero(np.diff(code))[0] + 1, [len(code) - 1]))
    for left, right in zip(changes[:-1], changes[1:]):
        edge = 0.02 * period * 1e6
        x0, x1 = shown[left], shown[right]
        axes.plot([x0, x0 + edge, x1 - edge, x1], [0.4, 0.8, 0.8, 0.4], color="C4", linewidth=1)
        axes.plot([x0, x0 + edge, x1 - edge, x1], [0.4, 0.0, 0.0, 0.4], color="C4", linewidth=1)
        axes.text((x0 + x1) / 2, 0.4, str(code[left]), ha="center", va="center", fontsize=7)
    axes.text(-0.01, 0.4, "DATA", transform=axes.get_yaxis_transform(), ha="right", va="center")

    # Mark the wake, the conversion period and the read instant
    for instant in (release, first_edge, eoc_rises[0], eoc_rises[1]):
        axes.axvline(instant * 1e6, color="0.5", linestyle=":", linewidth=0.8)
    arrow = {"arrowstyle": "<->", "color": "0.2", "linewidth": 0.8}
    axes.annotate("", (release * 1e6, 6.0), (eoc_rises[0] * 1e6, 6.0), arrowprops=arrow)
    axes.text((release + eoc_rises[0]) / 2 * 1e6, 6.1,
              f"{first_cycles} rising CLK edges to the first code", ha="center", va="bottom")
    axes.annotate("", (eoc_rises[0] * 1e6, 6.0), (eoc_rises[1] * 1e6, 6.0), arrowprops=arrow)
    axes.text((eoc_rises[0] + eoc_rises[1]) / 2 * 1e6, 6.1, f"{between_cycles} cycles a conversion",
              ha="center", va="bottom")
    axes.text(release * 1e6, 5.45, f" PD released {setup_ns:.0f} ns ahead of CLK", ha="left", va="bottom", fontsize=7)
    reads = eoc_falls[eoc_falls > eoc_rises[0]][:2]
    for instant in reads:
        axes.annotate("read DATA", (instant * 1e6, 0.85), (instant * 1e6, 1.2), ha="center", fontsize=7,
                      arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axes.set_ylim(-0.3, 7.0)
    axes.set_xlim(start * 1e6, end * 1e6)
    axes.set_yticks([])
    axes.set_xlabel("time (us)")
    axes.grid(False)
    save(figure, path, "Wake and conversion timing", run)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp", nargs=2, metavar=("INPUTS", "CODES"), help="ramp inputs (V) and codes")
    parser.add_argument("--ramp-run", help="run named in the ramp plots' titles (default: the codes file)")
    parser.add_argument("--tone", metavar="CODES", help="tone codes")
    parser.add_argument("--tone-run", help="run named in the spectrum's title (default: the codes file)")
    parser.add_argument("--cycles", type=int, default=None, help="tone cycles in the record (default: the largest bin)")
    parser.add_argument("--convert", metavar="RECORD", help="wrdata record of the convert bench")
    parser.add_argument("--convert-run", help="run named in the record plots' titles (default: the record)")
    parser.add_argument("--conversion", type=int, default=1, help="conversion plotted from the record")
    parser.add_argument("--bits", type=int, choices=(8, 10), default=8,
                        help="resolution of the ramp and tone codes; 10 writes ramp10.png and spectrum10.png")
    parser.add_argument("--vref", type=float, default=0.8)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--sample-rate", type=float, default=200e3)
    parser.add_argument("--output-dir", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    if not (args.ramp or args.tone or args.convert):
        parser.error("give at least one of --ramp, --tone and --convert")

    output = pathlib.Path(args.output_dir)
    output.mkdir(parents=True, exist_ok=True)
    suffix = "10" if args.bits == 10 else ""
    try:
        # Check every input before drawing anything
        check_paths((args.ramp or []) + [path for path in (args.tone, args.convert) if path])

        if args.ramp:
            inputs_path, codes_path = args.ramp
            print(f"reading {inputs_path} and {codes_path}")
            inputs_v = spectrum.read_column(inputs_path)
            codes = spectrum.read_codes(codes_path, args.bits)
            if len(inputs_v) != len(codes):
                raise RecordError(f"{len(inputs_v)} inputs against {len(codes)} codes")
            plot_ramp(inputs_v, codes, args.vref, output / f"ramp{suffix}.png", args.ramp_run or codes_path, args.bits)

        if args.tone:
            print(f"reading {args.tone}")
            codes = spectrum.read_codes(args.tone, args.bits)
            plot_spectrum(codes, args.cycles, args.sample_rate, output / f"spectrum{suffix}.png",
                          args.tone_run or args.tone, args.bits)

        if args.convert:
            print(f"reading {args.convert}")
            record = capture.read_record(args.convert, RECORD_COLUMNS)
            run = args.convert_run or args.convert
            plot_conversion(record, args.vdd, args.conversion, output / "conversion.png", run)
            plot_timing(record, args.vdd, output / "timing.png", run)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
