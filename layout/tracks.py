"""Rows of devices joined through horizontal met2 tracks and vertical met3 spines."""
import devices as dv

PITCH = 0.8          # track pitch
TRACK = 0.3          # track width
DROP = 0.4           # met3 drop width
SPINE = 0.4          # met3 spine width
POWER_SPINE = 1.6
BAR = 1.0            # tap bar height in a channel
EDGE = 0.5           # channel edge to the first via pad
POWER = {"VDDA", "VSS"}
BAR_NET = {"n": "VDDA", "p": "VSS"}


class Inst:
    """A device with the net of each stripe (None: no drop) and of its gate.

    Resistors list their two end nets in `ends`.
    """

    def __init__(self, name, dev, stripes=(), gate=None, ends=()):
        self.name, self.device = name, dev
        self.nets = list(stripes)
        self.gate_net = gate
        self.end_nets = list(ends)
        self.placed = None
        if dev.stripes and len(self.nets) != len(dev.stripes):
            raise SystemExit(f"{name}: {len(self.nets)} nets for {len(dev.stripes)} stripes")


def resistor(name, a, b, length, segments):
    """A res_high_po_0p35 of `length` in series segments, ends on nets a and b."""
    dev = dv.device("sky130_fd_pr__res_high_po_0p35", w=0.35, l=round(length / segments, 4),
                    nx=segments, viagb=100)
    dev.string_series()
    return Inst(name, dev, ends=(a, b))


def mos(name, kind, d, g, s, w, l, nf=1, guard=1, **extra):
    params = dict(w=w, l=l, nf=nf, guard=guard, topc=0, botc=1)
    if guard:
        params["viagb"] = 100
    params.update(extra)
    dev = dv.device(kind, **params)
    stripes = [s if index % 2 == 0 else d for index in range(nf + 1)]
    return Inst(name, dev, stripes, g)


class Row:
    """Devices side by side, bottom aligned, `gap` apart; floats in `items` are
    extra gaps (um). Devices with their own guard rings name the supply of the
    met1 rail over the rings' bottom sides in `rail`.
    """

    def __init__(self, items, rail=None, gap=0.0):
        self.items, self.rail, self.gap = items, rail, gap
        self.insts = [item for item in items if isinstance(item, Inst)]
        self.height = max(inst.device.height for inst in self.insts)
        self.x0 = self.x1 = self.y0 = None


