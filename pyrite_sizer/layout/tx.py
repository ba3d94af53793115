"""The transmitter uwb_tx: the delay line, nine tap drivers, the H-bridge and the supply capacitor.

The line sits on top in its guard ring. Below it the nine tap drivers stand upright, one under each
tap, so that every tap reaches its driver by the same path. Under the drivers lies the bridge, one
row whose windows run left to right and so alternate between the legs, and under that the rows of
the supply capacitor MCDD with its damping device MRDD. Metal4 straps carry VDD and VSS down
through the bridge and the capacitor rows, Metal5 buses over the drivers' near ends and over the
bridge's rails join them, and two wide Metal5 strips carry OUTP and OUTN over the bridge.
"""

import math
import tomllib
from pathlib import Path

import klayout.db as db

from . import mos, vcdl
from .mos import snap
from .row import Column, Row, frame_for

TAPS = 9
WINDOWS = 8

# tap driver channel tracks; T and C leave at the far end, S enters at the near one
DRIVER_TRACKS = [("S", "n2", "b1", "T"), ("n1", "n3", "a2", "C"), ("a1", "b2")]

# capacitor islands and rows: an island holds as many fingers as fit in CAP_ISLAND_GATE um of gate length
CAP_ISLAND_GATE = 22.0
CAP_ROW_ISLANDS = 4

# heights below the line, nm
DRIVER_TOP = -1500  # the drivers' near end; the tap stubs end 500 nm above it
DRIVER_GAP = 1500  # drivers' far end to the bridge's VDD rail
TAP_VIA = 300  # via from a stub or a drop onto a driver's track, from the driver's end
VIA_PAIR = 410  # the second via at each end of a drop, a via pitch from the first

# supply wiring, nm
STRAP = 2000
BUS = 1800  # the Metal5 VSS bus over the drivers' near ends
BUS_VIA = 600  # driver VSS rail's via stack, from the driver's end
RAIL_STACK = 1000  # via stacks from the Metal5 buses to the bridge's rails: length and gap
RAIL_STACK_GAP = 1500
RAIL_VIA = 1000  # via stacks along a driver's VSS rail: length and pitch
RAIL_VIA_PITCH = 3000
OUT_STRIP = 4500
OUT_PITCH = 1500  # least distance between two stacks from an output track to its strip
TRACK_STACK_STEP = 200  # the search's step along the track

METAL = {1: mos.METAL1, 2: mos.METAL2, 3: mos.METAL3, 4: mos.METAL4, 5: (67, 0)}
VIA = {1: mos.VIA1, 2: mos.VIA2, 3: mos.VIA3, 4: (66, 0)}
LABEL = {1: mos.METAL1_TEXT, 2: mos.METAL2_TEXT, 3: mos.METAL3_TEXT, 4: (50, 25), 5: (67, 25)}
VIA_SIZE = 190
VIA_SPACE = 220
VIA_ENDCAP = 50
PAD = mos.RAIL

PORTS = ("CLK", "VCTRL", "OUTP", "OUTN", "VBN", "VBP", "VDDL", "VDD", "VSS")


def load_design(design):
    with open(design, "rb") as handle:
        data = tomllib.load(handle)
    cells = data.get("cell", {})
    for name in ("uwb_tapdrv", "uwb_bridge", "uwb_tx"):
        if name not in cells:
            raise ValueError(f"{design}: no [cell.{name}] sizes")
    if "bridge" not in data:
        raise ValueError(f"{design}: no [bridge] table")
    return data


