"""SG13G2 1.2 V MOS devices, ties and vias, drawn in klayout.db from the kit's layout rules.

A device is an island of gate fingers over one Activ. Each finger has its own channel net on either
side, so one island can hold a plain multi-finger transistor, an interleaved pair or a chain of
segments in series, whose inner regions are bare diffusion. The gate bar
lies on the island's top side (local y above the Activ) and the Metal1 source/drain straps run
down towards the rail side. Every length is in nm on the kit's 5 nm grid.
"""

from dataclasses import dataclass, field

import klayout.db as db

# layer map, from sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
TEXT = (63, 0)

GRID = 5

# Activ
ACT_WIDTH = 150  # Act.a
ACT_SPACE = 210  # Act.b
ACT_SD = 230  # Act.c

# GatPoly
GAT_LENGTH = 130  # Gat.a
GAT_SPACE = 180  # Gat.b
GAT_ENDCAP = 180  # Gat.c
GAT_ACTIV = 70  # Gat.d

# Cont
CNT = 160  # Cnt.a
CNT_SPACE = 180  # Cnt.b
CNT_ACTIV = 70  # Cnt.c
CNT_POLY = 70  # Cnt.d
CNT_POLY_ACTIV = 140  # Cnt.e
CNT_GATE = 110  # Cnt.f

# Metal1 and Via1
M1_SPACE = 180  # M1.b
M1_WIDE_SPACE = 220  # M1.e
M1_HUGE_SPACE = 600  # M1.f, beside Metal1 over 10 um wide
M1_ENDCAP = 50  # M1.c1
M1_AREA = 90_000  # M1.d, nm2
V1 = 190  # V1.a
V1_SPACE = 220  # V1.b
V1_M1 = 10  # V1.c
V1_M1_ENDCAP = 50  # V1.c1

# Metal2, Via2, Metal3
M2_WIDTH = 200  # M2.a
M2_SPACE = 210  # M2.b
V1_M2 = 5  # M2.c
V1_M2_ENDCAP = 50  # M2.c1
M2_AREA = 144_000  # M2.d, nm2
V2 = 190  # V2.a
V2_SPACE = 220  # V2.b
M3_WIDTH = 200  # M3.a
M3_SPACE = 210  # M3.b
M3_AREA = 144_000  # M3.d, nm2
V3 = 190  # V3.a
M4_WIDTH = 200  # M4.a
M4_SPACE = 210  # M4.b
V3_M4_ENDCAP = 50  # M4.c1
MN_WIDE_SPACE = 240  # Mn.e, beside Metal2 to Metal4 over 0.39 um wide

# implants and wells
PSD_ACTIV_NWELL = 180  # pSD.c
PSD_ACTIV_PWELL = 30  # pSD.c1
PSD_NACTIV = 180  # pSD.d
PSD_NACTIV_NWELL = 30  # pSD.d1
PSD_PGATE = 300  # pSD.i
PSD_NGATE = 300  # pSD.j
NW_PACTIV = 310  # NW.c
NW_NTAP = 240  # NW.e
NW_PTAP = 240  # NW.f

# derived sizes
CONT_ROW = CNT + 2 * CNT_ACTIV  # Activ height that holds one contact
STRAP = V1 + 2 * V1_M1  # Metal1 strap that takes a Via1 in its width
STRAP_TOP = CNT_ACTIV - M1_ENDCAP  # strap end below the Activ's gate-side edge
VIA_REACH = V1 // 2 + V1_M1_ENDCAP  # strap or bar end beyond a via centre
SLOT_PITCH = VIA_REACH + M2_SPACE + M2_WIDTH // 2  # Metal2 bars over an island, below a via's endcap
SLOTS = 3  # Metal2 bar heights over an island; the plan of a plain island uses the first two
WIRE_PITCH = max(M2_WIDTH + M2_SPACE, V1 + V1_SPACE, V2 + V2_SPACE)  # Metal2 risers side by side
TIE_ACTIV = CONT_ROW
TIE_PSD = TIE_ACTIV + 2 * PSD_ACTIV_PWELL
RAIL = 480  # Metal1 rail over a tie, wide enough to count as a wide line (M1.e) everywhere
TIE_PITCH = 360
SHORT_ROWS = 2  # contact rows of a region contacted only next to the gate side

