# gopburst input switch layout

from gb_devices import SD, Sheet, centroids, finish, island, label, res_high_po, tap, via, wire

# Every length is in nanometres on the 5 nm grid; x is drawn for side P (left) and mirrored for N.
ROW_W = 5000
Y_N = 0
Y_P = Y_N + ROW_W + 1100
WELL_Y = Y_N + ROW_W + 550
TRACKS = {"in": 900, "vcm": 2500, "g": 4100}

# series switch outside, tap switch inside, vcm strips towards the centre line
SERIES_N = (-3950, 5000, ["in", "g", "in"], ["conn", "conn"])
SERIES_P = (-5530, 5000, ["in", "g", "in", "g", "in"], ["connb"] * 4)
TAP_N = (-1680, 2000, ["g", "vcm"], ["connb"])
TAP_P = (-1680, 4000, ["g", "vcm"], ["conn"])
GATE_L = 500

# tap resistor units P N N P N P P N twice: common centroid, and each side the mirror of the other
UNIT_PITCH = 1000
UNIT_W, UNIT_L = 350, 13125
UNITS = ["p", "n", "n", "p", "n", "p", "p", "n"] * 2
P_TAP_Y = -1500
LEVEL_PITCH = 500

IN_X = -(len(UNITS) - 1) * UNIT_PITCH // 2
GATE_X = -1535
CONN_X = -8500
RAIL_X = -9700


def side_net(net, side):
    return net + side if net in ("in", "g") else net


def mirrored(x, side):
    return x if side == "p" else -x


def switch(sheet, kind, spec, y, side, fingers, below, bar=None):
    # Mirror an island of side P onto side N: reversed strips about x = 0.
    x, w, nets, gates = spec
    width = len(gates) * (GATE_L + SD) + SD
    nets = [side_net(n, side) for n in nets]
    if side == "n":
        x, nets, gates = -(x + width), nets[::-1], gates[::-1]
    tracks = {side_net(n, side): y + dy for n, dy in TRACKS.items()}
    return island(sheet, kind, x, y, w, GATE_L, nets, gates, tracks, below=below, bar=bar, fingers=fingers)


def track(sheet, islands, net, y, reach=()):
    xs = [cx for d in islands for n, cx in d["columns"] if n == net] + list(reach)
    return sheet.rect("m2", min(xs) - 185, y - 160, max(xs) + 185, y + 160)


def chain_links():
    # Run RCP from the left and RCN from the right, entering each unit where the last one left.
    p = [k for k, role in enumerate(UNITS) if role == "p"]
    n = [k for k, role in enumerate(UNITS) if role == "n"][::-1]
    links = [(a, b, k % 2 == 1) for chain in (p, n) for k, (a, b) in enumerate(zip(chain, chain[1:]))]
    return p, n, links


def levels(spans):
    # Put spans that overlap on separate met2 levels, taking them from the left.
    ends, given = [], {}
    for span in sorted(spans):
        level = next((j for j, end in enumerate(ends) if end < span[0]), len(ends))
        if level == len(ends):
            ends.append(span[1])
        ends[level] = span[1]
        given[span] = level
    return given, len(ends)


