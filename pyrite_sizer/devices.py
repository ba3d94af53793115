"""Device lookups on the operating-point tables, which the line's model and the bridge's pulse share."""

import copy
from dataclasses import dataclass

import numpy as np

from . import kit


class ModelError(Exception):
    pass


# quantities of Slice.operating: the drain capacitance is without its junction
OPERATING = ("id", "cgg", "cgd", "drain")
STARVER = ("id", "cgd", "drain")


# table slices

class Slice:
    """One device's tables at one length and finger width, interpolated on the even VGS and VDS steps.

    The tables are swept at a few finger widths; a finger between two of them takes a blend that
    is linear in log W, and one outside them takes the nearest.
    """

    def __init__(self, by_width, length, finger):
        widths = sorted(by_width)
        where = np.log(np.clip(finger, widths[0], widths[-1]))
        logs = np.log(widths)
        upper = int(np.clip(np.searchsorted(logs, where), 1, len(widths) - 1)) if len(widths) > 1 else 0
        if len(widths) == 1:
            parts = [(by_width[widths[0]], 1.0)]
        else:
            share = (where - logs[upper - 1]) / (logs[upper] - logs[upper - 1])
            parts = [(by_width[widths[upper - 1]], 1 - share), (by_width[widths[upper]], share)]
        table = parts[0][0]
        grid = table.grid
        self.vgs0, self.vgs_step = grid.vgs[0], grid.vgs[1] - grid.vgs[0]
        self.vds0, self.vds_step = grid.vds[0], grid.vds[1] - grid.vds[0]
        self.vsb = grid.vsb
        self.shape = (grid.vgs.size, grid.vds.size)
        lengths = np.log(grid.l)
        where = np.log(length)
        if where < lengths[0] - 1e-9 or where > lengths[-1] + 1e-9:
            raise ModelError(f"{table.label}: length {length} um lies outside the table's lengths")
        upper = int(np.clip(np.searchsorted(lengths, where), 1, lengths.size - 1))
        weight = (where - lengths[upper - 1]) / (lengths[upper] - lengths[upper - 1])
        self.values = {}
        for name in ("id", "cgg", "cgd", "cdd", "cjd"):
            blend = 0.0
            for part, share in parts:
                if part.grid != grid:
                    raise ModelError(f"{part.label}: its grid differs from {table.label}'s")
                blend = blend + share * ((1 - weight) * part.values[name][..., upper - 1]
                                         + weight * part.values[name][..., upper])
            self.values[name] = np.asarray(blend, dtype=np.float32)

        self.scale = 1.0
        self.offset = dict.fromkeys(OPERATING, 0.0)
        self.cells = {}

    def fold(self, scale, offset):
        """Multiply the quantities of operating() by scale and then add offset (by name), from here on."""
        self.scale, self.offset = float(scale), dict(self.offset, **offset)
        self.cells = {}

    def coefficients(self, planar, names):
        """Polynomial coefficients of the named quantities of operating(), cell by cell: (cell, term and quantity).

        Within a cell the bilinear blend is a + b u + c v + d u v, and the trilinear one has eight
        such terms, so one gather fetches all that a point needs.
        """
        key = (planar, names)
        if key not in self.cells:
            v = self.values
            found = {"id": v["id"], "cgg": v["cgg"], "cgd": v["cgd"], "drain": v["cdd"] - v["cjd"]}
            stack = np.stack([found[name].astype(float) * self.scale + self.offset[name] for name in names])
            if planar:
                plane = stack[..., 0]
                a, b, c, d = plane[:, :-1, :-1], plane[:, 1:, :-1], plane[:, :-1, 1:], plane[:, 1:, 1:]
                terms = [a, b - a, c - a, d - b - c + a]
            else:
                n = stack.shape

                def at(di, dj, dk):
                    return stack[:, di:n[1] - 1 + di, dj:n[2] - 1 + dj, dk:n[3] - 1 + dk]

                v000, v100, v010, v001 = at(0, 0, 0), at(1, 0, 0), at(0, 1, 0), at(0, 0, 1)
                v110, v101, v011, v111 = at(1, 1, 0), at(1, 0, 1), at(0, 1, 1), at(1, 1, 1)
                terms = [v000, v100 - v000, v010 - v000, v001 - v000, v110 - v100 - v010 + v000,
                         v101 - v100 - v001 + v000, v011 - v010 - v001 + v000,
                         v111 - v110 - v101 - v011 + v100 + v010 + v001 - v000]
            # one row of terms and quantities for each cell, so that a gather reads one piece of memory
            self.cells[key] = np.ascontiguousarray(np.stack(terms).reshape(len(terms) * len(names), -1).T,
                                                   dtype=np.float32)
        return self.cells[key]

    def __call__(self, name, vgs, vds, vsb=None):
        if vsb is None:
            return self.plane(name, vgs, vds)
        data = self.values[name]
        u = np.clip((vgs - self.vgs0) / self.vgs_step, 0, self.shape[0] - 1.000001)
        v = np.clip((vds - self.vds0) / self.vds_step, 0, self.shape[1] - 1.000001)
        w = np.clip(np.interp(vsb, self.vsb, np.arange(self.vsb.size)), 0, self.vsb.size - 1.000001)
        i, j, k = u.astype(int), v.astype(int), w.astype(int)
        fu, fv, fw = u - i, v - j, w - k
        total = 0.0
        for di, wi in ((0, 1 - fu), (1, fu)):
            for dj, wj in ((0, 1 - fv), (1, fv)):
                for dk, wk in ((0, 1 - fw), (1, fw)):
                    total = total + data[i + di, j + dj, k + dk] * (wi * wj * wk)
        return total


    def operating(self, vgs, vds, vsb=None, names=None):
        """The named quantities of OPERATING (all by default), stacked on the first axis."""
        names = names or OPERATING
        u = np.clip((vgs - self.vgs0) / self.vgs_step, 0, self.shape[0] - 1.000001)
        v = np.clip((vds - self.vds0) / self.vds_step, 0, self.shape[1] - 1.000001)
        i, j = u.astype(np.intp), v.astype(np.intp)
        fu, fv = (u - i).astype(np.float32), (v - j).astype(np.float32)
        if vsb is None:
            c = self.gather(True, names, i * (self.shape[1] - 1) + j)
            return c[0] + fu * c[1] + fv * (c[2] + fu * c[3])
        w = np.clip(np.interp(vsb, self.vsb, np.arange(self.vsb.size)), 0, self.vsb.size - 1.000001)
        k = w.astype(np.intp)
        fw = (w - k).astype(np.float32)
        c = self.gather(False, names, (i * (self.shape[1] - 1) + j) * (self.vsb.size - 1) + k)
        return (c[0] + fu * (c[1] + fv * c[4]) + fv * c[2]
                + fw * (c[3] + fu * c[5] + fv * (c[6] + fu * c[7])))

    def gather(self, planar, names, cell):
        """The coefficients of each point's cell as (term, quantity, *the points' shape)."""
        found = np.take(self.coefficients(planar, names), cell.ravel(), axis=0).T.copy()
        return found.reshape((-1, len(names)) + cell.shape)

    def plane(self, name, vgs, vds):
        """The quantity at VSB = 0, for a device whose source sits on its body's rail."""
        data = self.values[name][:, :, 0]
        u = np.clip((vgs - self.vgs0) / self.vgs_step, 0, self.shape[0] - 1.000001)
        v = np.clip((vds - self.vds0) / self.vds_step, 0, self.shape[1] - 1.000001)
        i, j = u.astype(int), v.astype(int)
        fu, fv = u - i, v - j
        return ((data[i, j] * (1 - fu) + data[i + 1, j] * fu) * (1 - fv)
                + (data[i, j + 1] * (1 - fu) + data[i + 1, j + 1] * fu) * fv)


