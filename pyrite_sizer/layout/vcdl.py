"""The delay line uwb_vcdl inside a guard ring.

The input buffer, the eight stages and the dummy load on S8 form one row. Above it lie the control
cell's two rows, which share first the line's VDDL rail and then one VSS tie, and the MOS decoupling
on top, which shares the upper control row's VDDL rail. Metal4 drops carry VBN and VBP from the
stages' tracks through every channel above, a Metal1 plate beside the control cell joins the VDDL
rails, and Metal4 straps join the VSS rails.
"""

import itertools
import tomllib
from pathlib import Path

import klayout.db as db

from . import mos
from .mos import Finger, Mos, nm, snap
from .row import EDGE, WIRE_PITCH, Row, frame_for
from .stage import Stage

STAGES = 8
MAX_PAIR_FINGERS = 16

# channel tracks from the bottom up; the signal runs through every cell of the line at one height,
# and the stage keeps VBN and VBP on tracks over its islands
STAGE_TRACKS = [("IN", "OUT")]
INBUF_TRACKS = [("CLK", "S0"), "c1"]
LOAD_TRACKS = ["S8", "x9"]
CTRL_TRACKS = ["VSS", "VBN", "VCTRL", "ls", "VBP"]
CTRL_UPPER_TRACKS = ["VBN", "VBP"]
DECAP_TRACKS = ["VBN", "VBP"]
SIGNAL = 0

# guard ring: side strips this far out from the rows, whose well runs on past their ends for NW.e
WELL_END = mos.NW_NTAP
RING_SIDE = WELL_END + mos.NW_PTAP + mos.TIE_ACTIV // 2

# tap stubs end this far below the line's VSS rail, out of the ring
TAP_BOTTOM = -1000

VDDL_PLATE = 2000  # least width of the VDDL plate beside the control cell
VSS_STRAP = 2000
VSS_PITCH = 10000


def load_sizes(design):
    """{cell: {device: {type, w, l, ng}}} and the segment counts {device: count} of [chain], from a design file."""
    with open(design, "rb") as handle:
        data = tomllib.load(handle)
    cells = data.get("cell", {})
    for name in ("uwb_inbuf", "uwb_stage", "uwb_ctrl", "uwb_decap"):
        if name not in cells:
            raise ValueError(f"{design}: no [cell.{name}] sizes")
    return cells, data.get("chain", {})


def transistor(sizes, name, drain, gate, source, label=None):
    """The device sized as sizes[name]; label names it in the layout when it is a copy of that size."""
    size = sizes[name]
    kind = {"nmos": "n", "pmos": "p"}[size["type"]]
    rail = "VDD" if kind == "p" else "VSS"
    return mos.device(kind, label or name, size["w"], size["l"], int(size.get("ng", 1)), drain, gate, source, rail)


def series(sizes, chains, name, drain, gate, source, segments=None, flip=False):
    """A device of [chain] as its segments on one island, or a plain transistor when it has no entry there.

    segments: the numbers of the segments drawn, from the drain end (all by default); drain and
    source are then the nets at the ends of that part. flip draws the source end on the left.
    """
    count = int(chains.get(name, 1))
    if count == 1:
        return transistor(sizes, name, drain, gate, source)
    size = sizes[name]
    if int(size.get("ng", 1)) != 1:
        raise ValueError(f"{name}: the segments of a chain have one finger each")
    kind = {"nmos": "n", "pmos": "p"}[size["type"]]
    rail = "VDD" if kind == "p" else "VSS"
    segments = segments or range(1, count + 1)
    return mos.chain(kind, name, size["w"], size["l"], segments, drain, gate, source, rail, flip)