class Floor:
    """Rows bottom to top; channel k lies under row k (the last above every row)."""

    def __init__(self, cell, rows, bars, rings, x0=0.0, y0=0.0):
        self.cell, self.rows, self.bars, self.ring_groups = cell, rows, bars, rings
        self.x0, self.y0 = x0, y0
        self.tracks = {}        # net -> [(y, xmin)]
        self.rails = []         # (net, y0, y1, xmin) in met1
        self.drop_x = {}        # (channel, half, net) -> [x]
        self.channels = []

    # placement

    def place(self):
        # x first, then the channel heights from the nets each must carry
        for row in self.rows:
            row.x0 = self.x0
            x = row.x0
            previous = None
            for item in row.items:
                if isinstance(item, Inst):
                    if previous is not None:
                        x += row.gap
                    item.x = x
                    x += item.device.width
                    previous = item
                else:
                    x += item
            row.x1 = x
        # bar extents from the rings they belong to
        self.bar_span = [None] * len(self.bars)
        for first, last, kind in self.ring_groups:
            x0 = min(self.rows[i].x0 for i in range(first, last + 1)) - 1.6
            x1 = max(self.rows[i].x1 for i in range(first, last + 1)) + 1.6
            for index in range(first, last + 2):
                self.bar_span[index] = (x0, x1)
        lower = [set() for _ in range(len(self.rows) + 1)]
        upper = [set() for _ in range(len(self.rows) + 1)]
        for index, row in enumerate(self.rows):
            for inst in row.insts:
                for net, stripe in zip(inst.nets, inst.device.stripes):
                    if net is not None and not self._to_bar(index + 1, net, inst.x + stripe[0] - inst.device.x0):
                        lower[index + 1].add(net)
                for net in inst.end_nets:
                    upper[index].add(net)
                if inst.gate_net is not None:
                    gate = inst.device.gate
                    x = inst.x + (gate[0] + gate[2]) / 2 - inst.device.x0
                    if not self._to_bar(index, inst.gate_net, x):
                        upper[index].add(inst.gate_net)
        y = self.y0
        for index in range(len(self.rows) + 1):
            channel = self._channel(y, sorted(lower[index], key=_order),
                                    sorted(upper[index], key=_order), self.bars[index])
            self.channels.append(channel)
            y = channel["y1"]
            if index < len(self.rows):
                self.rows[index].y0 = y
                y += self.rows[index].height
        self.y1 = y
        for row in self.rows:
            for inst in row.insts:
                inst.placed = dv.place(self.cell, inst.device, inst.x, row.y0, inst.name)

    def _to_bar(self, channel, net, x):
        """True where the terminal at x reaches the channel's tap bar in met1."""
        kind = self.bars[channel]
        span = self.bar_span[channel]
        return bool(kind) and BAR_NET[kind] == net and span is not None and span[0] + 1 < x < span[1] - 1

    def _channel(self, y0, lower, upper, bar):
        channel = {"y0": y0, "lower": {}, "upper": {}, "bar": None}
        cursor = y0 + EDGE
        for net in lower:
            channel["lower"][net] = cursor + 0.2
            cursor += PITCH
        if bar:
            cursor += 0.4
            channel["bar"] = (bar, cursor, cursor + BAR)
            cursor += BAR + 0.6
        for net in upper:
            channel["upper"][net] = cursor + 0.2
            cursor += PITCH
        channel["y1"] = max(cursor + EDGE - 0.4, y0 + 1.2)
        return channel

    # wiring

    def wire(self):
        cell = self.cell
        for index, row in enumerate(self.rows):
            above = self.channels[index + 1]
            below = self.channels[index]
            for inst in row.insts:
                placed = inst.placed
                for net, stripe in zip(inst.nets, placed.stripes):
                    if net is None:
                        continue
                    if self._to_bar(index + 1, net, stripe[0]):
                        dv.rect(cell, "met1", stripe[0], stripe[3] - 0.1, stripe[2], above["bar"][1] + 0.5)
                        continue
                    x = (stripe[0] + stripe[2]) / 2
                    self._drop(x, stripe[3] - 0.2, net, index + 1, "lower", (0.26, 0.32))
                if inst.gate_net is not None:
                    gate = placed.gate
                    x, y = dv.center(gate)
                    if self._to_bar(index, inst.gate_net, x):
                        dv.rect(cell, "met1", x - 0.15, below["bar"][2] - 0.5, x + 0.15, gate[3])
                    else:
                        self._drop(x, y, inst.gate_net, index, "upper", (0.32, 0.26))
                for net, pad in zip(inst.end_nets, inst.device.ends):
                    box = placed.box(pad)
                    self._drop((box[0] + box[2]) / 2, box[1] + 0.2, net, index, "upper", (0.26, 0.32))
            if row.rail:
                self.rails.append((row.rail, row.y0 - 0.515, row.y0 + 0.115, row.x0))
        for (index, half, net), xs in sorted(self.drop_x.items()):
            y = self.channels[index][half][net]
            self.tracks.setdefault(net, []).append((y, min(xs)))

    def _drop(self, x, y, net, index, half, pad):
        track_y = self.channels[index][half][net]
        dv.via(self.cell, x, y, "met1", "met3", lower_pad=pad)
        dv.vwire(self.cell, "met3", x, y, track_y, DROP)
        dv.via(self.cell, x, track_y, "met2", "met3")
        self.drop_x.setdefault((index, half, net), []).append(x)

    def rings(self):
        """Tap rings round the row groups (first row, last row, kind), with the bars
        of the channels under the first row, between and over the last row."""
        self.ring_boxes = []
        for first, last, kind in self.ring_groups:
            x0, x1 = self.bar_span[first]
            bottom = self.channels[first]["bar"]
            top = self.channels[last + 1]["bar"]
            for index in range(first, last + 2):
                bar = self.channels[index]["bar"]
                dv.tap_strip(self.cell, x0, bar[1], x1, bar[2], kind, contacts=0.8)
                self.rails.append((BAR_NET[kind], bar[1], bar[2], x1 - 0.6))
            for x in (x0, x1 - 0.6):
                dv.tap_strip(self.cell, x, bottom[1], x + 0.6, top[2], kind, contacts=1.2)
            self.ring_boxes.append((x0, bottom[1], x1, top[2], kind))

    def spines(self, order, x0):
        """One met3 spine per net, left to right in `order`; tracks and rails run to it."""
        cell = self.cell
        self.spine_x, self.spine_span = {}, {}
        x = x0
        for net in order:
            width = POWER_SPINE if net in POWER else SPINE
            x += width / 2
            self.spine_x[net] = x
            x += width / 2 + 0.6
        self.x_end = x
        for net in order:
            sx = self.spine_x[net]
            ys = [y for y, _ in self.tracks.get(net, [])]
            ys += [(y0 + y1) / 2 for name, y0, y1, _ in self.rails if name == net]
            if not ys:
                continue
            width = POWER_SPINE if net in POWER else SPINE
            dv.vwire(cell, "met3", sx, min(ys) - 0.3, max(ys) + 0.3, width)
            self.spine_span[net] = (min(ys) - 0.3, max(ys) + 0.3)
            for y, xmin in self.tracks.get(net, []):
                dv.hwire(cell, "met2", xmin - 0.2, sx, y, TRACK)
                dv.via(cell, sx, y, "met2", "met3")
        for net, y0, y1, xmin in self.rails:
            sx = self.spine_x[net]
            dv.rect(cell, "met1", xmin, y0, sx + 0.6, y1)
            for dx in (-0.4, 0.4):
                dv.via(cell, sx + dx, (y0 + y1) / 2, "met1", "met3")


def _order(net):
    return (net not in POWER, net)
