"""The delay stage as a row cell placed by hand: starver, switch and buffer side by side.

Each PMOS island lies over its NMOS partner, starvers on the left and buffers on the right. The
starver's drain and the switch's source (np, nn) join on a Metal2 bar over their two islands, and
the switch drains (x) run on Metal2 to one column beside them, which the buffer's gate bars reach.
Only the signal runs in the channel; the bias nets run on Metal3 over the islands. Each drain is
contacted only next to the gate side and each source below it, and each gate bar only at its
left end, which keeps the straps and bars short and apart.
"""

from .mos import (
    M1_SPACE, M2_SPACE, M2_WIDTH, M3_WIDTH, METAL2, METAL3, RAIL, SLOTS, VIA_REACH, WIRE_PITCH, box, snap, via2,
)
from .row import EDGE, GAP, MARGIN, Column, Row

STARVER, SWITCH, BUFFER = range(3)
DEEP_SLOT = SLOTS - 1
BIAS_DEPTH = 2000  # bias track below the islands' gate side, well away from the slots and the channel
OUT_SPACE = 2 * WIRE_PITCH  # inner to output column, which would couple the buffer's input to its output


class Stage(Row):
    """A current-starved inverter and its buffer.

    p, n: the (starver, switch, buffer) islands of each side. links[side] joins the starver's drain
    and the switch's source, inner joins the switch drains and the buffer gates, and signal names
    the switch gate and the buffer drain. bias[side] is that side's starver gate.
    """

    def __init__(self, name, p, n, tracks, links=(("p", "np"), ("n", "nn")), inner="x", signal=("IN", "OUT"),
                 bias=(("p", "VBP"), ("n", "VBN"))):
        self.links = dict(links)
        self.bias = dict(bias)
        self.inner = inner
        self.signal = signal
        for side, (starver, switch, buffer) in (("p", p), ("n", n)):
            link = self.links[side]
            if link not in starver.regions or switch.regions[0] != link or inner not in switch.regions:
                raise ValueError(f"{name}: {switch.name} must start on {link} from {starver.name} and drive {inner}")

            # Drains on short straps next to the gate side, sources below them. So the link runs in the
            # first slot over the starver and in the deepest over the switch, clear of the drain's bar.
            starver.plan({link: 0}, local={link})
            switch.plan({link: DEEP_SLOT, inner: 0}, local={link})
            starver.short_nets, starver.low_nets = (link,), (starver.rail,)
            switch.short_nets, switch.low_nets = (inner,), (link,)
            buffer.short_nets, buffer.low_nets = (signal[1],), (buffer.rail,)
            for island in (starver, switch, buffer):
                island.left_contacts = True
        groups = [([p[k]], [n[k]]) for k in range(3)]
        super().__init__(name, groups, tracks, left={signal[0]}, right={signal[1]},
                         trackless={inner, *self.bias.values()})

    def track_height(self, net):
        for side, bias in self.bias.items():
            if net == bias:
                room = self.frame.n_top if side == "n" else self.frame.vdd - self.frame.p_bottom
                return self._depth_y(side, min(BIAS_DEPTH, room - RAIL // 2 - M3_WIDTH // 2))
        return super().track_height(net)

    def route(self, frame):
        self.frame = frame
        self.reach = {}
        islands = self.rows

        # switches right-aligned, each starver just left of its switch
        right = max(MARGIN + row[STARVER].size + GAP + row[SWITCH].size for row in islands.values())
        self.offsets = {}
        for side, row in islands.items():
            switch_x = right - row[SWITCH].size
            self.offsets[side] = [switch_x - GAP - row[STARVER].size, switch_x, None]

        # bias columns left of the link bars, which they must not cross on the way to their tracks
        local = {}
        for side, row in islands.items():
            starver = row[STARVER]
            first = min(x for x, net in zip(starver.centres, starver.regions) if net == self.links[side])
            local[side] = min(first - VIA_REACH - M2_SPACE - M2_WIDTH // 2, starver.gate_metal()[0] + VIA_REACH)
        shift = max(0, max(MARGIN + VIA_REACH - self.offsets[side][STARVER] - local[side] for side in islands))
        for offsets in self.offsets.values():
            offsets[STARVER] += shift
            offsets[SWITCH] += shift
        bias_x = {side: self.offsets[side][STARVER] + local[side] for side in islands}

        # input column a wire pitch ahead of the switch gate bars, away from the inner column
        in_x = snap(max(max(self._bar(side, SWITCH)[0] - WIRE_PITCH, self._bar(side, STARVER)[1] + M1_SPACE)
                        for side in islands) + VIA_REACH)
        in_end = max(max(self._bar(side, SWITCH)[1] for side in islands), in_x + VIA_REACH)

        # inner column past the switch gate bars, where the buffer gate bars reach it
        inner_x = snap(max(in_x + WIRE_PITCH, in_end + M1_SPACE + VIA_REACH))

        # buffers placed from their first drain, which the output column joins
        anchors = {side: self._terminal(side, BUFFER, self.signal[1]).x0 for side in islands}
        out_x = max(self.offsets[side][SWITCH] + islands[side][SWITCH].size + GAP + anchors[side] for side in islands)
        out_x = snap(max(out_x, inner_x + OUT_SPACE))
        for side in islands:
            self.offsets[side][BUFFER] = out_x - anchors[side]
            islands[side][SWITCH].exit_to(self.inner, inner_x - self.offsets[side][SWITCH])

        # columns
        columns = []
        for side, net in self.bias.items():
            column = Column(bias_x[side], net, [(side, STARVER, self._terminal(side, STARVER, net, "gate"))])
            ys = (self.via_y(side, column.terminals[0][2]), self.track_height(net))
            column.low, column.high = min(ys) - VIA_REACH, max(ys) + VIA_REACH
            columns.append(column)
        for x, net, index, kind in ((in_x, self.signal[0], SWITCH, "gate"),
                                    (out_x, self.signal[1], BUFFER, "channel")):
            column = Column(x, net, [(side, index, self._terminal(side, index, net, kind)) for side in islands])
            column.low, column.high = self._extent(net, column.terminals)
            columns.append(column)

        # the inner column ends flush with the drain bars, a Metal2 space short of any bar in a deeper slot
        inner = Column(inner_x, self.inner)
        inner.terminals += [(side, SWITCH, self._terminal(side, SWITCH, self.inner)) for side in islands]
        inner.terminals += [(side, BUFFER, self._terminal(side, BUFFER, self.inner, "gate")) for side in islands]
        inner.high = self.via_y("p", inner.terminals[0][2]) + M2_WIDTH // 2
        inner.low = self.via_y("n", inner.terminals[1][2]) - M2_WIDTH // 2
        columns.append(inner)
        self.columns = sorted(columns, key=lambda column: column.x)

        clash = self._gate_clash()
        if clash:
            side, index, distance = clash
            raise RuntimeError(f"{self.name}: the gate bar of {islands[side][index].name} is {distance} nm too close")
        ends = [x + island.size + MARGIN for side in islands for island, x in zip(islands[side], self.offsets[side])]
        ends += [column.x + EDGE for column in self.columns]
        ends += [x1 + MARGIN for _, _, _, x1 in self._gate_bars()]
        self.width = snap(max(ends))
        self._plan_tracks()

    def _bar(self, side, index):
        """x extent of an island's Metal1 gate bar in the cell, before a column stretches it."""
        x0, x1 = self.rows[side][index].gate_metal()
        offset = self.offsets[side][index]
        return offset + x0, offset + x1

    def _terminal(self, side, index, net, kind="channel"):
        island = self.rows[side][index]
        for terminal in island.terminals:
            if terminal.net == net and terminal.kind == kind:
                return terminal
        raise ValueError(f"{self.name}: {island.name} has no {kind} terminal on {net}")

    def _depth_y(self, side, depth):
        """Cell height of a point at depth below the gate side of that side's islands."""
        return self.frame.n_top - depth if side == "n" else self.frame.p_bottom + depth

    def draw(self, layout, ties=("ptap", "ntap")):
        cell = super().draw(layout, ties)
        half = M2_WIDTH // 2

        # link bars, with a step at the switch's first link region where the two islands' slots differ
        for side, net in self.links.items():
            bars = []
            for island, offset in list(zip(self.rows[side], self.offsets[side]))[:BUFFER]:
                xs = [offset + x for x, region in zip(island.centres, island.regions) if region == net]
                y = self._depth_y(side, island.height - island.slot_y[island.slot_of[net]])
                bars.append((min(xs), max(xs), y))
            (a0, _, ay), (b0, b1, by) = bars
            box(cell, METAL2, a0 - VIA_REACH, ay - half, b0 + half, ay + half)
            box(cell, METAL2, b0 - half, min(ay, by) - half, b0 + half, max(ay, by) + half)
            box(cell, METAL2, b0 - VIA_REACH, by - half, b1 + VIA_REACH, by + half)

        # bias tracks over the islands
        for column in self.columns:
            if column.net in self.bias.values():
                y = self.track_height(column.net)
                via2(cell, column.x, y)
                box(cell, METAL3, 0, y - M3_WIDTH // 2, self.width, y + M3_WIDTH // 2)
        return cell
