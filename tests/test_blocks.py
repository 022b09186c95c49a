"""Known-answer cases for the block runs' parsing and parameter file."""

import os
import stat
import sys
from pathlib import Path

import pytest

from meas import blocks

CASES = Path(__file__).resolve().parent / "cases"

KNOWN = {
    "vref_v": 0.8,
    "weight7_lsb": 127.88787648,
    "weight6_lsb": 63.944106586,
    "weight5_lsb": 31.97237088,
    "weight4_lsb": 15.975128362,
    "weight3_lsb": 7.9990016,
    "weight2_lsb": 3.9996512,
    "weight1_lsb": 2.000352,
    "weight0_lsb": 0.9988224,
    "y_lsb": 128.124064,
    "pedestal_0v0_mv": 0.569889,
    "pedestal_0v1_mv": 0.620194,
    "pedestal_0v2_mv": 0.556261,
    "pedestal_0v3_mv": 0.462285,
    "pedestal_0v4_mv": 0.350248,
    "pedestal_0v5_mv": 0.244014,
    "pedestal_0v6_mv": 0.180482,
    "pedestal_0v7_mv": 0.141335,
    "pedestal_0v8_mv": 0.121629,
    "offset_mv": 0.27514457703,
    "delay_1mv_ns": 2.46525,
    "tau_ns": 0.17046927004,
    "noise_mv": 0.1445433937,
}

# Stand-in for ngspice: prints the case log named for the deck, exits with the given status
STAND_IN = """#!{python}
import os, sys
deck = sys.argv[-1].split(".")[0]
name = os.environ.get("BLOCKS_CASE_" + deck.upper(), "blocks_" + deck + ".log")
with open(os.path.join(os.environ["BLOCKS_CASES"], name)) as handle:
    sys.stdout.write(handle.read())
sys.exit(int(os.environ.get("BLOCKS_STATUS", "0")))
"""


def read_case(name):
    return (CASES / name).read_text()