@dataclass
class Device:
    """A transistor of the design: per-um tables at its length, times its width.

    fringe is the outer fringe capacitance that the tables' one-finger device carries on each side of
    its gate and a device of several fingers lacks, in F.
    """
    kind: str
    width: np.ndarray
    slice: Slice
    fringe: np.ndarray | float = 0.0

    def __post_init__(self):
        # one width for every element: fold it and the fringe into the slice's coefficients
        self.folded = np.ndim(self.width) == 0 and np.ndim(self.fringe) == 0
        if self.folded:
            self.slice.fold(float(self.width), self.fringes(float(self.fringe)))

    @staticmethod
    def fringes(fringe):
        return {"id": 0.0, "cgg": -2 * fringe, "cgd": -fringe, "drain": -fringe}

    def current(self, vg, vd, vs, vb):
        """Current into the drain terminal's side from the source side, signed by the node voltages.

        For an NMOS it flows from vd to vs when vd > vs; for a PMOS from vs to vd when vs > vd.
        The tables hold VDS >= 0 only, so a reversed device swaps its drain and source.
        """
        if self.kind == "nmos":
            forward = vd >= vs
            high, low = np.where(forward, vd, vs), np.where(forward, vs, vd)
            magnitude = self.slice("id", vg - low, high - low, np.maximum(low - vb, 0.0))
            return np.where(forward, magnitude, -magnitude) * self.width
        forward = vs >= vd
        high, low = np.where(forward, vs, vd), np.where(forward, vd, vs)
        magnitude = self.slice("id", high - vg, high - low, np.maximum(vb - high, 0.0))
        return np.where(forward, magnitude, -magnitude) * self.width

    def operating(self, vg, vd, vs, vb, names=None):
        """The current as current() gives it, then cgg, cgd and the drain without its junction, in F,
        or the quantities of OPERATING that names asks for, in its order.

        The capacitances take the bias of the current's lookup. A reversed device conducts only a few
        mV across it, where drain and source are alike, so they are not swapped back.
        """
        names = names or OPERATING
        if self.kind == "nmos":
            forward = vd >= vs
            high, low = np.where(forward, vd, vs), np.where(forward, vs, vd)
            found = self.slice.operating(vg - low, high - low, np.maximum(low - vb, 0.0), names)
        else:
            forward = vs >= vd
            high, low = np.where(forward, vs, vd), np.where(forward, vd, vs)
            found = self.slice.operating(high - vg, high - low, np.maximum(vb - high, 0.0), names)
        return self.scaled(found, forward, names)

    def rail_operating(self, vg, vd, rail, names=None):
        """The quantities of operating() for a device whose source and body sit on a rail.

        A drain pushed past its rail by coupling makes the drain the source, and the device then pulls
        it back, so the current changes sign. The body's forward bias is not looked up.
        """
        names = names or OPERATING
        high, low = np.maximum(vd, rail), np.minimum(vd, rail)
        if self.kind == "nmos":
            found = self.slice.operating(vg - low, high - low, None, names)
            forward = vd >= rail
        else:
            found = self.slice.operating(high - vg, high - low, None, names)
            forward = vd <= rail
        return self.scaled(found, forward, names)

    def subset(self, keep):
        """The device of the elements that keep selects, where the elements have widths of their own."""
        if self.folded:
            return self
        return Device(self.kind, np.asarray(self.width)[keep], self.slice, np.asarray(self.fringe)[keep])

    def scaled(self, found, forward, names):
        if not self.folded:
            found = found * np.asarray(self.width)
            offset = self.fringes(np.asarray(self.fringe))
            found = [row + offset[name] for row, name in zip(found, names)]
        return tuple(np.where(forward, row, -row) if name == "id" else row for row, name in zip(found, names))