# The gate via sits so high over the Activ that a riser from it keeps M2.b from the Metal2 bar in
# the first slot; the Metal1 gate bar and the GatPoly bar with its contacts are centred on it.
GATE_VIA = -STRAP_TOP - VIA_REACH + M2_WIDTH // 2 + M2_SPACE + VIA_REACH
GATE_M1 = STRAP
GATE_M1_LOW = GATE_VIA - GATE_M1 // 2
GATE_BAR = CNT + 2 * CNT_POLY
GATE_BAR_GAP = GATE_VIA - GATE_BAR // 2
assert GATE_M1_LOW >= -STRAP_TOP + M1_SPACE  # M1.b from the straps
assert GATE_BAR_GAP + CNT_POLY >= CNT_POLY_ACTIV and GATE_BAR_GAP >= GAT_ACTIV  # Cnt.e, Gat.d


def snap(value, up=True):
    value = int(round(value))
    rest = value % GRID
    if rest == 0:
        return value
    return value + (GRID - rest) if up else value - rest


def nm(um):
    """um to nm on the grid, rounded to the nearest point."""
    return GRID * round(um * 1000 / GRID)


def box(cell, layer, x0, y0, x1, y1):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def text(cell, layer, string, x, y, size=100):
    layout = cell.layout()
    shape = db.Text(string, db.Trans(int(x), int(y)))
    shape.size = size
    cell.shapes(layout.layer(*layer)).insert(shape)


