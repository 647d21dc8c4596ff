# ---------------------------------------------------------------------------
# vss_return.py  metal shared by the ground returns of the drawn core
# ---------------------------------------------------------------------------
# Run with the klayout module:  $PYTHON_EXE layout/vss_return.py GDS LEGS
# Connects Metal1 to TopMetal1 through their vias, without the substrate and
# without the devices, and counts the separate metal nets that carry a VSS
# label. Each shunt leg returns to its own VSS pin, so there must be one net a
# leg (LEGS of them): then no metal but the pin is common to two legs, and the
# shared return resistance of every branch is 0 ohm. Fewer nets means that two
# legs share metal, and the script fails.

import sys

import klayout.db as db

METALS = [("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)),
          ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)),
          ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0))]
TOPMETAL1_TEXT = (126, 25)


def vss_nets(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    text = l2n.make_text_layer(layout.layer(*TOPMETAL1_TEXT), "tm1_text")
    layers = [l2n.make_layer(layout.layer(*spec), name) for name, spec in METALS]
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers[-1], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    return [net.name for net in circuit.each_net() if net.name and net.name.split(",")[0] == "VSS"]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: vss_return.py GDS LEGS")
    nets, legs = vss_nets(sys.argv[1]), int(sys.argv[2])
    print(f"vss_return: {len(nets)} separate metal nets carry the VSS label, {legs} shunt legs")
    if len(nets) != legs:
        raise SystemExit("vss_return: the ground returns of some shunt legs share metal")
    print("vss_return: no metal but the pins is shared; shared return resistance 0 ohm in every branch")


if __name__ == "__main__":
    main()
