"""Real-number model runs: a tone, a ramp and the six held inputs, with block parameters of the same corner."""

import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from meas import capture, linearity, spectrum

MODEL_SOURCES = ("rtl/sar_logic.sv", "model/asar8_model.sv", "model/model_tb.sv")

# Tone: coherent, an odd number of cycles near fs/20, at -0.5 dBFS about VREF/2
TONE_RECORD = 4096
TONE_CYCLES = 205
TONE_DBFS = -0.5
TONE_PHASE = 0.3

# Ramp: about 60 conversions a code at 8 bits and 30 at 10, overdriving both ends by 20 mV
RAMP_RECORD = {8: 16384, 10: 32768}
RAMP_OVERDRIVE_V = 0.02


class ModelError(RuntimeError):
    """A model or block run that failed or gave no usable result."""


def tone_inputs(vref, record=TONE_RECORD, cycles=TONE_CYCLES, dbfs=TONE_DBFS):
    """VIN at each sampling instant of a coherent tone centred on VREF/2."""
    amplitude = vref / 2 * 10 ** (dbfs / 20)
    index = np.arange(record)
    return vref / 2 + amplitude * np.sin(2 * np.pi * cycles * index / record + TONE_PHASE)


def ramp_inputs(vref, record=RAMP_RECORD[8], overdrive=RAMP_OVERDRIVE_V):
    """VIN at each sampling instant of a slow ramp across the range."""
    return np.linspace(-overdrive, vref + overdrive, record)


def read_codes(path, expected, bits=8):
    """Read a column of codes of the given resolution and check its length."""
    codes = spectrum.read_codes(path, bits)
    if len(codes) != expected:
        raise ModelError(f"{path} holds {len(codes)} codes, {expected} expected")
    return codes


def run_model(directory, parameters, inputs, name, seed, width=8):
    """Compile the model with the control logic at the given width and convert the given inputs."""
    image = os.path.join(directory, f"asar{width}_model.vvp")
    inputs_path = os.path.join(directory, f"{name}_inputs.txt")
    codes_path = os.path.join(directory, f"{name}_codes.txt")
    np.savetxt(inputs_path, inputs, fmt="%.9f")
    if os.path.exists(codes_path):
        os.remove(codes_path)

    # Compile from the sources, so that a patched copy is what runs
    print(f"compiling the model into {image}", file=sys.stderr)
    subprocess.run(["iverilog", "-g2012", f"-Pmodel_tb.WIDTH={width}", "-o", image, *MODEL_SOURCES], check=True)

    print(f"converting {len(inputs)} inputs at {width} bits ({name}, seed {seed})", file=sys.stderr)
    result = subprocess.run(
        ["vvp", "-n", image, f"+parameters={parameters}", f"+inputs={inputs_path}",
         f"+codes={codes_path}", f"+seed={seed}", "+res=1"],
        capture_output=True, text=True)
    sys.stderr.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"model run {name} failed with status {result.returncode}")
    return read_codes(codes_path, len(inputs), width)


def run_blocks(directory, width=8):
    """Run the block simulations of this corner and sample; return the parameter file."""
    parameters = os.path.join(directory, "model_parameters.txt")
    if os.path.exists(parameters):
        os.remove(parameters)
    print(f"running the block simulations for {width} bits", file=sys.stderr)
    result = subprocess.run([sys.executable, "-m", "meas.blocks", "--output", parameters, "--width", str(width)])
    if result.returncode != 0 or not os.path.isfile(parameters):
        raise ModelError(f"block runs failed with status {result.returncode}")
    return parameters


def expand_deck(path, root):
    """Lines of a deck or included file, with $ROOT resolved and the project's own includes put in place."""
    if not os.path.isfile(path):
        raise ModelError(f"deck or included file {path} does not exist")
    with open(path) as handle:
        lines = handle.read().replace("$ROOT", root).splitlines()
    expanded = []
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(root + os.sep):
            expanded += expand_deck(fields[1], root)
        else:
            expanded.append(line)
    return expanded


COSIM_IMAGE = re.compile(r'sim_args=\["([^"]+)"\]')


def local_images(lines, directory):
    """ngspice lowercases the strings of a deck, so a d_cosim image named by a path with capitals
    cannot be opened: copy each image into the run folder under a lowercase name and name it there."""
    localised = []
    for line in lines:
        match = COSIM_IMAGE.search(line)
        if match:
            source = match.group(1)
            if not os.path.isfile(source):
                raise ModelError(f"the d_cosim image {source} does not exist")
            name = os.path.basename(source).lower()
            shutil.copyfile(source, os.path.join(directory, name))
            line = line.replace(source, "./" + name)
        localised.append(line)
    return localised


def run_transistors(directory, root, width=8):
    """Run the convert deck on the transistor converter and capture its codes."""
    deck = "convert10.sp" if width == 10 else "convert.sp"
    lines = local_images(expand_deck(os.path.join(root, "benches", deck), root), directory)

    # Put the corner's header and the cells after the title line
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines[1:1] = [f".include {header}", f".include {netlist}"]
    local = os.path.join(directory, deck)
    with open(local, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    print(f"running the transistor converter, {deck}", file=sys.stderr)
    stem = os.path.splitext(deck)[0]
    with open(os.path.join(directory, f"{stem}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} with status {result.returncode}")

    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = capture.data_columns(width)
    record = capture.read_record(os.path.join(directory, f"{stem}.txt"), ("eoc",) + columns)
    codes = [code for _, code in capture.codes_at_eoc(record, vdd, columns)]
    expected = capture.expected_codes(width)
    if len(codes) < len(expected):
        raise ModelError(f"the transistor converter gave {len(codes)} codes, {len(expected)} expected")
    return codes[:len(expected)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("digitize", "ramp", "agree", "digitize10", "ramp10", "agree10"))
    args = parser.parse_args(argv)

    directory = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    vref = float(os.environ["SIGNOFF_VREF"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    width = 10 if args.bench.endswith("10") else 8
    bench = args.bench.removesuffix("10")

    try:
        parameters = run_blocks(directory, width)
        if bench == "digitize":
            codes = run_model(directory, parameters, tone_inputs(vref), "tone", seed, width)
            spectrum.print_figures(spectrum.tone_figures(codes, TONE_CYCLES))
        elif bench == "ramp":
            codes = run_model(directory, parameters, ramp_inputs(vref, RAMP_RECORD[width]), "ramp", seed, width)
            linearity.print_figures(*linearity.dnl_inl(codes, width))
        else:
            held = np.array(capture.HELD_INPUTS_MV) / 1000
            model_codes = run_model(directory, parameters, held, "held", seed, width)
            transistor_codes = run_transistors(directory, root, width)
            for number, (model_code, transistor_code) in enumerate(zip(model_codes, transistor_codes), start=1):
                print(f"model_code_{number} = {model_code}")
                print(f"transistor_code_{number} = {transistor_code}")
            difference = max(abs(int(a) - int(b)) for a, b in zip(model_codes, transistor_codes))
            print(f"code_diff_max = {difference}")
    except (ModelError, capture.RecordError, subprocess.CalledProcessError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
