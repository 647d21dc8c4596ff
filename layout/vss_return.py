# ---------------------------------------------------------------------------
# vss_return.py  metal of the ground returns of the drawn core
# ---------------------------------------------------------------------------
# Run with the klayout module:  $PYTHON_EXE layout/vss_return.py GDS LEGS
# Connects Metal1 to TopMetal1 through their vias, without the substrate and
# without the devices, and counts the separate metal nets that carry each
# ground's label. Every shunt leg returns on its own strap, VSSI on the input
# side and VSSO on the output side, and the body taps of each leg sit on their
# own VSS metal. A net with two of the names, or fewer nets than legs, means
# shared metal, and the script fails.

import os
import sys

METALS = [("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)),
          ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)),
          ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0))]
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
         "Metal5": (67, 25), "TopMetal1": (126, 25)}
GROUNDS = ("VSSI", "VSSO", "VSS")


def ground_nets(gds):
    """The ground names on each metal net that carries one."""
    if not os.path.isfile(gds):
        raise SystemExit(f"vss_return: no layout {gds}")
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in METALS}
    for layer in layers.values():
        l2n.connect(layer)
    ordered = [layers[name] for name, _ in METALS]
    for lower, upper in zip(ordered, ordered[1:]):
        l2n.connect(lower, upper)
    for name, spec in TEXTS.items():
        l2n.connect(layers[name], l2n.make_text_layer(layout.layer(*spec), name + "_text"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    found = []
    for net in circuit.each_net():
        names = {n.strip() for n in (net.name or "").split(",")} & set(GROUNDS)
        if names:
            found.append(names)
    return found


def check(nets, legs):
    """Failures of the ground nets against one return and one tap net a leg."""
    failures = [f"one metal net carries {' and '.join(sorted(names))}" for names in nets if len(names) > 1]
    expected = {"VSSI": legs // 2, "VSSO": legs // 2, "VSS": legs}
    for name, count in expected.items():
        have = sum(1 for names in nets if names == {name})
        if have != count:
            failures.append(f"{have} metal nets carry {name} alone, {count} expected")
    return failures


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: vss_return.py GDS LEGS")
    nets, legs = ground_nets(sys.argv[1]), int(sys.argv[2])
    for name in GROUNDS:
        print(f"vss_return: {sum(1 for names in nets if name in names)} separate metal nets carry {name}")
    failures = check(nets, legs)
    if failures:
        raise SystemExit("vss_return: " + "; ".join(failures))
    print(f"vss_return: {legs // 2} VSSI and {legs // 2} VSSO straps, one a shunt leg, and {legs} VSS tap nets; "
          "no metal is shared between the grounds or between two legs")


if __name__ == "__main__":
    main()
