#!/usr/bin/env python3
# ==============================================================================
# core.py  drawn core of the prescaler, sized from the SPICE files
# ==============================================================================

import os
import sys

import klayout.db as db

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE   = ["core", "ring", "delay_cell", "cap_bank", "cml_to_cmos", "converter_load"]

# ------------------------------------------------------------------------------
# Rules and wiring sizes (um)
# ------------------------------------------------------------------------------

GRID        = 0.005
STUB        = 0.28    # met2 stub, also the via landing pads
TRACK       = 0.34    # met3 channel track
TRACK_PITCH = 0.70
SPINE       = 0.40    # met4 vertical
SPINE_PITCH = 0.80
EDGE        = 0.30    # channel edge to the first track's side
ROW_GAP     = 0.40    # implant edge to implant edge, psdm.2 and nsdm.2
COLUMN      = 0.70    # room for a gate column beside a device
CAPM_METAL3 = 1.35    # Magic's capm.11 (1.34), capm to unrelated metal3, and a grid step
BUS_PITCH   = 2.00    # ring node tracks, far enough apart that each sees little of the next
BUS_EDGE    = 1.50

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "li": (67, 20), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
          "capm": (89, 44), "met3_label": (70, 5)}

# Each injection switch is drawn as two halves, mirrored in source and drain,
# so that both tails see the same strips.
SWITCHES = ["XRING.XMI12", "XRING.XMI34"]

RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# Unit MIMs stand on end. The plate's contact side then points up, and the
# wider pitch that capm.11 asks beside it runs along the columns.
MIM_ROTATION = db.DTrans.R90


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def word(value):
    return f"{value:g}".replace(".", "p")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

class Element:
    def __init__(self, model, nets, params):
        self.model = model.replace("sky130_fd_pr__", "")
        self.nets = nets
        self.w = float(params.get("w", 0))
        self.l = float(params.get("l", 0))
        self.nf = int(params.get("nf", 1))
        self.m = int(params.get("m", 1))

    @property
    def mos(self):
        return self.model.startswith(("nfet", "pfet"))

    def cell(self, split=1):
        """Generated cell name, the generator's procedure and its parameters."""
        if self.mos:
            # w is the total width; m is drawn as more fingers, which LVS merges back.
            finger, fingers = snap(self.w / self.nf), self.nf * self.m // split
            extra = ("viagt", 100) if self.model.startswith("pfet") else ("viagb", 100)
            name = f"{self.model}_w{word(finger)}_l{word(self.l)}_nf{fingers}"
            return name, self.model, [("w", finger), ("l", self.l), ("nf", fingers), extra]
        if self.model == "res_high_po":
            proc = f"res_high_po_{RES_WIDTHS[self.w]}"
            return f"{proc}_l{word(self.l)}", proc, [("l", self.l), ("viagb", 100)]
        return f"{self.model}_w{word(self.w)}_l{word(self.l)}", self.model, [("w", self.w), ("l", self.l)]


def read_subcircuits():
    subcircuits, current = {}, None
    for name in SPICE:
        lines = []
        for raw in open(os.path.join(ROOT, "spice", name + ".spice")):
            text = raw.split("$")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append(text.strip())
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                params = dict(item.lower().split("=") for item in words[1:] if "=" in item)
                plain = [item for item in words[1:] if "=" not in item]
                current["elements"].append((words[0], plain[:-1], plain[-1], params))
    return subcircuits


def flatten(subcircuits, name="core", prefix="", nets=None):
    nets = nets or {port: port for port in subcircuits[name]["ports"]}
    elements = {}
    for instance, pins, model, params in subcircuits[name]["elements"]:
        mapped = [nets.get(pin, prefix + pin) for pin in pins]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], mapped))
            elements.update(flatten(subcircuits, model, prefix + instance + ".", inner))
        else:
            elements[prefix + instance] = Element(model, mapped, params)
    return elements


def write_generator(elements, path):
    cells = {element.cell()[0]: element.cell() for name, element in elements.items() if name not in SWITCHES}
    cells.update({elements[name].cell(2)[0]: elements[name].cell(2) for name in SWITCHES})
    lines = []
    for name, proc, params in sorted(cells.values()):
        lines.append(f"set params [sky130::sky130_fd_pr__{proc}_defaults]")
        lines += [f"dict set params {key} {value}" for key, value in params]
        lines += [f"load {name}", f"sky130::sky130_fd_pr__{proc}_draw $params", f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

class Shape:
    """What the wiring needs of one generated cell, in the cell's own frame."""

    def __init__(self, layout, cell, transform=db.DTrans()):
        self.cell, self.name = cell, cell.name
        index = {key: layout.find_layer(*value) for key, value in LAYERS.items()}

        def region(key):
            if index[key] is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index[key])).merged().transformed(
                db.DCplxTrans(transform).to_itrans(layout.dbu))

        def boxes(key):
            return [polygon.bbox().to_dtype(layout.dbu) for polygon in region(key).each()]

        self.bbox = cell.dbbox().transformed(transform)
        tap = region("tap")
        touches = lambda box: not (db.Region(box.to_itype(layout.dbu)) & tap).is_empty()
        metal1 = boxes("met1")
        if self.name.startswith(("nfet", "pfet")):
            diff = region("diff").bbox().to_dtype(layout.dbu)
            self.strips = sorted((box for box in metal1 if box.bottom >= diff.bottom - 1e-3
                                  and box.top <= diff.top + 1e-3), key=lambda box: box.left)
            self.bar = next(box for box in metal1 if touches(box))
            self.top_pads = [box for box in metal1 if box.bottom > diff.top and box is not self.bar]
            self.bottom_pads = [box for box in metal1 if box.top < diff.bottom and box is not self.bar]
        elif self.name.startswith("res"):
            self.bar = next(box for box in metal1 if touches(box))
            self.ends = sorted((box for box in metal1 if box is not self.bar), key=lambda box: box.bottom)
        else:
            self.capm = boxes("capm")[0]
            self.plate = region("met3").bbox().to_dtype(layout.dbu)
            metal4 = boxes("met4")
            self.top = next(box for box in metal4 if box.overlaps(self.capm))
            self.pad = next(box for box in metal4 if not box.overlaps(self.capm))


