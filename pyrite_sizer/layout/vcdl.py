"""The delay line uwb_vcdl inside a guard ring.

The input buffer and the eight stages form one row. The control cell forms a second row above it,
mirrored so that both rows share the VDDL rail and one well, and Metal4 drops carry VBN and VBP from
its channel to the tracks that run through every stage. Each row has its own channel, so that the
line's stays as low as its one signal track allows. The MOS decoupling forms a third row on top,
mirrored so that its VDDL rail faces the control cell. The drops run on to its channel, a Metal1
plate beside the control cell joins its VDDL rail to the line's, and Metal4 straps join the VSS rails.
"""

import itertools
import tomllib
from pathlib import Path

import klayout.db as db

from . import mos
from .mos import Finger, Mos, nm, snap
from .row import WIRE_PITCH, Row, frame_for
from .stage import Stage

STAGES = 8
MAX_PAIR_FINGERS = 16

# channel tracks from the bottom up; the signal runs through every cell of the line at one height,
# and the stage keeps VBN and VBP on tracks over its islands
STAGE_TRACKS = [("IN", "OUT")]
INBUF_TRACKS = [("CLK", "S0"), "c1"]
CTRL_TRACKS = ["VSS", "VBN", "VCTRL", "nc", "VBP"]
DECAP_TRACKS = ["VBN", "VBP"]
SIGNAL = 0

# guard ring: side strips this far out from the rows, whose well runs on past their ends for NW.e
WELL_END = mos.NW_NTAP
RING_SIDE = WELL_END + mos.NW_PTAP + mos.TIE_ACTIV // 2

# decoupling row: its VDDL tie lies this far above the control cell's VSS tie (NW.e and NW.f)
DECAP_GAP = mos.TIE_ACTIV + mos.NW_NTAP + mos.NW_PTAP
VDDL_PLATE = 2000  # least width of the VDDL plate beside the control cell
VSS_STRAP = 2000
VSS_PITCH = 10000


def load_sizes(design):
    """{cell: {device: {type, w, l, ng}}} from a design file."""
    with open(design, "rb") as handle:
        data = tomllib.load(handle)
    cells = data.get("cell", {})
    for name in ("uwb_inbuf", "uwb_stage", "uwb_ctrl", "uwb_decap"):
        if name not in cells:
            raise ValueError(f"{design}: no [cell.{name}] sizes")
    return cells


def transistor(sizes, name, drain, gate, source):
    size = sizes[name]
    kind = {"nmos": "n", "pmos": "p"}[size["type"]]
    rail = "VDD" if kind == "p" else "VSS"
    return mos.device(kind, name, size["w"], size["l"], int(size.get("ng", 1)), drain, gate, source, rail)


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


def ctrl_row(sizes):
    p_pair = common_centroid(sizes, "MREFP", "MCPY", ("VBP", "VBN"), "VBP", "VDD", "mirror_p")
    n_pair = common_centroid(sizes, "MCD", "MCM", ("nc", "VBP"), "nc", "VSS", "mirror_n")
    p = [transistor(sizes, "MC", "nc", "VSS", "VDD"), transistor(sizes, "MPI", "VBP", "VCTRL", "VDD"), *p_pair]
    n = [*n_pair, transistor(sizes, "MNI", "VBP", "VCTRL", "VSS"), transistor(sizes, "MREFN", "VBN", "VBN", "VSS")]
    return Row("uwb_ctrl", [(p, n)], CTRL_TRACKS, right={"VCTRL"})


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


