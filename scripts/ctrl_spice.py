#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist on sky130_fd_sc_hd as a SPICE subcircuit, with the wire
capacitance of a SPEF where one is given."""

import argparse
import json
import os
import re
import sys

RAILS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
CONSTANTS = {"0": "vss", "1": "vdd"}
SUPPLIES = {"VDD", "VSS", "VPWR", "VGND", "vdd", "vss"}
CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}

# tap and fill cells hold no devices
PHYSICAL_ONLY = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd_\d+|fill_\d+)$")


class NetlistError(Exception):
    pass


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --library was given")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")


def read_pin_orders(path):
    """Map every .subckt name in the file to its pin list, continuation lines included."""
    orders = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}") from error

    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        if len(words) < 2:
            raise NetlistError(f"{path}: .subckt line without a name")
        orders[words[1]] = [word for word in words[2:] if "=" not in word]

    if not orders:
        raise NetlistError(f"{path}: no .subckt found")
    return orders


def port_bit_names(name, port):
    """Scalar ports keep their name, bus bits become name0, name1 and so on."""
    bits = port["bits"]
    if len(bits) == 1 and "offset" not in port:
        return [name]
    offset = port.get("offset", 0)
    if port.get("upto"):
        return [f"{name}{offset + len(bits) - 1 - i}" for i in range(len(bits))]
    return [f"{name}{offset + i}" for i in range(len(bits))]


def verilog_bit_names(name, entry):
    """Names of a net's bits as a flat netlist and its SPEF spell them: name or name[i]."""
    bits = entry["bits"]
    if len(bits) == 1 and "offset" not in entry and not entry.get("upto"):
        return [name]
    offset = entry.get("offset", 0)
    if entry.get("upto"):
        return [f"{name}[{offset + len(bits) - 1 - i}]" for i in range(len(bits))]
    return [f"{name}[{offset + i}]" for i in range(len(bits))]


