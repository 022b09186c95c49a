"""Netlist writer cases: physical cells and escaped names."""

import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "scripts" / "netlist_to_spice.py"


def write(tmp_path, netlist, *options):
    output = tmp_path / "chain.spice"
    done = subprocess.run([sys.executable, SCRIPT, netlist, CASES / "kit_cells.spice", output, "--ports", "a y vdd vss",
                           *options], capture_output=True, text=True)
    return done, output


def test_taps_and_fill_are_dropped_and_decaps_kept(tmp_path):
    done, output = write(tmp_path, CASES / "routed_inverter.v")
    assert done.returncode == 0, done.stderr
    lines = [line for line in output.read_text().splitlines() if line.startswith("X")]
    cells = [line.split()[-1] for line in lines]
    assert cells.count("sky130_fd_sc_hd__inv_1") == 2
    assert "sky130_fd_sc_hd__decap_3" in cells
    assert not any("tapvpwrvgnd" in cell or "fill_1" in cell for cell in cells)
    assert "left out, no devices" in done.stdout


def test_escaped_nets_join_the_two_stages(tmp_path):
    done, output = write(tmp_path, CASES / "routed_inverter.v")
    assert done.returncode == 0, done.stderr
    first, second = [line.split() for line in output.read_text().splitlines() if "inv_1" in line]
    assert first[0] == "X1" and second[0] == "Xstage_2"
    assert first[-2] == second[1] == "mid0"


def test_a_deviceless_cell_with_signals_is_refused(tmp_path):
    netlist = tmp_path / "wrong.v"
    netlist.write_text("module chain (a, y);\n input a;\n output y;\n"
                       " sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));\n"
                       " sky130_fd_sc_hd__fill_1 FILL (.A(a));\nendmodule\n")
    done, _ = write(tmp_path, netlist)
    assert done.returncode != 0
    assert "no devices" in done.stderr


def test_the_subcircuit_takes_the_module_name_unless_renamed(tmp_path):
    done, output = write(tmp_path, CASES / "routed_inverter.v")
    assert done.returncode == 0, done.stderr
    module = next(line.split()[1] for line in output.read_text().splitlines() if line.startswith(".subckt"))
    done, output = write(tmp_path, CASES / "routed_inverter.v", "--name", "chain10")
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert module != "chain10"
    assert ".subckt chain10 a y vdd vss" in text
    assert text.splitlines()[0].startswith("* chain10 kit-cell netlist")
