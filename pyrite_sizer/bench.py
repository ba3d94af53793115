"""Command benches that signoff runs once for each corner and sample.

Each bench writes its own ngspice decks into $SIGNOFF_DIR, including $SIGNOFF_HEADER (models,
corner, temperature) and $SIGNOFF_NETLIST (the cells, extracted or schematic), and prints its
figures as `name = value`. A failed simulation or measurement exits non-zero.
"""
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import kit, model, ngspice, pulse, spectrum, tables
from .netlist import DesignError, load_design

VCTRL_POINTS = 9
# the line's one-shot runs at the ends of the control range, which the rows read; the two runs on the extracted
# line took 29 s of one core at tt on KLU (doc/design_review.rst, CI time)
LINE_POINTS = 2
# the clock falls at 0.5 ns and rises 4 ns later; at 290 ps a stage, the slowest edge of the corners, both
# edges reach S8 more than 1 ns before the stop
STOP_NS = 8.5
LINE_CLOCK_LOW_NS = 3
STEP_LIMIT_PS = 10

# the line clocked as the loop's replica is, at the VCTRL of the schematic transmitter's 3.6 GHz trim
CLOCKED_FREF_HZ = 0.9e9
CLOCKED_EDGES = 12
CLOCKED_EDGE_PS = 50
CLOCKED_START_PS = 500
# time after the last clock edge for it to reach S8, twice the line's delay of about 1 ns at the trim
CLOCKED_TAIL_NS = 2
CLOCKED_TRIM_GHZ = 3.6
# the rendered schematic of the transmitter, in which the clocked run finds its trim
TX_CELLS = "cells/uwb_tx.spice"


def sweep_points(vdd, count=VCTRL_POINTS):
    return np.linspace(0.2, vdd - 0.2, count)


def tap_loads(load, supply="vtap"):
    lines = []
    for k in range(9):
        lines.append(f"XLP{k} tl{k} S{k} {supply} {supply} sg13_lv_pmos w={load['wp']}u l={load['l']}u ng=1 m=1")
        lines.append(f"XLN{k} tl{k} S{k} 0 0 sg13_lv_nmos w={load['wn']}u l={load['l']}u ng=1 m=1")
        lines.append(f"CL{k} tl{k} 0 {load.get('cout_ff', 5)}f")
    return "\n".join(lines)


def line_deck(header, netlist, vdd, design, title, clock, control):
    """The line on its own supply VDDL, every tap loaded by a tap driver's input on a supply apart.

    The extracted line runs on KLU with the transmitter's node shunt: at tt its one-shot and clocked
    decks took 29 and 38 s against 66 and 69 s on the default solver, with t_stage within 0.13 ps
    (doc/design_review.rst, "CI time on the extracted transmitter").
    """
    taps = " ".join(f"S{k}" for k in range(9))
    solver = EXTRACTED_OPTIONS if is_extracted(netlist) else ""
    return f"""* delay line: {title}
.include {header}
.include {netlist}
{solver}

VDDL VDDL 0 {vdd}
VTAP vtap 0 {vdd}
VCTRL VCTRL 0 0.2
VCLK CLK 0 {clock}
XDUT CLK VCTRL {taps} VBN VBP VDDL 0 uwb_vcdl
{tap_loads(design['tap_load'])}

.control
set num_threads=1
set noaskquit
{control}
.endc
.end
"""


def vcdl_deck(header, netlist, vdd, design, count=LINE_POINTS):
    """t_stage of both clock edges at count VCTRL points from 0.2 V to VDD - 0.2 V, and the static bias
    current at VDD - 0.2 V, taken at the start of that point's run, which is its operating point."""
    points = sweep_points(vdd, count)
    half = vdd / 2
    measures = []
    for edge, word in (("fall", "FALL"), ("rise", "RISE")):
        for k in (0, 8):
            measures.append(f"meas tran t{edge}{k} WHEN v(S{k})={half:.4f} {word}=1")
    control = "\n".join([
        sweep_blocks(points, measures),
        "let bias = -i(VDDL)[0] * 1e6",
        'echo "RESULT i_bias_ua = $&bias"',
    ])
    return line_deck(header, netlist, vdd, design, "stage delay against VCTRL",
                     f"PULSE({vdd} 0 0.5n 1n 1n {LINE_CLOCK_LOW_NS}n 1u)", control)


def clocked_deck(header, netlist, vdd, design, vctrl, name="clocked.txt"):
    """The line clocked at FREF; S0 and S8 are written for the edge times."""
    period = 1 / CLOCKED_FREF_HZ
    clock = clocked_source(vdd, period)
    stop = CLOCKED_START_PS * 1e-12 + CLOCKED_EDGES * period + CLOCKED_TAIL_NS * 1e-9
    control = "\n".join([
        "set wr_vecnames",
        "set numdgt=12",
        f"alter VCTRL dc = {vctrl:.6f}",
        f"tran 1p {stop * 1e9:.4f}n 0 {STEP_LIMIT_PS}p",
        f"wrdata {name} v(S0) v(S8)",
    ])
    return line_deck(header, netlist, vdd, design, f"clocked at {CLOCKED_FREF_HZ / 1e9:g} GHz", clock, control)


