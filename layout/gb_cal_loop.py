# gopburst calibration loop layout

from gb_devices import Sheet, cap_mim_m3_1, centroids, device, finish, island, label, res_high_po, tap, via, wire

# Every length is in nanometres on the 5 nm grid.
P1 = 7300          # error amplifier, sample and preset pMOS
P2 = 13800         # trim pair, split tails and trim bias
PT_BAR = P2 + 8300
TAP_RIGHT = 26700

# Track heights above each row's base, one height a net, so tracks may run the whole row
N_TRACKS = {"eo": 370, "vss": 830, "vh": 1290, "vtr": 1750, "pt": 2210}
P1_TRACKS = {"eo": 370, "ib_ea": 830, "vh": 1290, "vtr": 1750}
P2_TRACKS = {"vss": 370, "trim": 830, "st2": 1290, "st1": 1750, "vtr": 2210, "pt": 2670}

# Columns that cross the rows on met3
X_VSS, X_DA, X_EO, X_VH, X_VTR = -800, 2600, 6000, 9530, 10900
X_PT = 19360
X_VTR_RES, X_ST1_RES, X_ST2_RES = 27000, 27900, 28800

# Hold capacitor, reshaped to the height of the rows, and the resistor row under it
CAP_X, CAP_Y, CAP_W, CAP_L = 30500, -1000, 38400, 26000
RES_X, RES_Y, RES_W, RES_L, RES_PITCH = 31700, 1800, 500, 14440, 1400
# A dummy at each end; RV in three groups and RT in two, placed symmetrically about the centre
RES_ROW = "DVVVTTTVVVVVTTTVVVD"


def place(sheet, x, y, spec, tracks, fingers):
    spec = dict(spec)
    w, l, nets, gates = spec.pop("w"), spec.pop("l"), spec.pop("nets"), spec.pop("gates")
    heights = {n: y + h for n, h in tracks.items()}
    drawn = island(sheet, spec.pop("kind"), x, y, w, l, nets, gates, heights, fingers=fingers, **spec)
    drawn["down"] = spec.get("down")
    return drawn


def lay_tracks(sheet, islands, base, tracks, reach):
    """Join each net's strips along a row on its own met2 height, out to the columns in reach."""
    boxes = {}
    for net, h in tracks.items():
        xs = [cx for d in islands for n, cx in d["columns"] if n == net and n != d.get("down")]
        xs += reach.get(net, [])
        if xs:
            boxes[net] = sheet.rect("m2", min(xs) - 185, base + h - 160, max(xs) + 185, base + h + 160)
    return boxes


def riser(sheet, x, ends):
    """A met3 column at x; ends lists (y, bottom metal) for each via stack on it."""
    for y, bottom in ends:
        via(sheet, x, y, bottom, 3)
    ys = [y for y, _ in ends]
    wire(sheet, "m3", x, min(ys), x, max(ys), 400)


def mid_y(box):
    return (box.bottom + box.top) // 2


def gate_strip(d, net):
    return [box for n, box in d["gates"] if n == net]


