# gopburst bias layout

from gb_devices import SD, Sheet, cap_mim_m3_1, centroids, device, finish, island, label, res_high_po, tap, via, wire

# Every length is in nanometres on the 5 nm grid.
GAP = 400          # diffusion gap between islands
ROW_SPACE = 2605   # from a row's diffusion top to the next row's diffusion bottom, with a tap between

# Each net that leaves its row runs left on its own met1 or met2 line to a met3 spine in the
# channel left of the rows. Where a met1 line and a met2 line share a band, the met2 net's
# spine lies nearer the rows, so that the met1 line never passes a met1 pad.
SPINES = ["pwronb", "vl0", "vlref", "ny", "nbs", "ndp", "pwron", "ndet", "iref", "nb", "pb", "vb1",
          "vrefx", "nd", "vlift", "nds"]
SPINE_X = {net: -1200 - 1000 * (len(SPINES) - 1 - k) for k, net in enumerate(SPINES)}

# pMOS mirror row on pb: islands of two 8 um fingers on a shared VDDA strip, named by their drains
P_ROW = [("nbs", "nbs"), ("ny", "vlref"), ("ib1", "ib2"), ("ib3", "ib4"), ("ib5", "nd"), ("ib6", "pb"),
         ("nd", "ib7"), ("ib8", "ib9"), ("ib10", "ib11"), ("nd", "vlref"), ("ny", "nbs"), ("nbs", None)]
P_TRACKS = ["nbs", "ny", "vlref", "nd"] + ["ib%d" % k for k in range(1, 12)]
LINES = ["ib%d" % k for k in range(1, 12)]

# nMOS clamps on pwronb that share one row, left to right
CLAMPS = [("nb", "vb1"), ("nd", "vrefx"), ("nbs", "nds"), ("ndet", "ny"), ("vlift", "vlref")]


def mid(box):
    return (box.bottom + box.top) // 2