def read_spef_caps(text):
    """Total capacitance of each net of a SPEF (ground and coupling), in farads."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in CAP_UNITS:
        raise NetlistError("the SPEF has no *C_UNIT that can be read")
    try:
        scale = float(unit.group(1)) * CAP_UNITS[unit.group(2).upper()]
    except ValueError:
        raise NetlistError(f"the SPEF's *C_UNIT {unit.group(1)} is not a number") from None

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^(?=\*[A-Z])", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                raise NetlistError(f"garbled name map line in the SPEF: {line.strip()}")
            names[words[0]] = words[1]

    caps = {}
    for line in text.splitlines():
        if not line.startswith("*D_NET"):
            continue
        words = line.split()
        if len(words) != 3:
            raise NetlistError(f"garbled *D_NET line in the SPEF: {line.strip()}")
        name = words[1]
        if name.startswith("*"):
            if name not in names:
                raise NetlistError(f"the SPEF's net {name} is not in its name map")
            name = names[name]
        name = name.replace("\\", "")
        try:
            value = float(words[2]) * scale
        except ValueError:
            raise NetlistError(f"the SPEF's net {name} has no capacitance: {words[2]}") from None
        if not value >= 0:
            raise NetlistError(f"the SPEF's net {name} has capacitance {words[2]}")
        if name in caps:
            raise NetlistError(f"the SPEF holds net {name} twice")
        caps[name] = value
    if not caps:
        raise NetlistError("the SPEF holds no *D_NET")
    return caps


def spice_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
    return cleaned or "net"


def select_module(design, top):
    modules = design.get("modules")
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("the JSON holds no modules")
    if top is None:
        tops = [name for name, module in modules.items()
                if str(module.get("attributes", {}).get("top", "0")).strip("0") == "1"]
        if len(tops) != 1:
            raise NetlistError("no single top module is marked; give --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"module {top} is not in the JSON")
    return top, modules[top]


def convert(design, pin_orders, top=None, source="a Yosys JSON netlist", port_order=None,
            wire_caps=None, cell_names=None):
    top, module = select_module(design, top)
    ports = module.get("ports", {})
    cells = module.get("cells", {})
    if not ports:
        raise NetlistError(f"module {top} has no ports")

    # A routed netlist lists its ports in another order, so the order of the
    # subcircuit can be taken from the synthesized one.
    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise NetlistError(f"module {top} has ports {', '.join(sorted(ports))}, "
                               f"not {', '.join(sorted(port_order))}")
        ports = {name: ports[name] for name in port_order}

    # port bits
    nets = {}
    port_list = []
    input_bits = set()
    for name, port in ports.items():
        for bit, bit_name in zip(port["bits"], port_bit_names(name, port)):
            if isinstance(bit, str):
                raise NetlistError(f"port bit {bit_name} is tied to constant '{bit}', "
                                   "which a subcircuit port cannot be")
            if bit in nets:
                raise NetlistError(f"port bits {nets[bit]} and {bit_name} share one net")
            if bit_name in ("vdd", "vss"):
                raise NetlistError(f"port {bit_name} collides with a supply name")
            nets[bit] = bit_name
            port_list.append(bit_name)
            if port["direction"] == "input":
                input_bits.add(bit)
    taken = set(port_list) | {"vdd", "vss"}

    # internal nets, named after a visible netname where there is one
    for name, entry in sorted(module.get("netnames", {}).items(),
                              key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = entry["bits"]
        for position, bit in enumerate(bits):
            if isinstance(bit, str) or bit in nets:
                continue
            base = spice_name(name) if not entry.get("hide_name") else f"n{bit}"
            candidate = base if len(bits) == 1 else f"{base}_{position}"
            while candidate in taken:
                candidate = f"{candidate}_{bit}"
            nets[bit] = candidate
            taken.add(candidate)

    def net_of(bit, where, direction):
        if isinstance(bit, str):
            if bit in CONSTANTS and direction == "input":
                return CONSTANTS[bit]
            raise NetlistError(f"{where} is tied to constant '{bit}', which cannot be mapped")
        if bit not in nets:
            name = f"n{bit}"
            while name in taken:
                name = f"{name}_"
            nets[bit] = name
            taken.add(name)
        return nets[bit]

    # cell instances
    instance_lines = []
    driven = set()
    used = set()
    instance_names = set()
    for index, (cell_name, cell) in enumerate(sorted(cells.items())):
        cell_type = cell.get("type", "")
        if PHYSICAL_ONLY.match(cell_type):
            continue
        if cell_type not in pin_orders:
            raise NetlistError(f"cell {cell_name} has type {cell_type or '(none)'}, "
                               "which is not in the cell library")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        order = pin_orders[cell_type]
        unknown = sorted(set(connections) - set(order))
        if unknown:
            raise NetlistError(f"cell {cell_name} ({cell_type}) connects pins "
                               f"{', '.join(unknown)} that the library cell lacks")

        label = spice_name(cell_name) if not cell.get("hide_name") else f"g{index}"
        instance = f"x{label}"
        while instance.lower() in instance_names:
            instance = f"{instance}_{index}"
        instance_names.add(instance.lower())

        pins = []
        for pin in order:
            if pin in RAILS:
                if pin in connections:
                    raise NetlistError(f"cell {cell_name} connects supply pin {pin}")
                pins.append(RAILS[pin])
                continue
            bits = connections.get(pin)
            direction = directions.get(pin, "input")
            if not bits:
                if direction == "output":
                    pins.append(f"{label}_{pin.lower()}_open")
                    continue
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} has {len(bits)} bits")
            where = f"pin {pin} of cell {cell_name} ({cell_type})"
            pins.append(net_of(bits[0], where, direction))
            if not isinstance(bits[0], str):
                (driven if direction == "output" else used).add(bits[0])
        if cell_names is not None:
            if cell_type not in cell_names:
                raise NetlistError(f"cell {cell_name} has type {cell_type}, which the extracted cells lack")
            cell_type = cell_names[cell_type]
        instance_lines.append(f"{instance} {' '.join(pins)} {cell_type}")

    # every output driven, every input used
    for name, port in ports.items():
        for bit, bit_name in zip(port["bits"], port_bit_names(name, port)):
            if port["direction"] == "output" and bit not in driven:
                raise NetlistError(f"output {bit_name} is driven by no cell")
            if port["direction"] == "input" and bit not in used:
                raise NetlistError(f"input {bit_name} reaches no cell")
    undriven = sorted(nets[bit] for bit in used - driven - input_bits)
    if undriven:
        raise NetlistError(f"nets {', '.join(undriven)} are read but driven by no cell")

    lines = [f"* generated by scripts/ctrl_spice.py from {source}, do not edit",
             f".subckt {top} {' '.join(port_list)} vdd vss"]
    lines += instance_lines
    if wire_caps is not None:
        lines += wire_capacitors(module, nets, wire_caps)
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def wire_capacitors(module, nets, wire_caps):
    """One capacitor to vss for each net of the SPEF, named after the SPICE net."""
    bits = {}
    for group in ("ports", "netnames"):
        for name, entry in module.get(group, {}).items():
            for bit, bit_name in zip(entry["bits"], verilog_bit_names(name, entry)):
                if not isinstance(bit, str):
                    bits.setdefault(bit_name, bit)

    lines = []
    for name, value in sorted(wire_caps.items()):
        if name in SUPPLIES:
            continue
        if name not in bits or bits[name] not in nets:
            raise NetlistError(f"the SPEF's net {name} is not in the netlist")
        if value > 0:
            net = nets[bits[name]]
            lines.append(f"cwire_{net} {net} vss {value * 1e15:.4g}f")
    if not lines:
        raise NetlistError("no net of the SPEF has capacitance")
    return lines


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the marked top)")
    parser.add_argument("--library", help="kit standard-cell SPICE (default: from PDK_ROOT)")
    parser.add_argument("--port-order", help="Yosys JSON whose top module gives the port order")
    parser.add_argument("--spef", help="SPEF whose net capacitance is added to vss")
    parser.add_argument("--cells", help="extracted cells (sc_<cell>) to instantiate and append, from extract_cells.py")
    arguments = parser.parse_args(argv)

    try:
        design = read_json(arguments.json)
        pin_orders = read_pin_orders(arguments.library or default_library())
        port_order = None
        if arguments.port_order:
            port_order = list(select_module(read_json(arguments.port_order), arguments.top)[1]
                              .get("ports", {}))
        wire_caps = None
        source = os.path.basename(arguments.json)
        if arguments.spef:
            try:
                with open(arguments.spef) as handle:
                    wire_caps = read_spef_caps(handle.read())
            except OSError as error:
                raise NetlistError(f"cannot read {arguments.spef}: {error}") from error
            source += f" and {os.path.basename(arguments.spef)}"
        cell_names, cells_text = None, ""
        if arguments.cells:
            try:
                with open(arguments.cells) as handle:
                    cells_text = handle.read()
            except OSError as error:
                raise NetlistError(f"cannot read {arguments.cells}: {error}") from error
            local = set(re.findall(r"(?im)^\.subckt\s+(sc_\S+)", cells_text))
            if not local:
                raise NetlistError(f"{arguments.cells} holds no extracted cell")
            cell_names = {f"sky130_fd_sc_hd__{name[3:]}": name for name in local}
            source += f", with the cells of {os.path.basename(arguments.cells)}"
        text = convert(design, pin_orders, arguments.top, source=source,
                       port_order=port_order, wire_caps=wire_caps, cell_names=cell_names)
        text += "\n" + cells_text if cells_text else ""
    except NetlistError as error:
        print(f"ctrl_spice: error: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError) as error:
        print(f"ctrl_spice: error: malformed netlist in {arguments.json}: "
              f"{type(error).__name__} {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
