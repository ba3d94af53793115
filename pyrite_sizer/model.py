"""Stage-delay model of the delay line, from the operating-point tables.

The control cell's DC point is found by bisection on its inner nodes, one after the other. A stage's edge is
then integrated in time as a chain of two stages driven by a ramp. At every step the currents and
the capacitances come from the tables at each device's present bias, and the node moves follow
from the charges through the chain's capacitance matrix, in which the gate-drain capacitances
couple x to the input and to the output. t_stage is the delay of the second stage, whose input
has the line's own edge rate. All arithmetic runs on arrays, one element for each candidate or
operating point.
"""

import copy
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, pulse, spectrum
from .devices import STARVER, Z1, ModelError, device, kit_junctions

STEP_PS = 2.0
LIMIT_PS = 1500.0
SETTLE_LIMIT_PS = 6000.0
SETTLE_V = 1e-3
SETTLE_CHECK = 10
BISECTIONS = 32
DRIVER_RAMP_PS = 40.0


def load_tables(folder, corner, widths=None, extracted=False):
    """Every table of both devices at one corner, by kit device name and finger width.

    extracted takes the tables swept with pre_layout = 0, the devices of an extracted netlist.
    """
    from . import tables

    widths = widths or tables.WIDTHS
    layout = 0 if extracted else 1
    return {name: {width: tables.load_table(folder, name, corner, width=width, pre_layout=layout) for width in widths}
            for name in kit.DEVICES.values()}


# control cell

