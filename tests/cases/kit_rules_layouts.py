# Test layouts for the kit rule check

import os
import sys
import xml.etree.ElementTree as tree

import klayout.db as db

TIE = [
    ("Activ", (0, 0, 2, 2)),
    ("pSD", (-0.5, -0.5, 2.5, 2.5)),
    ("Cont", (0.92, 0.92, 1.08, 1.08)),
]

CASES = {
    "lu_far": TIE + [("Activ", (27, 0, 29, 2))],
    "lu_near": TIE + [("Activ", (17, 0, 19, 2))],
    "lu_partial": TIE + [("Activ", (17, 0, 32, 2))],
    "lu_diagonal": TIE + [("Activ", (17, 17, 19, 19))],
    "lu_two": TIE + [("Activ", (27, 0, 29, 2)), ("Activ", (-27, 0, -25, 2))],
    "lu_nwell": TIE + [("Activ", (27, 0, 29, 2)), ("NWell", (25.5, -1.5, 30.5, 3.5))],
    "m1_wide_left": [("Metal1", (0, 0, 0.5, 2)), ("Metal1", (0.7, 0, 0.9, 2))],
    "m1_wide_right": [("Metal1", (0, 0, 0.2, 2)), ("Metal1", (0.4, 0, 0.9, 2))],
    "m1_spaced": [("Metal1", (0, 0, 0.5, 2)), ("Metal1", (0.73, 0, 0.93, 2))],
    "m1_narrow": [("Metal1", (0, 0, 0.16, 2)), ("Metal1", (0.36, 0, 0.52, 2))],
    "m1_short_run": [("Metal1", (0, 0, 0.5, 1)), ("Metal1", (0.7, 0, 0.9, 1))],
    "m1_between": [
        ("Metal1", (0, 0, 0.5, 2)),
        ("Metal1", (0.7, 0, 0.9, 2)),
        ("Metal1", (1.1, 0, 1.6, 2)),
    ],
    "m1_shielded": [
        ("Metal1", (0, 0, 12, 12)),
        ("Metal1", (12.18, 0, 12.34, 12)),
        ("Metal1", (12.52, 0, 12.68, 12)),
    ],
    "m2_close": [("Metal2", (0, 0, 12, 12)), ("Metal2", (12.5, 0, 24.5, 12))],
    "m2_spaced": [("Metal2", (0, 0, 12, 12)), ("Metal2", (12.65, 0, 24.65, 12))],
    "upper_close": [
        (metal, (0, offset, 12, offset + 12))
        for metal, offset in (("Metal3", 0), ("Metal4", 20), ("Metal5", 40))
    ] + [
        (metal, (12.5, offset, 24.5, offset + 12))
        for metal, offset in (("Metal3", 0), ("Metal4", 20), ("Metal5", 40))
    ],
    "tm2_close": [("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (10, 0, 16, 60))],
    "tm2_spaced": [("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (11.5, 0, 17.5, 60))],
    "empty": [],
}


# Read the drawing layers from the PDK's layer properties
def kit_layers():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    layers = {}
    for entry in tree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name", "")
        if name.endswith(".drawing"):
            layer, datatype = entry.findtext("source").split("@")[0].split("/")
            layers[name[: -len(".drawing")]] = (int(layer), int(datatype))
    return layers


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit("usage: kit_rules_layouts.py CASE OUT.gds, CASE one of " + " ".join(CASES))
    name, path = sys.argv[1:]

    # Draw the case in one top cell
    layers = kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    if CASES[name]:
        top = layout.create_cell("kit_rules_" + name)
        for layer, box in CASES[name]:
            top.shapes(layout.layer(*layers[layer])).insert(db.DBox(*box))

    layout.write(path)


if __name__ == "__main__":
    main()