def load_cells(layout, elements, devices):
    shapes = {}
    names = [element.cell()[0] for name, element in elements.items() if name not in SWITCHES]
    names += [elements[name].cell(2)[0] for name in SWITCHES]
    for name in names:
        if name not in shapes:
            part = db.Layout()
            part.read(os.path.join(devices, name + ".gds"))
            cell = layout.create_cell(name)
            cell.copy_tree(part.cell(name))
            shapes[name] = Shape(layout, cell)
    return shapes


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size, height=None):
        half, tall = size / 2, (height or size) / 2
        self.box(layer, x - half, y - tall, x + half, y + tall)

    def via1(self, x, y):
        self.square("met1", x, y, STUB, 0.32)
        self.square("via1", x, y, 0.15)
        self.square("met2", x, y, STUB, 0.32)

    def via2(self, x, y):
        self.square("met2", x, y, STUB, 0.38)
        self.square("via2", x, y, 0.20)
        self.square("met3", x, y, 0.40, TRACK)

    def via3(self, x, y):
        self.square("met3", x, y, 0.40, TRACK)
        self.square("via3", x, y, 0.20)
        self.square("met4", x, y, SPINE)

    def place(self, shape, x, y, transform=None):
        trans = db.DCplxTrans(1, 0, False, x, y) * db.DCplxTrans(transform or db.DTrans())
        self.top.insert(db.DCellInstArray(shape.cell.cell_index(), trans))

    def label(self, text, x, y):
        self.top.shapes(self.layers["met3_label"]).insert(db.DText(text, snap(x), snap(y)))


# ------------------------------------------------------------------------------
# Rows of devices and their pins
# ------------------------------------------------------------------------------

class Pin:
    """A stub from a device up or down to its net's track in the next channel."""

    def __init__(self, net, x, direction, height, metal2=False, channel=None):
        self.net, self.x, self.direction = net, snap(x), direction
        self.height, self.metal2 = height, metal2     # height: a function, known once rows are placed
        self.channel = channel                        # a channel other than the next one, if given


class Part:
    """One placed device: its cell, nets by terminal and the sides its pins take."""

    def __init__(self, shape, nets, left, gates="up", drains="up", sources="down", side="right", dummy=False,
                 joined=(), tall=False, reach=None):
        self.shape, self.nets, self.dummy = shape, nets, dummy
        self.tall, self.reach = tall, reach     # tall: left out of the row height; reach: channel of a resistor's top
        self.dx = snap(left - shape.bbox.left)
        self.dy = 0.0
        self.gates, self.drains, self.sources, self.side = gates, drains, sources, side
        self.joined = joined      # "drains", "sources": strips tied by a met2 bar, one pin at its middle

    @property
    def left(self):
        return self.dx + self.shape.bbox.left

    @property
    def right(self):
        return self.dx + self.shape.bbox.right

    @property
    def column(self):
        if self.side == "right":
            return snap(self.right + 0.25)
        return snap(self.left - 0.25)

    @property
    def extent(self):
        if not self.shape.name.startswith(("nfet", "pfet")):
            return self.left, self.right
        return min(self.left, self.column - 0.2), max(self.right, self.column + 0.2)

    def pins(self):
        shape, found = self.shape, []
        if shape.name.startswith("res"):
            bottom, top = shape.ends
            if self.dummy:
                return [Pin(self.nets[1], self.dx + bottom.center().x, "down",
                            lambda: self.dy + bottom.bottom + STUB / 2)]
            found.append(Pin(self.nets[0], self.dx + top.center().x, "up", lambda: self.dy + top.top - STUB / 2,
                             channel=self.reach))
            found.append(Pin(self.nets[1], self.dx + bottom.center().x, "down",
                             lambda: self.dy + bottom.bottom + STUB / 2))
            return found
        drain, gate, source = self.nets[:3]
        for index, strip in enumerate(shape.strips):
            terminal = "sources" if index % 2 == 0 else "drains"
            net, direction = (source, self.sources) if index % 2 == 0 else (drain, self.drains)
            if terminal in self.joined:
                continue
            if direction == "up":
                height = (lambda strip: lambda: self.dy + strip.top - STUB / 2)(strip)
            else:
                height = (lambda strip: lambda: self.dy + strip.bottom + STUB / 2)(strip)
            found.append(Pin(net, self.dx + strip.center().x, direction, height))
        for terminal in self.joined:
            low, high, y = self.bar_of(terminal)
            net = source if terminal == "sources" else drain
            found.append(Pin(net, (low + high) / 2, getattr(self, terminal), lambda y=y: self.dy + y, metal2=True))
        pads = shape.top_pads if self.gates == "up" else shape.bottom_pads
        found.append(Pin(gate, self.column, self.gates, lambda: self.dy + pads[0].center().y))
        return found

    def bar_of(self, terminal):
        """The met2 bar over the strips of one terminal: left and right x, and its height in the cell."""
        strips = self.shape.strips[0 if terminal == "sources" else 1::2]
        xs = [self.dx + strip.center().x for strip in strips]
        if getattr(self, terminal) == "up":
            y = min(strip.top for strip in strips) - STUB / 2
        else:
            y = max(strip.bottom for strip in strips) + STUB / 2
        return snap(min(xs)), snap(max(xs)), y

    def draw(self, drawing):
        drawing.place(self.shape, self.dx, self.dy)
        shape = self.shape
        for terminal in self.joined:
            low, high, y = self.bar_of(terminal)
            strips = shape.strips[0 if terminal == "sources" else 1::2]
            for strip in strips:
                drawing.via1(self.dx + strip.center().x, self.dy + y)
            drawing.box("met2", low - STUB / 2, self.dy + y - 0.16, high + STUB / 2, self.dy + y + 0.16)
        if shape.name.startswith("res"):
            if self.dummy:
                bottom, top = shape.ends
                drawing.box("met1", self.dx + bottom.left, self.dy + bottom.bottom, self.dx + bottom.right,
                            self.dy + top.top)
            return

        # gate bars and column
        x = self.column
        rows = [pads for pads in (shape.top_pads, shape.bottom_pads) if pads]
        fingers = len(shape.strips) - 1
        wanted = shape.top_pads if self.gates == "up" else shape.bottom_pads
        if len(wanted) < fingers:
            used = rows
        else:
            used = [wanted]
        for pads in used:
            low, high = pads[0].bottom, pads[0].top
            start = min([self.dx + pad.left for pad in pads] + [x - STUB / 2])
            stop = max([self.dx + pad.right for pad in pads] + [x + STUB / 2])
            drawing.box("met1", start, self.dy + low, stop, self.dy + high)
        for pads in rows:
            if pads not in used:
                start = min(min(pad.left for pad in pads), pads[0].center().x - 0.2)
                stop = max(max(pad.right for pad in pads), pads[0].center().x + 0.2)
                drawing.box("met1", self.dx + start, self.dy + pads[0].bottom, self.dx + stop, self.dy + pads[0].top)
        if len(used) == 2:
            drawing.box("met1", x - STUB / 2, self.dy + used[1][0].bottom, x + STUB / 2, self.dy + used[0][0].top)