def bisect(function, low, high, count=BISECTIONS):
    """Root of a function that falls from positive at low to negative at high, element by element."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    low, high = np.broadcast_arrays(low, high)
    low, high = low.copy(), high.copy()
    for _ in range(count):
        middle = (low + high) / 2
        positive = function(middle) > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    return (low + high) / 2


@dataclass
class Bias:
    vbp: np.ndarray
    vbn: np.ndarray
    ls: np.ndarray
    i_ref: np.ndarray
    i_copy: np.ndarray
    i_shift: np.ndarray
    i_return: np.ndarray

    @property
    def i_supply(self):
        """Every branch that the control cell draws from its supply: the follower's load, the reference
        diode, the low-end return and the copy."""
        return self.i_ref + self.i_copy + self.i_shift + self.i_return


def chained(size, count, longest=None):
    """A chain of count equal segments in series on one gate, as (size, width) for device().

    Series devices on one gate and body share one channel, so in the gradual-channel picture the chain
    conducts as a single device of the summed length. Past the tables' longest length the current of a
    long channel falls as 1/L, so the device keeps the longest length and its width shrinks by that
    ratio; the finger width, which picks the tables, stays the drawn one.
    """
    from . import tables

    longest = longest or tables.LENGTHS[-1]
    length = size["l"] * count
    if length <= longest:
        return dict(size, l=length), size["w"]
    return dict(size, l=longest), size["w"] * longest / length


def control_cell(tables, cell, chains, vdd, vctrl):
    """DC point of the control cell at each VCTRL.

    MLS follows VCTRL up to ls on the current of its load MLB; MNB (gate ls) and MNT (gate VCTRL) sink
    the reference diode's current, and MPI returns current to VBP at the low end. chains gives the
    segment count of each chained device ([chain] of the design).
    """
    chains = chains or {}
    missing = [name for name in ("MLB", "MLS", "MNB", "MNT", "MPI", "MREFP", "MCPY", "MREFN") if name not in cell]
    if missing:
        raise ModelError(f"the control cell has no {', '.join(missing)}")
    c = {}
    for name, size in cell.items():
        count = int(chains.get(name, 1))
        if count < 1:
            raise ModelError(f"{name}: a chain of {count} segments")
        c[name] = device(tables, *chained(size, count))
    vctrl = np.asarray(vctrl, dtype=float)
    zero = np.zeros_like(vctrl)

    # the follower's source, between its load from VDD and its drain at VSS; its body is on VDD
    ls = bisect(lambda v: c["MLB"].current(0.0, v, vdd, vdd) - c["MLS"].current(vctrl, 0.0, v, vdd),
                vctrl, zero + vdd)

    # the reference diode's gate, where the sinks meet the reference and the return
    def excess(v):
        into = c["MREFP"].current(v, v, vdd, vdd) + c["MPI"].current(vctrl, v, vdd, vdd)
        out = c["MNB"].current(ls, v, 0.0, 0.0) + c["MNT"].current(vctrl, v, 0.0, 0.0)
        return into - out

    vbp = bisect(excess, zero, zero + vdd)

    # copy into the NMOS diode
    vbn = bisect(lambda v: c["MCPY"].current(vbp, v, vdd, vdd) - c["MREFN"].current(v, v, 0.0, 0.0),
                 zero, zero + vdd)

    return Bias(
        vbp=vbp, vbn=vbn, ls=ls,
        i_ref=c["MREFP"].current(vbp, vbp, vdd, vdd),
        i_copy=c["MCPY"].current(vbp, vbn, vdd, vdd),
        i_shift=c["MLB"].current(0.0, ls, vdd, vdd),
        i_return=c["MPI"].current(vctrl, vbp, vdd, vdd),
    )


# stage

@dataclass
class Loads:
    """Wiring capacitance of one stage's nets in F, and where known the drawn junctions on them.

    junctions maps (net, kind) to the summed junction area (um2) and perimeter (um) of that kind's
    drains and sources on the net; without it each device takes the kit's schematic defaults.
    fingers_apart says that the netlist has each finger as a device of its own, as an extracted
    netlist has, so that each finger keeps its whole gate fringe. x_in and x_out are the wiring from
    x to the stage's input and output, and np_in and nn_in from np and nn to its input, which the
    chain couples; x, np, nn and tap hold the rest.
    """
    x: float = 0.0
    np: float = 0.0
    nn: float = 0.0
    tap: float = 0.0
    junctions: dict | None = None
    fingers_apart: bool = False
    x_in: float = 0.0
    x_out: float = 0.0
    np_in: float = 0.0
    nn_in: float = 0.0


@dataclass
class Edge:
    t_stage: np.ndarray
    charge: np.ndarray


def stage_edge(tables, stage, tap_load, vdd, vbp, vbn, loads, falling=True, widths=None, charge=True,
               bias_capacitance=None):
    """Delay and supply charge of one stage for one clock edge, by integration over a two-stage chain.

    Every capacitance is taken from the tables at the present bias of its device. The gate-drain
    capacitances of the inverter and of the buffer, and the inverter's gate-source capacitances,
    couple the nodes they join, so each step solves the chain's capacitance matrix for the node moves.
    An element leaves the integration once both outputs have crossed VDD/2 and, with charge True,
    once its nodes have settled on their rails. With charge False it gives the same delay in fewer
    steps, and the charge is left as NaN.

    bias_capacitance, the capacitance on VBP and on VBN in F (bias_capacitance()), lets the bias
    lines move. Each starver's gate-drain capacitance pulls its bias line along with np or nn while
    the edge runs down the line, faster than the control cell restores it. A stage of the line sees
    on average the pull of PREDECESSORS stages before it, and the chain's first stage stands in for
    all of them, so its pull counts that many times. Without it the bias lines hold still.
    """
    # every element of the inputs runs as one of a flat array, so finished ones can leave the batch
    given = widths or {}
    vbp, vbn = np.asarray(vbp, dtype=float), np.asarray(vbn, dtype=float)
    held_bias = [np.asarray(c, dtype=float) for c in bias_capacitance] if bias_capacitance is not None else []
    shape = np.broadcast(vbp, vbn, *held_bias, *[np.asarray(value) for value in given.values()]).shape
    total = int(np.prod(shape))

    def flat(value):
        return np.broadcast_to(np.asarray(value, dtype=float), shape).ravel().copy()

    widths = {name: flat(value) for name, value in given.items()}
    d = {name: device(tables, size, widths.get(name), loads.fingers_apart) for name, size in stage.items()}
    load_p = device(tables, {"type": "pmos", "w": tap_load["wp"], "l": tap_load["l"]})
    load_n = device(tables, {"type": "nmos", "w": tap_load["wn"], "l": tap_load["l"]})
    vbp, vbn = flat(vbp), flat(vbn)
    held_bias = [flat(c) for c in held_bias]
    pull = np.array([PREDECESSORS, 1.0])[:, None]
    junction = NodeJunctions(tables, stage, vdd, loads.junctions, widths)

    # states of two stages, settled for the input level before the edge
    start_in = vdd if falling else 0.0
    x = np.full((2, total), 0.0 if falling else vdd)
    out = np.full((2, total), vdd if falling else 0.0)
    pnode = np.full((2, total), vdd)
    nnode = np.zeros((2, total))
    crossing = np.full((2, total), np.nan)
    drawn = np.zeros(total)
    dt = STEP_PS * 1e-12
    half = vdd / 2
    ramp = DRIVER_RAMP_PS * 1e-12

    # the third stage and the tap drivers hold their inner nodes where the edge found them, since the
    # second output crosses VDD/2 before they move much
    held = 0.0 if falling else vdd
    curves = {
        "x": junction.curves["x"], "np": junction.curves["np"], "nn": junction.curves["nn"],
        "tap": NodeCurve(vdd, junction.curves["tap"].values + gate_curve(load_p, vdd, held, vdd)
                         + gate_curve(load_n, vdd, held, 0.0) + loads.tap),
        "following": NodeCurve(vdd, gate_curve(d["MP"], vdd, held, vdd) + gate_curve(d["MN"], vdd, held, 0.0)
                               + loads.x_in + loads.np_in + loads.nn_in),
    }

    # every node ends on a rail: x and the output on opposite ones, np on VDD and nn on VSS
    final = {"x": vdd if falling else 0.0, "out": 0.0 if falling else vdd, "pnode": vdd, "nnode": 0.0}

    # results by element, and the elements still in the batch
    t_stage = np.full(total, np.nan)
    charges = np.full(total, np.nan)
    index = np.arange(total)
    finished = np.zeros(total, dtype=bool)

    def driver(t):
        return start_in + (vdd - 2 * start_in) * np.clip((t - 10e-12) / ramp, 0.0, 1.0)

    for n in range(int(SETTLE_LIMIT_PS / STEP_PS)):
        t = n * dt
        first = driver(t)
        vin = np.stack([np.broadcast_to(first, index.shape), out[0]])
        i_ps, gd_ps, c_ps = d["MPS"].rail_operating(vbp, pnode, vdd, STARVER)
        i_p, g_p, gd_p, c_p = d["MP"].operating(vin, x, pnode, vdd)
        i_n, g_n, gd_n, c_n = d["MN"].operating(vin, x, nnode, 0.0)
        i_ns, gd_ns, c_ns = d["MNS"].rail_operating(vbn, nnode, 0.0, STARVER)
        i_bp, g_bp, gd_bp, c_bp = d["MBP"].rail_operating(x, out, vdd)
        i_bn, g_bn, gd_bn, c_bn = d["MBN"].rail_operating(x, out, 0.0)
        drawn = drawn + (i_ps[1] + i_bp[1]) * dt

        # couplings: input to x, to np and to nn, and x to the output. The gate-source capacitance is
        # cgg less cgd, so it carries the gate-bulk part too, which is small once the device conducts.
        c_in = gd_p + gd_n + loads.x_in
        c_src_p = g_p - gd_p + loads.np_in
        c_src_n = g_n - gd_n + loads.nn_in
        c_buffer = gd_bp + gd_bn + loads.x_out

        # the rest of each node's capacitance, to the rails
        ground_x = (c_p - gd_p + c_n - gd_n + g_bp - gd_bp + g_bn - gd_bn + curves["x"](x) + loads.x)
        ground_p = c_ps + curves["np"](pnode) + loads.np
        ground_n = c_ns + curves["nn"](nnode) + loads.nn
        ground_out = c_bp - gd_bp + c_bn - gd_bn + curves["tap"](out)

        # np and nn follow their input alone, so they fold into the row of that input
        share_p = c_src_p / (ground_p + c_src_p)
        share_n = c_src_n / (ground_n + c_src_n)
        q_p = (i_ps - i_p) * dt
        q_n = (i_n - i_ns) * dt
        q_x = (i_p - i_n) * dt
        q_out = (i_bp - i_bn) * dt
        step_in = driver(t + dt) - first

        # tridiagonal rows over x1, out1, x2, out2: below, diagonal, above, charge
        b1, c1 = ground_x[0] + c_in[0] + c_buffer[0], -c_buffer[0]
        r1 = q_x[0] + c_in[0] * step_in
        a2, c2 = -c_buffer[0], -c_in[1]
        b2 = (ground_out[0] + c_buffer[0] + c_in[1] + c_src_p[1] * (1 - share_p[1])
              + c_src_n[1] * (1 - share_n[1]))
        r2 = q_out[0] + share_p[1] * q_p[1] + share_n[1] * q_n[1]
        a3, b3, c3 = -c_in[1], ground_x[1] + c_in[1] + c_buffer[1], -c_buffer[1]
        r3 = q_x[1]
        a4, b4 = -c_buffer[1], ground_out[1] + c_buffer[1] + curves["following"](out[1])
        r4 = q_out[1]

        # forward sweep, then back substitution
        b2 = b2 - a2 * c1 / b1
        r2 = r2 - a2 * r1 / b1
        b3 = b3 - a3 * c2 / b2
        r3 = r3 - a3 * r2 / b2
        b4 = b4 - a4 * c3 / b3
        r4 = r4 - a4 * r3 / b3
        move_out2 = r4 / b4
        move_x2 = (r3 - c3 * move_out2) / b3
        move_out1 = (r2 - c2 * move_x2) / b2
        move_x1 = (r1 - c1 * move_out1) / b1

        move_in = np.stack([np.broadcast_to(step_in, index.shape), move_out1])
        move_p = (q_p + c_src_p * move_in) / (ground_p + c_src_p)
        move_n = (q_n + c_src_n * move_in) / (ground_n + c_src_n)
        pnode = pnode + move_p
        nnode = nnode + move_n
        if held_bias:
            vbp = vbp + (pull * gd_ps * move_p).sum(axis=0) / held_bias[0]
            vbn = vbn + (pull * gd_ns * move_n).sum(axis=0) / held_bias[1]
        x = x + np.stack([move_x1, move_x2])
        new_out = out + np.stack([move_out1, move_out2])
        crossed = np.isnan(crossing) & ((out - half) * (new_out - half) <= 0) & (new_out != out)
        fraction = np.where(crossed, (half - out) / np.where(new_out != out, new_out - out, 1.0), 0.0)
        crossing = np.where(crossed, t + fraction * dt, crossing)
        out = new_out

        # the supply charge keeps flowing after the output crosses VDD/2, most of it at slow edges
        if n % SETTLE_CHECK == 0:
            done = ~finished & ~np.isnan(crossing).any(axis=0)
            if charge:
                nodes = {"x": x, "out": out, "pnode": pnode, "nnode": nnode}
                for name, level in final.items():
                    done &= np.all(np.abs(nodes[name] - level) < SETTLE_V, axis=0)
            t_stage[index[done]] = (crossing[1, done] - crossing[0, done]) * 1e12
            if charge:
                charges[index[done]] = drawn[done]
            finished |= done
            if finished.all():
                break

            # drop the finished elements once they make a tenth of the batch
            if finished.sum() * 10 >= finished.size:
                keep = ~finished
                index, finished = index[keep], finished[keep]
                x, out, pnode, nnode = x[:, keep], out[:, keep], pnode[:, keep], nnode[:, keep]
                crossing = crossing[:, keep]
                drawn, vbp, vbn = drawn[keep], vbp[keep], vbn[keep]
                held_bias = [c[keep] for c in held_bias]
                d = {name: dev.subset(keep) for name, dev in d.items()}
                curves = {name: curve.subset(keep) for name, curve in curves.items()}
        if t > LIMIT_PS * 1e-12 and np.isnan(crossing).any():
            raise ModelError(f"a stage did not switch within {LIMIT_PS:g} ps (the line stops at this bias)")
    else:
        if np.isnan(crossing).any():
            raise ModelError(f"a stage did not switch within {SETTLE_LIMIT_PS:g} ps (the line stops at this bias)")
        raise ModelError(f"a stage's nodes did not settle within {SETTLE_V * 1e3:g} mV of the rails in "
                         f"{SETTLE_LIMIT_PS:g} ps")
    return Edge(t_stage=t_stage.reshape(shape), charge=charges.reshape(shape))


def junction_curves(by_width, length, vdd):
    """Junction capacitance per um2 of area and per um of perimeter against reverse bias, as two callables.

    A table's device is one finger of width w with the kit's defaults, area w Z1 and perimeter
    2 (w + Z1), so its junction per um of width is ca Z1 + 2 cp (1 + Z1 / w). Two widths give ca and
    cp, at each VDS step of the tables, where the drain junction sees VDS as its reverse bias.
    """
    narrow, wide = 1.0, 4.0
    for width in (narrow, wide):
        if width not in by_width:
            raise ModelError(f"junction coefficients need tables at {narrow:g} and {wide:g} um fingers")
    grid = by_width[narrow].grid
    reverse = grid.vds[grid.vds <= vdd + 1e-9]
    values = {width: np.asarray(by_width[width].lookup(vdd / 2, reverse, 0.0, length)["cjd"], dtype=float)
              for width in (narrow, wide)}
    perimeter = (values[narrow] - values[wide]) / (2 * Z1 * (1 / narrow - 1 / wide))
    area = (values[narrow] - 2 * perimeter * (1 + Z1 / narrow)) / Z1
    return (lambda v: np.interp(v, reverse, area)), (lambda v: np.interp(v, reverse, perimeter))


def node_geometry(stage, drawn=None, widths=None):
    """Junction area (um2) and perimeter (um) on the stage's nodes x, np, nn and its tap, by device kind."""
    widths = widths or {}
    nodes = ("x", "np", "nn", "tap")
    if drawn is not None:
        return {node: {kind: drawn.get((node, kind), (0.0, 0.0)) for kind in ("nmos", "pmos")} for node in nodes}

    # terminals of each node: (device, side)
    terminals = {
        "x": [("MP", "drain"), ("MN", "drain")],
        "np": [("MPS", "drain"), ("MP", "source")],
        "nn": [("MNS", "drain"), ("MN", "source")],
        "tap": [("MBP", "drain"), ("MBN", "drain")],
    }
    found = {}
    for node, ends in terminals.items():
        found[node] = {"nmos": (0.0, 0.0), "pmos": (0.0, 0.0)}
        for name, side in ends:
            size = stage[name]
            scale = np.asarray(widths.get(name, size["w"]), dtype=float) / size["w"]
            area, perimeter = kit_junctions(size["w"], size["ng"])[side]
            old = found[node][size["type"]]
            found[node][size["type"]] = (old[0] + area * scale, old[1] + perimeter * scale)
    return found


