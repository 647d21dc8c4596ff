# ---------------------------------------------------------------------------
# merge_parallel.py  Parallel fingers and strips of the extracted core
# ---------------------------------------------------------------------------
# Magic writes every transistor finger and every rppd strip of att_core as a
# device of its own, 376 fingers and 676 strips, which makes a transient of
# the macro about eight times slower than the schematic. Fingers that share
# gate, bulk and both channel nets become one device with ng fingers and the
# summed junction areas and perimeters of each side, and identical strips
# between the same nets become one strip with m. Every capacitor and every
# other line is kept as Magic wrote it.
#
# The folded legs of the redrawn core are chains of strips in series, and the
# chains of one leg run in parallel between the same two nets, each through
# inner nodes of its own: 590 strips and about 420 inner nodes stay after the
# first merge. Chains with the same two ends and the same strips in the same
# order carry the same current, so the inner nodes at the same place along
# them sit at the same voltage but for the small differences of their wiring
# capacitance. Those nodes are joined into one, the chains become one chain of
# strips with m, and the capacitors that the joined nodes carried move onto it:
# a capacitor between two joined nodes drops out (both ends are at the same
# voltage), and parallel capacitors are summed. Total capacitance from every
# node to every other net is kept.

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(ValueError):
    pass


def number(text, line):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"line {line}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(fields, line):
    values = OrderedDict()
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"line {line}: {field!r} is not a parameter")
        name, text = field.split("=", 1)
        values[name.lower()] = text
    return values


def merge(lines):
    """Merged netlist lines, and the device counts before and after."""
    head, tail, body = [], [], []
    transistors = OrderedDict()
    resistors = OrderedDict()
    inside = False
    counts = {"fingers": 0, "strips": 0}

    for index, raw in enumerate(lines, start=1):
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise NetlistError(f"line {index}: continuation lines are not expected")
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = True
            head.append(line)
            continue
        if fields and fields[0].lower() == ".ends":
            inside = False
            tail.append(line)
            continue
        if not inside:
            (tail if tail else head).append(line)
            continue
        if not fields or not fields[0].upper().startswith("X"):
            body.append(line)
            continue

        model = next((field for field in fields if field in MOS_MODELS + RESISTOR_MODELS), None)
        if model is None:
            body.append(line)
            continue
        position = fields.index(model)
        nets = fields[1:position]
        values = parameters(fields[position + 1:], index)

        # Transistor fingers
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise NetlistError(f"line {index}: a transistor needs four nets")
            drain, gate, source, bulk = nets
            for name in ("w", "l", "as", "ad", "ps", "pd"):
                if name not in values:
                    raise NetlistError(f"line {index}: transistor without {name}")
            if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
                raise NetlistError(f"line {index}: a finger with ng or m is not expected")
            counts["fingers"] += 1
            key = (model, gate, bulk, values["l"], frozenset((drain, source)))
            group = transistors.setdefault(key, {"nets": (drain, source), "w": 0.0,
                                                 "count": 0, "area": {}, "perimeter": {},
                                                 "extra": values, "name": fields[0]})
            group["w"] += number(values["w"], index)
            group["count"] += 1
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + number(values[area], index)
                group["perimeter"][net] = (group["perimeter"].get(net, 0.0)
                                           + number(values[perimeter], index))
            continue

        # Resistor strips
        if len(nets) != 3:
            raise NetlistError(f"line {index}: a resistor needs three nets")
        if "m" in values:
            raise NetlistError(f"line {index}: a strip with m is not expected")
        counts["strips"] += 1
        ends = frozenset(nets[:2]) if nets[0] != nets[1] else (nets[0],)
        key = (model, ends, nets[2], tuple(sorted(values.items())))
        group = resistors.setdefault(key, {"nets": nets, "values": values, "count": 0,
                                           "name": fields[0]})
        group["count"] += 1

    if not head or not tail:
        raise NetlistError("no .subckt and .ends found")
    if not transistors:
        raise NetlistError("no transistor found")

    merged = []
    for (model, gate, bulk, length, _), group in transistors.items():
        drain, source = group["nets"]
        merged.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"w={group['w'] * 1e6:.6g}u l={length} ng={group['count']} "
            f"ad={group['area'][drain] * 1e12:.6g}p pd={group['perimeter'][drain] * 1e6:.6g}u "
            f"as={group['area'][source] * 1e12:.6g}p ps={group['perimeter'][source] * 1e6:.6g}u "
            f"pre_layout=0")
    for (model, _, _, _), group in resistors.items():
        parts = " ".join(f"{name}={text}" for name, text in group["values"].items())
        multiple = f" m={group['count']}" if group["count"] > 1 else ""
        merged.append(f"{group['name']} {' '.join(group['nets'])} {model} {parts}{multiple}")

    counts["devices"] = len(transistors)
    counts["resistors"] = len(resistors)
    return head + merged + body + tail, counts


RESISTOR_LINE = re.compile(r"^X\S*\s")