class Row:
    """Devices side by side, their guard bars joined by a met1 rail to the supply.

    N rows align the bars at the bottom, P rows at the top, where the generators put them.
    """

    def __init__(self, name, parts, rail_net, rail_direction, kind="n"):
        self.name, self.parts, self.kind = name, parts, kind
        self.rail_net, self.rail_direction = rail_net, rail_direction
        self.blocks = []          # x ranges where no spine may cross
        self.extra_pins = []
        self.y = 0.0
        if parts:
            self.rail_x = snap(min(part.extent[0] for part in parts) - 0.6)
            sized = [part for part in parts if not part.tall]
            if kind == "n":
                self.below = max(part.shape.bar.bottom - part.shape.bbox.bottom for part in sized)
                self.height = self.below + max(part.shape.bbox.top - part.shape.bar.bottom for part in sized) + ROW_GAP
            else:
                self.above = max(part.shape.bbox.top - part.shape.bar.top for part in sized)
                self.height = self.above + max(part.shape.bar.top - part.shape.bbox.bottom for part in sized) + ROW_GAP

    def set_y(self, y):
        self.y = y
        for part in self.parts:
            if self.kind == "n":
                part.dy = snap(y + self.below - part.shape.bar.bottom)
            else:
                part.dy = snap(y + self.height - self.above - part.shape.bar.top)

    def pins(self):
        found = [pin for part in self.parts for pin in part.pins()] + self.extra_pins
        if self.parts and self.rail_net:
            bar = self.parts[0].shape.bar
            found.append(Pin(self.rail_net, self.rail_x, self.rail_direction,
                             lambda: self.parts[0].dy + bar.center().y))
        return found

    def draw(self, drawing):
        for part in self.parts:
            part.draw(drawing)
        if self.parts and self.rail_net:
            bar = self.parts[0].shape.bar
            right = max(part.right for part in self.parts)
            low, high = self.parts[0].dy + bar.bottom, self.parts[0].dy + bar.top
            drawing.box("met1", self.rail_x - STUB / 2, low, right - 0.2, high)
            if self.kind == "p":
                left = min(part.left for part in self.parts) - 0.9
                drawing.box("nwell", left, self.y, right, self.y + self.height)


# ------------------------------------------------------------------------------
# Channels: one met3 track per net and stretch, met2 stubs, met4 spines
# ------------------------------------------------------------------------------

class Channel:
    def __init__(self, name, reserved=()):
        self.name, self.pins, self.taps, self.tracks = name, [], {}, []
        self.y = 0.0
        self.blocks = []
        self.reserved = [list(track) for track in reserved]   # first tracks, bottom up, then empty ones

    @property
    def nets(self):
        return {pin.net for pin in self.pins} | set(self.taps)

    def span(self, net):
        xs = [pin.x for pin in self.pins if pin.net == net] + self.taps.get(net, [])
        return min(xs) - 0.45, max(xs) + 0.45

    def pack(self):
        """Tracks bottom up. A stub rising to net A beside one falling to net B puts A below B."""
        below = {net: set() for net in self.nets}
        ups = [pin for pin in self.pins if pin.direction == "up"]
        downs = [pin for pin in self.pins if pin.direction == "down"]
        for up in ups:
            for down in downs:
                if up.net != down.net and abs(up.x - down.x) < STUB + 0.14:
                    below[down.net].add(up.net)
        for group in (ups, downs):
            for first in group:
                for second in group:
                    if first.net != second.net and abs(first.x - second.x) < STUB + 0.14:
                        sys.exit(f"{self.name}: stubs of {first.net} and {second.net} clash at x={first.x}")
        placed, left, self.tracks = set(), set(self.nets), []
        if self.reserved:
            self.tracks = [track for track in self.reserved]
            placed = {net for track in self.reserved for net in track}
            left -= placed
        while left:
            ready = sorted((net for net in left if below[net] <= placed), key=lambda net: self.span(net)[0])
            track, end = [], None
            for net in ready:
                start, stop = self.span(net)
                if end is None or start > end + 0.3:
                    track.append(net)
                    end = stop
            if not track:
                sys.exit(f"{self.name}: tracks cannot be ordered for {sorted(left)}")
            self.tracks.append(track)
            placed |= set(track)
            left -= set(track)
        self.height = 2 * EDGE + TRACK_PITCH * len(self.tracks) - (TRACK_PITCH - TRACK)

    def set_y(self, y):
        self.y = y

    def track_y(self, net):
        for index, track in enumerate(self.tracks):
            if net in track:
                return snap(self.y + EDGE + TRACK / 2 + index * TRACK_PITCH)
        raise KeyError(net)

    def draw(self, drawing):
        for net in self.nets:
            y = self.track_y(net)
            start, stop = self.span(net)
            drawing.box("met3", start + 0.05, y - TRACK / 2, stop - 0.05, y + TRACK / 2)
        last = {}
        for pin in sorted(self.pins, key=lambda pin: pin.x):
            y, start = self.track_y(pin.net), pin.height()
            if not pin.metal2:
                drawing.via1(pin.x, start)
            drawing.box("met2", pin.x - STUB / 2, start, pin.x + STUB / 2, y)
            # Stubs of one net closer than a via pitch share one via and a bar.
            if pin.net in last and pin.x - last[pin.net] < 0.6:
                drawing.box("met2", last[pin.net], y - 0.19, pin.x, y + 0.19)
                continue
            drawing.via2(pin.x, y)
            last[pin.net] = pin.x
        for net, xs in self.taps.items():
            for x in xs:
                drawing.via3(x, self.track_y(net))