def clocked_source(vdd, period, edges=CLOCKED_EDGES):
    """A clock of exactly edges falling edges at FREF, which then stays low, so S8 can fall no more often."""
    edge = CLOCKED_EDGE_PS * 1e-12
    points = [(0.0, vdd)]
    for n in range(edges):
        fall = CLOCKED_START_PS * 1e-12 + n * period
        points += [(fall, vdd), (fall + edge, 0.0)]
        if n < edges - 1:
            points += [(fall + period / 2, 0.0), (fall + period / 2 + edge, vdd)]
    return "PWL(" + " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points) + ")"


def falling_crossings(time, voltage, level):
    """Times at which the voltage falls through the level, interpolated between samples."""
    above = voltage >= level
    k = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[k] + (voltage[k] - level) / (voltage[k] - voltage[k + 1]) * (time[k + 1] - time[k])


def clocked_edges(path, vdd, edges=CLOCKED_EDGES):
    """t_stage in ps of each of the first clock edges, from the falling crossings of S0 and S8 in a wrdata file.

    The n-th fall of S8 belongs to the n-th fall of S0. A line whose rising edge is much slower than
    its falling one shrinks the clock's high pulse from stage to stage until S8 drops it, and then S8
    falls fewer times. Only the edges that came through are returned, so a short list means lost edges.
    """
    data = spectrum.read_wrdata(path)
    lower = [name.lower() for name in data.names or []]
    if "v(s0)" not in lower or "v(s8)" not in lower:
        raise BenchError(f"{path}: no columns v(S0) and v(S8)")
    first = falling_crossings(data.time, data.values[:, lower.index("v(s0)")], vdd / 2)
    last = falling_crossings(data.time, data.values[:, lower.index("v(s8)")], vdd / 2)
    if first.size < edges:
        raise BenchError(f"{path}: S0 falls {first.size} times, fewer than the {edges} clock edges")
    count = min(last.size, edges)
    return [float((last[k] - first[k]) / 8 * 1e12) for k in range(count)]


def sweep_blocks(points, measures):
    blocks = []
    for k, vc in enumerate(points, 1):
        blocks.append(f"alter VCTRL dc = {vc:.4f}")
        blocks.append(f"tran 2p {STOP_NS}n 0 {STEP_LIMIT_PS}p")
        blocks.extend(measures)
        blocks.append("let tsf = (tfall8 - tfall0) / 8 * 1e12")
        blocks.append("let tsr = (trise8 - trise0) / 8 * 1e12")
        blocks.append(f'echo "RESULT t_stage_fall_{k} = $&tsf"')
        blocks.append(f'echo "RESULT t_stage_rise_{k} = $&tsr"')
    return "\n".join(blocks)


def line_sweep(env, design_path="designs/uwb_tx.toml"):
    """The line's one-shot runs at the ends of the control range and its static bias current."""
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    deck = vcdl_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, load_design(design_path))
    output = ngspice.run(deck, folder, "vcdl.sp", tolerate=klu_warnings(deck))
    names = ["i_bias_ua"] + [f"t_stage_{e}_{k}" for e in ("fall", "rise") for k in range(1, LINE_POINTS + 1)]
    return vcdl_figures(ngspice.results(output, names))


def vcdl(env, design_path="designs/uwb_tx.toml"):
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    design = load_design(design_path)
    figures = line_sweep(env, design_path)

    # the line clocked at FREF, at the VCTRL of the schematic transmitter's 3.6 GHz trim
    vctrl = transmitter_trim(env, vdd, CLOCKED_TRIM_GHZ, folder / "trim")
    (folder / "clocked.txt").unlink(missing_ok=True)
    deck = clocked_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, design, vctrl)
    ngspice.run(deck, folder, "clocked.sp", tolerate=klu_warnings(deck))
    figures.update(clocked_figures(clocked_edges(folder / "clocked.txt", vdd), vctrl))
    return figures


def transmitter_trim(env, vdd, target, folder, netlist=TX_CELLS):
    """VCTRL at which the schematic transmitter's pulse has the target fc: the pulse bench's scan over the
    control range, a run at the VCTRL interpolated from it, and one secant step through the runs nearest
    the target.

    At these trims the extracted line's t_stage is 102 to 121 ps over the corners, not the 136 ps of
    0.98 / (2 fc): the extracted devices carry shorter gate overlaps than the schematic's, and the
    extracted wiring gives back only part of that (doc/design_review.rst, "The line's t_stage and the
    pulse's fc"), so the trim is found on the schematic transmitter.
    """
    low, high = VCTRL_MARGIN, vdd - VCTRL_MARGIN
    tx = dict(env, SIGNOFF_NETLIST=str(Path(netlist).resolve()))
    points = list(np.linspace(low, high, SCAN_POINTS))
    scan = simulate_pulses(tx, vdd, points, folder, "scan")
    fc = [figures["fc_ghz"] for figures in scan]
    guess, reached = interpolate_vctrl(points, fc, target)
    if not reached:
        raise BenchError(f"the schematic transmitter's fc spans {min(fc):.4g} to {max(fc):.4g} GHz over VCTRL = "
                         f"{low:.4g} to {high:.4g} V, so {target:g} GHz is out of reach")
    check = simulate_pulses(tx, vdd, [guess], folder, "check")[0]["fc_ghz"]
    return secant_vctrl(list(zip(points, fc)) + [(guess, check)], target, low, high)