def junction_length(stage, kind):
    # a junction does not depend on the gate length, so any length of the stage serves
    return min(size["l"] for size in stage.values() if size["type"] == kind)


class NodeCurve:
    """A capacitance that depends on one node's voltage alone, tabulated on even steps from 0 to VDD.

    values holds the capacitance at voltages(vdd) on its last axis, and one row for each element
    where the sizes differ between elements.
    """

    STEP = 0.0125

    @classmethod
    def voltages(cls, vdd):
        return np.linspace(0.0, vdd, int(np.ceil(vdd / cls.STEP)) + 1)

    def __init__(self, vdd, values):
        self.values = np.asarray(values, dtype=float)
        self.count = self.values.shape[-1]
        self.step = vdd / (self.count - 1)
        self.rows = np.arange(self.values.shape[0]) * self.count if self.values.ndim == 2 else 0

        # value and slope of each step, side by side, for one gather
        flat = self.values.reshape(-1, self.count)
        pairs = np.stack([flat[:, :-1], np.diff(flat, axis=1)], axis=-1)
        self.pairs = np.concatenate([pairs, pairs[:, -1:]], axis=1).reshape(-1, 2)

    def __call__(self, voltage):
        u = np.clip(voltage / self.step, 0, self.count - 1.000001)
        i = u.astype(np.intp)
        found = np.take(self.pairs, i + self.rows, axis=0)
        return found[..., 0] + (u - i) * found[..., 1]

    def subset(self, keep):
        """The curve of the elements that keep selects, where the elements have rows of their own."""
        if self.values.ndim < 2:
            return self
        return NodeCurve(self.step * (self.count - 1), self.values[keep])