def gb_cal_loop(layout):
    sheet = Sheet(layout, "gb_cal_loop")
    fingers = []

    # Place the nMOS row: loads, trim bias, sample switch and dummy, preset
    n_specs = [
        ("loads", 0, {"kind": "n", "w": 1000, "l": 2000, "nets": ["da", "da", "vss", "eo", "vss", "da", "da"],
                      "gates": [None, "da", "da", "da", "da", None], "down": "da"}),
        ("bias", 14630, {"kind": "n", "w": 4000, "l": 2000, "nets": ["ib_trim", "vss", "pt"],
                         "gates": ["ib_trim", "ib_trim"], "down": "vss"}),
        ("msn", 20100, {"kind": "n", "w": 1000, "l": 500, "nets": ["eo", "vh"], "gates": ["sample"], "bar": 2700}),
        ("mdn", 21580, {"kind": "n", "w": 500, "l": 500, "nets": ["vh", "vh"], "gates": ["sampleb"], "bar": 2700}),
        ("mpn", 23260, {"kind": "n", "w": 1000, "l": 500, "nets": ["vtr", "vh"], "gates": ["preset"], "bar": 2700}),
    ]
    nrow = {name: place(sheet, x, 0, spec, N_TRACKS, fingers) for name, x, spec in n_specs}

    # Place the first pMOS row: the amplifier pair A B B A between dummies, then switch, dummy and preset
    p1_specs = [
        ("pair", 0, {"kind": "p", "w": 4000, "l": 500, "nets": ["da", "da", "ib_ea", "eo", "ib_ea", "da", "da"],
                     "gates": [None, "x", "vrefx", "vrefx", "x", None], "down": "da"}),
        ("mdp", 20100, {"kind": "p", "w": 1000, "l": 500, "nets": ["vh", "vh"], "gates": ["sample"], "bar": P1 + 2300}),
        ("msp", 21580, {"kind": "p", "w": 2000, "l": 500, "nets": ["vh", "eo"], "gates": ["sampleb"]}),
        ("mpp", 23260, {"kind": "p", "w": 2000, "l": 500, "nets": ["vtr", "vh"], "gates": ["presetb"]}),
    ]
    p1 = {name: place(sheet, x, P1, spec, P1_TRACKS, fingers) for name, x, spec in p1_specs}

    # Place the second pMOS row: tails T1 T2 and T2 T1 around the trim pair M1 M2 M2 M1, then the trim bias
    p2_specs = [
        ("tails_left", 0, {"kind": "p", "w": 6000, "l": 2000, "nets": ["st1", "vdda", "st2"], "gates": ["pt", "pt"],
                           "down": "vdda", "bar": PT_BAR}),
        ("mt1_left", 5470, {"kind": "p", "w": 2000, "l": 1000, "nets": ["st1", "trim"], "gates": ["vh"]}),
        ("mt2_left", 7650, {"kind": "p", "w": 2000, "l": 1000, "nets": ["vss", "st2"], "gates": ["vtr"],
                            "below": True}),
        ("mt2_right", 9830, {"kind": "p", "w": 2000, "l": 1000, "nets": ["st2", "vss"], "gates": ["vtr"],
                             "below": True}),
        ("mt1_right", 12010, {"kind": "p", "w": 2000, "l": 1000, "nets": ["trim", "st1"], "gates": ["vh"]}),
        ("tails_right", 14190, {"kind": "p", "w": 6000, "l": 2000, "nets": ["st2", "vdda", "st1"],
                                "gates": ["pt", "pt"], "down": "vdda", "bar": PT_BAR}),
        ("mirror", 19660, {"kind": "p", "w": 8000, "l": 2000, "nets": ["pt", "vdda", "vtr"], "gates": ["pt", "pt"],
                           "down": "vdda", "bar": PT_BAR}),
        ("clamp", 25130, {"kind": "p", "w": 1000, "l": 500, "nets": ["vdda", "pt"], "gates": ["pwron"],
                          "down": "vdda", "bar": P2 + 3100}),
    ]
    p2 = {name: place(sheet, x, P2, spec, P2_TRACKS, fingers) for name, x, spec in p2_specs}

    # Draw the taps: substrate under the nMOS row and the resistors, n-well under each pMOS row and over the last
    left = -1500
    ptap = tap(sheet, "p", left, CAP_X + CAP_W + 500, -1500)
    bias_source = nrow["bias"]["source"]
    sheet.rect("m1", bias_source.left, ptap.top - 10, bias_source.right, bias_source.bottom + 10)
    ntaps = [tap(sheet, "n", left, TAP_RIGHT, y) for y in (P1 - 1500, P2 - 1500, P2 + 9700)]
    for d in p2.values():
        if d["source"] is not None:
            sheet.rect("m1", d["x0"], P2 - 1660, d["x1"], P2 - 300)
    sheet.rect("m1", left, ntaps[0].bottom, left + 600, ntaps[-1].top)
    sheet.rect("nwell", left - 500, P1 - 2300, TAP_RIGHT + 500, P2 + 9700 + 700)

    # Route the tracks of each row
    lay_tracks(sheet, nrow.values(), 0, N_TRACKS,
               {"eo": [X_EO], "vss": [X_VSS], "vh": [X_VH], "vtr": [X_VTR], "pt": [X_PT]})
    p1_tracks = lay_tracks(sheet, p1.values(), P1, P1_TRACKS, {"eo": [X_EO], "vh": [X_VH], "vtr": [X_VTR]})
    p2_tracks = lay_tracks(sheet, p2.values(), P2, P2_TRACKS,
                           {"vss": [X_VSS], "vtr": [X_VTR, X_VTR_RES], "pt": [X_PT], "st1": [X_ST1_RES],
                            "st2": [X_ST2_RES]})

    # Join the gate strips: both x bars of the pair, the pt bars of the tails and the mirror,
    # the vh bars of M1 over the M2 islands, and the vtr bars under them
    x_bars = gate_strip(p1["pair"], "x")
    x_y = mid_y(x_bars[0])
    for box in x_bars:
        via(sheet, (box.left + box.right) // 2, x_y, 1, 2)
    x_line = wire(sheet, "m2", (x_bars[0].left + x_bars[0].right) // 2, x_y,
                  (x_bars[1].left + x_bars[1].right) // 2, x_y, 320)
    sheet.rect("m1", p2["tails_left"]["x0"], PT_BAR + 25, p2["mirror"]["x1"], PT_BAR + 345)
    vh_left, vh_right = gate_strip(p2["mt1_left"], "vh")[0], gate_strip(p2["mt1_right"], "vh")[0]
    vh_bar = sheet.rect("m1", vh_left.left, vh_left.bottom, vh_right.right, vh_left.top)
    vtr_left, vtr_right = gate_strip(p2["mt2_left"], "vtr")[0], gate_strip(p2["mt2_right"], "vtr")[0]
    vtr_bar = sheet.rect("m1", vtr_left.left, vtr_left.bottom, vtr_right.right, vtr_left.top)

    # Tie the loads' gate bar to the da strip under them
    load_bar = gate_strip(nrow["loads"], "da")[0]
    sheet.rect("m1", X_DA - 160, load_bar.bottom, load_bar.right, load_bar.top)

    # Route the nets that cross rows
    riser(sheet, X_DA, [(mid_y(nrow["loads"]["source"]), 1), (mid_y(load_bar), 1),
                        (mid_y(p1["pair"]["source"]), 1)])
    riser(sheet, X_EO, [(N_TRACKS["eo"], 2), (P1 + P1_TRACKS["eo"], 2)])
    riser(sheet, X_VSS, [(mid_y(ptap), 1), (N_TRACKS["vss"], 2), (P2 + P2_TRACKS["vss"], 2)])
    riser(sheet, X_VH, [(N_TRACKS["vh"], 2), (P1 + P1_TRACKS["vh"], 2), (mid_y(vh_bar), 1)])
    riser(sheet, X_VTR, [(N_TRACKS["vtr"], 2), (P1 + P1_TRACKS["vtr"], 2), (mid_y(vtr_bar), 1),
                         (P2 + P2_TRACKS["vtr"], 2)])
    riser(sheet, X_PT, [(N_TRACKS["pt"], 2), (P2 + P2_TRACKS["pt"], 2)])
    sample_n, sampleb_n = gate_strip(nrow["msn"], "sample")[0], gate_strip(nrow["mdn"], "sampleb")[0]
    sample_p, sampleb_p = gate_strip(p1["mdp"], "sample")[0], gate_strip(p1["msp"], "sampleb")[0]
    x_sample = (sample_n.left + sample_n.right) // 2
    x_sampleb = (sampleb_n.left + sampleb_n.right) // 2
    riser(sheet, x_sample, [(mid_y(sample_n), 1), (mid_y(sample_p), 1)])
    riser(sheet, x_sampleb, [(mid_y(sampleb_n), 1), (mid_y(sampleb_p), 1)])

    # Place the resistor units in one row under the hold capacitor
    heads = [res_high_po(sheet, RES_X + k * RES_PITCH, RES_Y, RES_W, RES_L) for k in range(len(RES_ROW))]
    # One implant over the whole row, since a unit's own is narrower than the rule allows
    sheet.rect("rpm", RES_X - 200, RES_Y - 2280, RES_X + (len(RES_ROW) - 1) * RES_PITCH + RES_W + 200,
               RES_Y + RES_L + 2280)
    centre = lambda k: (heads[k][0].left + heads[k][0].right) // 2
    low = lambda level: heads[0][0].bottom + 300 + level * 460
    high = lambda level: heads[0][1].bottom + 300 + level * 460

    def join(a, b, upper):
        box_a, box_b = heads[a][1 if upper else 0], heads[b][1 if upper else 0]
        if b == a + 1:
            sheet.rect("m1", box_a.left, box_a.bottom, box_b.right, box_a.top)
        else:
            y = high(0 if RES_ROW[a] == "V" else 1) if upper else low(0)
            via(sheet, centre(a), y, 1, 2)
            via(sheet, centre(b), y, 1, 2)
            wire(sheet, "m2", centre(a), y, centre(b), y, 320)

    # Chain each resistor through its units from a lower head, alternating ends: vtr, RV, vss and st1, RT, st2
    rv_units = [k for k, r in enumerate(RES_ROW) if r == "V"]
    rt_units = [k for k, r in enumerate(RES_ROW) if r == "T"]
    for units in (rv_units, rt_units):
        for j, (a, b) in enumerate(zip(units, units[1:])):
            join(a, b, j % 2 == 0)

    # Bring vtr, st1 and st2 out to their columns beside the capacitor
    ends = ((rv_units[0], 0, X_VTR_RES, P2 + P2_TRACKS["vtr"]), (rt_units[0], 1, X_ST1_RES, P2 + P2_TRACKS["st1"]),
            (rt_units[-1], 2, X_ST2_RES, P2 + P2_TRACKS["st2"]))
    for unit, level, x, y_track in ends:
        y = low(level)
        via(sheet, centre(unit), y, 1, 2)
        wire(sheet, "m2", x, y, centre(unit), y, 320)
        riser(sheet, x, [(y, 2), (y_track, 2)])

    # Tie the dummies and RV's last end to the substrate tap
    last = rv_units[-1]
    upper_end = (len(rv_units) % 2) == 1
    for k in (0, len(RES_ROW) - 1):
        lower, upper = heads[k]
        sheet.rect("m1", lower.left, ptap.bottom, lower.right, upper.top)
    end_box = heads[last][1 if upper_end else 0]
    dummy = heads[-1][1 if upper_end else 0]
    sheet.rect("m1", end_box.left, end_box.bottom, dummy.right, end_box.top)

    # Place the hold capacitor over the resistors: vh on met4 from its column, vss from the tap
    cap_top, cap_bottom = cap_mim_m3_1(sheet, CAP_X, CAP_Y, CAP_W, CAP_L)
    vh_y = mid_y(vh_bar)
    via(sheet, X_VH, vh_y, 3, 4)
    wire(sheet, "m4", X_VH, vh_y, cap_top.left + 500, vh_y, 600)
    x_ground = CAP_X + 600
    sheet.rect("m3", x_ground - 250, mid_y(ptap) - 250, x_ground + 250, cap_bottom.bottom + 10)
    via(sheet, x_ground, mid_y(ptap), 1, 3)

    # Label the ports
    label(sheet, "m1", left + 300, mid_y(ntaps[1]), "vdda")
    label(sheet, "m1", left + 300, mid_y(ptap), "vss")
    label(sheet, "m2", (x_line.left + x_line.right) // 2, x_y, "x")
    vrefx = gate_strip(p1["pair"], "vrefx")[0]
    label(sheet, "m1", (vrefx.left + vrefx.right) // 2, mid_y(vrefx), "vrefx")
    trim = p2_tracks["trim"]
    label(sheet, "m2", (trim.left + trim.right) // 2, mid_y(trim), "trim")
    label(sheet, "m3", x_sample, (P1 + 2000) // 2, "sample")
    label(sheet, "m3", x_sampleb, (P1 + 2000) // 2, "sampleb")
    for d, net in ((nrow["mpn"], "preset"), (p1["mpp"], "presetb"), (nrow["bias"], "ib_trim"),
                   (p2["clamp"], "pwron")):
        box = gate_strip(d, net)[0]
        label(sheet, "m1", (box.left + box.right) // 2, mid_y(box), net)
    ib = p1_tracks["ib_ea"]
    label(sheet, "m2", (ib.left + ib.right) // 2, mid_y(ib), "ib_ea")

    # Report the centroids of the matched groups
    pairs = [
        ("amplifier pair", device("x", "da"), device("vrefx", "eo")),
        ("loads", device("da", "da"), device("da", "eo")),
        ("split tails", device("pt", "st1"), device("pt", "st2")),
        ("trim pair", device("vh", "st1"), device("vtr", "st2")),
    ]
    for name, wa, wb, dx, dy in centroids(fingers, pairs):
        print("gb_cal_loop: %-16s A %7.1f um  B %7.1f um  offset %+.4f um, %+.4f um" % (name, wa, wb, dx, dy))
    points = {r: [(RES_X + k * RES_PITCH + RES_W / 2, RES_Y + RES_L / 2) for k, c in enumerate(RES_ROW) if c == r]
              for r in "VT"}
    (xv, yv), (xt, yt) = [(sum(p[0] for p in points[r]) / len(points[r]), sum(p[1] for p in points[r]) / len(points[r]))
                          for r in "VT"]
    print("gb_cal_loop: %-16s A %7.1f um  B %7.1f um  offset %+.4f um, %+.4f um"
          % ("RV, RT", len(points["V"]) * RES_L / 1000, len(points["T"]) * RES_L / 1000, (xv - xt) / 1000,
             (yv - yt) / 1000))

    box = sheet.cell.bbox()
    finish(sheet, (box.left - 300, box.bottom - 300, box.right + 300, box.top + 300))
    return sheet.cell