def clocked_figures(t_stage, vctrl, edges=CLOCKED_EDGES):
    """The count of clock edges through the line and, when all came through, the change of t_stage in percent.

    The change is a magnitude, from the first edge to the last.
    """
    t_stage = [float(value) for value in t_stage]
    if not all(math.isfinite(value) and value > 0 for value in t_stage):
        raise BenchError(f"clocked t_stage must be positive: {t_stage}")
    figures = {"clocked_vctrl_v": vctrl, "clocked_edges": float(len(t_stage))}
    if len(t_stage) >= max(edges, 2):
        figures.update({
            "t_stage_first_ps": t_stage[0],
            "t_stage_last_ps": t_stage[edges - 1],
            "t_stage_drift_pct": abs(t_stage[edges - 1] - t_stage[0]) / t_stage[0] * 100,
        })
    return figures


def vcdl_figures(found, count=LINE_POINTS):
    fall = [found[f"t_stage_fall_{k}"] for k in range(1, count + 1)]
    rise = [found[f"t_stage_rise_{k}"] for k in range(1, count + 1)]
    figures = {f"t_stage_{k}_ps": value for k, value in enumerate(fall, 1)}
    figures.update({f"t_stage_rise_{k}_ps": value for k, value in enumerate(rise, 1)})
    figures["t_stage_low_ps"] = fall[0]
    figures["t_stage_high_ps"] = fall[-1]
    figures["falling_steps"] = float(all(b < a for a, b in zip(fall, fall[1:])))
    figures["i_bias_ua"] = found["i_bias_ua"]
    return figures


# transmitter benches

DESIGN = "designs/uwb_tx.toml"
LIMITS = "signoff/uwb_tx.limits.toml"
TABLES = "build/tables"

T_FALL = 1e-9
EDGE = 1e-9
# the falling clock edge, at its 50 % point, which the spectrum window is placed from
EDGE_MIDDLE = T_FALL + EDGE / 2
SHORT_STOP_NS = 5.2
# The short runs of the pulse, sweep and spectrum benches: ngspice's truncation-error control, tightened to
# trtol = 0.3 from its default of 7, sets the step through the pulse, under a 50 ps limit for the quiet
# stretches. On the extracted transmitter, against a 2 ps limit at tt (VCTRL = 0.368 V), ff_1v30_m40 (0.2 V)
# and ss_1v10_80 (0.9 V), fc came out 5.6, 4.0 and 9.3 MHz low and vpp 0.3, 0.5 and 0.2 % low, with 433, 498
# and 391 time points; a fixed 5 ps limit gave 1056 time points and fc 2 MHz low at tt, and a fixed 10 ps limit
# 537 points and fc 10, 12 and 17.5 MHz low (doc/design_review.rst, "CI time on the extracted transmitter").
SHORT_TRTOL = 0.3
SHORT_STEP_LIMIT_PS = 50
PERIOD = 1e-6
PERIOD_STEP_LIMIT_NS = 1
# ngspice's own reltol; at the tt 3.6 GHz trim a 1e-4 run gave 26.305 pJ and this one 26.319 pJ (+0.05 %)
# in 55 % of the time (doc/design_review.rst, CI time)
ENERGY_RELTOL = 1e-3
ENERGY_TRTOL = 1
LOAD_OHM = 50
LEG_CAP_FF = 150
BOND_NH = 1
BOND_OHM = 0.1
VCTRL_MARGIN = 0.2

SCAN_POINTS = 5
TARGETS_GHZ = (3.6, 3.9, 4.2)
FC_TOLERANCE_GHZ = 0.02

# Time points this close to the ends of the period count as on them.
TIME_TOLERANCE = 1e-15

EXTRACTED = re.compile(r"^(Rw|Cw)\S*\s", re.M)
# One short run of the extracted transmitter took 2326 s with ngspice's default solver and 160 s with
# KLU, with the same figures to four digits (doc/design_review.rst, "The extracted transmitter"). The
# shunt of 1e11 ohm (10 pS) at every node gives the inner nodes of stacks and chains that are off at the
# operating point a path to ground. With 1e12 ohm the operating point failed at some sweep points (the 8th
# at ss_1v10_m40 in a CI run, the 9th at fs_1v20_27 in a scratch study of the 63 sweep points); with 1e11
# ohm all 63 converged on the same extraction (doc/design_review.rst, "CI time on the extracted
# transmitter").
EXTRACTED_OPTIONS = ".option klu rshunt=1e11"
PULSE_FIGURES = ("sub_pulses", "fc_ghz", "bw3_mhz", "psd_peak_dbm", "psd_uwb_dbm", "psd_gps_dbm")
WORST = {
    "sub_pulses": min, "vpp_mv": min, "bw3_mhz": min, "psd_peak_dbm": min,
    "psd_uwb_dbm": max, "psd_gps_dbm": max, "energy_pj": max,
}


class BenchError(Exception):
    pass


def supply_voltage(env):
    vdd = float(env["SIGNOFF_VDD"])
    if not (math.isfinite(vdd) and vdd > 2 * VCTRL_MARGIN):
        raise BenchError(f"SIGNOFF_VDD = {env['SIGNOFF_VDD']} leaves no VCTRL range")
    return vdd