class NodeJunctions:
    """Junction capacitance of each node of a stage at the node's voltage, in F.

    An NMOS junction sees the node voltage as its reverse bias and a PMOS junction VDD less it. The
    sum over both kinds is tabulated on even voltage steps, one table for each node.
    """

    def __init__(self, tables, stage, vdd, drawn=None, widths=None):
        curves = {kind: junction_curves(tables[kit.DEVICES[kind]], junction_length(stage, kind), vdd)
                  for kind in ("nmos", "pmos")}
        volts = NodeCurve.voltages(vdd)
        reverse = {"nmos": volts, "pmos": vdd - volts}
        self.curves = {}
        for node, kinds in node_geometry(stage, drawn, widths).items():
            total = 0.0
            for kind, (area, perimeter) in kinds.items():
                ca, cp = curves[kind]
                area, perimeter = np.asarray(area, dtype=float), np.asarray(perimeter, dtype=float)
                total = total + ca(reverse[kind]) * area[..., None] + cp(reverse[kind]) * perimeter[..., None]
            self.curves[node] = NodeCurve(vdd, total)

    def __call__(self, node, voltage):
        return self.curves[node](voltage)


def gate_curve(dev, vdd, drain, rail):
    """cgg of a device whose source sits on a rail and whose drain is held, against its gate voltage,
    with one row for each element when the device's width differs between them."""
    volts = NodeCurve.voltages(vdd)
    found = dev.rail_operating(volts[:, None], drain, rail, ("cgg",))[0]
    return np.moveaxis(found, 0, -1) if found.shape[-1] > 1 else found[:, 0]