def gb_input_switch(layout):
    sheet = Sheet(layout, "gb_input_switch")
    fingers = []

    # Place the switches of both sides
    drawn = {}
    for side in ("p", "n"):
        drawn["sn" + side] = switch(sheet, "n", SERIES_N, Y_N, side, fingers, below=True)
        drawn["tn" + side] = switch(sheet, "n", TAP_N, Y_N, side, fingers, below=False, bar=Y_N + ROW_W + 300)
        drawn["sp" + side] = switch(sheet, "p", SERIES_P, Y_P, side, fingers, below=True)
        drawn["tp" + side] = switch(sheet, "p", TAP_P, Y_P, side, fingers, below=False, bar=Y_P + ROW_W + 300)
    top_p = Y_P + ROW_W

    # Join the strips of each row on met2 tracks
    for side in ("p", "n"):
        pin, gate = "in" + side, "g" + side
        in_x = mirrored(IN_X, side)
        for row, y in (("n", Y_N), ("p", Y_P)):
            parts = [drawn["s" + row + side], drawn["t" + row + side]]
            track(sheet, parts, pin, y + TRACKS["in"], reach=[in_x])
            track(sheet, parts, gate, y + TRACKS["g"], reach=[mirrored(GATE_X, side)])
    for row, y in (("n", Y_N), ("p", Y_P)):
        track(sheet, [drawn["t" + row + "p"], drawn["t" + row + "n"]], "vcm", y + TRACKS["vcm"])

    # Draw the gate lines: conn under the nMOS row and over the pMOS row, connb between the rows
    conn_low = sheet.rect("m1", CONN_X - 185, Y_N - 645, -CONN_X + 185, Y_N - 325)
    conn_high = sheet.rect("m1", CONN_X - 185, top_p + 325, -CONN_X + 185, top_p + 645)
    connb = sheet.rect("m1", -5600, Y_N + ROW_W + 325, 5600, Y_P - 325)
    for x in (CONN_X, -CONN_X):
        via(sheet, x, Y_N - 485, 1, 2)
        via(sheet, x, top_p + 485, 1, 2)
        wire(sheet, "m2", x, Y_N - 485, x, top_p + 485, 320)

    # Draw the n-well and its tap
    supply = tap(sheet, "n", -5800, 5800, top_p + 1500)
    sheet.rect("nwell", -6300, WELL_Y, 6300, top_p + 2100)

    # Give each link between units that are not neighbours a met2 level, over the row or under it
    chain_p, chain_n, links = chain_links()
    vcm_span = (min(chain_p[-1], chain_n[-1]), max(chain_p[-1], chain_n[-1]))
    spans = {True: [vcm_span], False: []}
    for a, b, upper in links:
        if abs(a - b) > 1:
            spans[upper].append((min(a, b), max(a, b)))
    upper_levels, upper_count = levels(spans[True])
    lower_levels, lower_count = levels(spans[False])
    level_y = lambda j: P_TAP_Y - 700 - j * LEVEL_PITCH
    unit_y = level_y(upper_count - 1) - 2500 - UNIT_L
    lower_y = lambda j: unit_y - 2500 - j * LEVEL_PITCH
    vcm_y = level_y(upper_levels[vcm_span])

    # Place the tap resistor units with a dummy at each end
    half = len(UNITS) / 2
    centres = [int((k - half + 0.5) * UNIT_PITCH) for k in range(len(UNITS))]
    heads = [res_high_po(sheet, cx - UNIT_W // 2, unit_y, UNIT_W, UNIT_L) for cx in centres]
    units = []
    for role, cx in zip(UNITS, centres):
        units.append({"x": cx, "y": unit_y + UNIT_L / 2, "w": UNIT_L, "gate": "rc" + role, "nets": ()})
    edge = int((half + 0.5) * UNIT_PITCH)
    for cx in (-edge, edge):
        low, high = res_high_po(sheet, cx - UNIT_W // 2, unit_y, UNIT_W, UNIT_L)
        rail = RAIL_X if cx < 0 else -RAIL_X
        for head in (low, high):
            y = (head.bottom + head.top) // 2
            sheet.rect("m1", min(head.left, rail), y - 160, max(head.right, rail), y + 160)
    sheet.rect("rpm", -edge - UNIT_W // 2 - 200, unit_y - 2280, edge + UNIT_W // 2 + 200, unit_y + UNIT_L + 2280)

    # Draw the substrate taps and the ground rails around the row
    ground_top = tap(sheet, "p", RAIL_X - 320, -RAIL_X + 320, P_TAP_Y)
    ground_bottom = tap(sheet, "p", RAIL_X - 320, -RAIL_X + 320, lower_y(max(lower_count, 1) - 1) - 700)
    for x in (RAIL_X, -RAIL_X):
        sheet.rect("m1", x - 160, ground_bottom.bottom, x + 160, ground_top.top)

    def rise(k, y, upper=True):
        # Bring unit k's head on met1 to a link at height y and step onto met2.
        head = heads[k][1 if upper else 0]
        sheet.rect("m1", centres[k] - 160, min(y, head.bottom), centres[k] + 160, max(y, head.top))
        via(sheet, centres[k], y, 1, 2)
        return centres[k]

    # Chain the units: neighbours on met1 at their heads, the others on their met2 levels
    for a, b, upper in links:
        if abs(a - b) == 1:
            ha, hb = heads[a][1 if upper else 0], heads[b][1 if upper else 0]
            sheet.rect("m1", min(ha.left, hb.left), ha.bottom, max(ha.right, hb.right), ha.top)
            continue
        span = (min(a, b), max(a, b))
        y = level_y(upper_levels[span]) if upper else lower_y(lower_levels[span])
        wire(sheet, "m2", rise(a, y, upper), y, rise(b, y, upper), y, 320)
    wire(sheet, "m2", rise(chain_p[-1], vcm_y), vcm_y, rise(chain_n[-1], vcm_y), vcm_y, 320)
    for k in (chain_p[0], chain_n[0]):
        rise(k, vcm_y)
        via(sheet, centres[k], vcm_y, 2, 3)

    # Route inp and inn on met3 from the resistor heads to both rows
    for side in ("p", "n"):
        x = mirrored(IN_X, side)
        for y in (Y_N + TRACKS["in"], Y_P + TRACKS["in"]):
            via(sheet, x, y, 2, 3)
        wire(sheet, "m3", x, vcm_y, x, Y_P + TRACKS["in"], 400)

    # Route gp and gn on met3 from both rows up past the supply tap
    gate_top = supply.top + 600
    for side in ("p", "n"):
        x = mirrored(GATE_X, side)
        for y in (Y_N + TRACKS["g"], Y_P + TRACKS["g"]):
            via(sheet, x, y, 2, 3)
        wire(sheet, "m3", x, Y_N + TRACKS["g"], x, gate_top, 400)

    # Route vcm on met3 along the centre line, from the resistors to both rows
    via(sheet, 0, vcm_y, 2, 3)
    for y in (Y_N + TRACKS["vcm"], Y_P + TRACKS["vcm"]):
        via(sheet, 0, y, 2, 3)
    wire(sheet, "m3", 0, vcm_y, 0, Y_P + TRACKS["vcm"], 400)

    # Label the ports
    label(sheet, "m3", IN_X, Y_P + TRACKS["in"], "inp")
    label(sheet, "m3", -IN_X, Y_P + TRACKS["in"], "inn")
    label(sheet, "m3", GATE_X, gate_top - 200, "gp")
    label(sheet, "m3", -GATE_X, gate_top - 200, "gn")
    label(sheet, "m1", 0, (conn_low.bottom + conn_low.top) // 2, "conn")
    label(sheet, "m1", 0, (connb.bottom + connb.top) // 2, "connb")
    label(sheet, "m1", 0, (supply.bottom + supply.top) // 2, "vdda")
    label(sheet, "m1", 0, (ground_top.bottom + ground_top.top) // 2, "vss")

    # Fold side N over the centre line, so that each switch pair's offset is its departure from a mirror image
    def on(gate, *nets):
        return lambda f: f["gate"] == gate and all(net in f["nets"] for net in nets)

    folded = [dict(f, x=-f["x"]) if f["x"] > 0 else f for f in fingers]
    pairs = [
        ("series n mirror", on("conn", "inp"), on("conn", "inn")),
        ("series p mirror", on("connb", "inp"), on("connb", "inn")),
        ("tap n mirror", on("connb", "gp", "vcm"), on("connb", "gn", "vcm")),
        ("tap p mirror", on("conn", "gp", "vcm"), on("conn", "gn", "vcm")),
    ]
    for name, wa, wb, dx, dy in centroids(folded, pairs):
        print("gb_input_switch: %-16s A %7.1f um  B %7.1f um  offset %+.4f um, %+.4f um" % (name, wa, wb, dx, dy))
    resistors = [("tap resistors", on("rcp"), on("rcn"))]
    for name, wa, wb, dx, dy in centroids(units, resistors):
        print("gb_input_switch: %-16s A %7.1f um  B %7.1f um  offset %+.4f um, %+.4f um" % (name, wa, wb, dx, dy))

    box = sheet.cell.bbox()
    finish(sheet, (box.left - 1000, box.bottom - 1000, box.right + 1000, box.top + 1000))
    return sheet.cell