class Bus(Channel):
    """The ring nodes, one met3 track each, every net given the same total length of wire.

    A node's wire is its track, its stubs and its riser. Each track is lengthened
    past its own pins until every node carries as much wire as the longest one,
    which is the crossed feedback.
    """

    def __init__(self, name, order):
        super().__init__(name)
        self.order = order        # bottom up
        self.risers = {}          # net: functions giving each riser's lower end
        self.spans = None

    def pack(self):
        self.tracks = [[net] for net in self.order]
        self.height = 2 * BUS_EDGE + BUS_PITCH * (len(self.order) - 1) + TRACK

    def track_y(self, net):
        return snap(self.y + BUS_EDGE + TRACK / 2 + self.order.index(net) * BUS_PITCH)

    def natural(self, net):
        return Channel.span(self, net)

    def wire(self, net):
        start, stop = self.natural(net)
        y = self.track_y(net)
        stubs = sum(abs(pin.height() - y) for pin in self.pins if pin.net == net)
        risers = sum(y - low() for low in self.risers.get(net, []))
        return stop - start + stubs + risers

    def settle(self):
        low = min(self.natural(net)[0] for net in self.order)
        high = max(self.natural(net)[1] for net in self.order)
        target = max(self.wire(net) for net in self.order)
        self.spans = {}
        for net in self.order:
            start, stop = self.natural(net)
            extra = target - self.wire(net)
            left = min(extra / 2, start - low)
            right = min(extra - left, high - stop)
            left = min(extra - right, start - low)
            self.spans[net] = (snap(start - left), snap(stop + right))

    def span(self, net):
        if self.spans is None:
            return self.natural(net)
        return self.spans[net]

    def draw(self, drawing):
        self.settle()
        super().draw(drawing)


class Stack:
    """Rows and channels from the bottom up; each pin goes to the channel next to its row."""

    def __init__(self, items):
        self.items = items
        for index, item in enumerate(items):
            if isinstance(item, Channel):
                continue
            for pin in item.pins():
                if pin.channel is not None:
                    pin.channel.pins.append(pin)
                    continue
                step = 1 if pin.direction == "up" else -1
                channel = items[index + step] if 0 <= index + step < len(items) else None
                if not isinstance(channel, Channel):
                    sys.exit(f"{item.name}: no channel {pin.direction} for {pin.net}")
                channel.pins.append(pin)

    def channels(self, net):
        return [item for item in self.items if isinstance(item, Channel) and net in item.nets]

    def place(self, y):
        for item in self.items:
            item.set_y(snap(y))
            y += item.height
        self.top = y

    def draw(self, drawing):
        for item in self.items:
            item.draw(drawing)


class Spine:
    def __init__(self, net, x, low, high):
        self.net, self.x, self.low, self.high = net, snap(x), low, high   # low, high: functions

    def draw(self, drawing):
        low, high = self.low(), self.high()
        drawing.box("met4", self.x - SPINE / 2, min(low - SPINE / 2, high - 0.5), self.x + SPINE / 2, high + SPINE / 2)


def plan_spines(stack, spines):
    """A met4 spine for each net that has tracks in more than one channel of the stack."""
    nets = sorted({net for item in stack.items if isinstance(item, Channel) for net in item.nets})
    for net in nets:
        channels = stack.channels(net)
        if len(channels) < 2:
            continue
        indices = [stack.items.index(channel) for channel in channels]
        lo, hi = min(indices), max(indices)
        spans = [channel.span(net) for channel in channels]
        start, stop = max(span[0] for span in spans), min(span[1] for span in spans)
        wanted = (start + stop) / 2 if start <= stop else sum(sum(span) / 2 for span in spans) / len(spans)
        blocks = [block for item in stack.items[lo:hi + 1] for block in item.blocks]
        for step in range(400):
            x = snap(wanted + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1))
            if any(start - 0.5 < x < stop + 0.5 for start, stop in blocks):
                continue
            if any(abs(x - other.x) < SPINE_PITCH and other.items & set(range(lo, hi + 1))
                   for other in spines if hasattr(other, "items")):
                continue
            break
        for channel in channels:
            channel.taps.setdefault(net, []).append(x)
        spine = Spine(net, x, lambda c=channels, n=net: min(ch.track_y(n) for ch in c),
                      lambda c=channels, n=net: max(ch.track_y(n) for ch in c))
        spine.items = set(range(lo, hi + 1))
        spines.append(spine)


# ------------------------------------------------------------------------------
# Trim banks
# ------------------------------------------------------------------------------

# Active columns 1 to 4 of a 6 x 10 grid, dummies around. Column 3 mixes the
# low bits; None marks its one spare unit, drawn as a dummy.
COLUMNS = {1: [4] * 8, 2: [3] * 8, 3: [2, 1, 2, 0, None, 2, 1, 2], 4: [4] * 8}
MARGIN  = 1.20     # below the array, so the tracks keep capm.11

# Units of bits 0 to 2 have a minimum switch each. Bits 3 and 4 fill whole
# columns and are switched in groups of four units (rows 1 to 4 and 5 to 8)
# whose plates are strapped in met3, with one switch four minimum widths wide
# under the group's lowest unit. Three met2 gate lines run up each column left
# of the switches, the column's bits from the first line on and VSS on the rest.
# Lines that carry no bit are drawn all the same (and in column 5), so that
# every bottom plate sees the same wiring under and beside it.
#
# A group lacks three drain stubs and gate jogs, so every grouped unit carries
# a met2 VSS patch under its plate, sized so that its share of plate parasitic
# matches a lone unit's (about 1.55 fF). With 1.44 fF the grouped units weighed
# about 2% more against bit 0, and the 7 to 8 carry was the largest step.
GROUP       = 4
SHARED      = {0: 1, 1: 1, 2: 1, 3: GROUP, 4: GROUP}    # units on one switch, by bit
STRAP       = 0.50     # met3 from plate to plate in a group, narrow for capm.11
PATCH_GAP   = 0.40     # VSS patch top to the next row's rail
GATE_LINES  = 3
LINE_PITCH  = 0.44
LINE_OFFSET = 0.645    # drain stub to the first line
CONTACT     = 0.25     # capm edge to the bottom plate's via2 centre, capm.8
DROP        = 0.50     # via2 down to the drain's via1
JOG         = 0.37     # source strip out to its met1 jog onto the tap bar