# the line

LINE_STAGES = 8
PREDECESSORS = (LINE_STAGES - 1) / 2


def bias_capacitance(tables, design, vdd, bias, fingers_apart=False):
    """Capacitance on VBP and on VBN at the DC point, in F: the decoupling devices, every starver's gate
    and the gates of the control cell's mirrors.

    The drains of the control cell's long devices add a few fF against some pF and are left out.
    """
    cells = design["cell"]
    stage, control = cells["uwb_stage"], cells["uwb_ctrl"]
    decap = cells.get("uwb_decap", {})
    missing = [name for name in ("MCP", "MCN") if name not in decap]
    if missing:
        raise ModelError(f"the decoupling cell has no {', '.join(missing)}")

    def gate(size, vg, vd, rail):
        return device(tables, size, None, fingers_apart).rail_operating(vg, vd, rail)[1]

    vbp, vbn = bias.vbp, bias.vbn
    c_vbp = (gate(decap["MCP"], vbp, vdd, vdd) + LINE_STAGES * gate(stage["MPS"], vbp, vdd, vdd)
             + gate(control["MREFP"], vbp, vbp, vdd) + gate(control["MCPY"], vbp, vbn, vdd))
    c_vbn = (gate(decap["MCN"], vbn, 0.0, 0.0) + LINE_STAGES * gate(stage["MNS"], vbn, 0.0, 0.0)
             + gate(control["MREFN"], vbn, vbn, 0.0))
    return c_vbp, c_vbn


