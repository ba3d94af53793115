"""A row cell: PMOS islands over NMOS islands between a VDD and a VSS rail, with a routing channel between.

Every gate bar and Metal2 bar leaves its island on a Metal2 riser (a column) into the channel, where
one Metal3 track per net joins that net's columns. A PMOS riser runs down to its track and an NMOS
riser up to its own, so the two may share an x when the PMOS net's track lies higher. Columns are
given out left to right, and an island whose terminal finds no room is pushed right. All row cells
share one frame (rails, implant and well edges, track heights), so that they abut in any order.
"""

from dataclasses import dataclass, field

import klayout.db as db

from .mos import (
    ACT_SPACE, GAT_ACTIV, GAT_ENDCAP, GAT_SPACE, GATE_BAR, GATE_BAR_GAP, GATE_VIA, M1_SPACE, M1_WIDE_SPACE, M2_AREA,
    M2_SPACE, M2_WIDTH, M3_AREA, M3_SPACE, M3_WIDTH, METAL2, METAL3, NW_NTAP, NW_PACTIV, NWELL, PSD, PSD_ACTIV_NWELL,
    PSD_NACTIV, PSD_NACTIV_NWELL, PSD_NGATE, PSD_PGATE, RAIL, SLOT_PITCH, STRAP_TOP, TIE_ACTIV, TIE_PSD, VIA_REACH,
    WIRE_PITCH, box, snap, tie, via1, via2,
)

MARGIN = PSD_ACTIV_NWELL  # island to cell edge: pSD.c where the pSD strip ends with the line, over half of Act.b
GAP = ACT_SPACE  # between islands of one row; Metal1 gate bars that come closer are pushed apart
GATE_REACH = 2 * WIRE_PITCH  # a Metal1 gate bar may run this far past its island to a column
EDGE = VIA_REACH + M3_SPACE  # column to cell edge: a local track keeps M3.b from a neighbour's at the edge
RISER = M2_AREA // M2_WIDTH  # M2.d
TRACK = M3_AREA // M3_WIDTH  # M3.d
TRACK_PITCH = 2 * VIA_REACH + M2_SPACE  # riser ends on neighbouring tracks keep M2.b in one column
SHIFT_LIMIT = 1000


@dataclass
class Frame:
    """Heights shared by all row cells, nm: NMOS top, PMOS bottom, VDD rail, pSD top, track count."""

    n_top: int
    p_bottom: int
    vdd: int
    psd_top: int
    tracks: int

    def track_y(self, index):
        return self.n_top + GATE_VIA + index * TRACK_PITCH

    @property
    def nwell_top(self):
        return self.vdd + TIE_ACTIV // 2 + NW_NTAP


@dataclass
class Column:
    x: int
    net: str
    terminals: list = field(default_factory=list)
    low: int = 0
    high: int = 0