def clock_source(vdd, falling=True, period=PERIOD):
    """The clock with 1 ns edges; it starts high and falls at T_FALL, or the reverse."""
    high, low = (vdd, 0) if falling else (0, vdd)
    width = period / 2 - EDGE
    return f"PULSE({high} {low} {T_FALL * 1e9:g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n {width * 1e9:g}n {period * 1e9:g}n)"


def tx_deck(header, netlist, vdd, title, saves, blocks, clock=None, nodesets=""):
    """A deck of the transmitter on its port load, with control blocks that alter VCTRL and run.

    VDD, VDDL and the VSS return each pass a bond-wire model, which belongs to the bench, and the
    supply currents are those of the sources outside it. nodesets are .nodeset lines that start each
    operating point's Newton iteration.
    """
    clock = clock or clock_source(vdd)
    solver = EXTRACTED_OPTIONS if is_extracted(netlist) else ""
    return f"""* transmitter: {title}
.include {header}
.include {netlist}
{solver}
{nodesets}

VDD vdd_source 0 {vdd}
LVDD vdd_source vdd_wire {BOND_NH}n
RVDD vdd_wire VDD {BOND_OHM}
VDDL vddl_source 0 {vdd}
LVDDL vddl_source vddl_wire {BOND_NH}n
RVDDL vddl_wire VDDL {BOND_OHM}
LVSS VSS vss_wire {BOND_NH}n
RVSS vss_wire 0 {BOND_OHM}
VCTRL VCTRL 0 {VCTRL_MARGIN}
VCLK CLK 0 {clock}
XDUT CLK VCTRL OUTP OUTN VBN VBP VDDL VDD VSS uwb_tx
RLOAD OUTP OUTN {LOAD_OHM}
CLOADP OUTP VSS {LEG_CAP_FF}f
CLOADN OUTN VSS {LEG_CAP_FF}f

.control
set num_threads=1
set noaskquit
set wr_vecnames
set numdgt=12
save {saves}
{blocks}
.endc
.end
"""


def short_tran(step_limit_ps=SHORT_STEP_LIMIT_PS):
    """The control lines of one short run: the truncation-error control and the transient."""
    return f"option trtol={SHORT_TRTOL:g}\ntran 1p {SHORT_STOP_NS}n 0 {step_limit_ps}p"


def pulse_block(vctrl, name, step_limit_ps=SHORT_STEP_LIMIT_PS):
    return "\n".join([
        f"alter VCTRL dc = {vctrl:.6f}",
        short_tran(step_limit_ps),
        "let port = v(OUTP) - v(OUTN)",
        f"wrdata {name} port",
        "destroy all",
    ])


SUPPLIES = ("VDD", "VDDL")


def energy_control(name, period=PERIOD, step_limit=PERIOD_STEP_LIMIT_NS * 1e-9, supplies=SUPPLIES):
    """Control lines that run one whole clock period and write the current drawn from each supply source.

    At ngspice's default tolerances a 1 ns step limit lets the step grow through the clock edges,
    and on an earlier design the supply charge came out 0.6 % to 7 % off a 2 ps run; trtol = 1 with
    reltol = 1e-4 held it within 0.02 %. With the default reltol of 1e-3 and trtol = 1 the present
    transmitter's energy at the tt 3.6 GHz trim moved by 0.05 % against reltol = 1e-4, and on the
    stand-in of tests/test_tx_bench.py the 1 ns run fell 0.57 % under a 2 ps one (a listed miss of
    the slow test, whose limit is 0.2 %).
    """
    lets = [f"let {supply.lower()}_current = -i({supply})" for supply in supplies]
    return "\n".join([
        f"option reltol={ENERGY_RELTOL:g} trtol={ENERGY_TRTOL:g}",
        f"tran 1p {period * 1e9:g}n 0 {step_limit * 1e12:g}p",
        *lets,
        f"wrdata {name} " + " ".join(f"{supply.lower()}_current" for supply in supplies),
        "destroy all",
    ])


def fresh_names(folder, label, count):
    """Names of the waveform files of a run, with any left by an earlier run removed."""
    folder.mkdir(parents=True, exist_ok=True)
    names = [f"{label}_{k}.txt" for k in range(1, count + 1)]
    for name in names:
        (folder / name).unlink(missing_ok=True)
    return names


def klu_warnings(deck):
    """The warnings that a run may pass: KLU's singular-matrix lines where the deck runs on KLU, else none."""
    return ngspice.KLU_SINGULAR if EXTRACTED_OPTIONS in deck.splitlines() else None


def simulate_pulses(env, vdd, points, folder, label, step_limit_ps=SHORT_STEP_LIMIT_PS, nodesets=""):
    """Figures of one short pulse run at each VCTRL, all in one ngspice run."""
    folder = Path(folder)
    names = fresh_names(folder, label, len(points))
    blocks = "\n".join(pulse_block(vctrl, name, step_limit_ps) for vctrl, name in zip(points, names))
    deck = tx_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, f"{label} pulses", "v(OUTP) v(OUTN)", blocks,
                   nodesets=nodesets)
    ngspice.run(deck, folder, f"{label}.sp", tolerate=klu_warnings(deck))
    return [pulse_figures(folder / name) for name in names]


