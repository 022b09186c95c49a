"""Block runs that give the real-number model its parameters."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

DECK_FOLDER = Path(__file__).resolve().parent.parent / "benches" / "blocks"

# Decks that are also a leaf's own bench, kept beside the other benches
SHARED_DECKS = {"lsb_weight": DECK_FOLDER.parent / "lsb_weight.sp"}

# Lines added to a deck at 10 bits
EXTRA_LINES_10 = {"arrays": ("xlsb y vdd vdd 0 0 sample vref vdd 0 lsb_array",)}

WEIGHT_NAMES = tuple(f"weight{bit}_lsb" for bit in range(7, -1, -1))
PEDESTAL_NAMES = tuple(f"pedestal_0v{tenths}_mv" for tenths in range(9))

# Figures that each deck must print, in the order of the parameter file
DECK_FIGURES = {
    "arrays": WEIGHT_NAMES + ("y_lsb",) + PEDESTAL_NAMES,
    "comparator": ("offset_mv", "delay_1mv_ns", "tau_ns"),
    "noise": ("noise_mv",),
}

# At 10 bits the arrays deck runs with the lsb_array on Y, its plates at rest, so that Y
# and the pedestal are taken together as in the converter; the lsb_array's own bench gives
# its two steps
DECK_FIGURES_10 = {
    "arrays": DECK_FIGURES["arrays"],
    "lsb_weight": ("lsb1_weight_lsb", "lsb0_weight_lsb"),
    "comparator": DECK_FIGURES["comparator"],
    "noise": DECK_FIGURES["noise"],
}


def parameter_names(decks):
    """Names of the parameter file, in its order."""
    return ("vref_v",) + tuple(name for names in decks.values() for name in names)


PARAMETER_NAMES = parameter_names(DECK_FIGURES)

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF",
               "SIGNOFF_FCLK", "SIGNOFF_CORNER")

# The deck benches run with these settings. Without ng_nomodcheck the kit's delay
# cell stops ngspice at slow_cold on a negative Dsub in its hvt model card.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR_LINE = re.compile(r"^\s*error\b|failed!|\bfatal\b|aborted|timestep too small|checkvalid",
                        re.IGNORECASE)
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")


class BlockError(RuntimeError):
    """A block run that failed or printed a missing, garbled or non-finite figure."""


def read_environment(environ):
    """Return the bench conditions that signoff sets for a command bench."""
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise BlockError(f"not set in the environment: {' '.join(missing)}")
    conditions = {name: environ[name] for name in ENVIRONMENT}
    conditions["SIGNOFF_SEED"] = environ.get("SIGNOFF_SEED", "")
    for name in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_FCLK"):
        try:
            value = float(conditions[name])
        except ValueError:
            raise BlockError(f"{name}={conditions[name]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise BlockError(f"{name}={conditions[name]!r} is not a positive number")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(conditions[name]):
            raise BlockError(f"{name} names no file: {conditions[name]}")
    if not os.path.isdir(conditions["SIGNOFF_DIR"]):
        raise BlockError(f"SIGNOFF_DIR is no folder: {conditions['SIGNOFF_DIR']}")
    return conditions


def write_deck(source, folder, header, netlist, extra=()):
    """Copy a deck into the run folder with the header, the netlist and any extra lines after its title."""
    lines = Path(source).read_text().splitlines(keepends=True)
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise BlockError(f"{source} has no title line")
    target = Path(folder) / Path(source).name
    includes = [f".include {header}\n", f".include {netlist}\n"] + [f"{line}\n" for line in extra]
    target.write_text("".join(lines[:1] + includes + lines[1:]))
    return target


def run_deck(deck):
    """Run ngspice in batch mode in the deck's folder and return its output."""
    log = deck.with_suffix(".log")
    print(f"blocks: running {deck.name}", file=sys.stderr)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BlockError("ngspice is not on the PATH") from None
    log.write_text(result.stdout)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"blocks: {deck.name} ran in {seconds:.1f} s of user time, log in {log}", file=sys.stderr)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with status {result.returncode} on {deck.name} (see {log})")
    return result.stdout


