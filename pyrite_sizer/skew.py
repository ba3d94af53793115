"""Elmore delay along one net of an extracted netlist, and the tap-to-tap skew of the transmitter.

The net's resistors give a conductance matrix in which the source terminals are shorted into one
driving point held at ground. Solving that matrix against the nodes' capacitances gives each node's
Elmore delay, the sum over nodes of transfer resistance times capacitance. A capacitor to another net
counts as grounded. Device gate and junction capacitance are not in the netlist and are left out, so
the delays are those of the wiring alone.
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

NETLIST = "build/extracted/uwb_tx.spice"
TAPS = range(9)

VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
CONTROL = (".subckt", ".ends", ".end")


class SkewError(Exception):
    pass


@dataclass
class Element:
    name: str
    first: str
    second: str
    value: float


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str


@dataclass
class Netlist:
    resistors: list
    capacitors: list
    devices: list
    path: str


@dataclass
class TapSkew:
    delays_ps: dict
    gates_ps: dict
    skew_ps: float


def net_of(node):
    """The net a node belongs to: extraction names a net's pieces net__piece."""
    return node.split("__")[0]


# netlist reading

def _value(field, where):
    match = VALUE.fullmatch(field)
    if not match:
        raise SkewError(f"{where}: not a value: {field}")
    value = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
    if not math.isfinite(value):
        raise SkewError(f"{where}: value not finite: {field}")
    if value < 0:
        raise SkewError(f"{where}: negative value: {field}")
    return value


