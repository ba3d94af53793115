"""Device sizes read back from a drawn GDS and held against the schematic netlist.

Every gate finger carries a TEXT label with its device's name. A finger's width is half the length
of its GatPoly-over-Activ edges that border source/drain Activ, its length that area over the
width. Fingers merge per device within one placement of a row cell.
"""

from collections import defaultdict
from pathlib import Path

import klayout.db as db

from ..netlist import read_spice
from .mos import ACTIV, GATPOLY, TEXT

DUMMY = "dummy"


class ReadbackError(Exception):
    pass


def _layer(layout, pair):
    return layout.find_layer(*pair)


def drawn_devices(gds, top="uwb_vcdl"):
    """{(cell, device): [{"w", "l", "fingers"}, one per placement]} in um, dummies left out."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no GDS file")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top):
        raise ReadbackError(f"{gds}: no cell {top}")
    cell = layout.cell(top)
    layers = {name: _layer(layout, pair) for name, pair in (("activ", ACTIV), ("poly", GATPOLY), ("text", TEXT))}
    if None in layers.values():
        raise ReadbackError(f"{gds}: no Activ, GatPoly or device labels")

    activ = db.Region(cell.begin_shapes_rec(layers["activ"])).merged()
    poly = db.Region(cell.begin_shapes_rec(layers["poly"])).merged()
    gates = activ & poly
    channel_ends = (activ - poly).edges()

    # one label per finger
    labelled = {}
    found = cell.begin_shapes_rec(layers["text"])
    while not found.at_end():
        shape = found.shape()
        if shape.is_text():
            where = found.trans() * (shape.text.trans * db.Point())
            placement = tuple((layout.cell(element.cell_inst().cell_index).name, str(element.specific_trans()))
                              for element in found.path()[:-1])
            probe = db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1))
            hits = list(gates.interacting(probe).each())
            if len(hits) != 1:
                raise ReadbackError(f"{gds}: label {shape.text.string} at {where} lies on {len(hits)} gates")
            key = (hits[0].bbox().left, hits[0].bbox().bottom)
            if key in labelled:
                raise ReadbackError(f"{gds}: the gate at {where} has two labels")
            labelled[key] = (shape.text.string, placement, hits[0])
        found.next()
    if len(labelled) != gates.count():
        raise ReadbackError(f"{gds}: {gates.count() - len(labelled)} gates carry no device label")

    fingers = defaultdict(list)
    for name, placement, polygon in labelled.values():
        if name == DUMMY:
            continue
        ends = db.Region(polygon).edges() & channel_ends
        width = ends.length() / 2
        if width <= 0:
            raise ReadbackError(f"{gds}: gate of {name} at {polygon.bbox()} has no source or drain")
        parent = placement[-1][0] if placement else top
        fingers[(parent, name, placement)].append((width * layout.dbu, polygon.area() / width * layout.dbu))

    devices = defaultdict(list)
    for (parent, name, _), sizes in fingers.items():
        lengths = {round(length, 4) for _, length in sizes}
        if len(lengths) != 1:
            raise ReadbackError(f"{gds}: {name} in {parent} has fingers of lengths {sorted(lengths)}")
        devices[(parent, name)].append({"w": round(sum(w for w, _ in sizes), 4), "l": lengths.pop(),
                                        "fingers": len(sizes)})
    return dict(devices)


def schematic_devices(spice, top="uwb_vcdl"):
    """{(subcircuit, device): [{"w", "l", "fingers"}, one per instance]} in um, of the flattened top."""
    subcircuits = read_spice(spice)
    if top not in subcircuits:
        raise ReadbackError(f"{spice}: no subcircuit {top}")
    devices = defaultdict(list)

    def walk(name, depth=0):
        if depth > 20:
            raise ReadbackError(f"{spice}: {name} nests too deep")
        subcircuit = subcircuits[name]
        for device in subcircuit.devices:
            key = (name, device.name[1:] if device.name[:1] in "xX" else device.name)
            for _ in range(device.m):
                devices[key].append({"w": device.w, "l": device.l, "fingers": device.ng})
        for instance in subcircuit.instances:
            walk(instance.subcircuit, depth + 1)

    walk(top)
    return dict(devices)


def compare(expected, drawn, grid=0.005):
    """Mismatches between expected and drawn sizes, as lines; empty when they agree.

    A finger width may differ from the schematic's by the drawing grid, where w / ng is off it.
    """
    problems = []
    for key in sorted(set(expected) | set(drawn)):
        want, have = expected.get(key, []), drawn.get(key, [])
        if len(want) != len(have):
            problems.append(f"{key[0]}/{key[1]}: {len(want)} in the schematic, {len(have)} drawn")
            continue
        order = lambda size: (size["w"], size["l"], size["fingers"])  # noqa: E731
        for a, b in zip(sorted(want, key=order), sorted(have, key=order)):
            slack = grid * a["fingers"] / 2 + 1e-6
            if abs(a["w"] - b["w"]) > slack or abs(a["l"] - b["l"]) > grid / 2 + 1e-6 or a["fingers"] != b["fingers"]:
                problems.append(f"{key[0]}/{key[1]}: schematic w={a['w']} l={a['l']} ng={a['fingers']}, "
                                f"drawn w={b['w']} l={b['l']} ng={b['fingers']}")
    return problems