class Row:
    """Islands of one row cell, in groups of PMOS islands over NMOS islands that start at one x.

    groups: [(PMOS islands, NMOS islands), ...] from left to right.
    tracks: nets from the lowest track up; an entry may be a tuple of nets that share a track.
    left, right: nets that reach that cell edge on their track.
    trackless: nets that a subclass joins without a track.
    A gate on either rail needs no track: its column runs on to that rail.
    """

    def __init__(self, name, groups, tracks, left=(), right=(), rails=("VDD", "VSS"), trackless=()):
        self.name = name
        self.groups = [(list(p), list(n)) for p, n in groups]
        self.rows = {"p": [island for p, _ in self.groups for island in p],
                     "n": [island for _, n in self.groups for island in n]}
        self.left, self.right = set(left), set(right)
        self.vdd, self.vss = rails
        self.track_of = {}
        for index, entry in enumerate(tracks):
            for net in (entry if isinstance(entry, tuple) else (entry,) if entry else ()):
                self.track_of[net] = index
        self.tracks = len(tracks)
        for side, rail in (("p", self.vdd), ("n", self.vss)):
            for island in self.rows[side]:
                if island.rail != rail:
                    raise ValueError(f"{name}: island {island.name} is not on {rail}")
                if island.gate == rail and island.slot_of:
                    raise ValueError(f"{name}: {island.name} has its gate on the rail, so it may hold no channel net")
                for terminal in island.terminals:
                    if terminal.net in trackless:
                        continue
                    if terminal.net not in self.track_of and not (terminal.kind == "gate" and terminal.net in rails):
                        raise ValueError(f"{name}: net {terminal.net} of {island.name} has no track")

    def rail_of(self, side):
        return self.vdd if side == "p" else self.vss

    def rail_y(self, net):
        return self.frame.vdd if net == self.vdd else 0

    # heights that this row needs
    def needs(self):
        """(NMOS top above the VSS rail, VDD rail above the PMOS bottom, pSD top above the PMOS bottom)."""
        n_top = 0
        for island in self.rows["n"]:
            metal, _ = island.lowest()
            n_top = max(n_top,
                        TIE_PSD // 2 + PSD_NGATE + island.width,  # pSD.j
                        TIE_PSD // 2 + PSD_NACTIV + island.height,  # pSD.d
                        TIE_ACTIV // 2 + GAT_ACTIV + GAT_ENDCAP + island.width,  # Gat.d
                        RAIL // 2 + M1_WIDE_SPACE + island.height - metal)  # M1.e
        psd_top = max([max(island.width + PSD_PGATE, island.height + PSD_ACTIV_NWELL) for island in self.rows["p"]],
                      default=0)
        vdd = psd_top + PSD_NACTIV_NWELL + TIE_ACTIV // 2  # pSD.d1
        for island in self.rows["p"]:
            metal, _ = island.lowest()
            vdd = max(vdd, island.width + GAT_ENDCAP + GAT_ACTIV + TIE_ACTIV // 2,  # Gat.d
                      island.height - metal + M1_WIDE_SPACE + RAIL // 2)  # M1.e
        return snap(n_top), snap(vdd), snap(psd_top)

    # placement and columns
    def route(self, frame):
        self.frame = frame
        self.reach = {}
        self.pads = {side: [0] * len(islands) for side, islands in self.rows.items()}
        for _ in range(SHIFT_LIMIT):
            self._place()
            columns, failed = self._columns()
            if not failed:
                self.columns = sorted(columns, key=lambda column: column.x)
                failed = self._gate_clash()
            if not failed:
                break
            side, index, shift = failed
            self.pads[side][index] += shift
        else:
            raise RuntimeError(f"{self.name}: no room for the columns after {SHIFT_LIMIT} moves")
        ends = [x + island.size + MARGIN for side in self.rows for island, x in zip(self.rows[side], self.offsets[side])]
        ends += [column.x + EDGE for column in self.columns]
        ends += [x1 + MARGIN for _, _, _, x1 in self._gate_bars()]
        self.width = snap(max(ends))
        self._plan_tracks()

    def _place(self):
        """Island x from the groups and the pads that earlier attempts added before islands."""
        self.offsets = {"p": [], "n": []}
        start = MARGIN
        for group in self.groups:
            end = start
            for side, islands in zip(("p", "n"), group):
                x = start
                for island in islands:
                    x += self.pads[side][len(self.offsets[side])]
                    self.offsets[side].append(x)
                    x += island.size + GAP
                end = max(end, x)
            start = end

    def via_y(self, side, terminal):
        """Height of a terminal's via in the cell: gate vias face the channel, slot vias lie over the island."""
        if terminal.kind == "gate":
            offset = GATE_VIA
        else:
            offset = -(STRAP_TOP + VIA_REACH + terminal.slot * SLOT_PITCH)
        return self.frame.n_top + offset if side == "n" else self.frame.p_bottom - offset

    def _extent(self, net, terminals):
        """Bottom and top of a column's riser."""
        ys, sides = [], set()
        for side, _, terminal in terminals:
            sides.add(side)
            ys.append(self.via_y(side, terminal))
            if terminal.kind == "gate" and terminal.net in (self.vdd, self.vss):
                ys.append(self.rail_y(terminal.net))
        if net in self.track_of:
            ys.append(self.frame.track_y(self.track_of[net]))
        low, high = min(ys) - VIA_REACH, max(ys) + VIA_REACH
        if high - low < RISER:
            if sides == {"p"}:
                low = high - RISER
            else:
                high = low + RISER
        return low, high

    def _terminals(self):
        """(latest x, earliest x, preferred x range, side, island index, terminal), by latest x."""
        found = []
        for side, islands in self.rows.items():
            for index, (island, x) in enumerate(zip(islands, self.offsets[side])):
                for terminal in island.terminals:
                    if terminal.kind == "gate":
                        own = (x + VIA_REACH, x + island.size - VIA_REACH)
                        reach = 0 if terminal.net == island.rail else GATE_REACH
                        low, high = own[0] - reach, own[1] + reach
                    else:
                        low, high = x + terminal.x0, x + terminal.x1
                        own = (low, high)
                    found.append((high, low, own, side, index, terminal))
        found.sort(key=lambda item: (item[0], item[1]))
        return found

    def _free_x(self, columns, start, low, high):
        """The smallest x from start whose riser keeps clear of every column."""
        x = start
        moved = True
        while moved:
            moved = False
            for column in columns:
                if self._clash(x, low, high, column):
                    x = column.x + WIRE_PITCH
                    moved = True
        return x

    @staticmethod
    def _clash(x, low, high, column):
        return abs(column.x - x) < M2_WIDTH + M2_SPACE and low < column.high + M2_SPACE and column.low < high + M2_SPACE

    def _columns(self):
        """Columns given out left to right, or the island to move: (side, index, distance)."""
        columns = []
        for high_x, low_x, own, side, index, terminal in self._terminals():
            entry = (side, index, terminal)

            # join a column of the same net in reach when the longer riser stays clear
            joined = False
            for column in columns:
                if column.net == terminal.net and low_x <= column.x <= high_x:
                    low, high = self._extent(terminal.net, column.terminals + [entry])
                    if not any(self._clash(column.x, low, high, other) for other in columns if other is not column):
                        column.terminals.append(entry)
                        column.low, column.high = low, high
                        joined = True
                        break
            if joined:
                continue

            # over the own island first, past its ends only when that is full
            low, high = self._extent(terminal.net, [entry])
            x = self._free_x(columns, max(own[0], EDGE), low, high)
            if x > own[1]:
                x = self._free_x(columns, max(low_x, EDGE), low, high)
            if x > high_x:
                return columns, (side, index, snap(x - high_x))
            columns.append(Column(x, terminal.net, [entry], low, high))
        return columns, None

    def _gate_bars(self):
        """(side, index, x0, x1) of every Metal1 gate bar in cell coordinates."""
        spans = self._gate_spans()
        bars = []
        for side, islands in self.rows.items():
            for index, (island, x) in enumerate(zip(islands, self.offsets[side])):
                span = spans.get((side, index))
                local = (span[0] - x - VIA_REACH, span[1] - x + VIA_REACH) if span else None
                x0, x1 = island.gate_metal(local)
                bars.append((side, index, x + x0, x + x1))
        return bars

    def _gate_spans(self):
        spans = {}
        for column in self.columns:
            for side, index, terminal in column.terminals:
                if terminal.kind == "gate":
                    low, high = spans.get((side, index), (column.x, column.x))
                    spans[(side, index)] = (min(low, column.x), max(high, column.x))
        return spans

    def _gate_clash(self):
        """The first island whose gate bar comes within M1.b of its left neighbour's or of the cell edge."""
        previous = {}
        for side, index, x0, x1 in self._gate_bars():
            limit = previous.get(side, MARGIN - M1_SPACE)
            if x0 < limit + M1_SPACE:
                return side, index, snap(limit + M1_SPACE - x0)
            previous[side] = x1
        return None

    # tracks
    def track_height(self, net):
        return self.frame.track_y(self.track_of[net])

    def extend(self, net, x):
        """Run the track of net on to x as well."""
        self.reach.setdefault(net, []).append(x)
        self._plan_tracks()

    def _plan_tracks(self):
        nets = {}
        for column in self.columns:
            nets.setdefault(column.net, []).append(column)
        self.spans = {}
        for net, index in self.track_of.items():
            xs = [column.x for column in nets.get(net, [])]
            xs += [min(max(x, EDGE), self.width - EDGE) for x in self.reach.get(net, ())]
            if not xs and not (net in self.left or net in self.right):
                continue
            x0 = 0 if net in self.left else min(xs) - VIA_REACH
            x1 = self.width if net in self.right else max(xs) + VIA_REACH
            if x1 - x0 < TRACK:
                grow = snap((TRACK - (x1 - x0)) / 2)
                x0, x1 = x0 - grow, x1 + grow
                if x0 < M3_SPACE and net not in self.left:
                    x0, x1 = M3_SPACE, M3_SPACE + (x1 - x0)
                if x1 > self.width - M3_SPACE and net not in self.right:
                    x0, x1 = self.width - M3_SPACE - (x1 - x0), self.width - M3_SPACE
            self.spans[net] = (x0, x1)
        for net, (x0, x1) in self.spans.items():
            for other, (a, b) in self.spans.items():
                if other != net and self.track_of[other] == self.track_of[net] and x0 < b + M3_SPACE and a < x1 + M3_SPACE:
                    raise RuntimeError(f"{self.name}: {net} and {other} overlap on track {self.track_of[net]}")

    # drawing
    def draw(self, layout, ties=("ptap", "ntap")):
        """The row cell; ties names the rail ties that it draws (a row that shares a rail leaves one out)."""
        frame = self.frame
        cell = layout.create_cell(self.name)
        width = self.width
        spans = self._gate_spans()

        # islands
        for side, islands in self.rows.items():
            for index, (island, x) in enumerate(zip(islands, self.offsets[side])):
                sub = layout.create_cell(f"{self.name}_{island.name}")
                span = spans.get((side, index))
                if span:
                    span = (span[0] - x - VIA_REACH, span[1] - x + VIA_REACH)
                if side == "n":
                    island.draw(sub, rail_y=island.height - frame.n_top, gate_span=span)
                    trans = db.Trans(x, frame.n_top - island.height)
                else:
                    island.draw(sub, rail_y=frame.p_bottom + island.height - frame.vdd, gate_span=span)
                    trans = db.Trans(db.Trans.M0, x, frame.p_bottom + island.height)
                cell.insert(db.CellInstArray(sub.cell_index(), trans))

        # rails, ties, implant and well
        if "ptap" in ties:
            tie(cell, "ptap", 0, width, 0)
        if "ntap" in ties:
            tie(cell, "ntap", 0, width, frame.vdd)
        if self.rows["p"]:
            box(cell, PSD, 0, frame.p_bottom - PSD_PGATE, width, frame.p_bottom + frame.psd_top)
        box(cell, NWELL, 0, frame.p_bottom - NW_PACTIV, width, frame.nwell_top)

        # columns
        for column in self.columns:
            for side, _, terminal in column.terminals:
                if terminal.kind == "gate":
                    via1(cell, column.x, self.via_y(side, terminal), m1=False, m2=False)
                    if terminal.net in (self.vdd, self.vss):
                        via1(cell, column.x, self.rail_y(terminal.net), m1=False, m2=False)
            if column.net in self.track_of:
                via2(cell, column.x, frame.track_y(self.track_of[column.net]))
            box(cell, METAL2, column.x - M2_WIDTH // 2, column.low, column.x + M2_WIDTH // 2, column.high)

        # tracks
        for net, (x0, x1) in self.spans.items():
            y = frame.track_y(self.track_of[net])
            box(cell, METAL3, x0, y - M3_WIDTH // 2, x1, y + M3_WIDTH // 2)
        return cell


def frame_for(rows):
    """One frame for all rows: the largest need of each."""
    n_top = max(row.needs()[0] for row in rows)
    vdd = max(row.needs()[1] for row in rows)
    psd_top = max(row.needs()[2] for row in rows)
    tracks = max(max(row.tracks for row in rows), 1)
    channel = max(2 * GATE_VIA + (tracks - 1) * TRACK_PITCH, 2 * (GATE_BAR_GAP + GATE_BAR) + GAT_SPACE)
    p_bottom = n_top + snap(channel)
    return Frame(n_top, p_bottom, p_bottom + vdd, psd_top, tracks)
