import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "m2pin": (69, 16),
}

# distances in nm
SD = 290            # source or drain strip between gates
STUB = 260          # met1 and met3 stub width
TRACK = 300         # met2 track width
TRACK_PITCH = 440
SPINE = 400         # met3 spine width
SPINE_PITCH = 800
ISLAND_GAP = 900
GROUP_GAP = 2200
CAP_GAP = 2200
TAP_REACH = 12000
GUARD = 2
ISLAND_REACH = 10000


def snap(value):
    return int(round(value / 5.0)) * 5


def nm(um):
    return snap(um * 1000.0)


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, pin, text, x, y, half=150):
        self.box(pin, x - half, y - half, x + half, y + half)
        self.cell.shapes(self.index[pin]).insert(db.Text(text, db.Trans(db.Point(snap(x), snap(y)))))

    def column(self, layer, cx, y1, y2, size, pitch, margin):
        count = max(1, int((y2 - y1 - 2 * margin - size) // pitch) + 1)
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square(layer, cx, start + k * pitch, size)
        return start - size / 2, start + (count - 1) * pitch + size / 2


# a terminal that leaves its element upwards
class Stub:
    def __init__(self, x, y, layer, net):
        self.x, self.y, self.layer, self.net = x, y, layer, net


# elements draw themselves with their lower left corner at (x, y) and return their stubs

class Mos:
    def __init__(self, kind, w, l, nets, gate, body):
        self.kind, self.w, self.l = kind, nm(w), nm(l)
        self.nets, self.gate, self.body = nets, gate, body
        self.fingers = len(nets) - 1
        self.pitch = self.l + SD
        self.pad = 535
        self.width = self.pad + self.fingers * self.pitch + SD
        self.height = self.w + 580

    def draw(self, canvas, x, y):
        x0 = x + self.pad
        top = y + self.w
        canvas.box("diff", x0, y, x0 + self.fingers * self.pitch + SD, top)
        stubs = []
        for k, net in enumerate(self.nets):
            cx = x0 + k * self.pitch + SD / 2
            low, high = canvas.column("licon", cx, y, top, 170, 340, 65)
            canvas.box("li", cx - 85, low - 85, cx + 85, high + 85)
            mlow, _ = canvas.column("mcon", cx, low - 85, high + 85, 170, 360, 50)
            stubs.append(Stub(cx, min(mlow - 60, top - 200), "m1", net))
        for k in range(self.fingers):
            gx = x0 + SD + k * self.pitch
            canvas.box("poly", gx, y - 130, gx + self.l, top + 580)
        bar = top + 250
        px = x0 - 350
        canvas.box("poly", px - 165, bar, x0 + self.fingers * self.pitch, bar + 330)
        canvas.square("licon", px, bar + 165, 170)
        canvas.box("npc", px - 185, bar - 20, px + 185, bar + 350)
        canvas.box("li", px - 85, bar, px + 85, bar + 330)
        canvas.square("mcon", px, bar + 165, 170)
        stubs.append(Stub(px, bar + 20, "m1", self.gate))
        return stubs

    def diff_span(self, x):
        return x + self.pad, x + self.pad + self.fingers * self.pitch + SD


class Tap:
    def __init__(self, net, height, ntype):
        self.net, self.ntype = net, ntype
        self.w = max(600, height)
        self.width = 410
        self.height = self.w

    def draw(self, canvas, x, y):
        cx = x + 205
        canvas.box("tap", x, y, x + 410, y + self.w)
        low, high = canvas.column("licon", cx, y, y + self.w, 170, 340, 120)
        canvas.box("li", cx - 85, low - 85, cx + 85, high + 85)
        mlow, _ = canvas.column("mcon", cx, low - 85, high + 85, 170, 360, 50)
        canvas.box("nsdm" if self.ntype else "psdm", x - 125, y - 125, x + 535, y + self.w + 125)
        return [Stub(cx, mlow - 60, "m1", self.net)]


# high-sheet poly strips in parallel, laid horizontally, heads joined on met1
class Resistor:
    def __init__(self, w, l, count, nets):
        self.w, self.l, self.count, self.nets = nm(w), nm(l), count, nets
        self.head = 2080
        self.space = 600
        self.strips = count * self.w + (count - 1) * self.space
        # rpm is at least 1.27 um wide, so a single narrow strip gets room on both sides
        self.margin = snap(max(200, (1300 - self.strips) / 2))
        self.width = 2 * self.head + self.l + 400
        self.height = self.strips + 2 * self.margin

    def draw(self, canvas, x, y):
        px = x + 200
        length = 2 * self.head + self.l
        stubs = []
        for k in range(self.count):
            sy = y + self.margin + k * (self.w + self.space)
            canvas.box("poly", px, sy, px + length, sy + self.w)
            canvas.box("polyres", px + self.head, sy, px + self.head + self.l, sy + self.w)
            for hx in (px, px + self.head + self.l):
                slots = max(1, int((self.w - 160 - 190) // 710) + 1)
                first = sy + self.w / 2 - (slots - 1) * 710 / 2
                for s in range(slots):
                    cy = first + s * 710
                    canvas.box("licon", hx + 80, cy - 95, hx + 2080, cy + 95)
                lx1 = hx if hx == px else hx - 80
                canvas.box("li", lx1, sy, lx1 + 2160, sy + self.w)
                rows = max(1, int((self.w - 170 - 80) // 360) + 1)
                first = sy + self.w / 2 - (rows - 1) * 360 / 2
                for r in range(rows):
                    for c in range(5):
                        canvas.square("mcon", hx + 340 + c * 360, first + r * 360, 170)
        bottom = y + self.margin
        top = bottom + self.strips
        for side, hx in enumerate((px, px + self.head + self.l)):
            canvas.box("m1", hx + 200, bottom, hx + 1900, top)
            stubs.append(Stub(hx + 1050, top - 200, "m1", self.nets[side]))
        canvas.box("rpm", x, y, x + self.width, y + self.height)
        canvas.box("psdm", px - 110, bottom - 110, px + length + 110, top + 110)
        canvas.box("npc", px - 95, bottom - 95, px + length + 95, top + 95)
        return stubs


# mim capacitor, the top plate led out on met4 to a met3 stub at the right
class Mim:
    def __init__(self, w, l, top, bottom):
        self.w, self.l, self.top, self.bottom = nm(w), nm(l), top, bottom
        self.width = self.w + 400 + 1200
        self.height = self.l + 400 + 1800 + 1200

    def draw(self, canvas, x, y):
        # other met3 keeps 1.2 um from a bottom plate (capm.2b)
        y += 1200
        plate_top = y + self.l + 400
        canvas.box("m3", x, y, x + self.w + 400, plate_top)
        cx1, cy1, cx2, cy2 = x + 200, y + 200, x + 200 + self.w, y + 200 + self.l
        canvas.box("capm", cx1, cy1, cx2, cy2)
        nx = int((self.w - 700 - 200) // 400) + 1
        ny = int((self.l - 700 - 200) // 400) + 1
        ox = (cx1 + cx2) / 2 - (nx - 1) * 200
        oy = (cy1 + cy2) / 2 - (ny - 1) * 200
        for i in range(nx):
            for j in range(ny):
                canvas.square("via3", ox + i * 400, oy + j * 400, 200)
        canvas.box("m4", cx1 + 195, cy1 + 195, cx2 - 195, cy2 - 195)
        ex = x + self.w + 400 + 800
        canvas.box("m4", cx2 - 195 - 600, cy2 - 195 - 600, ex + 200, cy2 - 195)
        # the top plate's met3 landing keeps 1.34 um from the capacitor (capm.11)
        canvas.box("m4", ex - 200, cy2 - 795, ex + 200, plate_top + 1800)
        canvas.box("m3", ex - 200, plate_top + 1300, ex + 200, plate_top + 1800)
        canvas.square("via3", ex, plate_top + 1550, 200)
        return [Stub(x + 200, plate_top - 200, "m3", self.bottom), Stub(ex, plate_top + 1350, "m3", self.top)]


# elements on one body, with their taps and well
class Group:
    def __init__(self, kind, body, elements):
        self.kind, self.body, self.elements = kind, body, elements
        self.mos = kind in ("nfet", "pfet", "pfet_lvt")
        if self.mos:
            # a tap at least every TAP_REACH keeps every diffusion within the latch-up distance
            height = min(e.w for e in elements)
            self.elements = []
            reach = 0
            for element in elements:
                if not self.elements or reach + ISLAND_GAP + element.width > TAP_REACH:
                    self.elements.append(Tap(body, height, kind != "nfet"))
                    reach = 410
                self.elements.append(element)
                reach += ISLAND_GAP + element.width
            self.elements.append(Tap(body, height, kind != "nfet"))
        self.gap = CAP_GAP if kind == "cap" else ISLAND_GAP
        self.width = sum(e.width for e in self.elements) + self.gap * (len(self.elements) - 1)
        self.height = max(e.height for e in self.elements)

    def draw(self, canvas, x, y):
        stubs = []
        cursor = x
        spans = []
        for element in self.elements:
            stubs += element.draw(canvas, cursor, y)
            if isinstance(element, Mos):
                spans.append(element.diff_span(cursor))
            cursor += element.width + self.gap
        if self.mos:
            for (lo, hi), element in zip(spans, [e for e in self.elements if isinstance(e, Mos)]):
                canvas.box("psdm" if self.kind != "nfet" else "nsdm", lo - 125, y - 125, hi + 125, y + element.w + 125)
                if self.kind == "pfet_lvt":
                    canvas.box("lvtn", lo - 180, y - 180, hi + 180, y + element.w + 180)
            if self.kind != "nfet":
                wmax = max(e.w for e in self.elements)
                canvas.box("nwell", x - 180, y - 180, x + self.width + 180, y + wmax + 180)
        return stubs


# a placed block, whose stubs are its met3 spines at its top edge
class Instance:
    def __init__(self, built, connections):
        self.built = built
        self.connections = connections
        self.width, self.height = built.width, built.height

    def draw(self, canvas, x, y):
        canvas.cell.insert(db.CellInstArray(self.built.cell.cell_index(), db.Trans(db.Point(snap(x), snap(y)))))
        return [Stub(x + sx, y + self.height - 100, "m3", self.connections[net])
                for net, sx in self.built.ports.items()]


class Built:
    def __init__(self, cell, width, height, ports):
        self.cell, self.width, self.height, self.ports = cell, width, height, ports


def stem(net):
    return net[:-1] if net[-1:] in ("p", "n") and len(net) >= 2 else net


def rank(net, order):
    first = [n for n in order if stem(n) == stem(net)]
    return (order.index(first[0]) if first else len(order), stem(net), net[-1:] == "n")


# a signal net keeps GUARD empty slots on each side, against coupling into it
def slots(nets, signals):
    result = {}
    slot = 0
    for net in nets:
        if net in signals:
            slot += GUARD if slot else 0
            result[net] = slot
            slot += GUARD + 1
        else:
            result[net] = slot
            slot += 1
    return result, slot


# rows of groups, each with a met2 bus above it; met3 spines at the right join the rows and reach the top
def build(layout, name, rows, ports, order=None, labels=False, signals=()):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    y = 0
    placed = []
    right = 0
    for row in rows:
        x = 0
        stubs = []
        for group in row:
            stubs += group.draw(canvas, x, y)
            x += group.width + GROUP_GAP
        right = max(right, x)
        height = max(g.height for g in row)
        nets = []
        for stub in stubs:
            if stub.net not in nets:
                nets.append(stub.net)
        nets.sort(key=lambda n: rank(n, order or []))
        base = y + height + 700
        slot, used = slots(nets, signals)
        tracks = {net: base + slot[net] * TRACK_PITCH for net in nets}
        placed.append((stubs, tracks))
        y = base + used * TRACK_PITCH + 700

    count = {}
    for _, tracks in placed:
        for net in tracks:
            count[net] = count.get(net, 0) + 1
    spine_nets = [n for n in (order or []) if n in count and (count[n] > 1 or n in ports)]
    spine_nets += [n for n in count if (count[n] > 1 or n in ports) and n not in spine_nets]
    slot, used = slots(spine_nets, signals)
    spine_x = {net: right + 400 + slot[net] * SPINE_PITCH for net in spine_nets}
    top = y
    width = right + 400 + used * SPINE_PITCH

    for stubs, tracks in placed:
        extent = {}
        for stub in stubs:
            ty = tracks[stub.net]
            half = STUB / 2 if stub.layer == "m1" else SPINE / 2
            canvas.box(stub.layer, stub.x - half, stub.y, stub.x + half, ty + TRACK / 2 + 50)
            canvas.square("via1" if stub.layer == "m1" else "via2", stub.x, ty, 150 if stub.layer == "m1" else 200)
            lo, hi = extent.get(stub.net, (stub.x, stub.x))
            extent[stub.net] = (min(lo, stub.x), max(hi, stub.x))
        for net, ty in tracks.items():
            lo, hi = extent[net]
            if net in spine_x:
                hi = max(hi, spine_x[net])
            canvas.box("m2", lo - 300, ty - TRACK / 2, hi + 300, ty + TRACK / 2)

    for net, sx in spine_x.items():
        ys = [tracks[net] for _, tracks in placed if net in tracks]
        upper = top if net in ports else max(ys) + 300
        canvas.box("m3", sx - SPINE / 2, min(ys) - 300, sx + SPINE / 2, upper)
        for ty in ys:
            canvas.square("via2", sx, ty, 200)

    if labels:
        for net in ports:
            for stubs, tracks in placed:
                if net in tracks:
                    extent = [s.x for s in stubs if s.net == net]
                    canvas.label("m2pin", net, min(extent), tracks[net])
                    break
    return Built(cell, width, top, {net: spine_x[net] for net in ports if net in spine_x})
