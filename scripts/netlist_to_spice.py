#!/usr/bin/env python3
"""Kit-cell SPICE writer for a Yosys netlist"""

import argparse
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR", "VPB"}
GROUND_PINS = {"VGND", "VNB"}
FLOP = re.compile(r"__(df|dl|edf|sdf)[a-z]*_\d+$")
TIE_CELL = "sky130_fd_sc_hd__conb_1"
CONSTANT = re.compile(r"^1'[bh]([01])$")


def read_kit(path):
    """Map each kit subcircuit to its port list and count the devices in it."""
    text = Path(path).read_text(errors="replace").replace("\n+", " ")
    ports, devices, current = {}, {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) > 1 and words[0].lower() == ".subckt":
            current = words[1]
            ports[current] = [word for word in words[2:] if "=" not in word]
            devices[current] = 0
        elif words[0].lower() == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            devices[current] += 1
    return ports, devices


def expand(spec):
    """Expand name[msb:lsb] into its bits, most significant first."""
    match = re.fullmatch(r"(.+)\[(\d+):(\d+)\]", spec)
    if not match:
        return [spec]
    name, first, last = match[1], int(match[2]), int(match[3])
    step = -1 if first >= last else 1
    return [f"{name}[{index}]" for index in range(first, last + step, step)]


def statements(text):
    """Split Verilog text into statements, with comments and attributes removed."""
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bendmodule\b", ";", text)
    return [" ".join(part.split()) for part in text.split(";") if part.strip()]


def identifier(token):
    """Drop the escape of an escaped identifier."""
    return token[1:] if token.startswith("\\") else token


class Netlist:
    def __init__(self, text):
        self.name = ""
        self.port_order = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []
        for statement in statements(text):
            self.read(statement)

    def read(self, statement):
        word = statement.split()[0]
        if word == "module":
            match = re.fullmatch(r"module (\S+?) ?\((.*)\)", statement)
            self.name = identifier(match[1])
            self.port_order = [identifier(port.strip()) for port in match[2].split(",")]
        elif word in ("input", "output", "inout", "wire", "reg"):
            match = re.fullmatch(r"\w+ (?:\[(\d+):(\d+)\] )?(.+)", statement)
            for name in match[3].split(","):
                name = identifier(name.strip())
                if match[1] is not None:
                    self.widths[name] = (int(match[1]), int(match[2]))
                if word in ("input", "output", "inout"):
                    self.directions[name] = word
        elif word == "assign":
            match = re.fullmatch(r"assign (.+?) = (.+)", statement)
            left, right = self.bits(match[1]), self.bits(match[2])
            if len(left) != len(right):
                sys.exit(f"error: unequal widths in '{statement}'")
            self.assigns += zip(left, right)
        else:
            match = re.fullmatch(r"(\S+) (\\\S+|\S+?) ?\((.*)\)", statement)
            if not match:
                sys.exit(f"error: cannot read '{statement}'")
            pins = {}
            for pin, expression in re.findall(r"\.(\w+)\(([^()]*)\)", match[3]):
                bits = self.bits(expression) if expression.strip() else []
                if len(bits) > 1:
                    sys.exit(f"error: pin {pin} of {match[2]} takes {len(bits)} bits")
                if bits:
                    pins[pin] = bits[0]
            self.instances.append((match[1], identifier(match[2]), pins))

    def bits(self, expression):
        """List the single-bit nets of an expression, most significant first."""
        expression = expression.strip()
        if expression.startswith("{"):
            parts = re.findall(r"\\\S+|[^,{}\s]+(?:\s*\[[^\]]*\])?", expression[1:-1])
            return [bit for part in parts for bit in self.bits(part)]
        constant = re.fullmatch(r"(\d+)'([bh])([0-9a-fA-F_]+)", expression)
        if constant:
            width, value = int(constant[1]), int(constant[3].replace("_", ""), 2 if constant[2] == "b" else 16)
            return [f"1'b{(value >> index) & 1}" for index in range(width - 1, -1, -1)]
        if expression.startswith("\\"):
            return [expression[1:]]
        match = re.fullmatch(r"([\w$]+)\s*\[(\d+)(?::(\d+))?\]", expression)
        if match:
            return expand(f"{match[1]}[{match[2]}:{match[3] or match[2]}]")
        if expression in self.widths:
            first, last = self.widths[expression]
            return expand(f"{expression}[{first}:{last}]")
        return [expression]

    def port_bits(self):
        bits = []
        for port in self.port_order:
            bits += self.bits(port)
        return bits


def spice_name(bit, renames):
    """Flatten a bit name into a SPICE node name."""
    match = re.fullmatch(r"(.+)\[(\d+)\]", bit)
    base, index = (match[1], match[2]) if match else (bit, "")
    base = renames.get(base, base)
    return re.sub(r"\W", "_", base + index)