def read_netlist(path):
    """Resistors, capacitors and MOS devices of a flat extracted netlist, node names in lower case.

    Every line must be a comment, .subckt, .ends, .end, an R, C or X line of the kit's MOS devices,
    or blank. A value is a number with at most a scale suffix (2.5f, 1k, 3meg), without unit letters.
    Anything else, continuation lines included, fails.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SkewError(f"cannot read netlist {path}: {error.strerror}") from None

    resistors, capacitors, devices = [], [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        where = f"{path}:{number}"
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if fields[0].lower() in CONTROL:
            continue
        if kind in "RC":
            if len(fields) != 4:
                raise SkewError(f"{where}: garbled {kind} line: {line.strip()[:80]}")
            element = Element(fields[0], fields[1].lower(), fields[2].lower(), _value(fields[3], where))
            if kind == "R":
                if element.value == 0:
                    raise SkewError(f"{where}: zero resistance: {line.strip()[:80]}")
                resistors.append(element)
            else:
                capacitors.append(element)
        elif kind == "X":
            if len(fields) < 6 or fields[5] not in (kit.NMOS, kit.PMOS):
                raise SkewError(f"{where}: not a MOS device line: {line.strip()[:80]}")
            drain, gate, source = (node.lower() for node in fields[1:4])
            devices.append(Device(fields[0], drain, gate, source, fields[5]))
        else:
            raise SkewError(f"{where}: unparsed line: {line.strip()[:80]}")
    return Netlist(resistors, capacitors, devices, str(path))


# Elmore delay

def elmore_delays(netlist, net, sources, sinks):
    """Elmore delay in s from the shorted source nodes to each sink node of one net, by sink node.

    Every piece of the net must reach the source nodes through the net's resistors.
    """
    net = net.lower()
    sources = {node.lower() for node in sources}
    sinks = [node.lower() for node in sinks]
    if not sources:
        raise SkewError(f"{netlist.path}: net {net} has no source terminals")
    if not sinks:
        raise SkewError(f"{netlist.path}: net {net} has no sink terminals")
    for node in sources | set(sinks):
        if net_of(node) != net:
            raise SkewError(f"{netlist.path}: terminal {node} is not on net {net}")

    # the net's elements
    resistors = [r for r in netlist.resistors if net in (net_of(r.first), net_of(r.second))]
    if not resistors:
        raise SkewError(f"{netlist.path}: net {net} has no resistors")
    for resistor in resistors:
        if net_of(resistor.first) != net_of(resistor.second):
            raise SkewError(f"{netlist.path}: {resistor.name} joins net {net} to {resistor.second}")
    load = {}
    for capacitor in netlist.capacitors:
        ends = [node for node in (capacitor.first, capacitor.second) if net_of(node) == net]
        if len(ends) == 2:
            raise SkewError(f"{netlist.path}: {capacitor.name} lies between two nodes of net {net}")
        if ends:
            load[ends[0]] = load.get(ends[0], 0.0) + capacitor.value
    terminals = {node for device in netlist.devices for node in (device.drain, device.gate, device.source)
                 if net_of(node) == net}

    # pieces reached from the driving point
    nodes = {node for r in resistors for node in (r.first, r.second)} | set(load) | terminals | sources | set(sinks)
    neighbours = {node: set() for node in nodes}
    for resistor in resistors:
        neighbours[resistor.first].add(resistor.second)
        neighbours[resistor.second].add(resistor.first)
    reached = set(sources)
    front = list(sources)
    while front:
        for other in neighbours[front.pop()] - reached:
            reached.add(other)
            front.append(other)
    floating = [node for node in sinks if node not in reached]
    if floating:
        raise SkewError(f"{netlist.path}: sink {floating[0]} of net {net} is not connected to the source "
                        f"terminals through resistors")
    floating = sorted(nodes - reached)
    if floating:
        raise SkewError(f"{netlist.path}: net {net} has a piece not connected to the source terminals "
                        f"through resistors: {', '.join(floating[:4])}")

    # conductance matrix with the driving point as ground
    inner = sorted(nodes - sources)
    index = {node: i for i, node in enumerate(inner)}
    conductance = np.zeros((len(inner), len(inner)))
    for resistor in resistors:
        i, j = index.get(resistor.first), index.get(resistor.second)
        g = 1.0 / resistor.value
        if i is not None:
            conductance[i, i] += g
        if j is not None:
            conductance[j, j] += g
        if i is not None and j is not None:
            conductance[i, j] -= g
            conductance[j, i] -= g
    capacitance = np.array([load.get(node, 0.0) for node in inner])
    delays = np.linalg.solve(conductance, capacitance) if inner else np.zeros(0)
    if not np.all(np.isfinite(delays)):
        raise SkewError(f"{netlist.path}: net {net} gave a non-finite delay")
    return {node: (float(delays[index[node]]) if node in index else 0.0) for node in sinks}


# tap skew of the transmitter

def tap_nets(k):
    """Tap k's net, the gate net of the buffer that drives it, and the drain net of its driver's first inverter."""
    buffer_gate = "xl_xib_c1" if k == 0 else f"xl_xs{k}_x"
    return f"s{k}", buffer_gate, f"xb_xd{k}_n1"


def _channel_terminals(netlist, gate_net, channel_net):
    """(model, gate node, channel node) of each device gated by gate_net with drain or source on channel_net."""
    found = []
    for device in netlist.devices:
        if net_of(device.gate) != gate_net:
            continue
        on_net = [node for node in (device.drain, device.source) if net_of(node) == channel_net]
        if len(on_net) == 2:
            raise SkewError(f"{netlist.path}: {device.name} has drain and source both on {channel_net}")
        if on_net:
            found.append((device.model, device.gate, on_net[0]))
    return found


def tap_terminals(netlist, k):
    """Source nodes (drains of the tap's buffer) and sink nodes by model (gates of driver k's first inverter)."""
    tap, buffer_gate, driver_drain = tap_nets(k)
    sources = _channel_terminals(netlist, buffer_gate, tap)
    sinks = _channel_terminals(netlist, tap, driver_drain)
    buffer = "XL.XIB MP2/MN2" if k == 0 else f"XL.XS{k} MBP/MBN"
    for model in (kit.PMOS, kit.NMOS):
        if not any(found[0] == model for found in sources):
            raise SkewError(f"{netlist.path}: tap {k}: no {model} source terminal on {tap} ({buffer}, gate {buffer_gate})")
        if not any(found[0] == model for found in sinks):
            raise SkewError(f"{netlist.path}: tap {k}: no {model} sink terminal on {tap} "
                            f"(XB.XD{k} MP1/MN1, drain {driver_drain})")
    gates = {model: sorted({gate for kind, gate, _ in sinks if kind == model}) for model in (kit.PMOS, kit.NMOS)}
    return {node for _, _, node in sources}, gates


def tap_skew(path=NETLIST, taps=TAPS):
    """Wiring delay in ps from each tap's buffer drains to its driver's first gates, and the skew in ps.

    A tap's delay is that of its later gate, PMOS or NMOS. The skew is the largest tap delay less the least.
    """
    netlist = read_netlist(path)
    delays, gates = {}, {}
    for k in taps:
        sources, sinks = tap_terminals(netlist, k)
        found = elmore_delays(netlist, tap_nets(k)[0], sources, sinks[kit.PMOS] + sinks[kit.NMOS])
        gates[k] = {model: max(found[node] for node in nodes) * 1e12 for model, nodes in sinks.items()}
        delays[k] = max(gates[k].values())
    if not delays:
        raise SkewError("no taps given")
    return TapSkew(delays, gates, max(delays.values()) - min(delays.values()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pyrite_sizer.skew")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    args = parser.parse_args(argv)
    try:
        result = tap_skew(args.netlist, TAPS)
    except SkewError as error:
        print(f"skew: {error}", file=sys.stderr)
        return 1
    for k, delay in result.delays_ps.items():
        gates = result.gates_ps[k]
        print(f"tap {k}: MP1 gate {gates[kit.PMOS]:.4f} ps, MN1 gate {gates[kit.NMOS]:.4f} ps, delay {delay:.4f} ps")
    print(f"tap_skew_ps = {result.skew_ps:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