def driver_row(sizes: dict) -> Row:
    """The tap driver: three inverters from S, then T through two more and C through a pass gate and one.

    The pass gate's devices stand in groups of their own, so that each gate's column can run across the
    empty other side to the far rail.
    """
    t = lambda name, drain, gate, source: vcdl.transistor(sizes, name, drain, gate, source)  # noqa: E731
    groups = [
        ([t("MP1", "n1", "S", "VDD")], [t("MN1", "n1", "S", "VSS")]),
        ([t("MP2", "n2", "n1", "VDD")], [t("MN2", "n2", "n1", "VSS")]),
        ([t("MP3", "n3", "n2", "VDD")], [t("MN3", "n3", "n2", "VSS")]),
        ([t("MPA1", "a1", "n3", "VDD")], [t("MNA1", "a1", "n3", "VSS")]),
        ([t("MPG", "b1", "VSS", "n3")], []),
        ([], [t("MNG", "b1", "VDD", "n3")]),
        ([t("MPA2", "a2", "a1", "VDD")], [t("MNA2", "a2", "a1", "VSS")]),
        ([t("MPB1", "b2", "b1", "VDD")], [t("MNB1", "b2", "b1", "VSS")]),
        ([t("MPXA", "a2", "b2", "VDD"), t("MPXB", "b2", "a2", "VDD")],
         [t("MNXA", "a2", "b2", "VSS"), t("MNXB", "b2", "a2", "VSS")]),
        ([t("MPT", "T", "a2", "VDD")], [t("MNT", "T", "a2", "VSS")]),
        ([t("MPC", "C", "b2", "VDD")], [t("MNC", "C", "b2", "VSS")]),
    ]
    return Row("uwb_tapdrv", groups, DRIVER_TRACKS, left={"S"}, right={"T", "C"})


def stack_device(kind: str, name: str, width: float, length: float, finger: float, drain: str, gate: str,
                 source: str) -> mos.Mos:
    """A bridge device of total width (um) in fingers of at most finger um, as the schematic folds it."""
    fingers = max(1, math.ceil(width / finger - 1e-9))
    return mos.device(kind, name, width, length, fingers, drain, gate, source, "VDD" if kind == "p" else "VSS")


LINK_SLOT = 1  # the stacks' inner nodes lie one slot deeper than the outputs, which leave for the channel
LINK_VIA_PITCH = 800  # Via2 along the Metal3 that doubles a link bar