class BankRow:
    """The eight trim banks side by side, each an array of unit MIMs under its fixed MIM."""

    def __init__(self, drawing, elements, shapes, banks):
        self.name, self.banks, self.lefts = "banks", banks, []
        units = {element.cell()[0] for name, element in elements.items()
                 if element.model.startswith("cap_mim") and ".XC" in name and ".XCF" not in name}
        fixed = {element.cell()[0] for name, element in elements.items() if name.endswith(".XCF")}
        switches = {element.w: element.cell()[0] for name, element in elements.items() if ".XMS" in name}
        widths = sorted(switches)
        if len(units) != 1 or len(fixed) != 1 or len(widths) != 2 or abs(widths[1] - GROUP * widths[0]) > 1e-6:
            sys.exit("every unit MIM must be one size, and so must every fixed MIM; the switches must be "
                     f"one minimum size and one {GROUP} times as wide")
        self.unit = Shape(drawing.layout, shapes[units.pop()].cell, db.DTrans(MIM_ROTATION))
        self.fixed = shapes[fixed.pop()]
        self.switches = {1: shapes[switches[widths[0]]], GROUP: shapes[switches[widths[1]]]}
        self.switch = self.switches[1]
        unit = self.unit
        self.pitch_x = snap(max(unit.capm.right - unit.plate.left, unit.plate.right - unit.capm.left) + CAPM_METAL3)
        self.pitch_y = snap(max(unit.plate.top - unit.capm.bottom, unit.capm.top - unit.plate.bottom) + CAPM_METAL3)
        self.width = 6 * self.pitch_x
        self.array_height = 9 * self.pitch_y + unit.plate.height()
        self.bar = (self.array_height + 0.35, self.array_height + 0.85)
        fixed = self.fixed
        self.fixed_dy = snap(MARGIN + self.array_height + 1.5 - fixed.capm.bottom)
        self.fixed_dx = snap(self.width / 2 - fixed.plate.center().x)
        self.height = MARGIN + self.fixed_dy - MARGIN + fixed.plate.top + 1.1

        # switch, contact and gate lines in the unit's frame
        switch = self.switch
        self.contact = (snap(unit.plate.right - 0.5), snap(unit.capm.top + CONTACT))
        self.switch_at = (snap(self.contact[0] - switch.strips[0].center().x), snap(self.contact[1] - DROP))
        self.lines = [snap(self.contact[0] - LINE_OFFSET - line * LINE_PITCH) for line in range(GATE_LINES)]
        if self.lines[-1] - STUB / 2 < self.contact[0] - self.pitch_x + STUB / 2 + 0.14:
            sys.exit("the gate lines reach the next column's drain stubs")

        # groups fill their rows alone
        for column, bits in COLUMNS.items():
            for start in range(0, len(bits), GROUP):
                run = bits[start:start + GROUP]
                if any(SHARED.get(bit, 1) > 1 for bit in run) and len(set(run)) != 1:
                    sys.exit(f"column {column}: a group must fill rows {start + 1} to {start + GROUP} alone")

        # each unit's bit from its name; every plate holds SHARED[bit] units of one bit
        # and one switch on that bit, SHARED[bit] minimum widths wide
        drawn = {bit: sum(column.count(bit) for column in COLUMNS.values()) for bit in range(5)}
        wanted = sorted((bit, SHARED[bit], f"TRIM{bit}", SHARED[bit])
                        for bit in range(5) for plate in range(drawn[bit] // SHARED[bit]))
        for bank in banks:
            plates = {}
            for name, element in elements.items():
                if name.startswith(bank + ".XC") and name != bank + ".XCF":
                    plates.setdefault(element.nets[1], []).append(int(name[len(bank) + 3:].split("_")[0]))
            switched = [(element.nets[0], element.nets[1], round(element.w / widths[0]))
                        for name, element in elements.items() if name.startswith(bank + ".XMS")]
            gates = {plate: (gate, width) for plate, gate, width in switched}
            found = sorted((bits[0] if len(set(bits)) == 1 else -1, len(bits), *gates.get(plate, ("", 0)))
                           for plate, bits in plates.items())
            if found != wanted or len(switched) != len(plates):
                sys.exit(f"{bank}: the array holds {drawn} units, bits 3 and 4 in groups of {GROUP}, each plate "
                         f"with one switch on its own bit; the schematic has (bit, units, gate, width) {found}")
        self.y = 0.0

    def set_pitch(self, pitch):
        """Two banks under each stage, centred on it."""
        self.lefts = [snap(index // 2 * pitch + (pitch - 2 * self.width) / 2 + index % 2 * self.width)
                      for index in range(len(self.banks))]
        self.blocks = [(self.lefts[0], self.lefts[-1] + self.width)]

    def origin(self, index):
        return self.lefts[index], self.y + MARGIN

    def unit_origin(self, index, column, row):
        x, y = self.origin(index)
        return (snap(x - self.unit.plate.left + column * self.pitch_x),
                snap(y - self.unit.plate.bottom + row * self.pitch_y))

    def set_y(self, y):
        self.y = y

    def line_nets(self, column):
        bits = sorted({bit for bit in COLUMNS.get(column, []) if bit is not None}, reverse=True)
        return [f"TRIM{bit}" for bit in bits] + ["VSS"] * (GATE_LINES - len(bits))

    def pins(self):
        found = []
        for index, bank in enumerate(self.banks):
            for column in range(1, 6):
                x = self.unit_origin(index, column, 0)[0]
                for line, net in zip(self.lines, self.line_nets(column)):
                    found.append(Pin(net, x + line, "down", lambda: self.y, metal2=True))
        return found

    def riser(self, index):
        """Where the ring node lands on the fixed MIM's top plate: x and y."""
        x0, _ = self.origin(index)
        top = self.fixed.top
        return snap(x0 + self.fixed_dx + top.center().x), snap(self.y + self.fixed_dy + top.top - 0.3)

    def draw_switch(self, drawing, x, y, line, switch):
        """A plate's switch: drain up to the plate, gate across to its line, source onto the tap bar."""
        sx = x + self.contact[0] - switch.strips[0].center().x
        sy = y + self.switch_at[1] + self.switch.bar.center().y - switch.bar.center().y
        drawing.place(switch, sx, sy)
        cx, cy = x + self.contact[0], y + self.contact[1]
        drain = sy + switch.strips[0].center().y
        drawing.via1(cx, drain)
        drawing.box("met2", cx - STUB / 2, min(drain - 0.16, cy - 0.19), cx + STUB / 2, max(drain + 0.16, cy + 0.19))
        drawing.via2(cx, cy)

        pad = switch.top_pads[0]
        drawing.box("met1", x + line - STUB / 2, sy + pad.bottom, sx + pad.right, sy + pad.top)
        drawing.via1(x + line, sy + pad.center().y)
        spare = switch.bottom_pads[0]
        drawing.box("met1", sx + spare.center().x - 0.2, sy + spare.bottom, sx + spare.center().x + 0.2, sy + spare.top)

        source, bar = switch.strips[1], switch.bar
        drawing.box("met1", sx + source.left, sy + source.bottom, sx + source.right + JOG, sy + source.top)
        drawing.box("met1", sx + source.right + JOG - STUB, sy + bar.bottom, sx + source.right + JOG, sy + source.top)

    def draw_patch(self, drawing, x, y, switched):
        """A grouped unit's met2 VSS patch, under its plate and out to the next column's gate lines."""
        rail = y + self.switch_at[1] + self.switch.bar.center().y
        right = x + self.pitch_x + self.lines[-1] - STUB / 2 - 0.14
        if switched:
            # beside the drain stub, and on into the next unit's patch, which holds the via
            drawing.box("met2", x + self.contact[0] + STUB / 2 + 0.14, rail - 0.16, right, rail + self.pitch_y)
            return
        drawing.box("met2", x + self.lines[0] + STUB / 2 + 0.14, rail - 0.16, right, rail + self.pitch_y - PATCH_GAP)
        drawing.via1(x + self.contact[0], rail)

    def draw_tie(self, drawing, x, y):
        """A dummy's bottom plate down to the row's VSS rail."""
        cx, cy = x + self.contact[0], y + self.contact[1]
        rail = y + self.switch_at[1] + self.switch.bar.center().y
        drawing.via2(cx, cy)
        drawing.box("met2", cx - STUB / 2, rail - 0.16, cx + STUB / 2, cy + 0.19)
        drawing.via1(cx, rail)

    def draw(self, drawing):
        unit, fixed, switch = self.unit, self.fixed, self.switch
        for index, bank in enumerate(self.banks):
            x0, y0 = self.origin(index)

            # units, their switches, dummy ring
            for column in range(6):
                for row in range(10):
                    x, y = self.unit_origin(index, column, row)
                    active = column in COLUMNS and 1 <= row <= 8
                    bit = COLUMNS[column][row - 1] if active else None
                    drawing.place(unit, x, y, MIM_ROTATION)
                    if active and bit is not None:
                        strip = x + self.pitch_x / 2 * (1 if column in (1, 3) else -1)
                        low, high = unit.top.center().y - 0.25, unit.top.center().y + 0.25
                        drawing.box("met4", x + unit.top.center().x, y + low, strip, y + high)
                        place = (row - 1) % SHARED[bit]
                        if place == 0:
                            line = self.lines[self.line_nets(column).index(f"TRIM{bit}")]
                            self.draw_switch(drawing, x, y, line, self.switches[SHARED[bit]])
                        if SHARED[bit] > 1:
                            self.draw_patch(drawing, x, y, place == 0)
                        if place < SHARED[bit] - 1:
                            middle = x + self.contact[0]
                            drawing.box("met3", middle - STRAP / 2, y + unit.plate.top,
                                        middle + STRAP / 2, y + unit.plate.bottom + self.pitch_y)
                        continue
                    drawing.box("met4", x + unit.top.left, y + unit.top.bottom, x + unit.top.right, y + unit.pad.top)
                    if 1 <= row <= 8:
                        self.draw_tie(drawing, x, y)
                    if not active and column < 5 and row in (0, 9):
                        drawing.box("met3", x + unit.plate.right, y + unit.plate.bottom,
                                    x + unit.plate.left + self.pitch_x, y + unit.plate.top)
                    if not active and row < 9 and column in (0, 5):
                        drawing.box("met3", x + unit.plate.left, y + unit.plate.top,
                                    x + unit.plate.right, y + unit.plate.bottom + self.pitch_y)

            # VSS rails along the tap bars, gate lines down to the channel
            left = self.unit_origin(index, 0, 0)[0] + unit.plate.left
            for row in range(1, 9):
                rail = self.unit_origin(index, 0, row)[1] + self.switch_at[1]
                drawing.box("met1", left, rail + switch.bar.bottom, left + self.width, rail + switch.bar.top)
            reach = self.unit_origin(index, 0, 8)[1] + self.switch_at[1] + switch.top_pads[0].top + 0.1
            for column in range(1, 6):
                x = self.unit_origin(index, column, 0)[0]
                for line, net in zip(self.lines, self.line_nets(column)):
                    drawing.box("met2", x + line - STUB / 2, self.y, x + line + STUB / 2, reach)
                    if net == "VSS":
                        for row in range(1, 9):
                            y = self.unit_origin(index, column, row)[1]
                            drawing.via1(x + line, y + self.switch_at[1] + switch.bar.center().y)

            # top plates to the fixed MIM
            strips = [self.unit_origin(index, column, 0)[0] + self.pitch_x / 2 for column in (1, 3)]
            bottom = self.unit_origin(index, 0, 1)[1] + unit.top.bottom
            for x in strips:
                drawing.box("met4", x - 0.25, bottom, x + 0.25, y0 + self.bar[1])
            fx, fy = x0 + self.fixed_dx, self.y + self.fixed_dy
            drawing.place(fixed, fx, fy)
            top = fx + fixed.top.center().x
            drawing.box("met4", min(strips[0] - 0.25, top - 0.5), y0 + self.bar[0],
                        max(strips[1] + 0.25, top + 0.5), y0 + self.bar[1])
            drawing.box("met4", top - 0.5, y0 + self.bar[0], top + 0.5, fy + fixed.top.bottom + 0.2)

            # fixed MIM's bottom plate onto the dummy ring, clear of the top-plate bar, through the
            # top-row unit that lies most under the plate's right end
            low, high = fx + fixed.plate.right - 1.0, fx + fixed.plate.right
            x, y = max((self.unit_origin(index, column, 9) for column in range(6)),
                       key=lambda origin: min(origin[0] + unit.plate.right, high) - max(origin[0] + unit.plate.left, low))
            # widened over the whole plate where the last micron catches only a sliver of the unit
            start = max(x + unit.plate.left, fx + fixed.plate.left)
            stop = min(x + unit.plate.right, high)
            start = max(start, stop - 1.0)
            drawing.box("met3", start, y + unit.plate.top - 0.1, stop, fy + fixed.plate.bottom + 0.1)


# ------------------------------------------------------------------------------
# Ring, loads and injection switches
# ------------------------------------------------------------------------------

def part(elements, shapes, name, left, **options):
    element = elements[name]
    return Part(shapes[element.cell()[0]], element.nets, left, **options)


def dummy(template, left, side, direction):
    # Every terminal on VSS, so LVS drops it as a shorted device.
    nets = ["VSS"] * 4
    if template.shape.name.startswith("res"):
        return Part(template.shape, nets, left, dummy=True)
    return Part(template.shape, nets, left, gates=direction, drains=direction, sources=direction, side=side,
                dummy=True)


def with_dummies(parts, direction):
    first = min(parts, key=lambda part: part.left)
    last = max(parts, key=lambda part: part.right)
    low = min(part.extent[0] for part in parts)
    high = max(part.extent[1] for part in parts)
    column = COLUMN if first.shape.name.startswith(("nfet", "pfet")) else 0
    left = dummy(first, low - ROW_GAP - column - first.shape.bbox.width(), "left", direction)
    right = dummy(last, high + ROW_GAP, "right", direction)
    return [left] + parts + [right]


def ring_rows(elements, shapes, stage_pitch):
    """Each stage mirrored about its centre: N side left, P side right.

    The pair, its loads and the converter inputs face the node bus below them.
    The switch 1-2 sits in the enable row on the boundary of stages 1 and 2, 3-4
    on that of 3 and 4, each with its own width left free beside it.
    """
    rows = {"pair": [], "enable": [], "tail": []}
    for stage in range(1, 5):
        cell = f"XRING.X{stage}."
        center = (stage - 1) * stage_pitch + stage_pitch / 2
        if stage < 4:
            loads = {"N": f"XLD{stage}.XCN", "P": f"XLD{stage}.XCP"}
        else:
            loads = {"N": "XCONV.XN1", "P": "XCONV.XP1"}
        resistors = {elements[cell + name].nets[1]: cell + name for name in ("XRP", "XRN")}

        # pair from the centre out, then resistor and load on each side
        stage_parts = []
        for side, name in (("left", "XM1"), ("right", "XM2")):
            shape = shapes[elements[cell + name].cell()[0]]
            left = center - ROW_GAP / 2 - shape.bbox.width() if side == "left" else center + ROW_GAP / 2
            device = part(elements, shapes, cell + name, left, gates="down", drains="down", sources="up",
                          side=side, joined=("drains", "sources"))
            stage_parts.append(device)
            edge = device.extent[0] if side == "left" else device.extent[1]
            output = elements[cell + name].nets[0]
            for kind in ("res", "load"):
                name = resistors[output] if kind == "res" else loads["N" if side == "left" else "P"]
                shape = shapes[elements[name].cell()[0]]
                width = shape.bbox.width() + (COLUMN if kind == "load" else 0)
                left = edge - ROW_GAP - width if side == "left" else edge + ROW_GAP
                if kind == "res":
                    device = part(elements, shapes, name, left)
                else:
                    device = part(elements, shapes, name, left + (COLUMN if side == "left" else 0),
                                  gates="down", drains="up", sources="up", side=side)
                stage_parts.append(device)
                edge = device.extent[0] if side == "left" else device.extent[1]
        rows["pair"] += stage_parts
        low = min(device.extent[0] for device in stage_parts)
        high = max(device.extent[1] for device in stage_parts)

        # injection switch on the boundary after stages 1 and 3, centred on it
        if stage in (1, 3):
            element = elements[SWITCHES[stage // 2]]
            shape = shapes[element.cell(2)[0]]
            drain, gate, source = element.nets[:3]
            boundary = stage * stage_pitch
            options = dict(gates="up", drains="down", sources="down")
            halves = [Part(shape, [drain, gate, source], boundary - ROW_GAP / 2 - COLUMN - shape.bbox.width(),
                           side="left", **options),
                      Part(shape, [source, gate, drain], boundary + ROW_GAP / 2, side="right", **options)]
            rows["enable"] += halves
            start, stop = halves[0].extent[0], halves[1].extent[1]
            room = stop + ROW_GAP + (stop - start) + ROW_GAP
            enable = shapes[elements[cell + "XMEN"].cell()[0]].bbox.width() / 2 + ROW_GAP
            need = max(center + enable - start, room - (center + stage_pitch - enable))
            if need > 0:
                return snap(stage_pitch + 2 * need + GRID)
        if low < (stage - 1) * stage_pitch + ROW_GAP / 2:
            return snap(stage_pitch + 2 * ((stage - 1) * stage_pitch + ROW_GAP / 2 - low) + GRID)

        for key, name, options in (("enable", "XMEN", dict(gates="up", drains="down", sources="up")),
                                   ("tail", "XMT", dict(gates="up", drains="down", sources="up"))):
            shape = shapes[elements[cell + name].cell()[0]]
            rows[key].append(part(elements, shapes, cell + name, center - shape.bbox.width() / 2, **options))
    return {key: with_dummies(parts, "up") for key, parts in rows.items()}


# ------------------------------------------------------------------------------
# Output converter
# ------------------------------------------------------------------------------

# The converter stands on the ring above stage 4, whose loads are its input
# pair. Rows go bottom up, each as a left half (the AP side) and a right half
# (the AN side), left to right, with the gate, drain and source direction of
# every device. The preamplifier's resistors stand beside the first rows, each
# near the input device below it, so AP and AN rise almost straight to them.
UP, DOWN = "up", "down"
CONVERTER = [
    # row          kind  rail
    ("inputs",     "n",  DOWN, [("XINP", DOWN, UP, DOWN), ("XT1", DOWN, DOWN, DOWN), ("XS1", DOWN, DOWN, DOWN)],
                               [("XS2", DOWN, DOWN, DOWN), ("XT2", DOWN, DOWN, DOWN), ("XINN", DOWN, UP, DOWN)]),
    ("mirrors",    "p",  UP,   [("XOFDP", UP, DOWN, UP), ("XLDP", DOWN, DOWN, UP), ("XSRCP", DOWN, UP, UP),
                                ("XCPYP", DOWN, UP, UP)],
                               [("XCPYN", DOWN, UP, UP), ("XSRCN", DOWN, UP, UP), ("XLDN", DOWN, DOWN, UP),
                                ("XOFDN", UP, DOWN, UP)]),
    ("sinks",      "n",  DOWN, [("XSNKP", DOWN, DOWN, DOWN), ("XMDP", DOWN, DOWN, DOWN)],
                               [("XMDN", DOWN, DOWN, DOWN), ("XSNKN", DOWN, DOWN, DOWN)]),
    ("inverters",  "n",  UP,   [("XOFPN", UP, UP, UP), ("XENI", UP, UP, UP), ("XI1PN", UP, UP, UP),
                                ("XOPN", UP, UP, UP), ("XXPN", UP, UP, UP)],
                               [("XXNN", UP, UP, UP), ("XONN", UP, UP, UP), ("XI1NN", UP, UP, UP),
                                ("XOFNN", UP, UP, UP)]),
    ("drivers",    "p",  DOWN, [("XENP", DOWN, DOWN, DOWN), ("XOFPP", DOWN, DOWN, DOWN), ("XI1PP", DOWN, DOWN, DOWN),
                                ("XOPP", DOWN, DOWN, DOWN), ("XXPP", DOWN, DOWN, DOWN)],
                               [("XXNP", DOWN, DOWN, DOWN), ("XONP", DOWN, DOWN, DOWN), ("XI1NP", DOWN, DOWN, DOWN),
                                ("XOFNP", DOWN, DOWN, DOWN)]),
]
BESIDE = 4      # rows beside the resistors


def converter_row(elements, shapes, left, right, center):
    """The two halves side by side, meeting at the centre."""
    parts = []
    edge = center - ROW_GAP / 2
    for name, gates, drains, sources in reversed(left):
        element = elements["XCONV." + name]
        shape = shapes[element.cell()[0]]
        device = Part(shape, element.nets, edge - shape.bbox.width(), gates=gates, drains=drains, sources=sources,
                      side="left")
        parts.insert(0, device)
        edge = device.extent[0] - ROW_GAP
    edge = center + ROW_GAP / 2
    for name, gates, drains, sources in right:
        element = elements["XCONV." + name]
        shape = shapes[element.cell()[0]]
        device = Part(shape, element.nets, edge, gates=gates, drains=drains, sources=sources, side="right")
        parts.append(device)
        edge = device.extent[1] + ROW_GAP
    return parts


def converter_items(elements, shapes, center):
    """Channels and rows of the converter, bottom up, starting with a channel, and its two resistors."""
    rows = [(name, kind, rail, converter_row(elements, shapes, left, right, center))
            for name, kind, rail, left, right in CONVERTER]

    # preamplifier resistors in the first row, outside every row beside them
    half = max(max(center - part.extent[0], part.extent[1] - center) for row in rows[:BESIDE] for part in row[3])
    resistors = []
    for name, sign in (("XRP", -1), ("XRN", 1)):
        element = elements["XCONV." + name]
        shape = shapes[element.cell()[0]]
        x = center + sign * (half + ROW_GAP + shape.bbox.width() / 2)
        resistors.append(Part(shape, element.nets, x - shape.bbox.width() / 2, tall=True))
    rows[0][3].extend(resistors)

    items = [Channel("converter bottom")]
    for name, kind, rail, parts in rows:
        items += [Row(name, parts, "VDD" if kind == "p" else "VSS", rail, kind), Channel("converter " + name)]
    if all(pin.direction == DOWN for pin in items[-2].pins()):
        items.pop()
    for resistor in resistors:
        resistor.reach = items[2 * BESIDE]
    return items, resistors


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

PORTS = ["INJP", "INJN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VBN", "EN", "CLK_OUT", "VDD", "VSS"]


def build(elements, output):
    drawing = Drawing()
    shapes = load_cells(drawing.layout, elements, os.path.join(os.path.dirname(os.path.abspath(output)), "devices"))
    banks = [f"XB{stage}{side}" for stage in range(1, 5) for side in ("N", "P")]
    bank_row = BankRow(drawing, elements, shapes, banks)
    stage_pitch = 2 * bank_row.width
    while not isinstance(rows := ring_rows(elements, shapes, stage_pitch), dict):
        stage_pitch = max(rows, stage_pitch + GRID)
    bank_row.set_pitch(stage_pitch)

    # main stack: banks, ring
    channels = {name: Channel(name) for name in ("trim", "sources", "vss")}
    # Tails 1 and 3 share the first track, 2 and 4 the second, and two empty
    # tracks keep the converter's and the supplies' tracks off them.
    channels["tails"] = Channel("tails", [["XRING.TAIL1", "XRING.TAIL3"], ["XRING.TAIL2", "XRING.TAIL4"], [], []])
    # Stage 1 is kept off the bottom track, where its nodes extracted 1 fF below the rest.
    nodes = [f"OUT{stage}{side}" for stage in (2, 1, 3, 4) for side in ("N", "P")]
    bus = Bus("nodes", nodes)
    inputs = [part for part in rows["pair"] if part.nets[0] in ("XCONV.AP", "XCONV.AN")]
    center = (min(part.extent[0] for part in inputs) + max(part.extent[1] for part in inputs)) / 2
    converter, resistors = converter_items(elements, shapes, center)
    main = Stack([channels["trim"], bank_row, bus,
                  Row("pair", rows["pair"], "VSS", "up"), channels["tails"],
                  Row("enable", rows["enable"], "VSS", "up"), channels["sources"],
                  Row("tail", rows["tail"], "VSS", "up"), channels["vss"]] + converter)

    # risers from the banks to the node bus, and spines
    spines = []
    for index, bank in enumerate(banks):
        x, _ = bank_row.riser(index)
        net = elements[bank + ".XCF"].nets[0]
        low = lambda index=index: bank_row.riser(index)[1]
        bus.taps.setdefault(net, []).append(x)
        bus.risers.setdefault(net, []).append(low)
        riser = Spine(net, x, low, lambda net=net: bus.track_y(net))
        riser.items = set(range(main.items.index(bank_row), main.items.index(bus) + 1))
        spines.append(riser)
    plan_spines(main, spines)

    # place and draw
    for item in main.items:
        if isinstance(item, Channel):
            item.pack()
    main.place(0.0)
    above = main.items[main.items.index(resistors[0].reach) + 1]
    if above.y < resistors[0].dy + resistors[0].shape.bbox.top + ROW_GAP:
        sys.exit(f"converter: row {above.name} overlaps the resistors, so BESIDE must grow")
    main.draw(drawing)
    for spine in spines:
        spine.draw(drawing)

    # port labels on their tracks
    for port in PORTS:
        net = port
        found = main.channels(net)
        if not found:
            sys.exit(f"port {port} has no track")
        channel = found[0]
        start, stop = channel.span(net)
        drawing.label(port, (start + stop) / 2, channel.track_y(net))

    drawing.layout.write(output)
    box = drawing.top.dbbox()
    print(f"core: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


def main():
    elements = flatten(read_subcircuits())
    if len(sys.argv) == 3 and sys.argv[1] == "--generator":
        write_generator(elements, sys.argv[2])
    elif len(sys.argv) == 2:
        build(elements, sys.argv[1])
    else:
        sys.exit("usage: core.py --generator FILE.tcl | core.py FILE.gds")


if __name__ == "__main__":
    main()