def pair_sequence(count_a, count_b):
    """Finger order of a mirror pair, A B B A for two fingers each.

    Neighbouring fingers of different devices share a source, so a run of one device's fingers
    between the other's must be even. Of the orders that allow this we take the one whose two
    centroids lie closest, then the one with the most changes between the devices.
    """
    total = count_a + count_b
    if total > MAX_PAIR_FINGERS:
        raise ValueError(f"a mirror pair of {total} fingers is more than the {MAX_PAIR_FINGERS} that we interleave")
    best, best_score = None, None
    for places in itertools.combinations(range(total), count_a):
        order = ["B"] * total
        for place in places:
            order[place] = "A"
        runs = [len(list(group)) for _, group in itertools.groupby(order)]
        if any(run % 2 for run in runs[1:-1]):
            continue
        centre_a = sum(places) / count_a
        centre_b = (total * (total - 1) / 2 - sum(places)) / count_b
        score = (round(abs(centre_a - centre_b), 6), -(len(runs) - 1))
        if best_score is None or score < best_score:
            best, best_score = order, score
    return best


def common_centroid(sizes, first, second, drains, gate, source, tag):
    """Two devices with one gate and one source, interleaved by finger in one island, with a dummy at each end.

    drains: the drain nets of first and second. Neighbouring fingers of different devices share a
    source region, fingers of one device may share a drain region.
    """
    a, b = sizes[first], sizes[second]
    if a["type"] != b["type"]:
        raise ValueError(f"{first} and {second} are not of one type")
    widths = {nm(a["w"] / a["ng"]), nm(b["w"] / b["ng"])}
    if len(widths) != 1:
        raise ValueError(f"{first} and {second} need one finger width to share an island")
    width = widths.pop()
    kind = {"nmos": "n", "pmos": "p"}[a["type"]]
    rail = "VDD" if kind == "p" else "VSS"
    devices = {"A": (first, nm(a["l"]), drains[0]), "B": (second, nm(b["l"]), drains[1])}
    order = pair_sequence(int(a["ng"]), int(b["ng"]))

    fingers = [Finger(devices[letter][1], gate, devices[letter][0]) for letter in order]
    regions = None
    for start in (devices[order[0]][2], source):
        chain = [start]
        for letter in order:
            drain = devices[letter][2]
            if chain[-1] not in (drain, source):
                break
            chain.append(source if chain[-1] == drain else drain)
        else:
            regions = chain
            break
    if regions is None:
        raise ValueError(f"{first}/{second}: finger order {''.join(order)} cannot share its regions")
    pair = Mos(kind, f"{tag}_pair", width, fingers, regions, rail)

    length = max(nm(a["l"]), nm(b["l"]))
    dummies = [Mos(kind, f"{tag}_dummy{k}", width, [Finger(length, rail, "dummy")], [rail, rail], rail) for k in (1, 2)]
    return dummies[0], pair, dummies[1]


def inbuf_row(sizes):
    groups = [([transistor(sizes, "MP1", "c1", "CLK", "VDD")], [transistor(sizes, "MN1", "c1", "CLK", "VSS")]),
              ([transistor(sizes, "MP2", "S0", "c1", "VDD")], [transistor(sizes, "MN2", "S0", "c1", "VSS")])]
    return Row("uwb_inbuf", groups, INBUF_TRACKS, left={"CLK"}, right={"S0"})


def stage_row(sizes):
    p = (transistor(sizes, "MPS", "np", "VBP", "VDD"), transistor(sizes, "MP", "x", "IN", "np"),
         transistor(sizes, "MBP", "OUT", "x", "VDD"))
    n = (transistor(sizes, "MNS", "nn", "VBN", "VSS"), transistor(sizes, "MN", "x", "IN", "nn"),
         transistor(sizes, "MBN", "OUT", "x", "VSS"))
    return Stage("uwb_stage", p, n, STAGE_TRACKS)


def load_row(sizes):
    """The dummy inverter on S8, sized as the stage's switches, so that the last stage drives a stage's input."""
    groups = [([transistor(sizes, "MP", "x9", "S8", "VDD", label="MDP")],
               [transistor(sizes, "MN", "x9", "S8", "VSS", label="MDN")])]
    return Row("uwb_load", groups, LOAD_TRACKS, left={"S8"})