def read_parameter_file(path):
    """Read 'name = value' lines, skipping comments, as the model does."""
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, value = (field.strip() for field in line.split("="))
            values[name] = float(value)
    return values


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder with header, netlist and the stand-in ngspice first on the PATH."""
    print("setting up a run folder with a stand-in ngspice")
    run = tmp_path / "run"
    run.mkdir()
    header = run / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    netlist = run / "cells.spice"
    netlist.write_text("* The cells of bench blocks\n* core, extracted by Magic\n.subckt core a b\n.ends core\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text(STAND_IN.format(python=sys.executable))
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("BLOCKS_CASES", str(CASES))
    environment = {
        "SIGNOFF_DIR": str(run),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_VREF": "0.8",
        "SIGNOFF_FCLK": "2000000.0",
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_SEED": "",
    }
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    return run


def test_known_arrays_output():
    print("parsing a known arrays output")
    figures = blocks.parse_figures("arrays.sp", read_case("blocks_arrays.log"), blocks.DECK_FIGURES["arrays"])
    assert set(figures) == set(blocks.DECK_FIGURES["arrays"])
    for name, value in figures.items():
        assert value == pytest.approx(KNOWN[name], rel=1e-9), name


def test_known_comparator_and_noise_outputs():
    print("parsing known comparator and noise outputs")
    comparator = blocks.parse_figures("comparator.sp", read_case("blocks_comparator.log"),
                                      blocks.DECK_FIGURES["comparator"])
    noise = blocks.parse_figures("noise.sp", read_case("blocks_noise.log"), blocks.DECK_FIGURES["noise"])
    assert comparator == pytest.approx({name: KNOWN[name] for name in blocks.DECK_FIGURES["comparator"]})
    assert noise == pytest.approx({"noise_mv": KNOWN["noise_mv"]})


def test_missing_figure_fails():
    print("parsing a comparator output without tau_ns")
    with pytest.raises(blocks.BlockError, match="no figure printed for tau_ns"):
        blocks.parse_figures("comparator.sp", read_case("blocks_comparator_missing.log"),
                             blocks.DECK_FIGURES["comparator"])


def test_nan_fails():
    print("parsing a noise output of nan")
    with pytest.raises(blocks.BlockError, match="noise_mv is nan"):
        blocks.parse_figures("noise.sp", read_case("blocks_noise_nan.log"), blocks.DECK_FIGURES["noise"])


def test_garbled_line_fails():
    print("parsing an arrays output with a garbled pedestal line")
    with pytest.raises(blocks.BlockError, match="garbled figure on line 43"):
        blocks.parse_figures("arrays.sp", read_case("blocks_arrays_garbled.log"), blocks.DECK_FIGURES["arrays"])


def test_failed_measure_fails_although_every_figure_is_printed():
    print("checking an arrays output with a failed measure")
    output = read_case("blocks_arrays_failed.log")
    blocks.parse_figures("arrays.sp", output, blocks.DECK_FIGURES["arrays"])
    with pytest.raises(blocks.BlockError, match="line 23: Error: measure"):
        blocks.check_output("arrays.sp", output)


def test_figure_printed_twice_fails():
    print("parsing a noise output with noise_mv twice")
    output = read_case("blocks_noise.log") + "noise_mv = 0.2\n"
    with pytest.raises(blocks.BlockError, match="noise_mv is printed twice"):
        blocks.parse_figures("noise.sp", output, blocks.DECK_FIGURES["noise"])


def test_whole_run_writes_the_parameter_file(bench, capsys):
    print("running every deck on the stand-in ngspice")
    output = bench / "parameters.txt"
    assert blocks.main(["--output", str(output)]) == 0

    # File and stdout carry every parameter, in the file's order
    lines = [line for line in output.read_text().splitlines() if not line.startswith("#")]
    assert [line.split(" = ")[0] for line in lines] == list(blocks.PARAMETER_NAMES)
    assert read_parameter_file(output) == pytest.approx(KNOWN, rel=1e-9)
    printed = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert printed == lines
    assert "corner tt, mismatch seed none" in output.read_text()
    assert "core extracted, other cells schematic" in output.read_text()

    # Each deck keeps its title line, then includes the header and netlist
    for deck in blocks.DECK_FIGURES:
        text = (bench / f"{deck}.sp").read_text().splitlines()
        assert text[0] == (blocks.DECK_FOLDER / f"{deck}.sp").read_text().splitlines()[0]
        assert text[1:3] == [f".include {bench / 'header.spice'}", f".include {bench / 'cells.spice'}"]
    assert "set num_threads=1" in (bench / ".spiceinit").read_text()


def test_default_output_is_in_the_run_folder(bench):
    print("running with the default output")
    assert blocks.main([]) == 0
    assert read_parameter_file(bench / "model_parameters.txt")["tau_ns"] == pytest.approx(KNOWN["tau_ns"])


def test_ngspice_status_fails(bench, monkeypatch, capsys):
    print("running with ngspice exiting on status 1")
    monkeypatch.setenv("BLOCKS_STATUS", "1")
    assert blocks.main([]) == 1
    assert "ngspice exited with status 1 on arrays.sp" in capsys.readouterr().err
    assert not (bench / "model_parameters.txt").exists()


def test_nan_in_a_run_fails(bench, monkeypatch, capsys):
    print("running with a noise figure of nan")
    monkeypatch.setenv("BLOCKS_CASE_NOISE", "blocks_noise_nan.log")
    assert blocks.main([]) == 1
    assert "noise.sp: noise_mv is nan" in capsys.readouterr().err
    assert not (bench / "model_parameters.txt").exists()


def test_missing_environment_fails(bench, monkeypatch, capsys):
    print("running without SIGNOFF_NETLIST")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert blocks.main([]) == 1
    assert "not set in the environment: SIGNOFF_NETLIST" in capsys.readouterr().err


def test_non_numeric_reference_fails(bench, monkeypatch):
    print("reading an environment with VREF garbled")
    monkeypatch.setenv("SIGNOFF_VREF", "0.8V")
    with pytest.raises(blocks.BlockError, match="SIGNOFF_VREF"):
        blocks.read_environment(os.environ)


def test_values_keep_ten_digits():
    print("formatting parameters")
    conditions = {"SIGNOFF_SEED": "3", "SIGNOFF_CORNER": "slow_cold", "SIGNOFF_VDD": "1.62",
                  "SIGNOFF_FCLK": "2e6", "SIGNOFF_NETLIST": os.devnull}
    parameters = dict(KNOWN, weight7_lsb=127.123456789)
    text = blocks.format_parameters(parameters, conditions)
    assert "weight7_lsb = 127.1234568\n" in text
    assert "mismatch seed 3" in text and "all cells schematic" in text