# junctions

Z1 = 0.34
Z2 = 0.38
MIN_FINGER = 0.15


def kit_junctions(width, fingers):
    """Drain and source junction area (um2) and perimeter (um) that the kit's model gives a schematic device."""
    finger = max(width / fingers, MIN_FINGER)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return {"drain": (area, perimeter), "source": (area, perimeter)}
    source = (finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2),
              2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2))
    return {"drain": (finger * Z2 / 2 * fingers, (finger + Z2) * fingers), "source": source}


# slices already blended, by tables, length and finger; each entry keeps its tables alive, so that an id
# is never reused for other tables while its entry stands. A device folds its own scale into its slice,
# so each takes a shallow copy, which shares the blended tables.
SLICES = {}
SLICES_KEPT = 4096


def table_slice(by_width, length, finger):
    key = (id(by_width), round(float(length), 9), round(float(finger), 9))
    found = SLICES.get(key)
    if found is None:
        if len(SLICES) >= SLICES_KEPT:
            SLICES.clear()
        found = SLICES[key] = (by_width, Slice(by_width, length, finger))
    return copy.copy(found[1])


def device(tables, size, widths=None, fingers_apart=False):
    """tables maps each kit device name to its tables by finger width: {name: {width: Table}}.

    fingers_apart takes the device as ng devices of one finger each, as an extracted netlist has it.
    """
    by_width = tables[kit.DEVICES[size["type"]]]
    width = np.asarray(size["w"] if widths is None else widths, dtype=float)
    fingers = size.get("ng", 1)
    fringe = 0.0 if fingers_apart else kit.fringe(size["type"]) * width * (1 - 1 / fingers)
    return Device(size["type"], width, table_slice(by_width, size["l"], size["w"] / fingers), fringe)