def simulate_energies(env, vdd, points, folder, label="period", nodesets=""):
    """Supply energy in pJ over one whole clock period at each VCTRL, all in one ngspice run."""
    folder = Path(folder)
    names = fresh_names(folder, label, len(points))
    blocks = "\n".join(f"alter VCTRL dc = {vctrl:.6f}\n{energy_control(name)}" for vctrl, name in zip(points, names))
    saves = " ".join(f"i({supply})" for supply in SUPPLIES)
    deck = tx_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, f"{label} energy", saves, blocks,
                   nodesets=nodesets)
    ngspice.run(deck, folder, f"{label}.sp", tolerate=klu_warnings(deck))
    return [period_energy(folder / name, {supply: vdd for supply in SUPPLIES}) for name in names]


# Nodes that the bench's own sources set, which take no nodeset.
DRIVEN_NODES = ("vdd_source", "vddl_source", "vctrl", "clk")
OPERATING_POINT = re.compile(r"^(\S+) = (\S+)$")


def read_operating_point(path):
    """Node voltages from ngspice's `print all` of an operating point; branch currents and the models'
    inner nodes (names with #) are left out. A missing or empty file or an unparsed line fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"operating point {path}: {error.strerror}") from None
    voltages = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = OPERATING_POINT.match(line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"operating point {path} line {number}: {line.strip()!r} is not `name = value`")
        if "#" not in match.group(1):
            voltages[match.group(1)] = value
    if not voltages:
        raise BenchError(f"operating point {path} holds no node voltage")
    return voltages


def nodeset_lines(voltages):
    """.nodeset lines for every node but those that the bench's sources set."""
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in voltages.items()
                     if name.lower() not in DRIVEN_NODES)


def seed_nodesets(env, vdd, vctrl, folder, label="seed", schematic=TX_CELLS):
    """Nodesets for an extracted transmitter from the schematic's operating point at one VCTRL.

    Run from its default start, an operating point of the extracted transmitter needs gmin stepping,
    over 800 Newton iterations and some 30 s of one core. With each piece of an extracted net started
    at its schematic net's voltage it took 7 iterations and 4 s, and the schematic's own operating point
    about 4 s more (doc/design_review.rst, "CI time on the extracted transmitter").
    A schematic deck takes none, since its operating point is cheap.
    """
    if not is_extracted(env["SIGNOFF_NETLIST"]):
        return ""
    voltages = operating_point(dict(env, SIGNOFF_NETLIST=str(Path(schematic).resolve())), vdd, vctrl, folder, label)
    ports, nodes = extracted_nodes(env["SIGNOFF_NETLIST"])
    return nodeset_lines(extracted_voltages(voltages, ports, nodes))


def extracted_nodes(path, cell="uwb_tx"):
    """The ports and the inner nodes of a cell's subcircuit in a flat netlist, in lower case.

    Only resistors, capacitors and subcircuit instances are read, which is all that Magic writes;
    another element, a missing cell or an instance without a subcircuit name fails. Dot lines other
    than .subckt and .ends carry no nodes and are passed over.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"netlist {path}: {error.strerror}") from None
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and statements:
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((number, line))
    ports, nodes, inside = None, set(), False
    for number, line in statements:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].startswith(".ends"):
            inside = False
        elif words[0].startswith("."):
            continue
        elif inside and words[0][0] in "rc" and len(words) >= 4:
            nodes.update(words[1:3])
        elif inside and words[0][0] == "x":
            named = [word for word in words[1:] if "=" not in word]
            if len(named) < 2:
                raise BenchError(f"netlist {path} line {number}: an instance without nodes and subcircuit")
            nodes.update(named[:-1])
        elif inside:
            raise BenchError(f"netlist {path} line {number}: {line.strip()[:60]!r} is no resistor, capacitor "
                             "or instance")
    if ports is None:
        raise BenchError(f"netlist {path}: no subcircuit {cell}")
    return ports, sorted(nodes - set(ports))


def extracted_voltages(voltages, ports, nodes, instance="xdut"):
    """Each extracted node's voltage from the schematic's operating point, by its net's name.

    Magic names a piece of net x1/n as x1_n__SUFFIX, and a port's pieces as PORT__SUFFIX; the schematic
    prints that net as INSTANCE.x1.n. A node whose net the schematic lacks takes no voltage. The top
    nodes (the bench's own and the ports) keep their schematic voltages.
    """
    nets = {name[len(instance) + 1:].replace(".", "_"): value for name, value in voltages.items()
            if name.startswith(instance + ".")}
    top = {name: value for name, value in voltages.items() if not name.startswith(instance + ".")}
    found = {}
    for node in nodes:
        net = node.split("__")[0]
        value = top.get(net) if net in ports else nets.get(net)
        if value is not None:
            found[f"{instance}.{node}"] = value
    if nodes and not found:
        raise BenchError(f"none of the {len(nodes)} extracted nodes has a net in the schematic's operating point")
    return {**top, **found}


def operating_point(env, vdd, vctrl, folder, label, nodesets=""):
    """Node voltages of the transmitter's operating point at one VCTRL, started from the given nodesets."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{label}_op.txt"
    (folder / name).unlink(missing_ok=True)
    block = f"alter VCTRL dc = {vctrl:.6f}\nop\nprint all > {name}"
    deck = tx_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, f"{label} operating point", "all", block,
                   nodesets=nodesets)
    ngspice.run(deck, folder, f"{label}.sp", tolerate=klu_warnings(deck))
    return read_operating_point(folder / name)