def ctrl_rows(sizes, chains, split):
    """The control cell's two rows, with the first split segments of MPI's chain in the lower one.

    The lower row holds the level shift, the sinks and MREFN, and the upper row the mirror pair and
    the rest of MPI. Where the chain is split, its inner node there runs on a track in both rows.
    """
    count = int(chains.get("MPI", 1))
    lower_p = [series(sizes, chains, "MLB", "ls", "VSS", "VDD"), transistor(sizes, "MLS", "VSS", "VCTRL", "ls")]
    upper_p = list(common_centroid(sizes, "MREFP", "MCPY", ("VBP", "VBN"), "VBP", "VDD", "mirror_p"))
    n = [series(sizes, chains, "MNB", "VBP", "ls", "VSS"), series(sizes, chains, "MNT", "VBP", "VCTRL", "VSS"),
         transistor(sizes, "MREFN", "VBN", "VBN", "VSS")]
    lower_tracks, upper_tracks = list(CTRL_TRACKS), list(CTRL_UPPER_TRACKS)
    if split == count:
        lower_p.append(series(sizes, chains, "MPI", "VBP", "VCTRL", "VDD"))
    elif split == 0:
        upper_p.append(series(sizes, chains, "MPI", "VBP", "VCTRL", "VDD", flip=True))
        upper_tracks.append("VCTRL")
    else:
        node = f"pi{split}"
        lower_p.append(series(sizes, chains, "MPI", "VBP", "VCTRL", node, range(1, split + 1)))
        upper_p.append(series(sizes, chains, "MPI", node, "VCTRL", "VDD", range(split + 1, count + 1), flip=True))
        lower_tracks.append(node)
        upper_tracks += ["VCTRL", node]
    lower = Row("uwb_ctrl", [(lower_p, n)], lower_tracks, right={"VCTRL"})
    upper = Row("uwb_ctrl_upper", [(upper_p, [])], upper_tracks)
    return lower, upper


def control_cell(sizes, chains):
    """The control cell's two rows, routed, at the split of MPI where the longer row is shortest."""
    best = None
    for split in range(int(chains.get("MPI", 1)) + 1):
        rows = ctrl_rows(sizes, chains, split)
        for row in rows:
            row.route(frame_for([row]))
        width = max(row.width for row in rows)
        if best is None or width < best[0]:
            best = (width, rows)
    return best[1]


def decap_row(sizes: dict) -> Row:
    """MCP over MCN and MCL. MCL's gate is on the VDD rail, so its column crosses the channel to it."""
    p = [transistor(sizes, "MCP", "VDD", "VBP", "VDD")]
    n = [transistor(sizes, "MCN", "VSS", "VBN", "VSS"), transistor(sizes, "MCL", "VSS", "VDD", "VSS")]
    return Row("uwb_decap", [(p, n)], DECAP_TRACKS)


def has_room(metals: dict, x0: int, x1: int, y0: int, y1: int) -> bool:
    """Whether a strap from x0 to x1 between the rails at y0 and y1 (nm) keeps Mn.e from other Metal2 to Metal4."""
    half = mos.RAIL // 2
    pads = [db.Box(x0, y - half, x1, y + half) for y in (y0, y1)]
    wanted = {mos.METAL2: pads, mos.METAL3: pads, mos.METAL4: [db.Box(x0, min(y0, y1) - half, x1, max(y0, y1) + half)]}
    for layer, boxes in wanted.items():
        for shape in boxes:
            near = db.Region(shape.enlarged(mos.MN_WIDE_SPACE, mos.MN_WIDE_SPACE))
            if not metals[layer].interacting(near).is_empty():
                return False
    return True