class Router:
    """Spines in the left channel, with the heights that each one must reach."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.ends = {net: [] for net in SPINES}

    def m1(self, net, box):
        # Run met1 to the spine
        x = SPINE_X[net]
        self.sheet.rect("m1", x - 160, box.bottom, box.left + 10, box.top)
        via(self.sheet, x, mid(box), 1, 3)
        self.ends[net].append(mid(box))

    def m2(self, net, x0, y):
        # Run met2 to the spine
        x = SPINE_X[net]
        wire(self.sheet, "m2", x, y, x0, y, 320)
        via(self.sheet, x, y, 2, 3)
        self.ends[net].append(y)

    def track(self, net, box):
        self.m2(net, box.right - 185, mid(box))

    def strip(self, net, box):
        # Lift onto met2 at the left end
        x0 = box.left + 185
        via(self.sheet, x0, mid(box), 1, 2)
        self.m2(net, x0, mid(box))

    def m4(self, net, x0, y):
        # Run met4 to the spine
        x = SPINE_X[net]
        wire(self.sheet, "m4", x, y, x0, y, 800)
        via(self.sheet, x, y, 3, 4)
        self.ends[net].append(y)

    def draw(self):
        for net, ys in self.ends.items():
            if ys:
                wire(self.sheet, "m3", SPINE_X[net], min(ys), SPINE_X[net], max(ys), 400)


def join_tracks(sheet, drawn, net, y):
    xs = [cx for d in drawn for n, cx in d["columns"] if n == net]
    return sheet.rect("m2", min(xs) - 185, y - 160, max(xs) + 185, y + 160)


def join_strip(sheet, boxes):
    return sheet.rect("m1", min(b.left for b in boxes), boxes[0].bottom, max(b.right for b in boxes), boxes[0].top)


def gate_boxes(drawn, net):
    return [box for d in drawn for n, box in d["gates"] if n == net]


def ground(sheet, drawn, base):
    # Tie the sources to the tap below
    for d in drawn:
        if d["source"] is not None:
            sheet.rect("m1", d["x0"], base - 1660, d["x1"], base - 300)


def alternate(a, b, count):
    return [a if k % 2 == 0 else b for k in range(count)]


def gb_bias(layout):
    """The bias, from the bottom up.

    The replica rows hold M1R with the detector's M1 copy MD1, then M2R with MD2,
    50 and 5 fingers of 20 um, dummies at the ends. Over them lie the nMOS mirror on
    nb (M0 and MNP interleaved about one centre, MSH either side), the follower and
    its reference (M1F and MRF as A B B A), and the clamps on pwronb. The n-well holds
    the boost switch, the detector's pMOS pair and the pMOS clamps, then the pMOS
    mirror row on pb with every bias line. The line clamps sit over that row, each
    on its line's column. The capacitors and the two resistors stand on the right.
    """
    sheet = Sheet(layout, "gb_bias")
    router = Router(sheet)
    fingers = []
    taps = []
    x_right = 48000
    x_vss = 75000

    # Place the replica rows
    w_rep, l_rep = 20000, 500
    y1 = 0
    nets = ["vrefx"] + alternate("vrefx", "nd", 51) + ["vrefx"]
    m1r = island(sheet, "n", 0, y1, w_rep, l_rep, nets, [None] + ["vb1"] * 50 + [None], {"nd": y1 + w_rep - 250},
                 down="vrefx", fingers=fingers)
    nets = ["nds", "nds"] + alternate("ndp", "nds", 5)
    md1 = island(sheet, "n", m1r["x1"] + GAP, y1, w_rep, l_rep, nets, [None] + ["vb1"] * 5,
                 {"ndp": y1 + w_rep - 710}, down="nds", fingers=fingers)
    nd_rep = join_tracks(sheet, [m1r], "nd", y1 + w_rep - 250)
    ndp_rep = join_tracks(sheet, [md1], "ndp", y1 + w_rep - 710)
    vb1_rep = join_strip(sheet, gate_boxes([m1r, md1], "vb1"))
    taps.append(tap(sheet, "p", -200, x_right, y1 - 1500))

    y2 = y1 + w_rep + ROW_SPACE
    nets = ["vlift"] + alternate("vlift", "vrefx", 51) + ["vlift"] + alternate("nds", "vlift", 5)
    gates = [None] + ["vrefx"] * 50 + [None] + ["nds"] * 5
    m2r = island(sheet, "n", 0, y2, w_rep, l_rep, nets, gates, {}, down="vlift", fingers=fingers)
    taps.append(tap(sheet, "p", -200, x_right, y2 - 1500))

    # Place the nMOS mirror on nb: MSH MSH, M0 MNP, MNP M0, MSH MSH between dummies, and MDL
    y3 = y2 + w_rep + ROW_SPACE
    w_nb, l_nb = 2000, 2000
    bar3 = y3 + w_nb + 300
    t3 = {"iref": y3 + 1750, "pb": y3 + 1290, "vb1": y3 + 830, "ndet": y3 + 370}
    pitch = 3 * SD + 2 * l_nb + GAP
    nb_row = []
    x = 0
    for left, right in [(None, None), ("vb1", "vb1"), ("iref", "pb"), ("pb", "iref"), ("vb1", "vb1"), (None, None)]:
        if left is None:
            d = island(sheet, "n", x + (pitch - SD * 2 - l_nb) // 2, y3, w_nb, l_nb, ["vss", "vss"], [None], {},
                       down="vss", bar=bar3)
        else:
            d = island(sheet, "n", x, y3, w_nb, l_nb, [left, "vss", right], ["nb", "nb"], t3, down="vss", bar=bar3,
                       fingers=fingers)
        nb_row.append(d)
        x += pitch
    mdl = island(sheet, "n", x, y3, 1000, 8000, ["ndet", "vss"], ["nb"], t3, down="vss", bar=bar3, fingers=fingers)
    nb_row.append(mdl)
    ground(sheet, nb_row, y3)
    taps.append(tap(sheet, "p", -200, x_right, y3 - 1500))
    row3 = {net: join_tracks(sheet, nb_row, net, y) for net, y in t3.items()}
    nb_strip = join_strip(sheet, gate_boxes(nb_row, "nb"))

    # Place the diode link, the follower pair as A B B A, and M2F
    y4 = y3 + w_nb + ROW_SPACE
    t4 = {"iref": y4 + 1750, "nb": y4 + 1290, "ny": y4 + 4750, "vlift": y4 + 4290, "vl0": y4 + 3830}
    msw = island(sheet, "n", 0, y4, 2000, 500, ["iref", "nb"], ["pwron"], t4, below=True)
    follower = []
    x = msw["x1"] + GAP + 600
    for nets in (["ny", "vlift"], ["vlref", "vl0"], ["vl0", "vlref"], ["vlift", "ny"]):
        d = island(sheet, "n", x, y4, 5000, 1000, nets, ["vlref"], t4, fingers=fingers)
        follower.append(d)
        x = d["x1"] + GAP
    m2f = island(sheet, "n", x + 600, y4, 10000, 500, ["vlift", "vss", "vlift", "vss", "vlift"], ["ny"] * 4, t4,
                 down="vss", fingers=fingers)
    ground(sheet, [m2f], y4)
    taps.append(tap(sheet, "p", -200, x_right, y4 - 1500))
    row4 = {net: join_tracks(sheet, [msw] + follower + [m2f], net, y) for net, y in t4.items()
            if net not in ("iref", "nb")}
    row4["iref"] = join_tracks(sheet, [msw], "iref", t4["iref"])
    row4["nb"] = join_tracks(sheet, [msw], "nb", t4["nb"])
    vlref_strip = join_strip(sheet, gate_boxes(follower, "vlref"))

    # Place the clamps on pwronb beside M2F; each drain rises on met2 to its own height and runs left
    clamps = []
    x = m2f["x1"] + 2000
    for a, b in CLAMPS:
        d = island(sheet, "n", x, y4, 1000, 500, [a, "vss", b], ["pwronb", "pwronb"], {}, down="vss",
                   bar=y4 + 2400, loose=(a, b))
        clamps.append(d)
        x = d["x1"] + GAP
    ground(sheet, clamps, y4)
    pwronb_low = join_strip(sheet, gate_boxes(clamps, "pwronb"))
    jog = y4 + 5400
    for d in clamps:
        for net, cx in d["columns"]:
            if net == "vss":
                continue
            via(sheet, cx, y4 + 500, 1, 2)
            wire(sheet, "m2", cx, y4 + 500, cx, jog, 320)
            router.m2(net, cx, jog)
            jog += 460

    # Draw the vss rail on the right and tie the taps to it
    rail = sheet.rect("m1", x_right - 600, taps[0].bottom, x_right, taps[-1].top)

    # Place the boost switch, the detector's pMOS pair and the pMOS clamps in the well
    well_bottom = y4 + 10000 + 1100
    yp2 = well_bottom + 2000
    ntaps = [tap(sheet, "n", -200, 74000, well_bottom + 900)]
    bar_p2 = yp2 + 4300
    tp2 = {"vb1": yp2 + 3750, "nbs": yp2 + 3290, "ndet": yp2 + 1750, "iref": yp2 + 1290, "pb": yp2 + 830,
           "ndp": yp2 + 370}
    mbsw = island(sheet, "p", 0, yp2, 4000, 500, ["vb1", "nbs"], ["ndet"], tp2, below=True)
    detector = []
    x = mbsw["x1"] + GAP
    for nets, gates in ((["vdda", "vdda", "ndet", "vdda", "ndet", "vdda"], [None] + ["ndp"] * 4),
                        (["vdda", "ndp"], ["ndp"]),
                        (["vdda", "ndet", "vdda", "ndet", "vdda", "vdda"], ["ndp"] * 4 + [None])):
        d = island(sheet, "p", x, yp2, 2000, 1000, nets, gates, tp2, down="vdda", bar=bar_p2, fingers=fingers)
        detector.append(d)
        x = d["x1"] + GAP
    pclamps = []
    for net in ("iref", "pb", "ndp"):
        d = island(sheet, "p", x, yp2, 2000, 500, [net, "vdda"], ["pwron"], tp2, down="vdda", bar=bar_p2)
        pclamps.append(d)
        x = d["x1"] + GAP
    ground(sheet, detector + pclamps, yp2)
    row_p2 = {net: join_tracks(sheet, [mbsw] + detector + pclamps, net, y) for net, y in tp2.items()}
    ndp_strip = join_strip(sheet, gate_boxes(detector, "ndp"))
    pwron_high = join_strip(sheet, gate_boxes(pclamps, "pwron"))

    # Place the pMOS mirror row on pb between dummy islands
    yp = yp2 + 4000 + ROW_SPACE
    ntaps.append(tap(sheet, "n", -200, 74000, yp - 1500))
    w_p, l_p = 8000, 2000
    tp = {net: yp + w_p - 250 - 460 * k for k, net in enumerate(P_TRACKS)}
    pitch = 3 * SD + 2 * l_p + GAP
    p_row = []
    x = 0
    specs = [(None, None)] + P_ROW + [(None, None)]
    for left, right in specs:
        if left is None:
            nets, gates = ["vdda", "vdda"], [None]
            x0 = x + (pitch - SD * 2 - l_p) // 2
        elif right is None:
            nets, gates, x0 = [left, "vdda", "vdda"], ["pb", None], x
        else:
            nets, gates, x0 = [left, "vdda", right], ["pb", "pb"], x
        d = island(sheet, "p", x0, yp, w_p, l_p, nets, gates, tp, down="vdda", fingers=fingers)
        p_row.append(d)
        x += pitch
    ground(sheet, p_row, yp)
    p_right = p_row[-1]["x1"]
    ntaps.append(tap(sheet, "n", -200, 74000, yp + w_p + 1500))
    sheet.rect("m1", 73400, ntaps[0].bottom, 74000, ntaps[-1].top)
    sheet.rect("nwell", -700, well_bottom, 74500, ntaps[-1].top + 545)
    pb_strip = join_strip(sheet, gate_boxes(p_row, "pb"))
    row_p = {}
    for net in P_TRACKS:
        row_p[net] = join_tracks(sheet, p_row, net, tp[net])

    # Place the line clamps over the row, each on its line's column beside the drain
    y_b = ntaps[-1].top + 545 + 1300
    y_a = y_b + 1000 + ROW_SPACE
    lines = {}
    rows_ab = {"a": [], "b": []}
    for d, (left, right) in zip(p_row[1:-1], P_ROW):
        strips = [cx for n, cx in d["columns"] if n != "vdda"]
        for net, cx, side in ((left, strips[0], "a"), (right, strips[-1], "b")):
            if net in LINES:
                lines[net] = (cx + 300 if side == "a" else cx - 300, side)
    for net, (cx, side) in lines.items():
        y_row = y_a if side == "a" else y_b
        d = island(sheet, "n", cx - SD // 2, y_row, 1000, 500, [net, "vss"], ["pwronb"], {}, down="vss", loose=(net,))
        rows_ab[side].append(d)
        box = row_p[net]
        sheet.rect("m2", min(box.left, cx - 185), box.bottom, max(box.right, cx + 185), box.top)
        via(sheet, cx, mid(box), 2, 3)
        via(sheet, cx, y_row + 500, 1, 3)
        wire(sheet, "m3", cx, mid(box), cx, y_a + 1800, 400)
        label(sheet, "m3", cx, y_a + 1600, net)
    tap(sheet, "p", -200, x_vss + 600, y_a - 1500)
    tap_top = tap(sheet, "p", -200, x_vss + 600, y_a + 1000 + 1500 + 300)
    pwronb_high = {}
    for side, y_row in (("a", y_a), ("b", y_b)):
        drawn = sorted(rows_ab[side], key=lambda d: d["x0"])
        sheet.rect("m1", drawn[0]["x0"], y_row - 620, x_vss + 600, y_row - 300)
        pwronb_high[side] = join_strip(sheet, gate_boxes(drawn, "pwronb"))
        router.m1("pwronb", pwronb_high[side])

    # Feed the lower clamps' gates from row b on met3, over a source strip clear of the line columns
    centres = [cx for d in clamps for net, cx in d["columns"] if net == "vss"]
    x_pw = max(centres, key=lambda cx: min(abs(cx - col) for col, _ in lines.values()))
    via(sheet, x_pw, mid(pwronb_low), 1, 3)
    via(sheet, x_pw, mid(pwronb_high["b"]), 1, 3)
    wire(sheet, "m3", x_pw, mid(pwronb_low), x_pw, mid(pwronb_high["b"]), 400)

    # Bring the upper ground down the right side to the lower rail, under the capacitor
    sheet.rect("m1", x_vss, 14840, x_vss + 600, tap_top.top)

    # Place the capacitors and the resistors on the right
    x_cap = x_right + 1800
    cvl_top, cvl_bottom = cap_mim_m3_1(sheet, x_cap, 0, 31600, 31600)
    cb1_top, cb1_bottom = cap_mim_m3_1(sheet, x_cap, 34000, 24500, 24500)
    x_res = x_cap + 31600 + 1800
    rl_low, rl_high = res_high_po(sheet, x_res, 3000, 1000, 68000)
    rsh_low, rsh_high = res_high_po(sheet, x_res + 3000, 3000, 1000, 76000)

    # Tie the capacitors' lower plates and RL's lower head to the vss rail
    for plate, y, reach in ((cvl_bottom, 15000, x_vss + 600), (cb1_bottom, 44000, cb1_bottom.left - 400)):
        sheet.rect("m1", x_right - 600, y - 160, reach, y + 160)
        sheet.rect("m3", plate.left - 1000, y - 250, plate.left + 10, y + 250)
        via(sheet, plate.left - 600, y, 1, 3)
    sheet.rect("m1", x_right - 600, mid(rl_low) - 160, rl_low.right, mid(rl_low) + 160)

    # Route the plates and the heads to the spines
    router.m4("vlift", cvl_top.left + 1000, 16000)
    router.m4("vb1", cb1_top.left + 1000, 46000)
    rsh_x = (rsh_low.left + rsh_low.right) // 2
    via(sheet, rsh_x, mid(rsh_low), 1, 2)
    wire(sheet, "m2", rsh_x, mid(rsh_low), rsh_x + 1600, mid(rsh_low), 320)
    wire(sheet, "m2", rsh_x + 1600, mid(rsh_low), rsh_x + 1600, 46000, 320)
    via(sheet, rsh_x + 1600, 46000, 2, 4)
    wire(sheet, "m4", cb1_top.right - 1000, 46000, rsh_x + 1600, 46000, 800)
    router.m4("nd", rsh_x, mid(rsh_high))
    via(sheet, rsh_x, mid(rsh_high), 1, 4)
    rl_x = (rl_high.left + rl_high.right) // 2
    router.m4("vl0", rl_x, mid(rl_high))
    via(sheet, rl_x, mid(rl_high), 1, 4)

    # Route the replica rows
    router.m1("vrefx", m1r["source"])
    router.m2("nds", md1["source"].right - 185, mid(md1["source"]))
    via(sheet, md1["source"].right - 185, mid(md1["source"]), 1, 2)
    router.m1("vb1", vb1_rep)
    router.track("nd", nd_rep)
    router.track("ndp", ndp_rep)
    router.m1("vlift", m2r["source"])
    router.m1("vrefx", join_strip(sheet, gate_boxes([m2r], "vrefx")))
    router.strip("nds", join_strip(sheet, gate_boxes([m2r], "nds")))

    # Route the nMOS mirror, the follower and the diode link
    router.m1("nb", nb_strip)
    for net in ("iref", "pb", "vb1", "ndet"):
        router.track(net, row3[net])
    for net in ("iref", "nb", "ny", "vlift", "vl0"):
        router.track(net, row4[net])
    router.m1("pwron", msw["gates"][0][1])
    router.m1("vlref", vlref_strip)
    router.strip("ny", m2f["gates"][0][1])

    # Route the well rows
    router.m1("ndet", mbsw["gates"][0][1])
    for net in tp2:
        router.track(net, row_p2[net])
    router.m1("ndp", ndp_strip)
    router.strip("pwron", pwron_high)
    router.m1("pb", pb_strip)
    for net in ("nbs", "ny", "vlref", "nd"):
        router.track(net, row_p[net])
    router.draw()

    # Label the ports
    label(sheet, "m1", 400, mid(taps[0]), "vss")
    label(sheet, "m1", 400, mid(ntaps[0]), "vdda")
    for net in ("iref", "pwron", "pwronb", "vb1", "vlift", "vrefx"):
        label(sheet, "m3", SPINE_X[net], min(router.ends[net]) + 200, net)

    pairs = [("M0 MNP", device("nb", "iref"), device("nb", "pb")),
             ("M1F MRF", device("vlref", "ny"), device("vlref", "vl0")),
             ("MDP MDO", device("ndp", "ndp"), device("ndp", "ndet")),
             ("M1R MD1", device("vb1", "nd"), device("vb1", "ndp")),
             ("M2R MD2", device("vrefx", "vlift"), device("nds", "vlift"))]
    pairs += [("MPD " + net.upper(), device("pb", "pb"), device("pb", net))
              for net in LINES + ["nd", "ny", "vlref", "nbs"]]
    for name, wa, wb, dx, dy in centroids(fingers, pairs):
        print("gb_bias: %-10s A %7.1f um  B %7.1f um  offset %+.3f um, %+.3f um" % (name, wa, wb, dx, dy))

    box = sheet.cell.bbox()
    finish(sheet, (box.left - 1000, box.bottom - 1000, box.right + 1000, box.top + 1000))
    return sheet.cell
