# ---------------------------------------------------------------------------
# decoder_spice.py  Yosys cell netlist to an ngspice subcircuit
# ---------------------------------------------------------------------------
import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their + continuations joined"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_subckts(text):
    """Pins and text of every .subckt in a SPICE library, by name"""
    cells = {}
    name = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f".subckt {fields[1]} opens inside {name}")
            if len(fields) < 3:
                raise NetlistError(f"unreadable line: {line!r}")
            name, pins, body = fields[1], fields[2:], [line]
        elif name is not None:
            body.append(line)
            if keyword == ".ends":
                cells[name] = (pins, "\n".join(body))
                name = None
    if name is not None:
        raise NetlistError(f".subckt {name} has no .ends")
    return cells


def port_nets(module):
    """Port names by net number, their order (most significant bit first)
    and the nets of the input ports"""
    names = {}
    order = []
    inputs = set()
    for port, info in module["ports"].items():
        if not re.fullmatch(r"[A-Za-z]\w*", port):
            raise NetlistError(f"port name {port!r} is no SPICE node name")
        if info["direction"] not in ("input", "output"):
            raise NetlistError(f"port {port} is {info['direction']}")
        bits = info["bits"]
        for index in reversed(range(len(bits))):
            name = port if len(bits) == 1 else f"{port}_{index}"
            bit = bits[index]
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to the constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are one net")
            names[bit] = name
            order.append(name)
            if info["direction"] == "input":
                inputs.add(bit)
    return names, order, inputs


def instances(module, subckts, names, inputs):
    """Instance lines in the kit's pin order, and the cell types used"""
    lines = []
    used = []
    driven = set(inputs)
    loads = {}
    for number, (cell_name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in subckts:
            raise NetlistError(f"{cell_name}: {kind} is not in the kit's SPICE library")
        pins, _ = subckts[kind]
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"{cell_name}: {kind} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1 or isinstance(bits[0], str):
                    raise NetlistError(f"{cell_name}: pin {pin} of {kind} is on {bits}")
                bit = bits[0]
                nodes.append(names.get(bit, f"n{bit}"))
                if directions.get(pin) == "output":
                    if bit in driven:
                        raise NetlistError(f"{cell_name}: net {nodes[-1]} has two drivers")
                    driven.add(bit)
                else:
                    loads.setdefault(bit, f"{cell_name} pin {pin}")
            elif directions.get(pin) == "output":
                nodes.append(f"nc{number}_{pin}")
            else:
                raise NetlistError(f"{cell_name}: input {pin} of {kind} is open")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)
    for bit, where in loads.items():
        if bit not in driven:
            net = names.get(bit, f"n{bit}")
            raise NetlistError(f"{where} is on net {net}, which nothing drives")
    for bit, name in names.items():
        if bit not in driven:
            raise NetlistError(f"output {name} is driven by no cell")
        if bit in inputs and bit not in loads:
            raise NetlistError(f"input {name} reaches no cell")
    return lines, used


def write_netlist(netlist, library, top):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"no module {top} in the Yosys netlist")
    module = modules[top]
    subckts = read_subckts(library)
    names, order, inputs = port_nets(module)
    lines, used = instances(module, subckts, names, inputs)

    text = [f"* {top} as the kit's standard cells, written from a Yosys netlist",
            f".subckt {top} {' '.join(order)} {' '.join(SUPPLIES)}"]
    text += lines
    text += [f".ends {top}", ""]
    for kind in sorted(used):
        text += [subckts[kind][1], ""]
    return "\n".join(text)


def main(arguments):
    if len(arguments) != 4:
        raise NetlistError("usage: decoder_spice.py NETLIST.json CELLS.spice TOP OUTPUT.spice")
    netlist_path, library_path, top, output = arguments
    try:
        netlist = json.loads(Path(netlist_path).read_text())
        library = Path(library_path).read_text()
    except (OSError, json.JSONDecodeError) as error:
        raise NetlistError(str(error))
    Path(output).write_text(write_netlist(netlist, library, top))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        sys.exit(f"decoder_spice: {error}")
