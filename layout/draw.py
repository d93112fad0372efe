import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "m2pin": (69, 16), "m3pin": (70, 16), "m4pin": (71, 16),
}

# distances in nm
SD = 290            # source or drain strip between gates
BASE = 130          # poly end below the diffusion
STUB = 260          # met1 stub width
TRACK = 300         # met2 track width
TRACK_PITCH = 440
COLUMN = 400        # met3 column width
COLUMN_PITCH = 800
ISLAND_GAP = 900
WELL_GAP = 2200
TAP_REACH = 12000
ISLAND_REACH = 10000
MARGIN = 450        # rows to the nearest track edge
EMPTY = 1600        # rows with no track between them
GUARD = 2           # empty tracks between a signal track and any other
SPLIT = 5           # and between two signal tracks
EDGE = 1000         # band edge beyond the widest row
STRAP = 1000        # met1 over a source or drain strip, from its channel end


def snap(value):
    return int(round(value / 5.0)) * 5


def nm(um):
    return snap(um * 1000.0)


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.trans = db.Trans()

    def box(self, layer, x1, y1, x2, y2):
        if self.cell is None:
            return
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2).transformed(self.trans))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, layer, text, x, y, half=150):
        self.box(layer, x - half, y - half, x + half, y + half)
        self.cell.shapes(self.index[layer]).insert(db.Text(text, self.trans * db.Trans(db.Vector(snap(x), snap(y)))))

    def column(self, layer, cx, y1, y2, size, pitch, margin):
        count = max(1, int((y2 - y1 - 2 * margin - size) // pitch) + 1)
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square(layer, cx, start + k * pitch, size)
        return start - size / 2, start + (count - 1) * pitch + size / 2


# a terminal on met1 that leaves its element towards a channel; rise is +1 upwards, -1 downwards
class Stub:
    def __init__(self, x, y, net, rise=1):
        self.x, self.y, self.net, self.rise = x, y, net, rise


# elements draw with their lower left corner at the origin, diffusion from BASE up

class Mos:
    def __init__(self, kind, w, l, nets, gate, strap=None):
        self.kind, self.w, self.l = kind, nm(w), nm(l)
        self.nets, self.gate = nets, gate
        self.strap = STRAP if strap is None else strap
        self.fingers = len(nets) - 1
        self.pitch = self.l + SD
        self.pad = 535
        self.width = self.pad + self.fingers * self.pitch + SD
        self.height = BASE + self.w + 580

    def draw(self, canvas):
        x0 = self.pad
        y = BASE
        top = y + self.w
        right = x0 + self.fingers * self.pitch + SD
        canvas.box("diff", x0, y, right, top)
        canvas.box("nsdm" if self.kind == "nfet" else "psdm", x0 - 125, y - 125, right + 125, top + 125)
        if self.kind == "pfet_lvt":
            canvas.box("lvtn", x0 - 180, y - 180, right + 180, top + 180)
        stubs = []
        for k, net in enumerate(self.nets):
            cx = x0 + k * self.pitch + SD / 2
            low, high = canvas.column("licon", cx, y, top, 170, 340, 65)
            canvas.box("li", cx - 85, low - 85, cx + 85, high + 85)
            mlow, _ = canvas.column("mcon", cx, max(low - 85, top - self.strap), high + 85, 170, 360, 50)
            stubs.append(Stub(cx, mlow - 60, net))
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
        stubs.append(Stub(px, bar + 20, self.gate))
        return stubs


class Tap:
    def __init__(self, net, height, ntype):
        self.net, self.ntype = net, ntype
        self.w = max(600, height)
        self.width = 660
        self.height = BASE + self.w + 130

    def draw(self, canvas):
        x, y = 125, BASE
        cx = x + 205
        canvas.box("tap", x, y, x + 410, y + self.w)
        low, high = canvas.column("licon", cx, y, y + self.w, 170, 340, 120)
        canvas.box("li", cx - 85, low - 85, cx + 85, high + 85)
        mlow, _ = canvas.column("mcon", cx, low - 85, high + 85, 170, 360, 50)
        canvas.box("nsdm" if self.ntype else "psdm", x - 125, y - 125, x + 535, y + self.w + 125)
        return [Stub(cx, mlow - 60, self.net)]


# high-sheet poly strips in parallel, laid horizontally, heads joined on met1
class Resistor:
    def __init__(self, w, l, count, nets):
        self.w, self.l, self.count, self.nets = nm(w), nm(l), count, nets
        self.kind = "res"
        self.head = 2080
        self.space = 600
        self.strips = count * self.w + (count - 1) * self.space
        # rpm is at least 1.27 um wide, so a single narrow strip gets room on both sides
        self.margin = snap(max(200, (1300 - self.strips) / 2))
        self.width = 2 * self.head + self.l + 400
        self.height = self.strips + 2 * self.margin

    def draw(self, canvas):
        px = 200
        length = 2 * self.head + self.l
        stubs = []
        for k in range(self.count):
            sy = self.margin + k * (self.w + self.space)
            canvas.box("poly", px, sy, px + length, sy + self.w)
            canvas.box("polyres", px + self.head, sy, px + self.head + self.l, sy + self.w)
            for hx in (px, px + self.head + self.l):
                # each head's 2 um contact slots end at the body and stop 80 nm short of the
                # strip's outer end, so the nitride cut, 95 nm past that end, encloses them by 175 nm
                lx1 = hx if hx == px else hx - 80
                slots = max(1, int((self.w - 160 - 190) // 710) + 1)
                first = sy + self.w / 2 - (slots - 1) * 710 / 2
                for s in range(slots):
                    cy = first + s * 710
                    canvas.box("licon", lx1 + 80, cy - 95, lx1 + 2080, cy + 95)
                canvas.box("li", lx1, sy, lx1 + 2160, sy + self.w)
                rows = max(1, int((self.w - 170 - 80) // 360) + 1)
                first = sy + self.w / 2 - (rows - 1) * 360 / 2
                for r in range(rows):
                    for c in range(5):
                        canvas.square("mcon", hx + 340 + c * 360, first + r * 360, 170)
        bottom = self.margin
        top = bottom + self.strips
        for side, hx in enumerate((px, px + self.head + self.l)):
            canvas.box("m1", hx + 200, bottom, hx + 1900, top)
            stubs.append(Stub(hx + 1050, top - 200, self.nets[side]))
        canvas.box("rpm", 0, 0, self.width, self.height)
        canvas.box("psdm", px - 110, bottom - 110, px + length + 110, top + 110)
        canvas.box("npc", px - 95, bottom - 95, px + length + 95, top + 95)
        return stubs


# elements on one body between taps, under one well where the body is an n-type one
class Segment:
    def __init__(self, kind, body, elements):
        self.kind, self.body = kind, body
        self.elements = list(elements)
        if kind in ("nfet", "pfet", "pfet_lvt"):
            height = min(e.w for e in self.elements)
            placed = []
            reach = 0
            for element in self.elements:
                if not placed or reach + ISLAND_GAP + element.width > TAP_REACH:
                    placed.append(Tap(body, height, kind != "nfet"))
                    reach = 660
                placed.append(element)
                reach += ISLAND_GAP + element.width
            placed.append(Tap(body, height, kind != "nfet"))
            self.elements = placed
        self.width = sum(e.width for e in self.elements) + ISLAND_GAP * (len(self.elements) - 1)
        self.height = max(e.height for e in self.elements)

    def well(self):
        return self.kind in ("pfet", "pfet_lvt")


# a row of segments; face "up" sends its stubs to the channel above, "down" to the one below.
# center segments are laid about x = 0. Each pair in sides puts its first segment on the left and
# its second, drawn mirrored, at the mirrored place on the right; list both in the same order.
class Row:
    def __init__(self, face, center=(), sides=(), outer=False):
        self.face, self.outer = face, outer
        self.center = list(center)
        self.sides = list(sides)
        segments = self.center + [s for pair in self.sides for s in pair]
        self.height = max(s.height for s in segments)
        places = []
        width = sum(s.width for s in self.center) + WELL_GAP * max(0, len(self.center) - 1)
        x = snap(-width / 2)
        for segment in self.center:
            places.append((segment, x, False))
            x += segment.width + WELL_GAP
        edge = x - WELL_GAP if self.center else 0
        for left, right in self.sides:
            gap = WELL_GAP if edge else WELL_GAP // 2
            places.append((left, -edge - gap - left.width, False))
            places.append((right, edge + gap, True))
            edge += gap + max(left.width, right.width)
        self.places = places
        self.width = 2 * edge


class Built:
    def __init__(self, cell, width, height, ports, pieces, far):
        self.cell, self.width, self.height = cell, width, height
        self.ports, self.pieces, self.far = ports, pieces, far


def place(row):
    entries = []
    for segment, x, mirrored in row.places:
        cursor = 0
        for element in segment.elements:
            if mirrored:
                trans = db.Trans(db.Trans.M90, db.Vector(snap(x + segment.width - cursor), 0))
            else:
                trans = db.Trans(db.Vector(snap(x + cursor), 0))
            cursor += element.width + ISLAND_GAP
            entries.append((element, trans))
    return entries


# a band: rows stacked from the bottom, a met2 channel below each row and one above the last, and
# met3 columns joining a net's channels. Nets in sides leave at that edge ("left" or "right") on
# their track; nets in spines get a met3 column at spines[net] ending in a via3, for a met4 spine
# drawn above, and no other column comes within a pitch of those or of the reserved places. Each
# pair in pairs is a left and a right signal whose tracks are made equally long. Nets in through
# also leave at the far edge, from another of their channels. jog names the side whose net takes
# the met1 jog where two twins swap tracks.
def band(layout, name, rows, sides, spines, pairs=(), reserved=(), through=(), jog="left"):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    dry = Canvas(layout, None)
    widest = max(r.width for r in rows)
    width = snap(max(widest + 2 * EDGE, 2 * max([abs(x) for x in reserved] + [0]) + 12000))
    half = width / 2
    count = len(rows) + 1
    for row in rows:
        if row.outer:
            shift = snap((widest - row.width) / 2)
            row.places = [(s, x + (shift if m else -shift), m) for s, x, m in row.places]

    # stubs, in row coordinates, and the channels they reach; channel k lies below row k
    entries = [place(row) for row in rows]
    stub_lists = []
    found = [dict() for _ in range(count)]
    for k, row in enumerate(rows):
        stubs = []
        for element, trans in entries[k]:
            for stub in element.draw(dry):
                p = trans * db.Point(snap(stub.x), snap(stub.y))
                if row.face == "up":
                    stubs.append(Stub(p.x, p.y, stub.net, 1))
                else:
                    stubs.append(Stub(p.x, row.height - p.y, stub.net, -1))
        stub_lists.append(stubs)
        target = k + 1 if row.face == "up" else k
        for stub in stubs:
            entry = found[target].setdefault(stub.net, {"lower": [], "upper": []})
            entry["lower" if row.face == "up" else "upper"].append(stub.x)

    channels = {}
    for c, nets in enumerate(found):
        for net in nets:
            channels.setdefault(net, []).append(c)
    extent = [{net: [min(v["lower"] + v["upper"]), max(v["lower"] + v["upper"])] for net, v in nets.items()}
              for nets in found]

    # a signal leaves the band from each cluster of channels no more than one row apart; a met3
    # column joins the channels of a cluster, the trunk outside joins the clusters
    jobs = []
    exits = {}
    for net, chans in channels.items():
        if net not in sides:
            if len(chans) > 1 or net in spines:
                jobs.append((net, chans))
            continue
        clusters = [[chans[0]]]
        for c in chans[1:]:
            if c - clusters[-1][-1] <= 2:
                clusters[-1].append(c)
            else:
                clusters.append([c])
        for cluster in clusters:
            c = cluster[0]
            exits.setdefault(net, []).append(c)
            if sides[net] == "left":
                extent[c][net][0] = -half
            else:
                extent[c][net][1] = half
            if len(cluster) > 1:
                jobs.append((net, cluster))

    # a second exit on the far side, from a channel of the net that is not an exit
    crossings = {}
    for net in through:
        chans = [c for c in channels.get(net, []) if c not in exits.get(net, [])]
        if not chans:
            continue
        c = chans[0]
        crossings[net] = c
        if sides[net] == "left":
            extent[c][net][1] = half
        else:
            extent[c][net][0] = -half
    for first, second in pairs:
        left, right = (first, second) if sides[first] == "left" else (second, first)
        for cl, cr in zip(exits.get(left, []), exits.get(right, [])):
            a, b = extent[cl][left], extent[cr][right]
            reach = max(a[1], -b[0])
            a[1], b[0] = reach, -reach

    # met3 columns: spine nets at their spine, the others where the tracks need least extension
    reserved = set(round(x) for x in spines.values()) | set(round(x) for x in reserved)
    columns = {}
    column_x = []
    limit = int((half - 2 * COLUMN) // COLUMN_PITCH)
    mirrored = {}
    for net, chans in sorted(jobs, key=lambda job: (job[0] not in spines, -len(job[1]), job[0], job[1])):
        low, high = 2 * min(chans), 2 * max(chans)
        spans = [extent[c][net] for c in chans]
        wanted = mirrored.get((net, tuple(chans)))
        if net in spines:
            x = spines[net]
        elif wanted is not None and not any(abs(wanted - r) < COLUMN_PITCH for r in reserved) and \
                not any(not (high < a or low > b) for a, b in columns.get(wanted, [])):
            x = wanted
        else:
            lo = max(s[0] for s in spans)
            hi = min(s[1] for s in spans)
            centre = (lo + hi) / 2
            best = None
            for k in range(-limit, limit + 1):
                x = k * COLUMN_PITCH
                if any(abs(x - r) < COLUMN_PITCH for r in reserved):
                    continue
                if any(not (high < a or low > b) for a, b in columns.get(x, [])):
                    continue
                cost = sum(max(0, s[0] - x) + max(0, x - s[1]) for s in spans) * 4 + abs(x - centre) * 0.01
                if best is None or cost < best[0]:
                    best = (cost, x)
            if best is None:
                raise SystemExit("%s: no met3 column for %s" % (name, net))
            x = best[1]
        columns.setdefault(x, []).append((low, high))
        column_x.append((net, chans, x))
        twin = partner(net, sides)
        if twin and twin in channels:
            mirrored[(twin, tuple(chans))] = -x
        for span in spans:
            span[0] = min(span[0], x - 100)
            span[1] = max(span[1], x + 100)

    # tracks: nets of the row below first, nets of both rows next, nets of the row above last
    assigned = []
    used = []
    for c, nets in enumerate(found):
        slots = []
        for group in (0, 1, 2):
            members = [n for n, v in nets.items()
                       if (1 if v["lower"] and v["upper"] else (0 if v["lower"] else 2)) == group]
            order = arrange(members, extent[c], sides, pairs)
            if group == 1:
                check_shared(name, c, [t for t in order if t], nets)
            slots += order
        while slots and slots[0] is None:
            slots.pop(0)
        while slots and slots[-1] is None:
            slots.pop()
        index = {}
        for k, track in enumerate(slots):
            for net in track or []:
                index[net] = k
        assigned.append(index)
        used.append(len(slots))

    y = 0
    channel_base = []
    row_base = []
    for k in range(count):
        if used[k]:
            height = 2 * MARGIN + TRACK + (used[k] - 1) * TRACK_PITCH
        else:
            height = EMPTY if 0 < k < len(rows) else MARGIN
        channel_base.append(y)
        y += height
        if k < len(rows):
            row_base.append(y)
            y += rows[k].height
    total = y

    # twins on separate tracks of a channel (a signal pair, or a branch net and its twin) swap
    # tracks at the axis, so that each lies on the lower track on its own side and the channel is
    # its own mirror image; a met1 jog and a met2 jog make the swap
    twists = {}
    for c in range(count):
        near = [x for v in found[c].values() for x in v["lower"] + v["upper"] if abs(x) < 1300]
        twins = [(n, partner(n, sides)) for n in assigned[c] if n.rpartition("_")[2] in LEFT_BRANCH
                 and partner(n, sides) in assigned[c]]
        for first, second in list(pairs) + twins:
            left, right = (first, second) if sides.get(first, "left") == "left" else (second, first)
            if left not in assigned[c] or right not in assigned[c] or near:
                continue
            a, b = extent[c][left], extent[c][right]
            if min(a[1], b[1]) < 1300 or max(a[0], b[0]) > -1300:
                continue
            low, high = sorted((assigned[c][left], assigned[c][right]))
            twists[(c, left)] = (low, high)
            twists[(c, right)] = (high, low)

    def track_y(c, net, x=-1):
        index = assigned[c][net]
        if (c, net) in twists:
            index = twists[(c, net)][0 if x < 0 else 1]
        return channel_base[c] + MARGIN + TRACK / 2 + index * TRACK_PITCH

    # rows, wells, stubs
    vias = {}
    for k, row in enumerate(rows):
        yb = row_base[k]
        if row.face == "up":
            row_trans = db.Trans(db.Vector(0, snap(yb)))
        else:
            row_trans = db.Trans(db.Trans.M0, db.Vector(0, snap(yb + row.height)))
        for element, trans in entries[k]:
            canvas.trans = row_trans * trans
            element.draw(canvas)
        canvas.trans = row_trans
        for segment, x, mirrored in row.places:
            if segment.well():
                top = max(BASE + e.w for e in segment.elements)
                canvas.box("nwell", x - 60, BASE - 180, x + segment.width + 60, top + 180)
        canvas.trans = db.Trans()
        target = k + 1 if row.face == "up" else k
        for stub in stub_lists[k]:
            sy = yb + stub.y
            ty = track_y(target, stub.net, stub.x)
            end = ty + 200 if stub.rise > 0 else ty - 200
            canvas.box("m1", stub.x - STUB / 2, sy, stub.x + STUB / 2, end)
            vias.setdefault((target, stub.net), []).append(stub.x)

    # one via where stubs from both rows meet the same track close together, and met1 between them
    for (c, net), xs in vias.items():
        placed = []
        for x in sorted(xs):
            ty = track_y(c, net, x)
            if placed and x - placed[-1] < 400:
                canvas.box("m1", placed[-1] - STUB / 2, ty - 200, x + STUB / 2, ty + 200)
                continue
            canvas.square("via1", x, ty, 150)
            placed.append(x)

    ports, far = {}, {}
    for c in range(count):
        for net, (lo, hi) in extent[c].items():
            lo, hi = lo - 200, hi + 200
            if c in exits.get(net, []):
                ports.setdefault(net, []).append((sides[net], track_y(c, net, -1 if sides[net] == "left" else 1)))
                if sides[net] == "left":
                    lo = -half
                else:
                    hi = half
            if crossings.get(net) == c:
                far[net] = ("right" if sides[net] == "left" else "left",
                            track_y(c, net, 1 if sides[net] == "left" else -1))
                if sides[net] == "left":
                    hi = half
                else:
                    lo = -half
            if (c, net) not in twists:
                ty = track_y(c, net)
                canvas.box("m2", lo, ty - TRACK / 2, hi, ty + TRACK / 2)
                continue
            y1, y2 = track_y(c, net, -1), track_y(c, net, 1)
            branch = sides.get(net, "left" if net.rpartition("_")[2] in LEFT_BRANCH else "right")
            if branch == jog:
                canvas.box("m2", lo, y1 - TRACK / 2, -500, y1 + TRACK / 2)
                canvas.box("m2", 500, y2 - TRACK / 2, hi, y2 + TRACK / 2)
                middle = (y1 + y2) / 2
                canvas.square("via1", -700, y1, 150)
                canvas.square("via1", 700, y2, 150)
                canvas.box("m1", -700 - STUB / 2, min(y1, middle) - 200, -700 + STUB / 2, max(y1, middle) + 200)
                canvas.box("m1", -700 - STUB / 2, middle - STUB / 2, 700 + STUB / 2, middle + STUB / 2)
                canvas.box("m1", 700 - STUB / 2, min(y2, middle) - 200, 700 + STUB / 2, max(y2, middle) + 200)
            else:
                canvas.box("m2", lo, y1 - TRACK / 2, 150, y1 + TRACK / 2)
                canvas.box("m2", -150, min(y1, y2) - TRACK / 2, 150, max(y1, y2) + TRACK / 2)
                canvas.box("m2", -150, y2 - TRACK / 2, hi, y2 + TRACK / 2)

    pieces = {}
    for net, chans, x in column_x:
        ys = [track_y(c, net, x) for c in chans]
        low, high = min(ys) - 300, max(ys) + 300
        if net in spines:
            landing = max(ys) + 500
            canvas.square("via3", x, landing, 200)
            high = landing + 200
            pieces[net] = (low, high)
        canvas.box("m3", x - COLUMN / 2, low, x + COLUMN / 2, high)
        for ty in ys:
            canvas.square("via2", x, ty, 200)

    return Built(cell, width, total, ports, pieces, far)


# mirror partners: a left-branch net and its right-branch twin
BRANCH = {"p": "n", "n": "p", "b": "a", "a": "b"}
LEFT_BRANCH = ("sp", "dp", "np", "sb")


def partner(net, sides):
    if net in sides:
        return None
    head, _, tail = net.rpartition("_")
    if head and tail in ("sp", "sn", "dp", "dn", "np", "nn", "sa", "sb"):
        return head + "_" + tail[0] + BRANCH[tail[1]]
    return None


# tracks of one group: a left-branch net as far below the signal tracks as its twin lies above
# them, single nets outermost, the two nets of a signal pair on one track or on two adjacent ones,
# GUARD empty tracks about signals and SPLIT between two signals
def arrange(members, extent, sides, pairs):
    members = set(members)
    twin_of = {}
    for first, second in pairs:
        twin_of[first], twin_of[second] = second, first
    loud = [n for n in members if n in sides or n in twin_of]
    left = [n for n in members if n not in loud and partner(n, sides) in members
            and n.rpartition("_")[2] in LEFT_BRANCH]
    twins = {partner(n, sides) for n in left}
    single = [n for n in members if n not in loud and n not in left and n not in twins]
    tracks_single = pack(single, extent)
    # a branch net and its twin share a track where they do not overlap, else take two adjacent
    # tracks (which swap at the axis like a signal pair)
    tracks_pairs = []
    for net in sorted(left):
        twin = partner(net, sides)
        a, b = extent[net], extent[twin]
        if a[1] + 1200 < b[0] or b[1] + 1200 < a[0]:
            tracks_pairs.append([net, twin])
        else:
            tracks_pairs += [[net], [twin]]
    tracks_left, tracks_right = tracks_pairs, []
    signal_left = [n for n in loud if sides.get(n, "left") == "left"]
    signal_tracks = []
    for net in sorted(signal_left):
        twin = twin_of.get(net) if twin_of.get(net) in loud else None
        spans = [extent[net]] + ([extent[twin]] if twin else [])
        if twin and (spans[0][1] + 1200 < spans[1][0] or spans[1][1] + 1200 < spans[0][0]):
            signal_tracks.append([net, twin])
        else:
            signal_tracks.append([net])
            if twin:
                signal_tracks.append([twin])
    placed = {n for t in signal_tracks for n in t}
    signal_tracks += [[n] for n in loud if n not in placed]
    half = len(tracks_single) // 2
    order = tracks_single[:half] + tracks_left
    for k, track in enumerate(signal_tracks):
        order += [None] * (SPLIT if k else GUARD) + [track]
    if signal_tracks:
        order += [None] * GUARD
    order += tracks_right + tracks_single[half:]
    return order


# left-edge packing of net spans onto tracks
def pack(nets, extent):
    tracks = []
    for net in sorted(nets, key=lambda n: (extent[n][0], n)):
        lo, hi = extent[net]
        for track in tracks:
            if all(hi + 1200 < extent[o][0] or lo - 1200 > extent[o][1] for o in track):
                track.append(net)
                break
        else:
            tracks.append([net])
    return tracks


# nets shared by both rows: a stub from below must not run past a stub from above
def check_shared(name, channel, tracks, nets):
    for i, low in enumerate(tracks):
        for high in tracks[i + 1:]:
            for a in low:
                for b in high:
                    for xb in nets[b]["lower"]:
                        for xa in nets[a]["upper"]:
                            if abs(xa - xb) < 400:
                                raise SystemExit("%s: channel %d: %s and %s cross at x = %d" % (name, channel, a, b, xb))