def main():
    parser = argparse.ArgumentParser(description="Type a Yosys netlist of kit cells out as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Verilog netlist from write_verilog -noattr")
    parser.add_argument("kit_spice", help="the kit's SPICE file of the standard cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, vectors as name[msb:lsb]")
    parser.add_argument("--rename", action="append", default=[], help="Verilog port name to SPICE name, as old=new")
    parser.add_argument("--source", default="", help="RTL file named in the header")
    parser.add_argument("--name", help="subcircuit name, the Verilog module's name if not given")
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    arguments = parser.parse_args()

    # Read the kit and the netlist
    kit, devices = read_kit(arguments.kit_spice)
    print(f"netlist_to_spice: {len(kit)} kit subcircuits in {arguments.kit_spice}")
    netlist = Netlist(Path(arguments.netlist).read_text())
    renames = dict(pair.split("=", 1) for pair in arguments.rename)
    print(f"netlist_to_spice: module {netlist.name}, {len(netlist.instances)} cells, {len(netlist.assigns)} assigns")

    # Match the requested ports to the Verilog ports
    supplies = {arguments.power, arguments.ground}
    wanted = [spice_name(bit, {}) for spec in arguments.ports.split() for bit in expand(spec)]
    verilog_ports = {spice_name(bit, renames): bit for bit in netlist.port_bits()}
    signal_ports = [port for port in wanted if port not in supplies]
    if sorted(signal_ports) != sorted(verilog_ports) or not supplies <= set(wanted):
        missing = sorted(set(verilog_ports) - set(signal_ports))
        extra = sorted(set(signal_ports) - set(verilog_ports))
        sys.exit(f"error: port lists differ, missing {missing}, unknown {extra}")
    port_of_bit = {bit: name for name, bit in verilog_ports.items()}

    # Join nets that assigns make equal
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in netlist.assigns:
        parent[find(left)] = find(right)

    groups = {}
    for bit in list(parent) + list(port_of_bit):
        groups.setdefault(find(bit), set()).add(bit)

    node_of_bit, ties = {}, []
    for members in groups.values():
        port_members = sorted(bit for bit in members if bit in port_of_bit)
        constants = sorted(bit for bit in members if CONSTANT.match(bit))
        if len(port_members) > 1:
            sys.exit(f"error: ports {port_members} are one net, which a subcircuit cannot express")
        if len(set(constants)) > 1:
            sys.exit("error: a net is tied to both constants")
        if port_members:
            node = port_of_bit[port_members[0]]
            if constants:
                ties.append((node, CONSTANT.match(constants[0])[1]))
        elif constants:
            node = arguments.power if CONSTANT.match(constants[0])[1] == "1" else arguments.ground
        else:
            node = spice_name(sorted(members)[0], {})
        for bit in members:
            node_of_bit[bit] = node

    def node(bit):
        if bit in node_of_bit:
            return node_of_bit[bit]
        constant = CONSTANT.match(bit)
        if constant:
            return arguments.power if constant[1] == "1" else arguments.ground
        if bit in port_of_bit:
            return port_of_bit[bit]
        return spice_name(bit, {})

    # Check internal names against the ports
    for _, _, pins in netlist.instances:
        for bit in pins.values():
            tied = CONSTANT.match(bit) or find(bit) in groups and any(
                member in port_of_bit or CONSTANT.match(member) for member in groups[find(bit)])
            if not tied and node(bit) in wanted:
                sys.exit(f"error: internal net {bit} takes the name of port {node(bit)}")

    # Type out the instances, leaving out taps and fill, which hold no devices
    lines, used, dropped, flops, instance_names = [], {}, {}, 0, set()
    for cell, instance, pins in netlist.instances:
        if cell not in kit:
            sys.exit(f"error: {cell} is not in the kit's SPICE")
        if devices[cell] == 0:
            if any(pin not in POWER_PINS | GROUND_PINS for pin in pins):
                sys.exit(f"error: {instance} ({cell}) has signal pins but no devices")
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        name = "X" + re.sub(r"\W", "_", instance).strip("_")
        while name in instance_names:
            name += "_"
        instance_names.add(name)
        nodes = []
        for pin in kit[cell]:
            if pin in POWER_PINS:
                nodes.append(arguments.power)
            elif pin in GROUND_PINS:
                nodes.append(arguments.ground)
            elif pin in pins:
                nodes.append(node(pins[pin]))
            else:
                nodes.append(f"{name}_{pin}_open")
        lines.append(f"{name} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1
        flops += bool(FLOP.search(cell))

    # Drive ports that synthesis tied to a constant
    for index, (port, value) in enumerate(ties):
        pins = {"HI": port if value == "1" else f"tie{index}_high_open", "LO": port if value == "0" else f"tie{index}_low_open"}
        nodes = [arguments.power if pin in POWER_PINS else arguments.ground if pin in GROUND_PINS else pins[pin] for pin in kit[TIE_CELL]]
        lines.append(f"Xtie{index} {' '.join(nodes)} {TIE_CELL}")
        used[TIE_CELL] = used.get(TIE_CELL, 0) + 1

    # Write the subcircuit
    name = arguments.name or netlist.name
    source = f" from {arguments.source}" if arguments.source else ""
    header = [
        f"* {name} kit-cell netlist, generated by scripts/netlist_to_spice.py{source}; do not edit",
        f"* {sum(used.values())} sky130_fd_sc_hd cells, {flops} flip-flops",
        "",
        f".subckt {name} {' '.join(wanted)}",
    ]
    Path(arguments.output).write_text("\n".join(header + lines + [".ends", ""]))

    print(f"netlist_to_spice: flip-flops: {flops}")
    for cell in sorted(dropped):
        print(f"netlist_to_spice: {dropped[cell]:4d} {cell} left out, no devices")
    for cell in sorted(used):
        print(f"netlist_to_spice: {used[cell]:4d} {cell}")
    print(f"netlist_to_spice: wrote {arguments.output}")


if __name__ == "__main__":
    main()