@dataclass
class Prediction:
    vctrl: np.ndarray
    t_stage_ps: np.ndarray
    t_stage_rise_ps: np.ndarray
    bias: Bias
    switched_charge: np.ndarray
    bias_charge: np.ndarray

    @property
    def charge_per_period(self):
        return self.switched_charge + self.bias_charge


def line(tables, design, vdd, vctrl, loads=None, period=1e-6, charge=True):
    """t_stage of both edges and the line's supply charge per clock period at each VCTRL.

    With charge False only the falling edge runs, to its crossings, and the rising t_stage and the
    switched charge are NaN.
    """
    loads = loads or Loads()
    cells = design["cell"]
    vctrl = np.asarray(vctrl, dtype=float)
    bias = control_cell(tables, cells["uwb_ctrl"], design.get("chain", {}), vdd, vctrl)
    held = bias_capacitance(tables, design, vdd, bias, loads.fingers_apart)
    fall = stage_edge(tables, cells["uwb_stage"], design["tap_load"], vdd, bias.vbp, bias.vbn, loads, True,
                      charge=charge, bias_capacitance=held)
    if not charge:
        empty = np.full(np.shape(fall.t_stage), np.nan)
        return Prediction(vctrl, fall.t_stage, empty, bias, empty, bias.i_supply * period)
    rise = stage_edge(tables, cells["uwb_stage"], design["tap_load"], vdd, bias.vbp, bias.vbn, loads, False,
                      bias_capacitance=held)
    switched = LINE_STAGES * (fall.charge + rise.charge)
    return Prediction(vctrl, fall.t_stage, rise.t_stage, bias, switched, bias.i_supply * period)


# the transmitter

# gate leakage of an NMOS capacitor at VGS = 1.2 V at tt, per um2 of gate: 89.2 nA for 100 um by 2 um in
# a .op of the kit's model (tests/test_model.py repeats it); the PMOS and bias capacitors leak far less
NMOS_GATE_LEAK = 4.46e-10

# supply step in V over which the line's t_stage is differenced
SUPPLY_STEP = 0.05

# NMOS capacitors of the design that hold a whole supply across their gate: (cell, device)
SUPPLY_CAPACITORS = (("uwb_tx", "MCDD"), ("uwb_decap", "MCL"))


@dataclass
class Transmitter:
    """Predicted figures of the transmitter at each VCTRL, the pulse's as the benches name them."""
    line: Prediction
    figures: dict
    pulses: object

    def __getitem__(self, name):
        return self.figures[name]


def leakage_current(design, vdd, nominal=1.2):
    """Gate leakage of the supply capacitors, scaled as the square of the supply from its value at 1.2 V."""
    total = 0.0
    for cell, name in SUPPLY_CAPACITORS:
        size = design["cell"].get(cell, {}).get(name)
        if size is not None:
            total += size["w"] * size["l"] * NMOS_GATE_LEAK
    return total * (vdd / nominal) ** 2


def transmitter(tables, design, vdd, vctrl, loads=None, period=1e-6, energy=True, t_stage_ps=None):
    """The line's t_stage, then the bridge's pulse and its spectrum figures, vpp and, with energy, the
    supply energy of one whole clock period (both edges, the bias and the capacitors' leakage) at each VCTRL.

    t_stage_ps, where given, replaces the line's own (a line predicted with other tables or wiring).
    """
    prediction = line(tables, design, vdd, vctrl, loads, period, charge=energy)
    own = prediction.t_stage_ps
    if t_stage_ps is not None:
        prediction.t_stage_ps = np.asarray(t_stage_ps, dtype=float)

    # the line's t_stage against its supply, for the bounce of the shared VSS during the pulse
    lower = line(tables, design, vdd - SUPPLY_STEP, vctrl, loads, period, charge=False)
    slope = (lower.t_stage_ps / own - 1) / SUPPLY_STEP
    pulses = pulse.bridge_pulses(tables, design, vdd, prediction.t_stage_ps, supply_slope=slope)
    names = ("fc_ghz", "bw3_mhz", "psd_peak_dbm", "psd_uwb_dbm", "psd_gps_dbm", "sub_pulses")
    figures = {name: [] for name in names + ("vpp_mv",)}
    start, stop = spectrum.window_bounds(pulse.T_FALL + 0.5e-9)
    inside = (pulses.time >= start) & (pulses.time <= stop)
    for k in range(prediction.t_stage_ps.size):
        port = pulses.port[:, k]
        found = spectrum.summary(pulses.time, port, pulse.T_FALL + 0.5e-9, source="model pulse")
        for name in names:
            figures[name].append(float(found[name]))
        figures["vpp_mv"].append(float(port[inside].max() - port[inside].min()) * 1e3)
    figures = {name: np.array(values) for name, values in figures.items()}
    figures["t_stage_ps"] = prediction.t_stage_ps
    figures["i_bias_ua"] = prediction.bias.i_supply * 1e6
    figures["pulse_ps"] = (8 * prediction.t_stage_ps + (pulses.drivers.t_ramp + pulses.drivers.c_ramp) / 2 * 1e12)
    if energy:
        vddl_charge = prediction.charge_per_period
        vdd_charge = pulses.drivers.charge + pulses.bridge_charge + leakage_current(design, vdd) * period
        figures["energy_pj"] = (vdd * vddl_charge + vdd * vdd_charge) * 1e12
    return Transmitter(prediction, figures, pulses)