def check_output(deck_name, output):
    """Fail on the first line where ngspice reports an error or a failed measure."""
    for number, line in enumerate(output.splitlines(), start=1):
        if ERROR_LINE.search(line):
            raise BlockError(f"{deck_name}: ngspice reports on line {number}: {line.strip()}")


def parse_figures(deck_name, output, names):
    """Read each named figure, printed once as 'name = value', from the output of a deck."""
    found = {}
    for number, line in enumerate(output.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] not in names:
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise BlockError(f"{deck_name}: garbled figure on line {number}: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BlockError(f"{deck_name}: {name} is not a number on line {number}: {text!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{deck_name}: {name} is {text} on line {number}")
        if name in found:
            raise BlockError(f"{deck_name}: {name} is printed twice, again on line {number}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{deck_name}: no figure printed for {' '.join(missing)}")
    return found


def extracted_cells(netlist):
    """Cells that the netlist holds as extracted from their layout, by its comment lines."""
    cells = []
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"^\*\s*(\w+), extracted", line)
        if match:
            cells.append(match.group(1))
    return cells


def format_parameters(parameters, conditions, names=PARAMETER_NAMES, product="asar8"):
    """Text of the parameter file, one 'name = value' a line in the given order."""
    seed = conditions["SIGNOFF_SEED"] or "none"
    extracted = extracted_cells(conditions["SIGNOFF_NETLIST"])
    views = f"{', '.join(extracted)} extracted, other cells schematic" if extracted else "all cells schematic"
    lines = [
        f"# {product} model parameters from block runs in ngspice\n",
        f"# corner {conditions['SIGNOFF_CORNER']}, mismatch seed {seed}, "
        f"vdd {conditions['SIGNOFF_VDD']} V, fclk {conditions['SIGNOFF_FCLK']} Hz, {views}\n",
    ]
    for name in names:
        lines.append(f"{name} = {parameters[name]:.10g}\n")
    return "".join(lines)


def measure(conditions, deck_folder=DECK_FOLDER, decks=DECK_FIGURES, extra=None):
    """Run every block deck, with any extra lines for it, and return the model parameters."""
    folder = Path(conditions["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    parameters = {"vref_v": float(conditions["SIGNOFF_VREF"])}
    for deck_name, names in decks.items():
        source = SHARED_DECKS.get(deck_name) or Path(deck_folder) / f"{deck_name}.sp"
        if not source.is_file():
            raise BlockError(f"deck {source} does not exist")
        deck = write_deck(source, folder, conditions["SIGNOFF_HEADER"], conditions["SIGNOFF_NETLIST"],
                          (extra or {}).get(deck_name, ()))
        output = run_deck(deck)
        check_output(deck.name, output)
        parameters.update(parse_figures(deck.name, output, names))
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", help="parameter file (default: SIGNOFF_DIR/model_parameters.txt)")
    parser.add_argument("--width", type=int, choices=(8, 10), default=8, help="resolution of the converter modelled")
    arguments = parser.parse_args(argv)
    decks = DECK_FIGURES_10 if arguments.width == 10 else DECK_FIGURES
    extra = EXTRA_LINES_10 if arguments.width == 10 else None
    names = parameter_names(decks)
    try:
        conditions = read_environment(os.environ)
        parameters = measure(conditions, decks=decks, extra=extra)
        output = Path(arguments.output or Path(conditions["SIGNOFF_DIR"]) / "model_parameters.txt")
        output.write_text(format_parameters(parameters, conditions, names, f"asar{arguments.width}"))
    except (BlockError, OSError) as error:
        print(f"blocks: error: {error}", file=sys.stderr)
        return 1
    print(f"blocks: parameters written to {output}", file=sys.stderr)
    for name in names:
        print(f"{name} = {parameters[name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
