# gopburst layout primitives

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "hvi": (75, 20), "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
PIN_LAYERS = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# Every length is in nanometres on the 5 nm grid.
SD = 290          # source and drain width, contact plus 60 each side
TRACK = 460       # pitch of the drain tracks on met2
PAD = {"m1": (320, 320), "m2": (370, 320), "m3": (500, 500), "m4": (500, 500)}
CUT = {"via1": 150, "via2": 200, "via3": 200}
VIA_LAYERS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}


def snap(value):
    return int(value) // 5 * 5


def span(low, high, size, space):
    # Centre as many cuts as fit between low and high.
    count = max(1, (high - low - size) // (size + space) + 1)
    total = count * size + (count - 1) * space
    start = snap(low + (high - low - total) / 2)
    return [start + k * (size + space) for k in range(count)]


class Sheet:
    """One cell being drawn, with the device regions that the implants follow."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.regions = {k: db.Region() for k in ("ndiff", "pdiff", "ptap", "ntap", "res")}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def cuts(self, name, x0, y0, x1, y1, size, space):
        xs = span(x0, x1, size, space)
        ys = span(y0, y1, size, space)
        for x in xs:
            for y in ys:
                self.rect(name, x, y, x + size, y + size)
        return xs[0], ys[0], xs[-1] + size, ys[-1] + size


# Contacts and wires

def via(sheet, x, y, bottom, top):
    # Stack cuts from metal level bottom to level top, centred on x, y.
    names = ["via1", "via2", "via3"][bottom - 1:top - 1]
    for name in names:
        half = CUT[name] // 2
        sheet.rect(name, x - half, y - half, x + half, y + half)
        for metal in VIA_LAYERS[name]:
            half_x, half_y = PAD[metal][0] // 2, PAD[metal][1] // 2
            sheet.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y)


def wire(sheet, layer, x0, y0, x1, y1, width):
    half = width // 2
    return sheet.rect(layer, min(x0, x1) - half, min(y0, y1) - half,
                      max(x0, x1) + half, max(y0, y1) + half)


def path(sheet, layer, points, width):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        wire(sheet, layer, x0, y0, x1, y1, width)


def label(sheet, layer, x, y, text):
    pin = sheet.layout.layer(*PIN_LAYERS[layer])
    sheet.cell.shapes(pin).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
    sheet.cell.shapes(pin).insert(db.Text(text, db.Trans(x, y)))


# Pin positions

def strip_y(box):
    return (box.bottom + box.top) // 2


def first_x(box):
    return box.left + PAD["m2"][0] // 2


def last_x(box):
    return box.right - PAD["m2"][0] // 2


# Devices

def mos(sheet, kind, x, y, w, l, nets, gates, source, drains=()):
    """Draw a 5 V MOS row with its lower left diffusion corner at x, y.

    nets names every source and drain strip from left to right, gates every
    finger (None for a dummy, whose gate is tied to the source). The source
    strips run down on met1 to a strip below the row, the other nets get one
    met2 track each across the row in the order of drains, and the gates of
    each run of equal fingers share a poly bar with a met1 strip above the row.
    """
    assert len(nets) == len(gates) + 1
    pitch = l + SD
    width = len(gates) * pitch + SD
    top = y + w
    diff = sheet.rect("diff", x, y, x + width, top)
    sheet.regions["ndiff" if kind == "n" else "pdiff"].insert(diff)
    pins = {"x0": x, "x1": x + width, "top": top, "tracks": {}, "gates": [], "columns": []}

    # Place the drain tracks
    track_y = {}
    for k, net in enumerate(drains):
        centre = top - 10 - k * TRACK
        assert centre - 160 >= y - 130, "no room for track %s" % net
        track_y[net] = centre
    gate_nets = {g for g in gates if g is not None}

    # Draw source and drain columns
    for j, net in enumerate(nets):
        cx = x + SD // 2 + j * pitch
        lx0, ly0, lx1, ly1 = sheet.cuts("licon", cx - 85, y + 60, cx + 85, top - 60, 170, 170)
        extend = max(80, (350 - (ly1 - ly0)) // 2)
        sheet.rect("li", cx - 85, ly0 - extend, cx + 85, ly1 + extend)
        mx0, my0, mx1, my1 = sheet.cuts("mcon", cx - 85, ly0 - 80, cx + 85, ly1 + 80, 170, 190)
        low, high = my0 - 60, my1 + 60
        if net == source:
            low = y - 620
        elif net in gate_nets:
            high = top + 645
        else:
            assert net in track_y, "net %s has no way out" % net
        if net in track_y:
            centre = track_y[net]
            via(sheet, cx, centre, 1, 2)
            low = min(low, centre - 160)
            high = max(high, centre + 160)
        sheet.rect("m1", cx - 115, low, cx + 115, high)
        pins["columns"].append((net, cx))

    # Join each track along the row
    for net, centre in track_y.items():
        xs = [cx for n, cx in pins["columns"] if n == net]
        half = PAD["m2"][0] // 2
        pins["tracks"][net] = sheet.rect("m2", xs[0] - half, centre - 160, xs[-1] + half, centre + 160)

    # Draw the source strip
    pins["source"] = sheet.rect("m1", x, y - 620, x + width, y - 300)

    # Draw gate fingers, dummies and poly bars
    i = 0
    while i < len(gates):
        px = x + SD + i * pitch
        if gates[i] is None:
            assert nets[i] == source and nets[i + 1] == source
            cx = px + l // 2
            sheet.rect("poly", px, y - 600, px + l, top + 130)
            sheet.rect("licon", cx - 85, y - 500, cx + 85, y - 330)
            sheet.rect("npc", cx - 185, y - 600, cx + 185, y - 230)
            sheet.rect("li", cx - 165, y - 580, cx + 165, y - 250)
            sheet.rect("mcon", cx - 85, y - 500, cx + 85, y - 330)
            i += 1
            continue
        last = i
        while last + 1 < len(gates) and gates[last + 1] == gates[i]:
            last += 1
        x0, x1 = px, x + SD + last * pitch + l
        for k in range(i, last + 1):
            fx = x + SD + k * pitch
            sheet.rect("poly", fx, y - 130, fx + l, top + 300)
        sheet.rect("poly", x0, top + 300, x1, top + 670)
        cx0, _, cx1, _ = sheet.cuts("licon", x0 + 100, top + 400, x1 - 100, top + 570, 170, 170)
        sheet.rect("npc", cx0 - 100, top + 300, cx1 + 100, top + 670)
        sheet.rect("li", cx0 - 80, top + 400, cx1 + 80, top + 570)
        mx0, _, mx1, _ = sheet.cuts("mcon", cx0 - 80, top + 400, cx1 + 80, top + 570, 170, 190)
        strip_x0, strip_x1 = min(x0, mx0 - 60), max(x1, mx1 + 60)
        for net, cx in pins["columns"]:
            if net == gates[i] and x0 - SD <= cx <= x1 + SD:
                strip_x0, strip_x1 = min(strip_x0, cx - 115), max(strip_x1, cx + 115)
        box = sheet.rect("m1", strip_x0, top + 325, strip_x1, top + 645)
        pins["gates"].append((gates[i], box))
        i = last + 1
    return pins


def nmos(sheet, x, y, w, l, nets, gates, source, drains=()):
    return mos(sheet, "n", x, y, w, l, nets, gates, source, drains)


def pmos(sheet, x, y, w, l, nets, gates, source, drains=()):
    return mos(sheet, "p", x, y, w, l, nets, gates, source, drains)


def tap(sheet, kind, x0, x1, cy):
    # Substrate tap for kind "p", n-well tap for kind "n", as a strip with met1 on top.
    box = sheet.rect("tap", x0, cy - 145, x1, cy + 145)
    sheet.regions["ptap" if kind == "p" else "ntap"].insert(box)
    lx0, _, lx1, _ = sheet.cuts("licon", x0 + 120, cy - 85, x1 - 120, cy + 85, 170, 170)
    sheet.rect("li", lx0 - 80, cy - 85, lx1 + 80, cy + 85)
    mx0, _, mx1, _ = sheet.cuts("mcon", lx0 - 80, cy - 85, lx1 + 80, cy + 85, 170, 190)
    return sheet.rect("m1", min(x0, mx0 - 60), cy - 160, max(x1, mx1 + 60), cy + 160)


def res_high_po(sheet, x, y, w, l):
    """Draw a vertical res_high_po body of w by l with its lower left corner at x, y.

    Each head holds one 190 nm by 2 um poly contact that ends at the body, as
    the kit's own resistors do. Returns the met1 boxes of the lower and upper head.
    """
    head = 2080
    poly = sheet.rect("poly", x, y - head, x + w, y + l + head)
    sheet.regions["res"].insert(poly)
    sheet.rect("polyres", x, y, x + w, y + l)
    sheet.rect("rpm", x - 200, y - head - 200, x + w + 200, y + l + head + 200)
    sheet.rect("npc", x - 95, y - head - 95, x + w + 95, y + l + head + 95)
    cx = snap(x + w // 2)
    heads = []
    for low, high in ((y - 2000, y), (y + l, y + l + 2000)):
        sheet.rect("licon", cx - 95, low, cx + 95, high)
        sheet.rect("li", x, low - 80, x + w, high + 80)
        mx0, my0, mx1, my1 = sheet.cuts("mcon", x, low - 80, x + w, high + 80, 170, 190)
        heads.append(sheet.rect("m1", mx0 - 60, my0 - 60, mx1 + 60, my1 + 60))
    return heads


def cap_mim_m3_1(sheet, x, y, w, l):
    """Draw a MIM capacitor of w by l; returns the met4 top plate and the met3 bottom plate."""
    sheet.rect("capm", x, y, x + w, y + l)
    bottom = sheet.rect("m3", x - 140, y - 140, x + w + 140, y + l + 140)
    sheet.cuts("via3", x + 200, y + 200, x + w - 200, y + l - 200, 200, 200)
    top = sheet.rect("m4", x + 100, y + 100, x + w - 100, y + l - 100)
    return top, bottom


def finish(sheet, hvi_box):
    """Draw implants, tip implant and the thick-oxide marker around the drawn devices."""
    def closed(region, grow, gap):
        return region.sized(grow).merged().sized(gap).sized(-gap)

    ndiff, pdiff = sheet.regions["ndiff"], sheet.regions["pdiff"]
    ptap, ntap = sheet.regions["ptap"], sheet.regions["ntap"]
    nsdm = closed(ndiff + ntap, 125, 190)
    psdm = closed(pdiff + ptap, 125, 190) + sheet.regions["res"].sized(110)
    hvntm = closed(ndiff, 185, 350)
    for name, region in (("nsdm", nsdm), ("psdm", psdm.merged()), ("hvntm", hvntm)):
        sheet.cell.shapes(sheet.layer(name)).insert(region)
    if hvi_box:
        sheet.rect("hvi", *hvi_box)


def column(sheet, cx, y, top, low=None, high=None):
    """Contact one source or drain strip of a row with a met1 column over it."""
    lx0, ly0, lx1, ly1 = sheet.cuts("licon", cx - 85, y + 60, cx + 85, top - 60, 170, 170)
    sheet.rect("li", cx - 85, ly0 - 80, cx + 85, ly1 + 80)
    mx0, my0, mx1, my1 = sheet.cuts("mcon", cx - 85, ly0 - 80, cx + 85, ly1 + 80, 170, 190)
    bottom = my0 - 60 if low is None else low
    upper = my1 + 60 if high is None else high
    return sheet.rect("m1", cx - 115, bottom, cx + 115, upper)


def gate_bar(sheet, x0, x1, cy):
    """Poly bar from x0 to x1 centred on cy, with contacts up to a met1 strip."""
    sheet.rect("poly", x0, cy - 185, x1, cy + 185)
    cx0, _, cx1, _ = sheet.cuts("licon", x0 + 100, cy - 85, x1 - 100, cy + 85, 170, 170)
    sheet.rect("npc", cx0 - 100, cy - 185, cx1 + 100, cy + 185)
    sheet.rect("li", cx0 - 80, cy - 85, cx1 + 80, cy + 85)
    sheet.cuts("mcon", cx0 - 80, cy - 85, cx1 + 80, cy + 85, 170, 190)
    return sheet.rect("m1", x0, cy - 160, x1, cy + 160)


# Islands and rows of fingers, with the centroid check of matched groups

def island(sheet, kind, x, y, w, l, nets, gates, tracks, down=None, bar=None, below=False, fingers=None,
           loose=()):
    """Draw one diffusion island of fingers with its lower left corner at x, y.

    nets names the strips from left to right and gates the fingers (None for a
    dummy, which lies between two strips of the net down and is tied to it
    under the island). The strips of net down run on met1 to a strip under the
    island; a strip of a gate net runs up to the gate strip (a diode); a strip
    whose net has a height in tracks gets a via onto its met2 track there; the
    strips of the nets in loose get their contacts only, for the caller to wire.
    The fingers of each run of equal gates share one poly bar with a met1 strip,
    above the island at height bar (default 300 nm over it), or below it.
    Each drawn finger is added to the list fingers for the centroid check.
    """
    assert len(nets) == len(gates) + 1
    pitch = l + SD
    width = len(gates) * pitch + SD
    top = y + w
    diff = sheet.rect("diff", x, y, x + width, top)
    sheet.regions["ndiff" if kind == "n" else "pdiff"].insert(diff)
    gate_nets = {g for g in gates if g is not None}
    if below:
        assert down is None
        bar_low = y - 670
    else:
        bar_low = top + 300 if bar is None else bar
        assert bar_low >= top + 300
    strip_low, strip_high = bar_low + 25, bar_low + 345
    out = {"x0": x, "x1": x + width, "y": y, "top": top, "columns": [], "gates": [], "source": None}

    # Draw the source and drain strips
    for j, net in enumerate(nets):
        cx = x + SD // 2 + j * pitch
        lx0, ly0, lx1, ly1 = sheet.cuts("licon", cx - 85, y + 60, cx + 85, top - 60, 170, 170)
        extend = max(80, (350 - (ly1 - ly0)) // 2)
        sheet.rect("li", cx - 85, ly0 - extend, cx + 85, ly1 + extend)
        mx0, my0, mx1, my1 = sheet.cuts("mcon", cx - 85, ly0 - 80, cx + 85, ly1 + 80, 170, 190)
        low, high = my0 - 60, my1 + 60
        if net == down:
            low = y - 620
        elif net in gate_nets:
            if below:
                low = strip_low
            else:
                high = strip_high
        else:
            assert net in tracks or net in loose, "net %s has no way out" % net
        if net in tracks and net != down:
            centre = tracks[net]
            via(sheet, cx, centre, 1, 2)
            low, high = min(low, centre - 160), max(high, centre + 160)
        sheet.rect("m1", cx - 115, low, cx + 115, high)
        out["columns"].append((net, cx))
    if down is not None:
        out["source"] = sheet.rect("m1", x, y - 620, x + width, y - 300)

    # Draw the fingers, the dummies and the poly bars
    i = 0
    while i < len(gates):
        px = x + SD + i * pitch
        if gates[i] is None:
            assert nets[i] == down and nets[i + 1] == down
            cx = px + l // 2
            sheet.rect("poly", px, y - 600, px + l, top + 130)
            sheet.rect("licon", cx - 85, y - 500, cx + 85, y - 330)
            sheet.rect("npc", cx - 185, y - 600, cx + 185, y - 230)
            sheet.rect("li", cx - 165, y - 580, cx + 165, y - 250)
            sheet.rect("mcon", cx - 85, y - 500, cx + 85, y - 330)
            i += 1
            continue
        last = i
        while last + 1 < len(gates) and gates[last + 1] == gates[i]:
            last += 1
        x0, x1 = px, x + SD + last * pitch + l
        for k in range(i, last + 1):
            fx = x + SD + k * pitch
            if below:
                sheet.rect("poly", fx, bar_low + 370, fx + l, top + 130)
            else:
                sheet.rect("poly", fx, y - 130, fx + l, bar_low)
            if fingers is not None:
                fingers.append({"x": fx + l / 2, "y": y + w / 2, "w": w, "l": l, "gate": gates[k],
                                "nets": (nets[k], nets[k + 1])})
        sheet.rect("poly", x0, bar_low, x1, bar_low + 370)
        cx0, _, cx1, _ = sheet.cuts("licon", x0 + 100, bar_low + 100, x1 - 100, bar_low + 270, 170, 170)
        sheet.rect("npc", cx0 - 100, bar_low, cx1 + 100, bar_low + 370)
        sheet.rect("li", cx0 - 80, bar_low + 100, cx1 + 80, bar_low + 270)
        mx0, _, mx1, _ = sheet.cuts("mcon", cx0 - 80, bar_low + 100, cx1 + 80, bar_low + 270, 170, 190)
        sx0, sx1 = min(x0, mx0 - 60), max(x1, mx1 + 60)
        for net, cx in out["columns"]:
            if net == gates[i] and x0 - SD <= cx <= x1 + SD:
                sx0, sx1 = min(sx0, cx - 115), max(sx1, cx + 115)
        out["gates"].append((gates[i], sheet.rect("m1", sx0, strip_low, sx1, strip_high)))
        i = last + 1
    return out


def row(sheet, kind, centre, y, pitch, specs, tracks, fingers, bar=None):
    """Place islands on a uniform pitch, centred on centre, and join them.

    Each spec is a dict of island() arguments (w, l, nets, gates, and optionally
    down and below). The islands sit centred in slots of pitch, so that their
    fingers keep a uniform spacing. Tracks are joined on met2 from the first to
    the last strip of each net, the gate strips of each gate net on met1 along
    each side, and the strips under the islands on met1.
    """
    count = len(specs)
    start = centre - (count * pitch) // 2
    drawn = []
    for k, spec in enumerate(specs):
        l, gates = spec["l"], spec["gates"]
        width = len(gates) * (l + SD) + SD
        x = start + k * pitch + (pitch - width) // 2
        x -= x % 5
        drawn.append(island(sheet, kind, x, y, spec["w"], l, spec["nets"], gates, tracks,
                            down=spec.get("down"), bar=None if spec.get("below") else bar,
                            below=spec.get("below", False), fingers=fingers))
    result = {"x0": drawn[0]["x0"], "x1": drawn[-1]["x1"], "islands": drawn, "tracks": {}, "gates": {}, "source": None}

    # Join the tracks
    for net, centre_y in tracks.items():
        xs = [cx for d, spec in zip(drawn, specs) for n, cx in d["columns"] if n == net and n != spec.get("down")]
        if xs:
            result["tracks"][net] = sheet.rect("m2", min(xs) - 185, centre_y - 160, max(xs) + 185, centre_y + 160)

    # Join the gate strips of each net along each side, and the strips under the islands
    strips = {}
    for d in drawn:
        for net, box in d["gates"]:
            key = (net, box.bottom)
            strips.setdefault(key, []).append(box)
    for (net, bottom), boxes in strips.items():
        left, right = min(b.left for b in boxes), max(b.right for b in boxes)
        result["gates"].setdefault(net, []).append(sheet.rect("m1", left, bottom, right, boxes[0].top))
    sources = [d["source"] for d in drawn if d["source"] is not None]
    if sources and len(sources) == len(drawn):
        result["source"] = sheet.rect("m1", sources[0].left, sources[0].bottom, sources[-1].right, sources[0].top)
    return result


def centroids(fingers, pairs):
    """Width-weighted centroid of each device, and the offset of each matched pair, in um."""
    report = []
    for name, key_a, key_b in pairs:
        points = []
        for key in (key_a, key_b):
            chosen = [f for f in fingers if key(f)]
            total = sum(f["w"] for f in chosen)
            points.append((sum(f["w"] * f["x"] for f in chosen) / total / 1000,
                           sum(f["w"] * f["y"] for f in chosen) / total / 1000, total / 1000))
        (xa, ya, wa), (xb, yb, wb) = points
        report.append((name, wa, wb, xa - xb, ya - yb))
    return report


def device(gate, drain):
    return lambda f: f["gate"] == gate and drain in f["nets"]