def merge_chains(lines):
    """Lines with identical parallel strip chains joined, and the counts."""
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None:
        raise NetlistError("no .subckt and .ends found")
    pinned = set(lines[start].split()[2:])
    strips, others = [], []
    for index in range(start + 1, end):
        fields = lines[index].split()
        model = next((field for field in fields if field in RESISTOR_MODELS), None)
        if fields and fields[0].upper().startswith("X") and model is not None:
            position = fields.index(model)
            if position != 4:
                raise NetlistError(f"line {index + 1}: a resistor needs three nets")
            strips.append(fields)
        else:
            others.append(fields)
            if fields and fields[0].upper().startswith("X"):
                pinned.update(fields[1:5])          # transistor terminals

    # Inner nodes: exactly two strip ends, no transistor, not a port.
    ends = {}
    for number_, fields in enumerate(strips):
        for net in fields[1:3]:
            ends.setdefault(net, []).append(number_)
    inner = {net for net, users in ends.items()
             if len(users) == 2 and net not in pinned and net != "0"
             and strips[users[0]][1] != strips[users[0]][2]}

    def signature(fields):
        return (fields[3],) + tuple(fields[4:])

    # Walk every chain from an outer end through its inner nodes.
    seen, chains = set(), {}
    for number_, fields in enumerate(strips):
        if number_ in seen:
            continue
        for side in (1, 2):
            outer, nxt = fields[side], fields[3 - side]
            if outer in inner:
                continue
            path, nodes, current, node = [number_], [], number_, nxt
            while node in inner:
                nodes.append(node)
                current = next(u for u in ends[node] if u != current)
                path.append(current)
                following = strips[current]
                node = following[2] if following[1] == node else following[1]
            if not nodes:
                break
            seen.update(path)
            sequence = tuple(signature(strips[u]) for u in path)
            if (outer, sequence) > (node, sequence[::-1]):
                outer, node, sequence, nodes = node, outer, sequence[::-1], nodes[::-1]
            chains.setdefault((outer, node, sequence), []).append(nodes)
            break

    rename = {}
    for group in chains.values():
        for nodes in group[1:]:
            for kept, joined in zip(group[0], nodes):
                rename[joined] = kept

    def net(name):
        return rename.get(name, name)

    # Strips, merged again with m summed.
    merged = OrderedDict()
    for fields in strips:
        a, b = net(fields[1]), net(fields[2])
        values = [field for field in fields[5:] if not field.startswith("m=")]
        count = sum(int(field[2:]) for field in fields[5:] if field.startswith("m=")) or 1
        key = (frozenset((a, b)), fields[3], fields[4], tuple(sorted(values)))
        group = merged.setdefault(key, {"head": [fields[0], a, b, fields[3], fields[4]],
                                        "values": values, "m": 0})
        group["m"] += count

    # Capacitors summed per pair of nets, floating-node resistors kept once.
    capacitors, body, floating = OrderedDict(), [], set()
    for fields in others:
        if fields and fields[0].upper().startswith("C") and len(fields) == 4:
            a, b = net(fields[1]), net(fields[2])
            if a == b:
                continue
            key = frozenset((a, b))
            entry = capacitors.setdefault(key, [fields[0], a, b, 0.0])
            entry[3] += number(fields[3], start)
            continue
        if fields and fields[0].upper().startswith("R") and len(fields) == 4:
            if net(fields[1]) in floating:
                continue
            floating.add(net(fields[1]))
            body.append(" ".join([fields[0], net(fields[1])] + fields[2:]))
            continue
        body.append(" ".join(fields))         # transistors touch no joined node

    out = lines[:start + 1]
    for group in merged.values():
        multiple = [f"m={group['m']}"] if group["m"] > 1 else []
        out.append(" ".join(group["head"] + group["values"] + multiple))
    out += body
    out += [f"{name} {a} {b} {value:.6g}" for name, a, b, value in capacitors.values()]
    out += lines[end:]
    counts = {"chains": sum(len(g) for g in chains.values()), "chain_groups": len(chains),
              "joined": len(rename), "strips": len(merged), "capacitors": len(capacitors)}
    return out, counts


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_parallel.py EXTRACTED MERGED")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        raise SystemExit(f"merge_parallel: {source} is missing")
    try:
        lines, counts = merge(source.read_text().splitlines())
    except NetlistError as error:
        raise SystemExit(f"merge_parallel: {source}: {error}")
    try:
        lines, chains = merge_chains(lines)
    except NetlistError as error:
        raise SystemExit(f"merge_parallel: {source}: {error}")
    lines.insert(1, f"* {counts['fingers']} fingers merged into {counts['devices']} "
                    f"transistors and {counts['strips']} strips into {counts['resistors']} "
                    f"resistors by layout/merge_parallel.py; then {chains['chains']} strip "
                    f"chains joined into {chains['chain_groups']} ({chains['joined']} inner "
                    f"nodes joined), {chains['strips']} resistors and "
                    f"{chains['capacitors']} capacitors")
    target.write_text("\n".join(lines) + "\n")
    print(f"merge_parallel: {counts['fingers']} fingers into {counts['devices']}, "
          f"{counts['strips']} strips into {counts['resistors']}, "
          f"{chains['chains']} chains into {chains['chain_groups']}, "
          f"{chains['strips']} resistors, {chains['capacitors']} capacitors")


if __name__ == "__main__":
    main(sys.argv)