# figures of one run

def pulse_figures(path):
    """Spectrum figures and vpp of the port voltage in a waveform file."""
    time, voltage = spectrum.read_waveform(path, "port", t_fall=EDGE_MIDDLE)
    found = spectrum.summary(time, voltage, EDGE_MIDDLE, source=str(path))
    figures = {name: found[name] for name in PULSE_FIGURES}
    figures["vpp_mv"] = vpp_mv(time, voltage, EDGE_MIDDLE)
    return figures


def vpp_mv(time, voltage, t_fall):
    """Peak-to-peak port voltage in mV over the spectrum's window: the highest sample less the lowest."""
    start, stop = spectrum.window_bounds(t_fall)
    inside = np.asarray(voltage)[(np.asarray(time) >= start) & (np.asarray(time) <= stop)]
    if inside.size < 2:
        raise BenchError(f"{inside.size} samples inside the window, too few for a peak-to-peak voltage")
    return float(inside.max() - inside.min()) * 1e3


def supply_energy(time, current, vdd, start=0.0, stop=PERIOD, source="supply current"):
    """vdd times the charge drawn between start and stop, in J, by the trapezoidal rule."""
    time, current = spectrum.check_waveform(time, current, source)
    if time[0] > start + TIME_TOLERANCE or time[-1] < stop - TIME_TOLERANCE:
        raise BenchError(f"{source}: data run from {time[0]:.9g} to {time[-1]:.9g} s, "
                         f"not over the whole of {start:.9g} to {stop:.9g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return vdd * float(np.trapezoid(np.interp(times, time, current), times))


def period_energy(path, voltages):
    """Energy in pJ over the whole period: each supply's voltage times the charge drawn from it, summed.

    voltages maps each supply source's name to its voltage; the file holds a column NAME_current for each.
    """
    if not voltages:
        raise BenchError("no supply to take the energy of")
    total = 0.0
    for supply, voltage in voltages.items():
        time, current = spectrum.read_waveform(path, f"{supply.lower()}_current")
        total += supply_energy(time, current, voltage, source=f"{path} ({supply})")
    return total * 1e12


# design values

def read_design(path=DESIGN):
    """The design file as plain tables; the benches check only the values they use."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: design file not found")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


def bridge_weights(design):
    """The eight window weights, from [bridge] or [cell.uwb_bridge]; both, if given, must agree."""
    places = {"[bridge]": design.get("bridge"), "[cell.uwb_bridge]": design.get("cell", {}).get("uwb_bridge")}
    found = {}
    for label, table in places.items():
        if isinstance(table, dict) and "weights" in table:
            found[label] = pulse.window_weights(table["weights"])
    if not found:
        raise DesignError("the design has no weights in [bridge] or [cell.uwb_bridge]")
    first, *others = found.values()
    if any(not np.array_equal(first, other) for other in others):
        raise DesignError(f"the weights in {' and '.join(found)} differ")
    return first


def fixed_vctrl(design, vdd):
    value = design.get("bench", {}).get("vctrl_fixed")
    if value is None:
        raise DesignError("the design has no vctrl_fixed in [bench]")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= vdd:
        raise DesignError(f"vctrl_fixed = {value!r} is not a voltage from 0 to {vdd:g} V")
    return float(value)


# sweep

def is_extracted(netlist):
    return bool(EXTRACTED.search(Path(netlist).read_text()))


def find_corner(name, limits=LIMITS):
    corners = {corner.name: corner for corner in tables.read_corners(limits)}
    if name not in corners:
        raise BenchError(f"corner {name} is not in {limits}")
    return corners[name]


def model_fc_sweep(env, design, vdd, points, tables_folder=TABLES, limits=LIMITS):
    """The sizing model's fc at each VCTRL: its t_stage, then the spectrum of the bridge's pulse."""
    bridge_weights(design)
    corner = find_corner(env["SIGNOFF_CORNER"], limits)
    netlist = env["SIGNOFF_NETLIST"]
    extracted = is_extracted(netlist)
    loads = model.Loads()
    if extracted:
        loads = model.stage_loads(model.net_capacitance(netlist), junctions=model.net_junctions(netlist),
                                  couplings=model.net_couplings(netlist))
    line_tables = model.load_tables(tables_folder, corner, extracted=extracted)
    if not extracted:
        found = model.transmitter(line_tables, design, vdd, points, loads, energy=False)
        return [float(fc) for fc in found["fc_ghz"]]

    # the bridge takes the schematic tables, since only the line is extracted
    prediction = model.line(line_tables, design, vdd, points, loads, charge=False)
    found = model.transmitter(model.load_tables(tables_folder, corner), design, vdd, points, energy=False,
                              t_stage_ps=prediction.t_stage_ps)
    return [float(fc) for fc in found["fc_ghz"]]


def rising(values):
    return float(all(b > a for a, b in zip(values, values[1:])))


def sweep_figures(simulated, predicted, counts):
    """Figures of the sweep from the simulated and predicted fc and the sub-pulses at each point."""
    simulated = [float(value) for value in simulated]
    predicted = [float(value) for value in predicted]
    counts = [float(value) for value in counts]
    if len(simulated) < 2 or not len(simulated) == len(predicted) == len(counts):
        raise BenchError(f"{len(simulated)} simulated and {len(predicted)} predicted points and {len(counts)} "
                         "sub-pulse counts do not make a sweep")
    if not all(math.isfinite(value) and value > 0 for value in simulated + predicted):
        raise BenchError(f"fc must be positive: simulated {simulated}, predicted {predicted}")
    if not all(math.isfinite(value) and value >= 1 for value in counts):
        raise BenchError(f"sub-pulse counts must be whole numbers from 1: {counts}")
    errors = [abs(p - s) / s * 100 for s, p in zip(simulated, predicted)]
    figures = {
        "sub_pulses": min(counts),
        "fc_low_ghz": simulated[0],
        "fc_high_ghz": simulated[-1],
        "monotonic": rising(simulated),
        "fc_model_error_pct": max(errors),
    }
    for k, (s, p, count) in enumerate(zip(simulated, predicted, counts), 1):
        figures[f"fc_{k}_ghz"] = s
        figures[f"fc_model_{k}_ghz"] = p
        figures[f"sub_pulses_{k}"] = count
    return figures


def sweep(env, design_path=DESIGN):
    return run_sweep(env, read_design(design_path))


def run_sweep(env, design, tables_folder=TABLES):
    vdd = supply_voltage(env)
    points = sweep_points(vdd)

    # the model first, so that missing tables fail before any simulation
    predicted = model_fc_sweep(env, design, vdd, points, tables_folder)

    folder = Path(env["SIGNOFF_DIR"]) / "sweep"
    nodesets = seed_nodesets(env, vdd, points[len(points) // 2], folder)
    found = simulate_pulses(env, vdd, points, folder, "sweep", nodesets=nodesets)
    return sweep_figures([figures["fc_ghz"] for figures in found], predicted,
                         [figures["sub_pulses"] for figures in found])


# spectrum

def spectrum_bench(env, design_path=DESIGN):
    vdd = supply_voltage(env)
    return run_spectrum(env, fixed_vctrl(read_design(design_path), vdd))


def run_spectrum(env, vctrl):
    vdd = supply_voltage(env)
    folder = Path(env["SIGNOFF_DIR"])
    nodesets = seed_nodesets(env, vdd, vctrl, folder / "seed")
    found = simulate_pulses(env, vdd, [vctrl], folder / "spectrum", "spectrum", nodesets=nodesets)[0]
    figures = {name: found[name] for name in ("sub_pulses", "fc_ghz", "psd_gps_dbm", "psd_uwb_dbm", "bw3_mhz")}
    figures["vctrl_v"] = vctrl
    return figures


# pulse: trims to three centre frequencies

def checked_points(vctrl, fc):
    vctrl = np.asarray(vctrl, dtype=float)
    fc = np.asarray(fc, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != fc.shape or vctrl.size < 2:
        raise BenchError(f"{vctrl.size} VCTRL and {fc.size} fc values do not make a scan")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(fc))):
        raise BenchError(f"scan holds a value that is not finite: VCTRL {vctrl}, fc {fc}")
    return vctrl, fc


def interpolate_vctrl(vctrl, fc, target):
    """VCTRL for a target fc, linear between the first two neighbouring scan points that bracket it.

    Returns the VCTRL and whether the scan reaches the target. A target beyond the scan's fc takes
    the scan point whose fc lies nearest, which is an end of the VCTRL range when fc rises.
    """
    vctrl, fc = checked_points(vctrl, fc)
    for k in range(vctrl.size - 1):
        low, high = sorted((fc[k], fc[k + 1]))
        if low <= target <= high and fc[k] != fc[k + 1]:
            share = (target - fc[k]) / (fc[k + 1] - fc[k])
            return float(vctrl[k] + share * (vctrl[k + 1] - vctrl[k])), True
    k = int(np.argmin(np.abs(fc - target)))
    return float(vctrl[k]), False


def secant_vctrl(known, target, low, high):
    """One secant step to the target fc through the two known (VCTRL, fc) points of nearest fc."""
    vctrl, fc = checked_points([point[0] for point in known], [point[1] for point in known])
    order = np.argsort(np.abs(fc - target), kind="stable")
    first = order[0]
    others = [k for k in order[1:] if fc[k] != fc[first]]
    if not others:
        raise BenchError(f"no two points of different fc for a secant step to {target:g} GHz")
    second = others[0]
    step = (target - fc[first]) * (vctrl[second] - vctrl[first]) / (fc[second] - fc[first])
    return float(np.clip(vctrl[first] + step, low, high))


def worst_of(trims, names=tuple(WORST)):
    """The worst of the trims' figures: the least sub-pulses, vpp, bw3 and PSD peak, the greatest PSDs and energy."""
    if not trims:
        raise BenchError("no trims to judge")
    worst = {}
    for name in names:
        pick = WORST[name]
        values = [float(trim[name]) for trim in trims]
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{name} is not finite in every trim: {values}")
        worst[name] = pick(values)
    return worst


def pulse_bench(env, design_path=DESIGN):
    vdd = supply_voltage(env)
    folder = Path(env["SIGNOFF_DIR"])
    low, high = VCTRL_MARGIN, vdd - VCTRL_MARGIN

    # first VCTRL of each trim from the sizing model's fc over the control range
    points = sweep_points(vdd)
    predicted = model_fc_sweep(env, read_design(design_path), vdd, points)
    trims = [{"target": target, "vctrl": interpolate_vctrl(points, predicted, target)[0], "figures": None}
             for target in TARGETS_GHZ]

    # confirming runs, each operating point started from the schematic's at the middle trim
    nodesets = seed_nodesets(env, vdd, trims[len(trims) // 2]["vctrl"], folder / "seed")
    confirmed = simulate_pulses(env, vdd, [trim["vctrl"] for trim in trims], folder / "confirm", "confirm",
                                nodesets=nodesets)
    for trim, figures in zip(trims, confirmed):
        trim["figures"] = figures
    counts = [figures["sub_pulses"] for figures in confirmed]

    # one secant step through the confirmed runs, keeping whichever run lies nearer its target
    known = [(trim["vctrl"], trim["figures"]["fc_ghz"]) for trim in trims]
    off = [trim for trim in trims if abs(trim["figures"]["fc_ghz"] - trim["target"]) > FC_TOLERANCE_GHZ]
    if off:
        steps = [secant_vctrl(known, trim["target"], low, high) for trim in off]
        rerun = simulate_pulses(env, vdd, steps, folder / "secant", "secant", nodesets=nodesets)
        counts += [figures["sub_pulses"] for figures in rerun]
        for trim, vctrl, figures in zip(off, steps, rerun):
            if abs(figures["fc_ghz"] - trim["target"]) < abs(trim["figures"]["fc_ghz"] - trim["target"]):
                trim["vctrl"], trim["figures"] = vctrl, figures

    # the rows are judged at the named fc, so a target that an end of the range cannot reach fails the bench
    for trim in trims:
        fc, target = trim["figures"]["fc_ghz"], trim["target"]
        beyond = (trim["vctrl"] >= high and fc < target) or (trim["vctrl"] <= low and fc > target)
        if abs(fc - target) > FC_TOLERANCE_GHZ and beyond:
            raise BenchError(f"fc = {target:g} GHz is out of reach: the run at VCTRL = {trim['vctrl']:.4g} V, an end "
                             f"of the range, gives {fc:.4g} GHz")

    # supply energy over one whole period, at the corners where the specification judges it
    names = tuple(WORST)
    if env["SIGNOFF_CORNER"] in energy_corners(env["SIGNOFF_CORNER"]):
        energies = simulate_energies(env, vdd, [trim["vctrl"] for trim in trims], folder / "period",
                                     nodesets=nodesets)
        for trim, energy in zip(trims, energies):
            trim["figures"] = dict(trim["figures"], energy_pj=energy)
    else:
        names = tuple(name for name in WORST if name != "energy_pj")

    figures = trim_figures(trims, counts, names)
    for k, vctrl in enumerate(interpolate_vctrl(points, predicted, target)[0] for target in TARGETS_GHZ):
        figures[f"trim{k + 1}_model_vctrl_v"] = vctrl
    return figures


def energy_corners(corner, limits=LIMITS, figure="pulse.energy_pj"):
    """The corners at which the specification's rows read the pulse bench's energy.

    A row without a corner list reads it at every corner. The whole-period run is the bench's longest,
    so it runs only where a row reads it. A limits file that is missing or garbled fails.
    """
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: cannot read the rows ({error})") from None
    corners = set()
    for row in data.get("spec", []):
        if row.get("figure") != figure:
            continue
        named = row.get("corners")
        if named is None:
            return {corner}
        if not isinstance(named, list) or not all(isinstance(name, str) for name in named):
            raise BenchError(f"{path}: row {row.get('name')} has corners {named!r}, not a list of names")
        corners.update(named)
    return corners


def trim_figures(trims, counts=(), names=tuple(WORST)):
    """The worst figures of the trims; sub_pulses is the least of the trims and of every other run's counts."""
    figures = worst_of([trim["figures"] for trim in trims], names)
    figures["sub_pulses"] = min([figures["sub_pulses"], *counts])
    for k, trim in enumerate(trims, 1):
        figures[f"trim{k}_vctrl_v"] = trim["vctrl"]
        figures[f"trim{k}_fc_ghz"] = trim["figures"]["fc_ghz"]
        for name in names:
            figures[f"trim{k}_{name}"] = trim["figures"][name]
    return figures


BENCHES = {"vcdl": vcdl, "sweep": sweep, "spectrum": spectrum_bench, "pulse": pulse_bench}
NEEDS = {"sweep": ("SIGNOFF_CORNER",)}
FAILURES = (ngspice.SimulationError, DesignError, OSError, ValueError, KeyError, BenchError,
            spectrum.SpectrumError, model.ModelError, tables.TableError, kit.KitError)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m pyrite_sizer.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    needed = ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") + NEEDS.get(argv[0], ())
    missing = [k for k in needed if not os.environ.get(k)]
    if missing:
        print(f"bench {argv[0]}: environment lacks {', '.join(missing)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](os.environ)
    except FAILURES as failure:
        print(f"bench {argv[0]}: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