def build_layout(design):
    """The layout of uwb_vcdl and a summary {name: value} of its placement."""
    sizes = load_sizes(design)
    inbuf, stage, ctrl = inbuf_row(sizes["uwb_inbuf"]), stage_row(sizes["uwb_stage"]), ctrl_row(sizes["uwb_ctrl"])
    frame = frame_for([inbuf, stage])
    for row in (inbuf, stage):
        row.route(frame)
    ctrl_frame = frame_for([ctrl])
    ctrl.route(ctrl_frame)
    decap = decap_row(sizes["uwb_decap"])
    decap_frame = frame_for([decap])
    decap.route(decap_frame)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("uwb_vcdl")
    cells = {row.name: row.draw(layout) for row in (inbuf, stage)}

    # the line: buffer and stages, with a tap label at every cell boundary
    x = 0
    signal_y = frame.track_y(SIGNAL)
    top.insert(db.CellInstArray(cells["uwb_inbuf"].cell_index(), db.Trans(x, 0)))
    mos.text(top, mos.METAL3_TEXT, "CLK", x + mos.M3_WIDTH, signal_y)
    x += inbuf.width
    mos.text(top, mos.METAL3_TEXT, "S0", x, signal_y)
    for k in range(1, STAGES + 1):
        top.insert(db.CellInstArray(cells["uwb_stage"].cell_index(), db.Trans(x, 0)))
        x += stage.width
        mos.text(top, mos.METAL3_TEXT, f"S{k}", x - (mos.M3_WIDTH if k == STAGES else 0), signal_y)
    line = (inbuf.width, x)
    length = max(x, ctrl.width)

    # VBN and VBP drops, over the stages and where possible over the control cell's own tracks,
    # on to the decoupling row's tracks
    drops = []
    for net in ("VBN", "VBP"):
        x = max(line[0], ctrl.spans[net][0]) + 2 * mos.VIA_REACH
        while any(abs(x - other) < mos.M4_WIDTH + mos.M4_SPACE for other in drops):
            x += WIRE_PITCH
        if x > min(line[1], ctrl.width, decap.width) - 2 * mos.VIA_REACH:
            raise ValueError(f"no room for the {net} drop from the control cell to the stages")
        if x > ctrl.spans[net][1] - mos.VIA_REACH:
            ctrl.extend(net, x)
        decap.extend(net, x)
        drops.append(x)

    # control cell above, mirrored about the shared VDDL rail
    mirror = frame.vdd + ctrl_frame.vdd
    cells["uwb_ctrl"] = ctrl.draw(layout, ties=("ptap",))
    top.insert(db.CellInstArray(cells["uwb_ctrl"].cell_index(), db.Trans(db.Trans.M0, 0, mirror)))
    mos.text(top, mos.METAL3_TEXT, "VCTRL", ctrl.width - mos.M3_WIDTH, mirror - ctrl.track_height("VCTRL"))
    if ctrl.width > line[1]:
        mos.tie(top, "ntap", line[1], ctrl.width, frame.vdd)

    # decoupling row on top, mirrored about its VDDL rail. The capacitors are devices of uwb_vcdl
    # itself, as in the schematic, so the row cell is flattened into the top cell.
    decap_vdd = mirror + DECAP_GAP
    decap_top = decap_vdd + decap_frame.vdd
    instance = top.insert(db.CellInstArray(decap.draw(layout).cell_index(), db.Trans(db.Trans.M0, 0, decap_top)))
    row_cell = instance.cell_index
    instance.flatten(1)
    layout.delete_cell(row_cell)
    for net, x in zip(("VBN", "VBP"), drops):
        ctrl_y = mirror - ctrl.track_height(net)
        mos.drop(top, x, stage.track_height(net), decap_top - decap.track_height(net))
        mos.via3(top, x, ctrl_y)
        mos.text(top, mos.METAL3_TEXT, net, x, ctrl_y)

    # VDDL plate beside the control cell; rails that stop short of it run on to it
    plate = (ctrl.width + mos.M1_HUGE_SPACE, max(line[1], decap.width, ctrl.width + mos.M1_HUGE_SPACE + VDDL_PLATE))
    mos.box(top, mos.METAL1, plate[0], frame.vdd - mos.RAIL // 2, plate[1], decap_vdd + mos.RAIL // 2)
    for y, end in ((frame.vdd, max(line[1], ctrl.width)), (decap_vdd, decap.width)):
        if end < plate[0]:
            mos.box(top, mos.METAL1, end, y - mos.RAIL // 2, plate[0], y + mos.RAIL // 2)
    length = max(length, plate[1])

    # VSS straps from the decoupling row's rail to the line's
    metals = {layer: db.Region(top.begin_shapes_rec(layout.layer(*layer)))
              for layer in (mos.METAL2, mos.METAL3, mos.METAL4)}
    for x0 in strap_places(metals, min(line[1], decap.width), 0, decap_top):
        mos.supply_strap(top, x0, 0, decap_top, VSS_STRAP)

    # guard ring; its bottom strip is the line's VSS tie, its top one the decoupling row's, and a
    # Metal1 stub joins the control cell's VSS tie to it
    ring_top = decap_top
    mos.ring(top, -RING_SIDE, 0, length + RING_SIDE, ring_top, open_bottom=(0, line[1]), open_top=(0, decap.width))
    mos.box(top, mos.METAL1, -RING_SIDE, mirror - mos.RAIL // 2, 0, mirror + mos.RAIL // 2)
    upper = mirror - ctrl_frame.p_bottom + mos.NW_PACTIV
    lower = frame.p_bottom - mos.NW_PACTIV
    mos.box(top, mos.NWELL, -WELL_END, lower, 0, upper)
    mos.box(top, mos.NWELL, line[1], lower, line[1] + WELL_END, frame.nwell_top)
    mos.box(top, mos.NWELL, ctrl.width, mirror - ctrl_frame.nwell_top, ctrl.width + WELL_END, upper)
    decap_well = (decap_vdd - mos.TIE_ACTIV // 2 - mos.NW_NTAP, decap_top - decap_frame.p_bottom + mos.NW_PACTIV)
    mos.box(top, mos.NWELL, -WELL_END, decap_well[0], 0, decap_well[1])
    mos.box(top, mos.NWELL, decap.width, decap_well[0], decap.width + WELL_END, decap_well[1])
    mos.text(top, mos.METAL1_TEXT, "VSS", -RING_SIDE, ring_top // 2)
    mos.text(top, mos.METAL1_TEXT, "VDDL", mos.RAIL, frame.vdd)

    bbox = top.dbbox()
    summary = {"width_um": bbox.width(), "height_um": bbox.height(), "inbuf_um": inbuf.width / 1000,
               "stage_um": stage.width / 1000, "ctrl_um": ctrl.width / 1000, "decap_um": decap.width / 1000,
               "tracks": frame.tracks}
    return layout, summary


def write(design, out_dir):
    layout, summary = build_layout(design)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "uwb_vcdl.gds"
    layout.write(str(path))
    return path, summary
