"""LU.b of the kit on a drawn layout, read as the rule's text reads: every part of N+Activ outside NWell must
lie within 20 um of a substrate tie.

The kit's deck grows the ties by the limit and flags only an N+Activ shape that the grown ties miss
altogether, so a long finger whose far end lies past the limit passes there. Here the ties are grown by a
64-gon inscribed in the circle of the limit, and every part of N+Activ left outside is a violation. The
distance of the farthest part is found by bisection on the radius of that 64-gon.
"""
import argparse
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit
from .layout import mos

RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RULE = "LU_b"
SIDES = 64
SHOWN = 3

# layers that change the kit's derivation of N+Activ and of the P-well, which this check does not follow
UNHANDLED = {(7, 21): "nSD:block", (46, 21): "PWell:block", (60, 0): "DigiSub"}


class LatchupError(Exception):
    pass


@dataclass
class Result:
    cell: str
    limit_um: float
    shapes: int
    ties: int
    farthest_um: float
    far: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.far

    def line(self):
        limit = f"{self.limit_um:g} um"
        if self.passed:
            return (f"latch-up: PASS: {self.cell}: every part of {self.shapes} N+Activ shapes lies within {limit} "
                    f"of a substrate tie (farthest {self.farthest_um:.3f} um)")
        if not self.ties:
            return f"latch-up: FAIL: {self.cell}: {self.shapes} N+Activ shapes and no substrate tie"
        places = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in self.far[:SHOWN])
        more = f" and {len(self.far) - SHOWN} more" if len(self.far) > SHOWN else ""
        parts = "1 part of N+Activ lies" if len(self.far) == 1 else f"{len(self.far)} parts of N+Activ lie"
        return (f"latch-up: FAIL: {self.cell}: {parts} beyond {limit} of a substrate tie, the farthest "
                f"{self.farthest_um:.3f} um, at {places}{more}")


def kit_limit(pdk_root=None):
    """LU.b's limit in um, from the kit's rule values."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LatchupError("PDK_ROOT is not set, so the kit's rule values cannot be read")
    path = Path(root) / kit.NAME / RULES_JSON
    try:
        value = json.loads(path.read_text())["drc_rules"][RULE]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LatchupError(f"{path}: no {RULE} value ({error})") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise LatchupError(f"{path}: {RULE} is {value!r}, not a length")
    return float(value)


def grown(ties, radius):
    """The ties grown by a 64-gon inscribed in the circle of radius (database units).

    Each corner is rounded toward the centre, so every point of the result lies within radius of a tie.
    """
    if radius <= 0:
        return ties.dup()
    corners = []
    for k in range(SIDES):
        angle = 2 * math.pi * k / SIDES
        corners.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return ties.minkowski_sum(db.Polygon(corners)).merged()


def farthest(active, ties, low, high):
    """The least radius in (low, high] (database units) whose grown ties hold all of active.

    Away from the 64-gon's corners its edge lies inside the circle, by at most 0.12 % of the radius, so the
    result may exceed the true distance by that much, never fall short of it.
    """
    while high - low > 1:
        middle = (low + high) // 2
        if (active - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def measure(layout, name, limit_um):
    """LU.b on the cell name of layout, flattened."""
    cell = layout.cell(name)
    if cell is None:
        raise LatchupError(f"the layout has no cell {name}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    for layer, label in UNHANDLED.items():
        if not region(layer).is_empty():
            raise LatchupError(f"{name} draws {label} {layer[0]}/{layer[1]}, which this check does not derive")
    outside = db.Region(cell.bbox()) - region(mos.NWELL)
    activ, psd = region(mos.ACTIV), region(mos.PSD)
    active = (activ - psd) & outside
    ties = (activ & psd) & outside
    if active.is_empty():
        raise LatchupError(f"{name} has no N+Activ outside NWell, so there is nothing to check")

    dbu = layout.dbu
    if ties.is_empty():
        return Result(name, limit_um, active.count(), 0, math.inf, [polygon_centre(p, dbu) for p in active.each()])
    limit = round(limit_um / dbu)
    far = active - grown(ties, limit)
    span = cell.bbox()
    reach = math.ceil(math.hypot(span.width(), span.height()) / math.cos(math.pi / SIDES)) + 1
    worst = farthest(active, ties, 0, limit) if far.is_empty() else farthest(active, ties, limit, reach)
    places = sorted(polygon_centre(p, dbu) for p in far.each())
    return Result(name, limit_um, active.count(), ties.count(), worst * dbu, places)


def polygon_centre(polygon, dbu):
    centre = polygon.bbox().center()
    return (centre.x * dbu, centre.y * dbu)


def check(gds, cell=None, limit_um=None):
    """LU.b on the cell of a GDS file; the cell is the file's stem unless named."""
    path = Path(gds)
    if not path.is_file():
        raise LatchupError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path}: cannot read ({error})") from None
    limit = kit_limit() if limit_um is None else limit_um
    return measure(layout, cell or path.stem, limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pyrite_sizer.latchup",
                                     description="LU.b on each part of the drawn N+Activ; the cell is the file's stem")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for gds in args.gds:
        try:
            result = check(gds)
        except LatchupError as error:
            print(f"latch-up: FAIL: {error}")
            status = 1
            continue
        print(result.line())
        if not result.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