# wiring from an extracted netlist

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([a-zA-Z]*)\s*$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def capacitors(path):
    """The capacitors of an extracted netlist as (net, net, F)."""
    found = []
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines, 1):
        if not line[:1] in "Cc":
            continue
        match = CAPACITOR.match(line.strip())
        if not match or match.group(4).lower() not in SCALE:
            raise ModelError(f"{path}:{number}: unparsed capacitor line: {line.strip()}")
        value = float(match.group(3)) * SCALE[match.group(4).lower()]
        found.append((match.group(1).split("__")[0], match.group(2).split("__")[0], value))
    if not found:
        raise ModelError(f"{path}: no capacitors, so not an extracted netlist")
    return found


def net_capacitance(path):
    """Wiring capacitance of each net of an extracted netlist, coupling counted on both sides, in F."""
    totals = {}
    for first, second, value in capacitors(path):
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def net_couplings(path):
    """Coupling capacitance between each pair of nets of an extracted netlist, by the pair in sorted order, in F."""
    pairs = {}
    for first, second, value in capacitors(path):
        if first != second:
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + value
    return pairs


DEVICE = re.compile(r"^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(sg13_lv_nmos|sg13_lv_pmos)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=([0-9.eE+-]+)([a-zA-Z]*)")


def net_junctions(path):
    """Summed drain and source junction area (um2) and perimeter (um) on each net, by device kind."""
    totals = {}
    kinds = {kit.NMOS: "nmos", kit.PMOS: "pmos"}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line.strip())
        if not match:
            raise ModelError(f"{path}:{number}: unparsed device line: {line.strip()}")
        drain, source, model_name, rest = match.groups()
        values = {}
        for key, number_text, unit in PARAMETER.findall(rest):
            scale = {"": 1.0, "u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15}.get(unit.lower())
            if scale is None:
                raise ModelError(f"{path}:{number}: unknown unit in {key}={number_text}{unit}")
            values[key] = float(number_text) * scale
        missing = [key for key in ("ad", "pd", "as", "ps") if key not in values]
        if missing:
            raise ModelError(f"{path}:{number}: device without {', '.join(missing)}")
        for node, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            key = (node.split("__")[0], kinds[model_name])
            old = totals.get(key, (0.0, 0.0))
            totals[key] = (old[0] + area * 1e12, old[1] + perimeter * 1e6)
    return totals


LINE_INSTANCE = "xl_"


def line_net(net):
    """A net's name as the line's own extraction gives it, from the line's or the transmitter's.

    Names are compared in lower case, since the transmitter's flat extraction writes the taps in lower
    case, and the line's instance XL is taken off the front of its inner nets.
    """
    net = net.lower()
    return net[len(LINE_INSTANCE):] if net.startswith(LINE_INSTANCE) else net


def stage_loads(totals, stages=range(2, 8), junctions=None, couplings=None):
    """Mean wiring, and drawn junctions and couplings where given, of the inner stages' nets.

    The first stage sees the input buffer and the last an open S8, so they are left out. couplings
    (net_couplings()) takes the wiring from x to the stage's input and output, and from np and nn to
    its input, out of the totals, so that the model couples those nets through it.
    """
    names = {"x": "xs{}_x", "np": "xs{}_np", "nn": "xs{}_nn", "tap": "s{}"}
    totals = {line_net(net): value for net, value in totals.items()}
    if junctions is not None:
        junctions = {(line_net(net), kind): value for (net, kind), value in junctions.items()}
    if couplings is not None:
        couplings = {tuple(sorted(line_net(net) for net in pair)): value for pair, value in couplings.items()}

    def mean(node):
        found = [names[node].format(k) for k in stages]
        missing = [name for name in found if name not in totals]
        if missing:
            raise ModelError(f"extracted netlist has no wiring on {', '.join(missing)}")
        return float(np.mean([totals[name] for name in found]))

    drawn = None
    if junctions is not None:
        drawn = {}
        for node, pattern in names.items():
            for kind in ("nmos", "pmos"):
                parts = [junctions.get((pattern.format(k), kind), (0.0, 0.0)) for k in stages]
                drawn[(node, kind)] = (float(np.mean([p[0] for p in parts])), float(np.mean([p[1] for p in parts])))
        if not any(area for area, _ in drawn.values()):
            raise ModelError("extracted netlist has no junctions on the stages' nets")
    coupled = dict.fromkeys(("x_in", "x_out", "np_in", "nn_in"), 0.0)
    if couplings is not None:
        ends = {"x_in": ("xs{}_x", -1), "x_out": ("xs{}_x", 0), "np_in": ("xs{}_np", -1), "nn_in": ("xs{}_nn", -1)}
        for name, (pattern, shift) in ends.items():
            coupled[name] = float(np.mean([couplings.get(tuple(sorted((pattern.format(k), f"s{k + shift}"))), 0.0)
                                           for k in stages]))
    return Loads(x=mean("x") - coupled["x_in"] - coupled["x_out"], np=mean("np") - coupled["np_in"],
                 nn=mean("nn") - coupled["nn_in"], tap=mean("tap") - sum(coupled.values()), junctions=drawn,
                 fingers_apart=True, **coupled)


# against the bench

@dataclass
class Comparison:
    corner: str
    vctrl: np.ndarray
    predicted: np.ndarray
    measured: np.ndarray
    predicted_bias_ua: float
    measured_bias_ua: float

    @property
    def error_pct(self):
        return (self.predicted - self.measured) / self.measured * 100


def bench_figures(path):
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line: {line.strip()}") from None
        if not equals:
            raise ModelError(f"{path}:{number}: unparsed line: {line.strip()}")
    return figures


def compare_with_bench(tables_by_corner, design, corners, runs, points=2):
    """Model t_stage against the vcdl bench's logs, using each run's own extracted wiring.

    points is the count of the bench's one-shot runs (bench.LINE_POINTS), from 0.2 V to VDD - 0.2 V.
    """
    results = []
    for corner in corners:
        folder = Path(runs) / corner.name
        log, netlist = folder / "command.log", folder / "cells.spice"
        for path in (log, netlist):
            if not path.is_file():
                raise ModelError(f"{path}: missing, so {corner.name} cannot be compared")
        figures = bench_figures(log)
        try:
            measured = np.array([figures[f"t_stage_{k}_ps"] for k in range(1, points + 1)])
            measured_bias = figures["i_bias_ua"]
        except KeyError as missing:
            raise ModelError(f"{log}: no figure {missing}") from None
        vctrl = np.linspace(0.2, corner.vdd - 0.2, points)
        loads = stage_loads(net_capacitance(netlist), junctions=net_junctions(netlist),
                            couplings=net_couplings(netlist))
        prediction = line(tables_by_corner[corner.name], design, corner.vdd, vctrl, loads)
        results.append(Comparison(corner.name, vctrl, prediction.t_stage_ps, measured,
                                  float(prediction.bias.i_supply[-1] * 1e6), measured_bias))
    return results


def largest_error(results):
    """The comparison point with the largest error magnitude: corner, VCTRL and error in %."""
    if not results:
        raise ModelError("nothing was compared")
    worst = max(results, key=lambda r: np.max(np.abs(r.error_pct)))
    k = int(np.argmax(np.abs(worst.error_pct)))
    return worst.corner, float(worst.vctrl[k]), float(worst.error_pct[k])


def comparison_markdown(results, command, limit_pct=10.0):
    worst_corner, worst_vctrl, worst_error = largest_error(results)
    lines = [
        f"<!-- Generated by `{command}`; do not edit. -->",
        "# Stage-delay model against ngspice",
        "",
        f"Made by `{command}` from the tables of `python3 -m pyrite_sizer.cli tables --jobs 7` and the logs "
        "of the bench vcdl left by `signoff run signoff/uwb_tx.toml`, which ran on the extracted netlist of "
        "uwb_vcdl. The model takes each corner's wiring from that run's own extracted netlist (the mean of "
        "stages 2 to 7). The table gives the model's error on the falling-edge t_stage, in percent, at the "
        f"{results[0].vctrl.size} VCTRL points from 0.2 V to VDD - 0.2 V in equal steps that the bench ran.",
        "",
        "| corner | " + " | ".join(f"p{k}" for k in range(1, results[0].vctrl.size + 1))
        + " | bias model (uA) | bias bench (uA) |",
        "|---|" + "---|" * (results[0].vctrl.size + 2),
    ]
    for r in results:
        lines.append(f"| {r.corner} | " + " | ".join(f"{e:+.1f}" for e in r.error_pct)
                     + f" | {r.predicted_bias_ua:.2f} | {r.measured_bias_ua:.2f} |")
    over = [(r.corner, float(v), float(e)) for r in results for v, e in zip(r.vctrl, r.error_pct)
            if abs(e) > limit_pct]
    lines += [
        "",
        f"Largest error: {worst_error:+.1f} % at {worst_corner}, VCTRL = {worst_vctrl:.3f} V. "
        f"{len(over)} of {sum(r.vctrl.size for r in results)} points lie over {limit_pct:g} %.",
        "",
    ]
    return "\n".join(lines)