def contact_positions(x0, x1):
    """Left edges of the contacts of one row centred in [x0, x1]."""
    count = max(1, (x1 - x0 - CNT) // (CNT + CNT_SPACE) + 1)
    span = (count - 1) * (CNT + CNT_SPACE) + CNT
    start = snap(x0 + (x1 - x0 - span) / 2, up=False)
    return [start + k * (CNT + CNT_SPACE) for k in range(count)]


def via1(cell, x, y, m1=True, m2=True):
    """Via1 centred at (x, y) with its minimum Metal1 and Metal2 pads, both endcaps along y."""
    half = V1 // 2
    box(cell, VIA1, x - half, y - half, x + half, y + half)
    if m1:
        box(cell, METAL1, x - half - V1_M1, y - half - V1_M1_ENDCAP, x + half + V1_M1, y + half + V1_M1_ENDCAP)
    if m2:
        box(cell, METAL2, x - half - V1_M2, y - half - V1_M2_ENDCAP, x + half + V1_M2, y + half + V1_M2_ENDCAP)


def via2(cell, x, y):
    half = V2 // 2
    box(cell, VIA2, x - half, y - half, x + half, y + half)


def via3(cell, x, y):
    half = V3 // 2
    box(cell, VIA3, x - half, y - half, x + half, y + half)


def drop(cell, x, y0, y1):
    """A Metal4 wire along x from a Metal3 track at y0 to one at y1, with a Via3 at each end."""
    via3(cell, x, y0)
    via3(cell, x, y1)
    reach = V3 // 2 + V3_M4_ENDCAP
    box(cell, METAL4, x - M4_WIDTH // 2, min(y0, y1) - reach, x + M4_WIDTH // 2, max(y0, y1) + reach)


def supply_strap(cell: db.Cell, x0: int, y0: int, y1: int, width: int = 2000) -> None:
    """A Metal4 strap that joins two Metal1 supply rails, with a via stack down to each.

    Args:
        cell: the cell drawn into.
        x0: left side of the strap, nm.
        y0, y1: centres of the two rails, nm.
        width: strap width, nm.

    Each end has a Metal2 and a Metal3 pad the size of the rail, and one row of Via1, Via2 and Via3
    through them, kept an endcap from the strap's sides.
    """
    x1 = x0 + width
    pitch = max(V1 + V1_SPACE, V2 + V2_SPACE)
    count = max(1, (width - 2 * V1_M1_ENDCAP - V1) // pitch + 1)
    start = snap(x0 + (width - (count - 1) * pitch) / 2, up=False)
    for y in (y0, y1):
        box(cell, METAL2, x0, y - RAIL // 2, x1, y + RAIL // 2)
        box(cell, METAL3, x0, y - RAIL // 2, x1, y + RAIL // 2)
        for k in range(count):
            x = start + k * pitch
            via1(cell, x, y, m1=False, m2=False)
            via2(cell, x, y)
            via3(cell, x, y)
    box(cell, METAL4, x0, min(y0, y1) - RAIL // 2, x1, max(y0, y1) + RAIL // 2)


def tie(cell, kind, x0, x1, yc):
    """A tie strip centred at yc from x0 to x1: Activ, contacts and a Metal1 rail; pSD for a substrate tie."""
    box(cell, ACTIV, x0, yc - TIE_ACTIV // 2, x1, yc + TIE_ACTIV // 2)
    box(cell, METAL1, x0, yc - RAIL // 2, x1, yc + RAIL // 2)
    if kind == "ptap":
        box(cell, PSD, x0 - PSD_ACTIV_PWELL, yc - TIE_PSD // 2, x1 + PSD_ACTIV_PWELL, yc + TIE_PSD // 2)

    # contacts every TIE_PITCH, kept half a space from both ends so that strips abut
    x = x0 + CNT_SPACE // 2 + 10
    while x + CNT + CNT_SPACE // 2 + 10 <= x1:
        box(cell, CONT, x, yc - CNT // 2, x + CNT, yc + CNT // 2)
        x += TIE_PITCH


def ring(cell, x0, y0, x1, y1, open_bottom=None, open_top=None):
    """A closed substrate-tie ring whose strips are centred on the rectangle (x0, y0, x1, y1).

    open_bottom, open_top: x ranges of those strips that are left out, because a row's own tie fills them.
    """
    half = RAIL // 2
    for y, gap in ((y0, open_bottom), (y1, open_top)):
        if gap:
            tie(cell, "ptap", x0 - half, gap[0], y)
            tie(cell, "ptap", gap[1], x1 + half, y)
        else:
            tie(cell, "ptap", x0 - half, x1 + half, y)
    for x in (x0, x1):
        box(cell, ACTIV, x - TIE_ACTIV // 2, y0, x + TIE_ACTIV // 2, y1)
        box(cell, PSD, x - TIE_PSD // 2, y0, x + TIE_PSD // 2, y1)
        box(cell, METAL1, x - half, y0, x + half, y1)
        y = y0 + half + CNT_SPACE
        while y + CNT + CNT_SPACE + half <= y1:
            box(cell, CONT, x - CNT // 2, y, x + CNT // 2, y + CNT)
            y += TIE_PITCH


@dataclass
class Finger:
    length: int
    gate: str
    label: str


@dataclass
class Terminal:
    """Where the router may take one net off an island: x interval and via height, island coordinates."""

    net: str
    kind: str  # "gate" or "channel"
    x0: int
    x1: int
    y: int
    slot: int = 0


@dataclass
class Mos:
    """One island: fingers over one Activ, channel nets left to right in regions (one more than fingers)."""

    kind: str  # "n" or "p"
    name: str
    width: int  # finger width
    fingers: list
    regions: list
    rail: str  # the rail net of the row; regions on it are strapped to the rail
    contact_gate: int = CNT_GATE
    terminals: list = field(default_factory=list)
    short_nets: tuple = ()  # nets contacted only in the SHORT_ROWS rows next to the gate side, on short straps
    low_nets: tuple = ()  # nets contacted only below those rows, so that their straps never run beside short ones
    left_contacts: bool = False  # the gate bar is contacted only at its left end and narrows past the contacts
    bare_nets: tuple = ()  # nets of inner regions between fingers in series, without contacts or straps

    def __post_init__(self):
        if len({finger.gate for finger in self.fingers}) != 1:
            raise ValueError(f"{self.name}: all fingers of one island share one gate bar")
        if len(self.regions) != len(self.fingers) + 1:
            raise ValueError(f"{self.name}: {len(self.fingers)} fingers need {len(self.fingers) + 1} regions")
        for net in self.bare_nets:
            places = [index for index, region in enumerate(self.regions) if region == net]
            if len(places) != 1 or places[0] in (0, len(self.fingers)):
                raise ValueError(f"{self.name}: the bare net {net} must be one inner region")
        if self.width < ACT_WIDTH:
            raise ValueError(f"{self.name}: finger width {self.width} nm is under Act.a")
        for finger in self.fingers:
            if finger.length < GAT_LENGTH:
                raise ValueError(f"{self.name}: gate length {finger.length} nm is under Gat.a")
        self.gate = self.fingers[0].gate
        self.height = max(self.width, CONT_ROW)
        self.dogbone = self.width < CONT_ROW
        if self.dogbone:
            # contact pads wider than the channel keep Gat.d from the poly beside them
            self.contact_gate = max(self.contact_gate, GAT_ACTIV + CNT_ACTIV)
        self._place_fingers()
        self._plan_slots()

    # geometry along x
    def _place_fingers(self):
        end = max(CNT_ACTIV + CNT + self.contact_gate, ACT_SD)
        inner = 2 * self.contact_gate + CNT
        self.centres, self.gates = [], []
        x = 0
        for index, finger in enumerate(self.fingers):
            if self.regions[index] in self.bare_nets:
                self.centres.append(x + GAT_SPACE // 2)
                x += GAT_SPACE
            else:
                left = end if index == 0 else inner
                self.centres.append(x + left - self.contact_gate - CNT // 2)
                x += left
            self.gates.append((x, x + finger.length))
            x += finger.length
        self.centres.append(x + self.contact_gate + CNT // 2)
        self.size = x + end
        span = self.gates[-1][1] - self.gates[0][0]
        overhang = snap(max(0, GATE_BAR - span) / 2)
        self.bar = (self.gates[0][0] - overhang, self.gates[-1][1] + overhang)

    # Metal2 bars over the island. Where the straps of two channel nets interleave, one net's bar
    # goes to the upper slot and leaves the island over its outermost strap, so that its riser
    # never crosses the other net's bar.
    def _plan_slots(self):
        top = self.height
        self.slot_y = [top - STRAP_TOP - VIA_REACH - k * SLOT_PITCH for k in range(SLOTS)]
        nets = [net for net in dict.fromkeys(self.regions) if net != self.rail and net not in self.bare_nets]
        if len(nets) > 2:
            raise ValueError(f"{self.name}: at most two channel nets besides the rail")
        places = {net: [i for i, region in enumerate(self.regions) if region == net] for net in nets}
        self.slot_of = {net: 0 for net in nets}
        self.exit_at = {}
        if len(nets) == 2:
            a, b = (places[net] for net in nets)
            if min(b) < max(a) and min(a) < max(b):
                if len(a) == 1 or len(b) == 1:
                    upper = nets[0] if len(a) > 1 else nets[1]
                    self.slot_of[upper] = 1
                else:
                    upper = nets[0] if min(a) < min(b) or max(a) > max(b) else nets[1]
                    other = places[nets[1 - nets.index(upper)]]
                    self.slot_of[upper] = 1
                    mine = places[upper]
                    self.exit_at[upper] = min(mine) if min(mine) < min(other) else max(mine)

        self.exits = {}
        self._make_terminals(())

    def plan(self, slots, local=()):
        """Put each net of slots on that slot. A local net gets no terminal: the row joins its bars."""
        nets = {net for net in self.regions if net != self.rail and net not in self.bare_nets}
        if set(slots) != nets:
            raise ValueError(f"{self.name}: slots for {sorted(slots)}, but the channel nets are {sorted(nets)}")
        self.slot_of = dict(slots)
        self.exit_at = {}
        self.exits = {}
        self._make_terminals(local)

    def exit_to(self, net, x):
        """Run the Metal2 bar of net on to x (island coordinates), where the row takes it off the island."""
        self.exits[net] = x
        slot = self.slot_of[net]
        self.terminals = [terminal for terminal in self.terminals if terminal.net != net or terminal.kind == "gate"]
        self.terminals.append(Terminal(net, "channel", x, x, self.slot_y[slot], slot))

    def _make_terminals(self, local):
        top = self.height
        self.terminals = [Terminal(self.gate, "gate", 0, self.size, top + GATE_M1_LOW + GATE_M1 // 2)]
        for net, slot in self.slot_of.items():
            if net in local:
                continue
            xs = [self.centres[i] for i, region in enumerate(self.regions) if region == net]
            if net in self.exit_at:
                xs = [self.centres[self.exit_at[net]]] * 2
            self.terminals.append(Terminal(net, "channel", min(xs), max(xs), self.slot_y[slot], slot))

    def strap_bottom(self, index):
        """Lowest point of a region's strap, island coordinates, when it is not on the rail."""
        rows = self.contact_rows(index)
        bottom = rows[-1] - M1_ENDCAP
        net = self.regions[index]
        if net in self.slot_of:
            bottom = min(bottom, self.slot_y[self.slot_of[net]] - VIA_REACH)
        return min(bottom, self.strap_top(index) - snap(M1_AREA / STRAP))

    def strap_top(self, index):
        top = self.contact_rows(index)[0] + CNT + M1_ENDCAP
        net = self.regions[index]
        if net in self.slot_of:
            top = max(top, self.slot_y[self.slot_of[net]] + VIA_REACH)
        return top

    def contact_rows(self, index=None):
        """Bottoms of a region's contacts, top down; index picks the region, whose net may take fewer."""
        count = (self.height - 2 * CNT_ACTIV - CNT) // (CNT + CNT_SPACE) + 1
        top = self.height - CNT_ACTIV
        rows = [top - CNT - k * (CNT + CNT_SPACE) for k in range(count)]
        net = self.regions[index] if index is not None else None
        if net in self.short_nets:
            return rows[:SHORT_ROWS]
        if net in self.low_nets:
            return rows[SHORT_ROWS + 1:] or rows[-1:]
        return rows

    def lowest(self):
        """Lowest Metal1 of a channel net and the lowest poly end, island coordinates."""
        metal = min([self.strap_bottom(i) for i, net in enumerate(self.regions)
                     if net != self.rail and net not in self.bare_nets], default=0)
        poly = self.height - self.width - GAT_ENDCAP
        return metal, poly

    def gate_contacts(self):
        """Left edges of the poly bar's contacts: all along it, or under a shortest Metal1 bar at its left end."""
        xs = contact_positions(self.bar[0] + CNT_POLY, self.bar[1] - CNT_POLY)
        if self.left_contacts:
            end = xs[0] - M1_ENDCAP + snap(M1_AREA / GATE_M1)
            xs = [x for x in xs if x + CNT + M1_ENDCAP <= end] or xs[:1]
        return xs

    def bar_head(self):
        """x extent of the poly bar at its full height.

        A bar contacted only at its left end narrows past the contacts to the least width, centred on
        the gate via's height, so that a wire running over it stays off its edges. The full-height head
        ends at a finger or a poly space short of the next one, which leaves no notch.
        """
        if not self.left_contacts:
            return self.bar
        xs = self.gate_contacts()
        x1 = min(xs[-1] + CNT + CNT_POLY, self.bar[1])
        for g0, g1 in self.gates:
            if g0 < x1 + GAT_SPACE:
                x1 = max(x1, g1)
        return self.bar[0], min(x1, self.bar[1])

    def gate_metal(self, span=None):
        """x extent of the Metal1 gate bar over the poly bar's contacts and the span of the gate's vias."""
        xs = self.gate_contacts()
        x0, x1 = xs[0] - M1_ENDCAP, xs[-1] + CNT + M1_ENDCAP
        if span:
            x0, x1 = min(x0, span[0]), max(x1, span[1])
        shortfall = snap(M1_AREA / GATE_M1) - (x1 - x0)
        if shortfall > 0:
            x0 -= snap(shortfall / 2)
            x1 = x0 + snap(M1_AREA / GATE_M1)
        return x0, x1

    def draw(self, cell, rail_y=None, gate_span=None):
        """Draw into cell in island coordinates. rail_y: the rail centre (below 0), where rail straps end."""
        top = self.height

        # Activ, with contact pads on a narrow channel. An end region contacted over part of its height
        # keeps its full width only there and elsewhere the least drain extension, for less junction.
        pads = {}
        if not self.dogbone:
            for index in (0, len(self.regions) - 1):
                if self.regions[index] in self.short_nets + self.low_nets:
                    rows = self.contact_rows(index)
                    pads[index] = (rows[-1] - CNT_ACTIV, rows[0] + CNT + CNT_ACTIV)
        x0 = self.gates[0][0] - ACT_SD if 0 in pads else 0
        x1 = self.gates[-1][1] + ACT_SD if len(self.regions) - 1 in pads else self.size
        box(cell, ACTIV, x0, top - self.width, x1, top)
        for index, (y0, y1) in pads.items():
            box(cell, ACTIV, 0 if index == 0 else x1, y0, x0 if index == 0 else self.size, y1)
        if self.dogbone:
            for x in (x for x, net in zip(self.centres, self.regions) if net not in self.bare_nets):
                half = CNT // 2 + CNT_ACTIV
                box(cell, ACTIV, max(0, x - half), 0, min(self.size, x + half), top)

        # gate fingers, bar and its contacts
        bar_low = top + GATE_BAR_GAP
        for (x0, x1), finger in zip(self.gates, self.fingers):
            box(cell, GATPOLY, x0, top - self.width - GAT_ENDCAP, x1, top + GATE_VIA)
            text(cell, TEXT, finger.label, (x0 + x1) // 2, top - self.width // 2, size=50)
        x0, x1 = self.bar_head()
        box(cell, GATPOLY, x0, bar_low, x1, bar_low + GATE_BAR)
        if x1 < self.bar[1]:
            half = GAT_LENGTH // 2
            box(cell, GATPOLY, self.bar[0], top + GATE_VIA - half, self.bar[1], top + GATE_VIA + half)
        for x in self.gate_contacts():
            box(cell, CONT, x, bar_low + CNT_POLY, x + CNT, bar_low + CNT_POLY + CNT)
        m1_low = top + GATE_M1_LOW
        x0, x1 = self.gate_metal(gate_span)
        box(cell, METAL1, x0, m1_low, x1, m1_low + GATE_M1)

        # source/drain contacts and straps
        for index, (x, net) in enumerate(zip(self.centres, self.regions)):
            if net in self.bare_nets:
                continue
            for y in self.contact_rows(index):
                box(cell, CONT, x - CNT // 2, y, x + CNT // 2, y + CNT)
            strap_top = self.strap_top(index)
            if net == self.rail and rail_y is not None:
                bottom = rail_y
            else:
                bottom = self.strap_bottom(index)
            box(cell, METAL1, x - STRAP // 2, bottom, x + STRAP // 2, strap_top)
            if net in self.slot_of:
                via1(cell, x, self.slot_y[self.slot_of[net]], m1=False, m2=False)

        # Metal2 bars of nets on more than one region, and on to their exits
        for net, slot in self.slot_of.items():
            xs = [self.centres[i] for i, region in enumerate(self.regions) if region == net]
            y = self.slot_y[slot]
            if len(xs) > 1:
                box(cell, METAL2, min(xs) - VIA_REACH, y - M2_WIDTH // 2, max(xs) + VIA_REACH, y + M2_WIDTH // 2)
            if net in self.exits:
                x = self.exits[net]
                x0, x1 = min(xs) - VIA_REACH, max(xs) + VIA_REACH
                box(cell, METAL2, min(x0, x - M2_WIDTH // 2), y - M2_WIDTH // 2, max(x1, x + M2_WIDTH // 2),
                    y + M2_WIDTH // 2)


def device(kind, name, w, l, ng, drain, gate, source, rail):
    """A plain transistor of total width w and length l (um) in ng fingers, sources at the ends."""
    width = nm(w / ng)
    fingers = [Finger(nm(l), gate, name) for _ in range(ng)]
    regions = [(source, drain)[k % 2] for k in range(ng + 1)]
    return Mos(kind, name, width, fingers, regions, rail)


def chain(kind, name, w, l, segments, drain, gate, source, rail, flip=False):
    """Equal segments of width w and length l (um) in series on one island.

    Args:
        segments: the numbers of the segments drawn, from the drain end; finger k carries the label
            name + k and the node after it is named as the schematic's chain names it.
        drain, source: the nets at the two ends.
        flip: draw the source end on the left.

    The segments share their inner diffusion, so the inner nodes need no wiring.
    """
    segments = list(segments)
    inner = tuple(f"{name[1:].lower()}{k}" for k in segments[:-1])
    fingers = [Finger(nm(l), gate, f"{name}{k}") for k in segments]
    regions = [drain, *inner, source]
    if flip:
        fingers.reverse()
        regions.reverse()
    return Mos(kind, name, nm(w), fingers, regions, rail, bare_nets=inner)


def standalone(layout, island, name=None):
    """A cell with one island between its own rail and tie, and its implant and well, for rule checks."""
    cell = layout.create_cell(name or island.name)
    metal, poly = island.lowest()
    gap = max(PSD_NGATE + TIE_PSD // 2 - (island.height - island.width), PSD_NACTIV + TIE_PSD // 2,
              GAT_ACTIV + TIE_ACTIV // 2 - poly, M1_WIDE_SPACE + RAIL // 2 - metal)
    rail_y = -snap(gap)
    island.draw(cell, rail_y=rail_y)
    for terminal in island.terminals:
        if terminal.kind == "channel":
            x = (terminal.x0 + terminal.x1) // 2 if terminal.x0 != terminal.x1 else terminal.x0
            y = terminal.y
            box(cell, METAL2, x - M2_WIDTH // 2, y - VIA_REACH, x + M2_WIDTH // 2, y - VIA_REACH + 720)
    tie(cell, "ntap" if island.kind == "p" else "ptap", -400, island.size + 400, rail_y)
    if island.kind == "p":
        top = island.height + GATE_BAR_GAP + GATE_BAR
        box(cell, PSD, -PSD_ACTIV_NWELL, rail_y + TIE_ACTIV // 2 + PSD_NACTIV_NWELL,
            island.size + PSD_ACTIV_NWELL, top)
        box(cell, NWELL, -400 - NW_NTAP, rail_y - TIE_ACTIV // 2 - NW_NTAP,
            island.size + 400 + NW_NTAP, island.height + NW_PACTIV)
    return cell