def strap_places(metals: dict, reach: int, y0: int, y1: int) -> list:
    """Left edges (nm) of the VSS straps between 0 and reach, one in each share of about VSS_PITCH.

    Each strap takes the free place nearest its share's middle. metals: the Metal2 to Metal4 drawn so far.
    """
    count = max(1, round(reach / VSS_PITCH))
    share = reach // count
    moves = sorted({sign * step * WIRE_PITCH for step in range(share // (2 * WIRE_PITCH) + 1) for sign in (1, -1)},
                   key=lambda move: (abs(move), move))
    places = []
    for k in range(count):
        middle = snap(k * share + (share - VSS_STRAP) / 2)
        for x0 in (middle + move for move in moves):
            if 0 <= x0 and x0 + VSS_STRAP <= reach and has_room(metals, x0, x0 + VSS_STRAP, y0, y1):
                places.append(x0)
                taken = db.Region(db.Box(x0, y0 - mos.RAIL, x0 + VSS_STRAP, y1 + mos.RAIL))
                metals = {layer: region + taken for layer, region in metals.items()}
                break
    if not places:
        raise ValueError("no room for a VSS strap from the decoupling row to the line")
    return places


def tap_stubs(cell: db.Cell, taps: list, signal_y: int, bottom: int = None) -> None:
    """Metal4 stubs from the signal track at each tap down past the ring's bottom strip.

    Args:
        taps: x of each tap on the signal track, nm.
        signal_y: height of the signal track, nm.
        bottom: lowest point of the stubs, nm; by default TAP_BOTTOM, below the ring.

    The tap drivers below the ring take the taps from here, so every tap leaves the line by the same path.
    """
    bottom = TAP_BOTTOM if bottom is None else bottom
    for x in taps:
        mos.via3(cell, x, signal_y)
        reach = mos.V3 // 2 + mos.V3_M4_ENDCAP
        mos.box(cell, mos.METAL4, x - mos.M4_WIDTH // 2, bottom, x + mos.M4_WIDTH // 2, signal_y + reach)


def insert_flat(top, cell, trans):
    """Place cell in top and flatten it there, so that its islands count as devices of top."""
    instance = top.insert(db.CellInstArray(cell.cell_index(), trans))
    instance.flatten(1)
    top.layout().delete_cell(cell.cell_index())


def free_x(preferred, low, high, taken):
    """The x nearest preferred, in wire pitches, within [low, high] and M4.b clear of the Metal4 wires at taken."""
    for step in range((high - low) // WIRE_PITCH + 1):
        for x in (preferred + step * WIRE_PITCH, preferred - step * WIRE_PITCH):
            if low <= x <= high and all(abs(x - other) >= mos.M4_WIDTH + mos.M4_SPACE for other in taken):
                return x
    raise ValueError(f"no room for a Metal4 wire between {low} and {high} nm")


def build_layout(design, layout=None):
    """The layout of uwb_vcdl and a summary {name: value} of its placement.

    layout: a layout to draw into, as the transmitter's top does; a new one by default.
    """
    sizes, chains = load_sizes(design)
    inbuf, stage, load = inbuf_row(sizes["uwb_inbuf"]), stage_row(sizes["uwb_stage"]), load_row(sizes["uwb_stage"])
    frame = frame_for([inbuf, stage, load])
    for row in (inbuf, stage, load):
        row.route(frame)
    ctrl, upper = control_cell(sizes["uwb_ctrl"], chains)
    decap = decap_row(sizes["uwb_decap"])
    decap.route(frame_for([decap]))

    # heights in the top cell: the control cell's lower row is mirrored about the line's VDDL rail, its
    # upper row stands on their shared VSS tie, and the decoupling row is mirrored about the upper row's VDDL rail
    mirror = frame.vdd + ctrl.frame.vdd
    decap_vdd = mirror + upper.frame.vdd
    decap_top = decap_vdd + decap.frame.vdd

    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    top = layout.create_cell("uwb_vcdl")
    cells = {row.name: row.draw(layout) for row in (inbuf, stage)}

    # the line: buffer, stages and the load on S8, with a tap label at every cell boundary. The load's
    # devices belong to uwb_vcdl itself, as in the schematic, so its row cell is flattened into the top cell.
    x = 0
    signal_y = frame.track_y(SIGNAL)
    top.insert(db.CellInstArray(cells["uwb_inbuf"].cell_index(), db.Trans(x, 0)))
    mos.text(top, mos.METAL3_TEXT, "CLK", x + mos.M3_WIDTH, signal_y)
    x += inbuf.width
    mos.text(top, mos.METAL3_TEXT, "S0", x, signal_y)
    for k in range(1, STAGES + 1):
        top.insert(db.CellInstArray(cells["uwb_stage"].cell_index(), db.Trans(x, 0)))
        x += stage.width
        mos.text(top, mos.METAL3_TEXT, f"S{k}", x, signal_y)
    stages = (inbuf.width, x)
    insert_flat(top, load.draw(layout), db.Trans(x, 0))
    taps = [inbuf.width + k * stage.width for k in range(STAGES + 1)]
    tap_stubs(top, taps, signal_y)
    line = (inbuf.width, x + load.width)
    ctrl_end = max(ctrl.width, upper.width)

    # VBN and VBP drops from the stages' bias tracks through both control rows to the decoupling row,
    # near the control cell's own columns of the net
    drops = []
    low, high = stages[0] + 2 * mos.VIA_REACH, min(stages[1], ctrl.width, upper.width, decap.width) - EDGE
    for net in ("VBN", "VBP"):
        preferred = snap(min(ctrl.spans[net][0], upper.spans[net][0]) + 2 * mos.VIA_REACH)
        x = free_x(max(preferred, low), low, high, drops + taps)
        for row in (ctrl, upper, decap):
            row.extend(net, x)
        drops.append(x)

    # the other nets of both control rows (VCTRL and the node where MPI is split) join on Metal4,
    # halfway between their tracks' ends
    joins = {}
    for net in (net for net in upper.track_of if net in ctrl.track_of and net not in ("VBN", "VBP")):
        (a0, a1), (b0, b1) = ctrl.spans[net], upper.spans[net]
        x = free_x(snap((max(a0, b0) + min(a1, b1)) / 2), EDGE, min(ctrl.width, upper.width) - EDGE,
                   drops + taps + list(joins.values()))
        ctrl.extend(net, x)
        upper.extend(net, x)
        joins[net] = x

    # control cell above the line, its upper row drawn into the lower row's cell
    cell = ctrl.draw(layout, ties=("ptap",))
    insert_flat(cell, upper.draw(layout, ties=("ntap",)), db.Trans(db.Trans.M0, 0, 0))
    for net, x in joins.items():
        mos.drop(cell, x, ctrl.track_height(net), -upper.track_height(net))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, 0, mirror)))
    mos.text(top, mos.METAL3_TEXT, "VCTRL", ctrl.width - mos.M3_WIDTH, mirror - ctrl.track_height("VCTRL"))
    if ctrl.width > line[1]:
        mos.tie(top, "ntap", line[1], ctrl.width, frame.vdd)

    # decoupling row on top. The capacitors are devices of uwb_vcdl itself, as in the schematic, so
    # the row cell is flattened into the top cell.
    insert_flat(top, decap.draw(layout), db.Trans(db.Trans.M0, 0, decap_top))
    for net, x in zip(("VBN", "VBP"), drops):
        ctrl_y = mirror - ctrl.track_height(net)
        mos.drop(top, x, stage.track_height(net), decap_top - decap.track_height(net))
        mos.via3(top, x, ctrl_y)
        mos.via3(top, x, mirror + upper.track_height(net))
        mos.text(top, mos.METAL3_TEXT, net, x, ctrl_y)

    # VDDL plate beside the control cell; rails that stop short of it run on to it. A plate over
    # 10 um wide must keep M1.f from the guard ring, so it ends that far short of the ring's strip.
    start = ctrl_end + mos.M1_HUGE_SPACE
    length = max(line[1], decap.width, start + VDDL_PLATE)
    plate = (start, max(start + VDDL_PLATE, length + RING_SIDE - mos.RAIL // 2 - mos.M1_HUGE_SPACE))
    mos.box(top, mos.METAL1, plate[0], frame.vdd - mos.RAIL // 2, plate[1], decap_vdd + mos.RAIL // 2)
    for y, end in ((frame.vdd, max(line[1], ctrl.width)), (decap_vdd, max(decap.width, upper.width))):
        if end < plate[0]:
            mos.box(top, mos.METAL1, end, y - mos.RAIL // 2, plate[0], y + mos.RAIL // 2)

    # VSS straps from the decoupling row's rail to the line's
    metals = {layer: db.Region(top.begin_shapes_rec(layout.layer(*layer)))
              for layer in (mos.METAL2, mos.METAL3, mos.METAL4)}
    for x0 in strap_places(metals, min(line[1], decap.width), 0, decap_top):
        mos.supply_strap(top, x0, 0, decap_top, VSS_STRAP)

    # guard ring; its bottom strip is the line's VSS tie, its top one the decoupling row's, and a
    # Metal1 stub joins the control cell's VSS tie to it. The wells run on past the ends of their ties.
    mos.ring(top, -RING_SIDE, 0, length + RING_SIDE, decap_top, open_bottom=(0, line[1]), open_top=(0, decap.width))
    mos.box(top, mos.METAL1, -RING_SIDE, mirror - mos.RAIL // 2, 0, mirror + mos.RAIL // 2)
    lower_well = (frame.p_bottom - mos.NW_PACTIV, mirror - ctrl.frame.p_bottom + mos.NW_PACTIV)
    mos.box(top, mos.NWELL, -WELL_END, lower_well[0], 0, lower_well[1])
    mos.box(top, mos.NWELL, line[1], lower_well[0], line[1] + WELL_END, frame.nwell_top)
    mos.box(top, mos.NWELL, ctrl.width, mirror - ctrl.frame.nwell_top, ctrl.width + WELL_END, lower_well[1])
    upper_well = (mirror + upper.frame.p_bottom - mos.NW_PACTIV, decap_top - decap.frame.p_bottom + mos.NW_PACTIV)
    mos.box(top, mos.NWELL, -WELL_END, upper_well[0], 0, upper_well[1])
    mos.box(top, mos.NWELL, upper.width, upper_well[0], upper.width + WELL_END, mirror + upper.frame.nwell_top)
    mos.box(top, mos.NWELL, decap.width, decap_vdd - mos.TIE_ACTIV // 2 - mos.NW_NTAP, decap.width + WELL_END,
            upper_well[1])
    mos.text(top, mos.METAL1_TEXT, "VSS", -RING_SIDE, decap_top // 2)
    mos.text(top, mos.METAL1_TEXT, "VDDL", mos.RAIL, frame.vdd)

    bbox = top.dbbox()
    summary = {"width_um": bbox.width(), "height_um": bbox.height(), "inbuf_um": inbuf.width / 1000,
               "stage_um": stage.width / 1000, "load_um": load.width / 1000, "ctrl_um": ctrl.width / 1000,
               "ctrl_upper_um": upper.width / 1000, "decap_um": decap.width / 1000, "tracks": frame.tracks,
               "taps_nm": taps, "tap_bottom_nm": TAP_BOTTOM, "ring_right_nm": length + RING_SIDE}
    return layout, summary


def write(design, out_dir):
    layout, summary = build_layout(design)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "uwb_vcdl.gds"
    layout.write(str(path))
    return path, summary