class Bridge(Row):
    """The bridge row, whose stacks join their inner nodes pa and na on bars over their own islands.

    links: (side, upper island, lower island, net) for each stack; the net's bar runs in the link slot
    over both islands, doubled in Metal3, so the inner node takes no channel track.
    """

    def __init__(self, name, groups, tracks, links):
        self.links = links
        super().__init__(name, groups, tracks)

    def draw(self, layout, ties=("ptap", "ntap")):
        cell = super().draw(layout, ties)
        half = mos.M2_WIDTH // 2
        for side, first, second, net in self.links:
            xs = []
            for island in (first, second):
                offset = self.offsets[side][self.rows[side].index(island)]
                xs += [offset + x for x, region in zip(island.centres, island.regions) if region == net]
            depth = first.height - first.slot_y[LINK_SLOT]
            y = self.frame.n_top - depth if side == "n" else self.frame.p_bottom + depth
            x0, x1 = min(xs) - mos.VIA_REACH, max(xs) + mos.VIA_REACH
            mos.box(cell, mos.METAL2, x0, y - half, x1, y + half)
            mos.box(cell, mos.METAL3, x0, y - half, x1, y + half)
            for x in range(snap(x0 + mos.VIA_REACH), x1 - mos.VIA_REACH + 1, LINK_VIA_PITCH):
                mos.via2(cell, x, y)

        # the outputs' bars doubled in Metal3 as well, where the top cell's Metal5 strips take them
        self.out_bars = []
        for side, islands in self.rows.items():
            for island, offset in zip(islands, self.offsets[side]):
                for net in ("OUTP", "OUTN"):
                    xs = [offset + x for x, region in zip(island.centres, island.regions) if region == net]
                    if len(xs) < 2 or island.slot_of.get(net) != 0:
                        continue
                    depth = island.height - island.slot_y[0]
                    y = self.frame.n_top - depth if side == "n" else self.frame.p_bottom + depth
                    x0, x1 = min(xs) - mos.VIA_REACH, max(xs) + mos.VIA_REACH
                    mos.box(cell, mos.METAL3, x0, y - half, x1, y + half)
                    for x in range(snap(x0 + mos.VIA_REACH), x1 - mos.VIA_REACH + 1, LINK_VIA_PITCH):
                        mos.via2(cell, x, y)
                    self.out_bars.append((net, x0, x1, y))

        self._second_gate_vias(cell)
        return cell

    def _second_gate_vias(self, cell):
        """A second Via1 and Via2 for each gate, on a column a wire pitch beside the router's, where it fits.

        In the kit's extraction a via counts 9 to 20 ohm, and a bridge gate's single column put two of them
        between the tap driver and the gate.
        """
        bars = {(side, index): (x0, x1) for side, index, x0, x1 in self._gate_bars()}
        for column in list(self.columns):
            gates = [(side, index, terminal) for side, index, terminal in column.terminals if terminal.kind == "gate"]
            if not gates or column.net not in self.track_of:
                continue
            track = self.track_of[column.net]
            track_y = self.frame.track_y(track)
            for side, index, terminal in gates:
                via_y = self.via_y(side, terminal)
                bar_y = via_y - mos.GATE_M1 // 2
                for x in (column.x + mos.WIRE_PITCH, column.x - mos.WIRE_PITCH):
                    low, high = min(via_y, track_y) - mos.VIA_REACH, max(via_y, track_y) + mos.VIA_REACH
                    if x - mos.VIA_REACH < 0 or x + mos.VIA_REACH > self.width or high - low < mos.M2_AREA // mos.M2_WIDTH:
                        continue
                    if any(self._clash(x, low, high, other) for other in self.columns if other is not column):
                        continue
                    x0, x1 = bars[(side, index)]
                    x0, x1 = min(x0, x - mos.VIA_REACH), max(x1, x + mos.VIA_REACH)
                    if any(x0 < b1 + mos.M1_SPACE and b0 < x1 + mos.M1_SPACE
                           for (s, i), (b0, b1) in bars.items() if s == side and i != index):
                        continue
                    t0, t1 = self.spans[column.net]
                    t0, t1 = min(t0, x - mos.VIA_REACH), max(t1, x + mos.VIA_REACH)
                    if any(self.track_of[other] == track and t0 < b + mos.M3_SPACE and a < t1 + mos.M3_SPACE
                           for other, (a, b) in self.spans.items() if other != column.net):
                        continue
                    mos.box(cell, mos.METAL1, x0, bar_y, x1, bar_y + mos.GATE_M1)
                    mos.box(cell, mos.METAL2, x - mos.M2_WIDTH // 2, low, x + mos.M2_WIDTH // 2, high)
                    mos.box(cell, mos.METAL3, t0, track_y - mos.M3_WIDTH // 2, t1, track_y + mos.M3_WIDTH // 2)
                    mos.via1(cell, x, via_y, m1=False, m2=False)
                    mos.via2(cell, x, track_y)
                    bars[(side, index)] = (x0, x1)
                    self.spans[column.net] = (t0, t1)
                    self.columns.append(Column(x, column.net, [], low, high))
                    break


def bridge_row(data: dict) -> Row:
    """The bridge: window k's PMOS pair over its NMOS pair, windows 1 to 8 from left to right.

    Odd windows pull OUTP up and OUTN down, even ones the reverse, so the two legs interleave along the
    row. The diode devices stand at the row's ends, MDP by window 1 and MDN by window 8.
    """
    bridge = data["bridge"]
    weights = list(bridge["weights"]) + list(bridge["weights"])[::-1]
    if len(weights) != WINDOWS:
        raise ValueError(f"the bridge needs {WINDOWS // 2} weights, not {len(bridge['weights'])}")
    groups, links = [], []
    for k in range(1, WINDOWS + 1):
        high, low = ("OUTP", "OUTN") if k % 2 else ("OUTN", "OUTP")
        wp = round(bridge["unit_wp"] * weights[k - 1], 2)
        wn = round(bridge["unit_wn"] * weights[k - 1], 2)
        pa, na = f"pa{k}", f"na{k}"
        p = [stack_device("p", f"MPA{k}", wp, bridge["l"], bridge["finger"], pa, f"T{k - 1}", "VDD"),
             stack_device("p", f"MPB{k}", wp, bridge["l"], bridge["finger"], high, f"C{k}", pa)]
        n = [stack_device("n", f"MNA{k}", wn, bridge["l"], bridge["finger"], low, f"C{k - 1}", na),
             stack_device("n", f"MNB{k}", wn, bridge["l"], bridge["finger"], na, f"T{k}", "VSS")]
        p[0].plan({pa: LINK_SLOT}, local={pa})
        p[1].plan({pa: LINK_SLOT, high: 0}, local={pa})
        n[0].plan({na: LINK_SLOT, low: 0}, local={na})
        n[1].plan({na: LINK_SLOT}, local={na})
        links += [("p", p[0], p[1], pa), ("n", n[0], n[1], na)]
        groups.append((p, n))
    sizes = data["cell"]["uwb_bridge"]
    groups[0][1].insert(0, vcdl.transistor(sizes, "MDP", "OUTP", "OUTP", "VSS"))
    groups[-1][1].append(vcdl.transistor(sizes, "MDN", "OUTN", "OUTN", "VSS"))
    tracks = ["OUTP"] + [f"T{k}" for k in range(TAPS)] + [f"C{k}" for k in range(TAPS)] + ["OUTN"]
    return Bridge("uwb_bridge", groups, tracks, links)


def cap_rows(sizes: dict) -> list:
    """MCDD in islands of CAP_ISLAND_GATE um of gate length, CAP_ROW_ISLANDS to a row, and MRDD at the end of
    the last row.

    Both devices have their gate on VDD, so each island's gate column crosses the row's empty PMOS side
    to the VDD rail. The node nd between them runs on the rows' one track.
    """
    cap, damp = sizes["MCDD"], sizes["MRDD"]
    fingers = int(cap["ng"])
    finger = cap["w"] / fingers
    per_island = max(1, int(CAP_ISLAND_GATE / cap["l"] + 1e-9))
    counts = [per_island] * (fingers // per_island)
    if fingers % per_island:
        counts.append(fingers % per_island)
    islands = [mos.device("n", "MCDD", finger * count, cap["l"], count, "nd", "VDD", "nd", "VSS") for count in counts]
    rows = [islands[k:k + CAP_ROW_ISLANDS] for k in range(0, len(islands), CAP_ROW_ISLANDS)]
    rows[-1].append(vcdl.transistor(sizes, "MRDD", "nd", "VDD", "VSS"))
    return [Row(f"uwb_cap{k}", [([], row)], ["nd"]) for k, row in enumerate(rows)]


def well_ends(cell: db.Cell, row: Row) -> None:
    """NWell past both ends of a row cell that stands alone, for NW.c and NW.e."""
    low, high = row.frame.p_bottom - mos.NW_PACTIV, row.frame.nwell_top
    mos.box(cell, mos.NWELL, -vcdl.WELL_END, low, 0, high)
    mos.box(cell, mos.NWELL, row.width, low, row.width + vcdl.WELL_END, high)


def via_row(cell: db.Cell, x0: int, x1: int, y: int, low: int, high: int, pads: bool = True) -> None:
    """Vias from metal low up to metal high, in one row across [x0, x1] centred at height y (nm).

    Each metal between gets a pad PAD tall over [x0, x1]; with pads, the end metals get one too.
    """
    pitch = VIA_SIZE + VIA_SPACE
    count = max(1, (x1 - x0 - 2 * VIA_ENDCAP - VIA_SIZE) // pitch + 1)
    start = snap(x0 + (x1 - x0 - (count - 1) * pitch) / 2, up=False)
    half = VIA_SIZE // 2
    for level in range(low, high + 1):
        if pads or low < level < high:
            mos.box(cell, METAL[level], x0, y - PAD // 2, x1, y + PAD // 2)
    for level in range(low, high):
        for k in range(count):
            x = start + k * pitch
            mos.box(cell, VIA[level], x - half, y - half, x + half, y + half)


def via_column(cell: db.Cell, x: int, y0: int, y1: int, low: int, high: int) -> None:
    """Vias from metal low up to metal high in one column across [y0, y1] centred at x (nm), with pads
    PAD wide on the metals between."""
    pitch = VIA_SIZE + VIA_SPACE
    count = max(1, (y1 - y0 - 2 * VIA_ENDCAP - VIA_SIZE) // pitch + 1)
    start = snap(y0 + (y1 - y0 - (count - 1) * pitch) / 2, up=False)
    half = VIA_SIZE // 2
    for level in range(low + 1, high):
        mos.box(cell, METAL[level], x - PAD // 2, y0, x + PAD // 2, y1)
    for level in range(low, high):
        for k in range(count):
            y = start + k * pitch
            mos.box(cell, VIA[level], x - half, y - half, x + half, y + half)


def supply_strap(cell: db.Cell, x0: int, bottom: int, top: int, rails: list, ends: dict = None) -> None:
    """A Metal4 strap STRAP wide from x0 (nm), from the rail at bottom up to top, with a via row down to
    each rail of rails and Metal2 and Metal3 pads there. ends: the x extent of each rail, where a rail
    is shorter than the others; the strap takes no vias to a rail that it passes beyond."""
    mos.box(cell, METAL[4], x0, bottom - PAD // 2, x0 + STRAP, top)
    for y in rails:
        if ends and y in ends and not ends[y][0] <= x0 < x0 + STRAP <= ends[y][1]:
            continue
        via_row(cell, x0, x0 + STRAP, y, 1, 4, pads=False)
        mos.box(cell, METAL[2], x0, y - PAD // 2, x0 + STRAP, y + PAD // 2)
        mos.box(cell, METAL[3], x0, y - PAD // 2, x0 + STRAP, y + PAD // 2)


def metal_regions(cell: db.Cell) -> dict:
    layout = cell.layout()
    return {level: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged() for level, layer in METAL.items()}


def clear(regions: dict, wanted: dict, space: int = mos.MN_WIDE_SPACE) -> bool:
    """Whether the boxes of wanted {level: [db.Box]} keep space from every drawn shape of that metal."""
    for level, boxes in wanted.items():
        for shape in boxes:
            if not regions[level].interacting(db.Region(shape.enlarged(space, space))).is_empty():
                return False
    return True


def strap_place(regions: dict, low: int, high: int, bottom: int, top: int, rails: list, step: int = 100):
    """Left edge (nm) of the first strap from low that ends by high and keeps clear of drawn metal, or None.

    Args:
        regions: the merged metals drawn so far, by level.
        bottom, top: the strap's extent along y, nm.
        rails: heights of the rails that the strap takes vias to, where it needs Metal2 and Metal3 pads.
    """
    for x0 in range(low, high - STRAP + 1, step):
        wanted = {4: [db.Box(x0, bottom - PAD // 2, x0 + STRAP, top)]}
        wanted[2] = wanted[3] = [db.Box(x0, y - PAD // 2, x0 + STRAP, y + PAD // 2) for y in rails]
        if clear(regions, wanted):
            return x0
    return None


def build_layout(design):
    """The layout of uwb_tx and a summary {name: value} of its placement."""
    data = load_design(design)
    cells = data["cell"]
    layout = db.Layout()
    layout.dbu = 0.001
    _, line_summary = vcdl.build_layout(design, layout)
    line = layout.cell("uwb_vcdl")
    top = layout.create_cell("uwb_tx")
    top.insert(db.CellInstArray(line.cell_index(), db.Trans()))
    taps = line_summary["taps_nm"]

    # tap drivers, upright: the row's x runs down, its y to the right
    driver = driver_row(cells["uwb_tapdrv"])
    driver.route(frame_for([driver]))
    driver_cell = driver.draw(layout)
    well_ends(driver_cell, driver)
    s_track = driver.track_height("S")
    t_track, c_track = driver.track_height("T"), driver.track_height("C")
    driver_bottom = DRIVER_TOP - driver.width
    origins = [x - s_track for x in taps]
    for x in origins:
        top.insert(db.CellInstArray(driver_cell.cell_index(), db.Trans(db.Trans.R270, x, DRIVER_TOP)))
    for x in taps:
        mos.box(top, mos.METAL4, x - mos.M4_WIDTH // 2, DRIVER_TOP - TAP_VIA - VIA_SIZE // 2 - VIA_ENDCAP,
                x + mos.M4_WIDTH // 2, line_summary["tap_bottom_nm"] + VIA_SIZE)
        mos.via3(top, x, DRIVER_TOP - TAP_VIA)

    # bridge under the drivers, its VDD rail at bridge_vdd
    bridge = bridge_row(data)
    bridge.route(frame_for([bridge]))
    bridge_vdd = snap(driver_bottom - DRIVER_GAP)
    bridge_y = bridge_vdd - bridge.frame.vdd
    span = (origins[0] - mos.TIE_PSD // 2, origins[-1] + driver.frame.nwell_top)
    bridge_x = min(snap((span[0] + span[1] - bridge.width) / 2), origins[0] - STRAP // 2)
    drops = {}
    for k, x in enumerate(taps):
        drops[f"T{k}"] = x + t_track - s_track
        drops[f"C{k}"] = x + c_track - s_track
    # each drop meets the bridge's track through two vias, the second one outward from the T and C pair
    sides = {net: -1 if net.startswith("T") else 1 for net in drops}
    for net, x in drops.items():
        bridge.extend(net, x - bridge_x)
        bridge.extend(net, x + sides[net] * VIA_PAIR - bridge_x)
    bridge_cell = bridge.draw(layout)
    well_ends(bridge_cell, bridge)
    top.insert(db.CellInstArray(bridge_cell.cell_index(), db.Trans(bridge_x, bridge_y)))
    for net, x in drops.items():
        y = bridge_y + bridge.track_height(net)
        mos.via3(top, x, driver_bottom + TAP_VIA)
        mos.drop(top, x, driver_bottom + TAP_VIA + VIA_PAIR, y)
        far = x + sides[net] * VIA_PAIR
        mos.via3(top, far, y)
        reach = VIA_SIZE // 2 + VIA_ENDCAP
        mos.box(top, mos.METAL4, min(x, far) - reach, y - mos.M4_WIDTH // 2, max(x, far) + reach, y + mos.M4_WIDTH // 2)

    # drivers' VDD rails down to the bridge's, which runs on under the outer ones
    rails = [x + driver.frame.vdd for x in origins]
    for rail in rails:
        mos.box(top, mos.METAL1, rail - mos.RAIL // 2, bridge_vdd, rail + mos.RAIL // 2, driver_bottom)
    mos.box(top, mos.METAL1, min(rails[0] - mos.RAIL // 2, bridge_x), bridge_vdd - mos.RAIL // 2,
            max(rails[-1] + mos.RAIL // 2, bridge_x + bridge.width), bridge_vdd + mos.RAIL // 2)

    # capacitor rows under the bridge, mirrored in turn so that neighbours share a rail
    rows = cap_rows(cells["uwb_tx"])
    frame = frame_for(rows)
    bridge_vss = bridge_y
    height = frame.vdd
    vss_rails, vdd_rails = [bridge_vss], [bridge_vdd]
    nd_tracks = []
    for k, row in enumerate(rows):
        row.route(frame)
    # nd's Metal4 drop clear of the VSS straps that will run over the drivers' rails, and of the drops
    taken = [(x - STRAP // 2, x + STRAP // 2) for x in origins] + [(x, x) for x in drops.values()]
    reach = mos.MN_WIDE_SPACE + mos.M4_WIDTH // 2
    nd_x = snap(bridge_x + min(row.width for row in rows) - 3 * STRAP)
    while any(a - reach < nd_x < b + reach for a, b in taken):
        nd_x -= mos.GRID * 20
    for k, row in enumerate(rows):
        row.extend("nd", nd_x - bridge_x)
        cell = row.draw(layout)
        well_ends(cell, row)
        if k % 2 == 0:
            y = bridge_vss - k * height
            trans = db.Trans(db.Trans.M0, bridge_x, y)
            vss_rails.append(y)
            vdd_rails.append(y - height)
            nd_tracks.append(y - row.track_height("nd"))
        else:
            y = bridge_vss - (k + 1) * height
            trans = db.Trans(bridge_x, y)
            vss_rails.append(y)
            vdd_rails.append(y + height)
            nd_tracks.append(y + row.track_height("nd"))
        vcdl.insert_flat(top, cell, trans)
    vss_rails, vdd_rails = sorted(set(vss_rails), reverse=True), sorted(set(vdd_rails), reverse=True)
    ends = {}
    for k, row in enumerate(rows):
        for y in ((bridge_vss - k * height, bridge_vss - (k + 1) * height) if k % 2 == 0 else
                  (bridge_vss - (k + 1) * height, bridge_vss - k * height)):
            ends[y] = (bridge_x, max(ends.get(y, (0, bridge_x))[1], bridge_x + row.width))
    mos.drop(top, nd_x, max(nd_tracks), min(nd_tracks))
    for y in nd_tracks[1:-1]:
        mos.via3(top, nd_x, y)

    # VSS bus over the drivers' near ends, with a via stack from each driver's VSS rail
    bus = (DRIVER_TOP - BUS_VIA - BUS // 2, DRIVER_TOP - BUS_VIA + BUS // 2)
    bus_x = (min(origins[0] - mos.TIE_PSD // 2, origins[0] - STRAP // 2), origins[-1] + driver.frame.nwell_top)
    mos.box(top, METAL[5], bus_x[0], bus[0], bus_x[1], bus[1])
    for x in origins:
        via_row(top, x - PAD // 2, x + PAD // 2, DRIVER_TOP - BUS_VIA, 1, 5, pads=False)

    # one link from the bus to the line's guard ring, at its lower left corner
    corner = -vcdl.RING_SIDE
    via_row(top, corner - PAD // 2, corner + PAD // 2, 0, 1, 5, pads=False)
    mos.box(top, METAL[5], corner - PAD, bus[0], corner + PAD, PAD // 2)

    # Metal4 supply straps. VSS runs from the bus down over each driver's VSS rail, with vias along the
    # rail, so that the final stages at the drivers' far ends return their current there; VDD runs from
    # the bridge's rail down in the gaps between the drivers' drop pairs.
    bottom = min(vss_rails + vdd_rails)
    straps = {"VSS": [], "VDD": []}
    regions = metal_regions(top)
    for x in origins:
        x0 = x - STRAP // 2
        supply_strap(top, x0, bottom, bus[1], vss_rails, ends)
        straps["VSS"].append(x0)
        via_row(top, x0, x0 + STRAP, DRIVER_TOP - BUS_VIA, 4, 5, pads=False)
        y = DRIVER_TOP - BUS_VIA - BUS // 2 - RAIL_VIA_PITCH
        while y > driver_bottom + RAIL_VIA_PITCH // 2:
            pad = db.Box(x - PAD // 2, y - RAIL_VIA // 2, x + PAD // 2, y + RAIL_VIA // 2)
            if clear(regions, {2: [pad], 3: [pad]}):
                via_column(top, x, y - RAIL_VIA // 2, y + RAIL_VIA // 2, 1, 4)
            y -= RAIL_VIA_PITCH
    regions = metal_regions(top)
    for k in range(len(taps) - 1):
        low, high = drops[f"C{k}"] + 2 * mos.M4_SPACE, drops[f"T{k + 1}"] - 2 * mos.M4_SPACE
        x0 = strap_place(regions, low, high, bottom, bridge_vdd + PAD // 2, vdd_rails)
        if x0 is None:
            continue
        supply_strap(top, x0, bottom, bridge_vdd + PAD // 2, vdd_rails, ends)
        straps["VDD"].append(x0)
        regions = metal_regions(top)
    if not straps["VDD"]:
        raise ValueError("no room for a VDD strap between any two taps")

    # Metal5 buses over the bridge's rails, with Via4 down to every strap of their net; the ports lie on them
    buses = {}
    for net, y in (("VDD", bridge_vdd), ("VSS", bridge_vss)):
        x0, x1 = bridge_x, bridge_x + bridge.width
        mos.box(top, METAL[5], x0, y - BUS // 2, x1, y + BUS // 2)
        for strap in straps[net]:
            via_row(top, strap, strap + STRAP, y, 4, 5, pads=False)
        buses[net] = ((x0 + x1) // 2, y)

        # and straight down to the rail wherever Metal2 to Metal4 leave room, so that the rail carries
        # its current no further than to the next stack
        regions = metal_regions(top)
        x = x0 + RAIL_STACK // 2
        while x + RAIL_STACK // 2 <= x1:
            pad = db.Box(x - RAIL_STACK // 2, y - PAD // 2, x + RAIL_STACK // 2, y + PAD // 2)
            if clear(regions, {2: [pad], 3: [pad], 4: [pad]}):
                via_row(top, pad.left, pad.right, y, 1, 5, pads=False)
                x += RAIL_STACK + RAIL_STACK_GAP
            else:
                x += 100

    # OUTP and OUTN on wide Metal5 over the bridge, fed from their tracks through Via3 and Via4
    outputs = {}
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        y = bridge_y + bridge.track_height(net)
        far = y + sign * (OUT_STRIP - PAD // 2)
        x0, x1 = bridge_x + bridge.spans[net][0], bridge_x + bridge.spans[net][1]
        strip = db.Box(x0, min(y - sign * PAD // 2, far), x1, max(y - sign * PAD // 2, far))
        mos.box(top, METAL[5], strip.left, strip.bottom, strip.right, strip.top)
        outputs[net] = (x0, x1, y, strip)
        fed = None
        half = (VIA_SIZE // 2 + VIA_ENDCAP, snap(mos.M3_AREA / (VIA_SIZE + 2 * VIA_ENDCAP) / 2))
        for x in range(x0 + half[0], x1 - half[0], TRACK_STACK_STEP):
            if fed is not None and x < fed + OUT_PITCH:
                continue
            pad = db.Box(x - half[0], y - half[1], x + half[0], y + half[1])
            if clear(regions, {4: [pad]}):
                mos.box(top, METAL[4], pad.left, pad.bottom, pad.right, pad.top)
                mos.via3(top, x, y)
                mos.box(top, VIA[4], x - VIA_SIZE // 2, y - VIA_SIZE // 2, x + VIA_SIZE // 2, y + VIA_SIZE // 2)
                fed = x
        if fed is None:
            raise ValueError(f"no room for a via from {net}'s track to its Metal5 strip")

    # and straight down to the output bars that lie under their own net's strip
    strips = {net: db.Region(strip) for net, (_, _, _, strip) in outputs.items()}
    regions = metal_regions(top)
    pad = (snap(mos.M3_AREA / mos.M4_WIDTH / 2), mos.M4_WIDTH // 2)
    for net, x0, x1, y in bridge.out_bars:
        x0, x1, y = x0 + bridge_x, x1 + bridge_x, y + bridge_y
        x = x0 + pad[0]
        while x + pad[0] <= x1:
            box = db.Box(x - pad[0], y - pad[1], x + pad[0], y + pad[1])
            inside = not (strips[net] & db.Region(box.enlarged(VIA_ENDCAP, VIA_ENDCAP))).is_empty()
            inside = inside and (db.Region(box.enlarged(VIA_ENDCAP, VIA_ENDCAP)) - strips[net]).is_empty()
            if inside and clear(regions, {4: [box]}):
                mos.box(top, METAL[4], box.left, box.bottom, box.right, box.top)
                mos.via3(top, x, y)
                mos.box(top, VIA[4], x - VIA_SIZE // 2, y - VIA_SIZE // 2, x + VIA_SIZE // 2, y + VIA_SIZE // 2)
                regions[4] += db.Region(box)
                x += 2 * pad[0] + mos.MN_WIDE_SPACE + OUT_PITCH // 4
            else:
                x += 100

    # port labels in the top cell
    mos.text(top, LABEL[5], "OUTP", (outputs["OUTP"][0] + outputs["OUTP"][1]) // 2, outputs["OUTP"][2])
    mos.text(top, LABEL[5], "OUTN", (outputs["OUTN"][0] + outputs["OUTN"][1]) // 2, outputs["OUTN"][2])
    for net, (x, y) in buses.items():
        mos.text(top, LABEL[5], net, x, y)
    for label in line_labels(line):
        if label[0] in PORTS and label[0] != "VSS":
            mos.text(top, label[1], label[0], *label[2])

    bbox = top.dbbox()
    summary = {"width_um": bbox.width(), "height_um": bbox.height(), "driver_um": driver.width / 1000,
               "bridge_um": bridge.width / 1000, "cap_rows": len(rows), "line": line_summary}
    return layout, summary


def line_labels(line: db.Cell) -> list:
    """(text, label layer, (x, y)) of every label on a metal label layer of the line's own cell."""
    layout = line.layout()
    found = []
    for level, layer in LABEL.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in line.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans * db.Point()
            found.append((shape.text.string, layer, (point.x, point.y)))
    return sorted(found)


def write(design, out_dir):
    """Write out_dir/uwb_tx.gds and out_dir/uwb_vcdl.gds; return the transmitter's path and its summary."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    layout, summary = build_layout(design)
    path = out / "uwb_tx.gds"
    layout.write(str(path))
    return path, summary
