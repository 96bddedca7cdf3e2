# gopburst ota layout

from gb_devices import SD, Sheet, cap_mim_m3_1, centroids, device, finish, island, label, res_high_po, row, tap, via, wire

# Every length is in nanometres on the 5 nm grid.
GAP = 400          # diffusion gap between islands, over the 300 nm of the MV diffusion rule
ROW_SPACE = 2605   # from a row's diffusion top to the next row's diffusion bottom, with a tap between


# Routing: each net that crosses rows gets met3 columns, with a via onto its met2 track in each row

def mid_y(box):
    return (box.bottom + box.top) // 2


def onto(sheet, box, x, layer="m2"):
    """Reach box at x: lengthen a met2 track to x where needed, and return the height of the via."""
    if layer == "m2" and not (box.left + 185 <= x <= box.right - 185):
        sheet.rect("m2", min(box.left, x - 185), box.bottom, max(box.right, x + 185), box.top)
    return mid_y(box)


def riser(sheet, x, tracks=(), strips=(), ends=()):
    """A met3 column at x joining met2 tracks, met1 strips and bare heights in ends."""
    ys = list(ends)
    for box in tracks:
        y = onto(sheet, box, x)
        via(sheet, x, y, 2, 3)
        ys.append(y)
    for box in strips:
        y = mid_y(box)
        via(sheet, x, y, 1, 3)
        ys.append(y)
    wire(sheet, "m3", x, min(ys), x, max(ys), 400)


# Unit rows of the nMOS sources, one row a bias line

UNIT_NETS = {"TA": "taila", "TB": "tailb", "SA": "sinka", "SB": "sinkb", "R": "nref", "Q": "qref",
             "N2": "vbp2", "N1": "vbp", "SAh": "sinka", "SBh": "sinkb"}

# Each island is two fingers on a shared VSS strip, named by their drains. Islands
# [A, B] and [B, A] in equal numbers balance a linear gradient wherever they lie;
# the group [SA, SB] [R, SA] [SB, SB] [R, SA] balances three and three on its own.
TAILS_LEFT = [("TA", "TB"), ("TB", "TA"), ("TA", "TB"), ("TB", "TA"), ("TA", "TB")]
TAILS_RIGHT = [("TB", "TA"), ("TA", "TB"), ("TB", "TA"), ("TA", "TB"), ("TB", "TA")]
SINKS = [("SA", "SB"), ("SB", "SA"), ("SA", "SB"), ("R", "SA"), ("SB", "SB"), ("R", "SA"), ("SB", "SA"), ("SA", "SB")]
UNIT_ROWS = {
    "ib1": [("N2", "d"), ("R", "R")] + TAILS_LEFT + SINKS + TAILS_RIGHT + [("R", "R"), ("D", "Q"), ("R", "R")],
    "ib2": [("N2", "N1"), ("R", "R")] + TAILS_LEFT + SINKS + TAILS_RIGHT + [("R", "R"), ("D", "Q"), ("R", "R")],
    "ib3": [("SAh", "SBh"), ("N1", "d"), ("R", "R")] + TAILS_LEFT + SINKS + TAILS_RIGHT
           + [("R", "R"), ("D", "Q"), ("R", "R")],
}
UNIT_TRACKS = ["taila", "tailb", "sinka", "sinkb", "nref", "qref", "vbp2", "vbp"]
UNIT_W, UNIT_L, HALF_W = 9000, 1500, 5500


def unit_specs(gate):
    specs = [{"w": UNIT_W, "l": UNIT_L, "nets": ["vss", "vss"], "gates": [None], "down": "vss"}]
    for left, right in UNIT_ROWS[gate]:
        nets = [gate if left == "D" else UNIT_NETS.get(left, "vss"), "vss",
                gate if right == "D" else UNIT_NETS.get(right, "vss")]
        gates = [None if left == "d" else gate, None if right == "d" else gate]
        w = HALF_W if left == "SAh" else UNIT_W
        specs.append({"w": w, "l": UNIT_L, "nets": nets, "gates": gates, "down": "vss"})
    specs.append(dict(specs[0]))
    return specs


# Cascode row on ib4: two fingers an island, one device an island

CASCODES = {
    "RC": (24000, ["nref", "gpt", "nref"]),
    "TA": (22500, ["taila", "srca", "taila"]),
    "TB": (22500, ["tailb", "srcb", "tailb"]),
    "MA": (21500, ["sinka", "trima", "sinka"]),
    "MB": (21500, ["sinkb", "trimb", "sinkb"]),
}
# Tail cascodes A B B A and B A A B, middle cascodes A B B R A A B: both balanced
CASCODE_ROW = ["RC", "TA", "TB", "TB", "TA", "MA", "MB", "MB", "RC", "MA", "MA", "MB", "TB", "TA", "TA", "TB", "RC"]

# Input row: A (gate gn) contacted above, B (gate gp) below, A B B A B A A B
INPUT_ROW = ["A", "B", "B", "A", "B", "A", "A", "B"]
INPUT_W = 25000


# Output cascodes, degeneration, and the columns that cross the rows (x in nm)
OUT_X = 4500
DEG_W, DEG_L, DEG_PITCH = 1410, 6435, 2910
DEG_X0 = -28980
SRCA_X, SRCB_X = (-11000, 9000), (-9000, 11000)
VBP_X, VBP2_X, VBNO_X = -26000, -28000, -24000
CAP_X = 30740
MISC_N_X = 31800
IB4_X = 31160
IB4_CAP_X = 28900
VDD_X = 55000
VSS_CAP_X = 45000
VDD_CAP_X = -53000
COLUMNS = {
    "taila": (-22000, 17000), "tailb": (-20000, 21000), "sinka": (-9000, 5000), "sinkb": (-6000, 9000),
    "nref": (-2000, 2000), "topa": (-15000, 15000), "topb": (-13000, 13000), "pref": (-11000, 11000),
}
QREF_X, TRIMA_X, TRIMB_X, GPT_X, FOLDA_X, FOLDB_X = 28000, -5000, 5000, 0, -7000, 7000
VBNO_GATE_X = -2000

# pMOS cascode row on vbp2: A B B A groups balance on their own, A C B B A and the
# single fingers b1 C a1 balance each other
PC_NETS = {"A": ["topa", "folda", "topa"], "B": ["topb", "foldb", "topb"], "C": ["pref", "gpt", "pref"],
           "a": ["topa", "folda"], "b": ["topb", "foldb"]}
PC_ROW = (["C", "C"] + ["A", "B", "B", "A"] * 2 + ["A", "C", "B", "B", "A"] + ["b", "C", "a"]
          + ["A", "B", "B", "A"] * 3 + ["C", "C"])

# pMOS sources on gpt, two rows of islands named by their drains
TOP_NETS = {"A": "topa", "B": "topb", "P": "pref", "V": "vbno", "d": "vdda"}
TOP_W = 16000
TOP_ROWS = [
    [("P", "P")] + [("A", "B"), ("B", "A")] * 2 + [("A", "B")] + [("A", "B"), ("P", "A"), ("B", "B"), ("P", "A")]
    + [("B", "A"), ("A", "B")] * 2 + [("B", "A")] + [("P", "P")],
    [("V", "d"), ("P", "P")] + [("A", "B"), ("B", "A")] * 3 + [("P", "P")] + [("B", "A"), ("A", "B")] * 3
    + [("P", "P")],
]

# pMOS bias diodes and clamps, left to right, and nMOS bias devices
MISC_P = [
    ("xmcgpt", 1000, 500, ["vdda", "gpt"], "pwron"),
    ("xmcvbp", 1000, 500, ["vdda", "vbp"], "pwron"),
    ("xmcvbp2", 1000, 500, ["vdda", "vbp2"], "pwron"),
    ("xmbp", 1600, 3000, ["vdda", "vbp"], "vbp"),
    ("xmb2", 5200, 2000, ["vdda", "vbp2"], "vbp2"),
]
MISC_N = [
    ("xd4", 2500, 2500, ["vss", "ib4"], "ib4"),
    ("xmfq", 6000, 1000, ["vdda", "qref"], "ib4"),
    ("xmbo", 2400, 600, ["qref", "vbrep"], "vbrep"),
]


def gb_ota(layout):
    """The transconductor, from the bottom up.

    Three rows of 9 um nMOS units, one a bias line (ib1, ib2, ib3), each with ten
    tail units a side, seven sink units a side, eight of the reference and that
    line's own diode and bias units; then the cascode row on ib4 (tail, middle and
    reference cascodes) and the input row (A on gn contacted above, B on gp below),
    with the capacitors beside them, VDDA-side left and VSS-side right. Over the
    input row lie the degeneration row and the nMOS output cascodes, each straight
    under its pMOS output cascode in the n-well, so that each output is one short
    met1 line. The well holds the pMOS cascode row on vbp2 with the bias diodes and
    clamps left of it, and two rows of the pMOS sources on gpt. Every net that
    crosses rows rises on met3 columns; vbno runs on met4.
    """
    sheet = Sheet(layout, "gb_ota")
    fingers = []

    # Place the three unit rows
    unit_pitch = 3 * SD + 2 * UNIT_L + GAP
    y = 0
    units = {}
    for k, gate in enumerate(("ib1", "ib2", "ib3")):
        top = y + UNIT_W
        tracks = {net: top - 250 - j * 460 for j, net in enumerate(UNIT_TRACKS)}
        units[gate] = row(sheet, "n", 0, y, unit_pitch, unit_specs(gate), tracks, fingers, bar=top + 300)
        units[gate]["y"] = y
        y = top + ROW_SPACE

    # Place the cascode row
    yc = y
    casc_pitch = 3 * SD + 2 * 1000 + GAP
    c_tracks = {net: yc + 700 + j * 460 for j, net in enumerate(["taila", "tailb", "sinka", "sinkb", "nref"])}
    c_tracks.update({net: yc + 21500 - 400 - j * 460 for j, net in enumerate(["srca", "srcb", "trima", "trimb", "gpt"])})
    specs = [{"w": 24000, "l": 1000, "nets": ["vss", "vss"], "gates": [None], "down": "vss"}]
    for name in CASCODE_ROW:
        w, nets = CASCODES[name]
        specs.append({"w": w, "l": 1000, "nets": nets, "gates": ["ib4", "ib4"]})
    specs.append(dict(specs[0]))
    cas = row(sheet, "n", 0, yc, casc_pitch, specs, c_tracks, fingers, bar=yc + 24000 + 300)

    # Place the input row
    yi = yc + 24000 + 300 + 345 + 200 + 1660
    i_tracks = {"srca": yi + 700, "srcb": yi + 1160, "folda": yi + INPUT_W - 400, "foldb": yi + INPUT_W - 860}
    specs = [{"w": INPUT_W, "l": 1000, "nets": ["vss", "vss"], "gates": [None], "down": "vss"}]
    for side in INPUT_ROW:
        if side == "A":
            specs.append({"w": INPUT_W, "l": 1000, "nets": ["srca", "folda", "srca"], "gates": ["gn", "gn"]})
        else:
            specs.append({"w": INPUT_W, "l": 1000, "nets": ["srcb", "foldb", "srcb"], "gates": ["gp", "gp"],
                          "below": True})
    specs.append(dict(specs[0]))
    inp = row(sheet, "n", 0, yi, casc_pitch, specs, i_tracks, fingers)

    top_i = yi + INPUT_W

    # Draw the substrate taps under every nMOS row and over the input row, each joined to the strips above it
    left = min(r["x0"] for r in units.values()) - 1500
    right = max(r["x1"] for r in units.values()) + 1500
    taps = []
    for r in list(units.values()) + [cas, inp]:
        base = r["islands"][0]["y"]
        taps.append(tap(sheet, "p", left, right, base - 1500))
        for d in r["islands"]:
            if d["source"] is not None:
                sheet.rect("m1", d["x0"], base - 1660, d["x1"], base - 300)
    taps.append(tap(sheet, "p", left, right, top_i + 1500))
    for x in (left, right - 600):
        sheet.rect("m1", x, taps[0].bottom, x + 600, taps[-1].top)

    # Place the output cascodes: nMOS with its gate bar below, pMOS straight above it in the well,
    # so that each output is one short met1 line between two shared drain strips
    y_o = top_i + 2500
    y_p = top_i + 15500
    well_bottom = top_i + 15000
    outs = {}
    for side, sign in (("a", -1), ("b", 1)):
        cx = sign * OUT_X
        n = island(sheet, "n", cx - 1035, y_o, 12000, 600, ["trim" + side, "out" + side, "trim" + side],
                   ["vbno", "vbno"], {"trim" + side: y_o + 6000}, below=True, loose=("out" + side,))
        p = island(sheet, "p", cx - 935, y_p, 8000, 500, ["fold" + side, "out" + side, "fold" + side],
                   ["vbp", "vbp"], {"fold" + side: y_p + 4000}, loose=("out" + side,))
        outs[side] = sheet.rect("m1", cx - 115, y_o + 11000, cx + 115, y_p + 1000)
        outs["n" + side], outs["p" + side] = n, p
    # join the gates of the pair on each side of the outputs
    vbno_gate = sheet.rect("m1", outs["na"]["gates"][0][1].left, y_o - 645, outs["nb"]["gates"][0][1].right, y_o - 325)
    vbp_gate = sheet.rect("m1", VBP_X - 200, y_p + 8325, outs["pb"]["gates"][0][1].right, y_p + 8645)

    # Place the degeneration: six equal units in one row, a dummy, A B B A and a dummy
    yr = top_i + 5500
    heads = []
    for k in range(6):
        heads.append(res_high_po(sheet, DEG_X0 + k * DEG_PITCH, yr, DEG_W, DEG_L))
    mid = lambda k: (heads[k][0].left + heads[k][0].right) // 2
    low_y = lambda dy: heads[0][0].top - dy
    # nb joins the upper heads of B1 and B2, na those of A1 and A2 over it on met2
    sheet.rect("m1", heads[2][1].left, heads[2][1].bottom, heads[3][1].right, heads[2][1].top)
    na_y = (heads[1][1].bottom + heads[1][1].top) // 2
    for k in (1, 4):
        via(sheet, mid(k), na_y, 1, 2)
    wire(sheet, "m2", mid(1), na_y, mid(4), na_y, 320)
    # srcm joins the lower heads of B1 and A2; srca and srcb leave from A1 and B2
    srcm_y, srcb_y, srca_y = low_y(300), low_y(1000), low_y(1700)
    for k, y_k in ((2, srcm_y), (4, srcm_y), (3, srcb_y), (1, srca_y)):
        via(sheet, mid(k), y_k, 1, 2)
    wire(sheet, "m2", mid(2), srcm_y, mid(4), srcm_y, 320)
    wire(sheet, "m2", mid(3), srcb_y, SRCB_X[0], srcb_y, 320)
    wire(sheet, "m2", mid(1), srca_y, SRCA_X[0], srca_y, 320)
    # both dummies to VSS, down to the tap over the input row
    for k in (0, 5):
        edge = heads[k][0].left - 700 if k == 0 else heads[k][0].right + 380
        sheet.rect("m1", edge, taps[-1].bottom, edge + 320, heads[k][1].top)
        for head in heads[k]:
            sheet.rect("m1", min(edge, head.left), head.bottom, max(edge + 320, head.right), head.top)

    # Place the pMOS cascode row on vbp2
    y_pc = top_i + 26005
    pc_top = y_pc + 7000
    pc_tracks = {net: pc_top - 250 - j * 460 for j, net in enumerate(["topa", "topb", "pref", "gpt", "folda", "foldb"])}
    specs = [{"w": 7000, "l": 500, "nets": ["vdda", "vdda"], "gates": [None], "down": "vdda"}]
    for name in PC_ROW:
        specs.append({"w": 7000, "l": 500, "nets": PC_NETS[name], "gates": ["vbp2"] * (len(PC_NETS[name]) - 1)})
    specs.append(dict(specs[0]))
    pc_pitch = 3 * SD + 2 * 500 + GAP
    pc = row(sheet, "p", 0, y_pc, pc_pitch, specs, pc_tracks, fingers)

    # Place the pMOS sources on gpt, two rows
    y_pt = [y_pc + 7000 + 645 + 200 + 1660]
    y_pt.append(y_pt[0] + TOP_W + ROW_SPACE)
    pts = []
    for k, y_k in enumerate(y_pt):
        top = y_k + TOP_W
        tracks = {net: top - 250 - j * 460 for j, net in enumerate(["topa", "topb", "pref", "vbno"])}
        specs = [{"w": TOP_W, "l": UNIT_L, "nets": ["vdda", "vdda"], "gates": [None], "down": "vdda"}]
        for a, b in TOP_ROWS[k]:
            specs.append({"w": TOP_W, "l": UNIT_L, "nets": [TOP_NETS[a], "vdda", TOP_NETS[b]],
                          "gates": [None if a == "d" else "gpt", None if b == "d" else "gpt"], "down": "vdda"})
        specs.append(dict(specs[0]))
        pts.append(row(sheet, "p", 0, y_k, 3 * SD + 2 * UNIT_L + GAP, specs, tracks, fingers))

    # Place the pMOS bias diodes and power-down clamps left of the cascode row
    misc_p = {}
    x = pc["x0"] - GAP
    for name, w, l, nets, gate in reversed(MISC_P):
        width = 2 * SD + l
        x -= width
        bar = y_pc + 7300 if name in ("xmb2", "xmbp") else y_pc + 2000
        tracks = {"vbp2": y_pc + 300, "vbp": y_pc + 800, "gpt": y_pc + 1300}
        misc_p[name] = island(sheet, "p", x, y_pc, w, l, nets, [gate], {n: tracks[n] for n in nets if n != "vdda"},
                              down="vdda", bar=bar)
        x -= GAP
    # join the diode of vbp2 to the cascode row's gate strip, and the clamps' gates
    sheet.rect("m1", misc_p["xmb2"]["gates"][0][1].left, y_pc + 7325, pc["gates"]["vbp2"][0].left, y_pc + 7645)
    pwron = sheet.rect("m1", misc_p["xmcgpt"]["gates"][0][1].left, y_pc + 2025,
                       misc_p["xmcvbp2"]["gates"][0][1].right, y_pc + 2345)
    wire(sheet, "m2", misc_p["xmcgpt"]["columns"][1][1], y_pc + 1300, GPT_X, y_pc + 1300, 320)
    via(sheet, GPT_X, y_pc + 1300, 2, 3)
    wire(sheet, "m2", misc_p["xmcvbp"]["columns"][1][1], y_pc + 800, VBP_X, y_pc + 800, 320)
    wire(sheet, "m2", misc_p["xmcvbp2"]["columns"][1][1], y_pc + 300, misc_p["xmb2"]["columns"][1][1], y_pc + 300, 320)

    # Draw the n-well taps under the cascode row and each source row, and over the last one
    ntaps = []
    for base, r in ((y_pc, pc), (y_pt[0], pts[0]), (y_pt[1], pts[1])):
        ntaps.append(tap(sheet, "n", left, right, base - 1500))
        for d in r["islands"] + (list(misc_p.values()) if r is pc else []):
            if d["source"] is not None:
                sheet.rect("m1", d["x0"], base - 1660, d["x1"], base - 300)
    ntaps.append(tap(sheet, "n", left, right, y_pt[1] + TOP_W + 1500))
    for x in (left, right - 600):
        sheet.rect("m1", x, ntaps[0].bottom, x + 600, ntaps[-1].top)
    sheet.rect("nwell", left - 500, well_bottom, right + 500, ntaps[-1].top + 500)

    # Place the capacitors beside the cascode and input rows: the supply-side ones left, the ground-side right
    caps = {}
    caps["xcbp"] = cap_mim_m3_1(sheet, -CAP_X - 22400, yc - 500, 22400, 22400)
    caps["xcbp2"] = cap_mim_m3_1(sheet, -CAP_X - 22400, yc + 23900, 22400, 22400)
    caps["xcb4"] = cap_mim_m3_1(sheet, CAP_X, yc + 10000, 15800, 15800)
    caps["xcbno"] = cap_mim_m3_1(sheet, CAP_X, yc + 27800, 22400, 22400)

    # Place the nMOS bias devices under the right capacitors
    misc_n = {}
    x = MISC_N_X
    for name, w, l, nets, gate in MISC_N:
        tracks = {"qref": yc + 1500, "vbrep": yc + 1000, "vdda": yc + 4000}
        misc_n[name] = island(sheet, "n", x, yc, w, l, nets, [gate],
                              {n: tracks[n] for n in nets if n in tracks},
                              down="vss" if "vss" in nets else None, bar=yc + 6300)
        if misc_n[name]["source"] is not None:
            sheet.rect("m1", misc_n[name]["x0"], yc - 1660, misc_n[name]["x1"], yc - 300)
        x = misc_n[name]["x1"] + GAP
    ib4_bar = cas["gates"]["ib4"][0]
    sheet.rect("m1", IB4_X - 160, misc_n["xd4"]["gates"][0][1].bottom, misc_n["xmfq"]["gates"][0][1].right,
               misc_n["xd4"]["gates"][0][1].top)
    sheet.rect("m1", IB4_X - 160, misc_n["xd4"]["gates"][0][1].bottom, IB4_X + 160, ib4_bar.top)
    sheet.rect("m1", ib4_bar.right - 200, ib4_bar.bottom, IB4_X + 160, ib4_bar.top)

    # Place the resistor of the nMOS cascode gate line right of everything, vbno at its top
    rbo_low, rbo_high = res_high_po(sheet, right + 1500, yc + 2000, 1410, 55000)

    # Route the sources of the unit rows up to the cascode row, and the shared pMOS nodes
    rows_u = [units[g] for g in ("ib1", "ib2", "ib3")]
    for net in ("taila", "tailb", "sinka", "sinkb", "nref"):
        for x in COLUMNS[net]:
            riser(sheet, x, [r["tracks"][net] for r in rows_u] + [cas["tracks"][net]])
    for net in ("topa", "topb", "pref"):
        for x in COLUMNS[net]:
            riser(sheet, x, [pc["tracks"][net]] + [r["tracks"][net] for r in pts])

    # Route the sources of the pair and the degeneration
    for k, x in enumerate(SRCA_X):
        riser(sheet, x, [cas["tracks"]["srca"], inp["tracks"]["srca"]], ends=[srca_y] if k == 0 else [])
        if k == 0:
            via(sheet, x, srca_y, 2, 3)
    for k, x in enumerate(SRCB_X):
        riser(sheet, x, [cas["tracks"]["srcb"], inp["tracks"]["srcb"]], ends=[srcb_y] if k == 0 else [])
        if k == 0:
            via(sheet, x, srcb_y, 2, 3)

    # Route the trim nodes, the folding nodes and the gate line of the pMOS sources
    for side, x_trim, x_fold in (("a", TRIMA_X, FOLDA_X), ("b", TRIMB_X, FOLDB_X)):
        n, p = outs["n" + side], outs["p" + side]
        trim_cols = [cx for net, cx in n["columns"] if net == "trim" + side]
        fold_cols = [cx for net, cx in p["columns"] if net == "fold" + side]
        trim_track = sheet.rect("m2", trim_cols[0] - 185, y_o + 6000 - 160, trim_cols[-1] + 185, y_o + 6160)
        fold_track = sheet.rect("m2", fold_cols[0] - 185, y_p + 4000 - 160, fold_cols[-1] + 185, y_p + 4160)
        riser(sheet, x_trim, [cas["tracks"]["trim" + side], trim_track])
        riser(sheet, x_fold, [inp["tracks"]["fold" + side], fold_track, pc["tracks"]["fold" + side]])
        outs["trim_col_" + side] = x_trim
    riser(sheet, GPT_X, [cas["tracks"]["gpt"], pc["tracks"]["gpt"]], strips=[r["gates"]["gpt"][0] for r in pts])

    # Route the cascode gate lines and their capacitors
    riser(sheet, VBP_X, [units["ib2"]["tracks"]["vbp"], units["ib3"]["tracks"]["vbp"]],
          strips=[vbp_gate], ends=[y_pc + 800])
    via(sheet, VBP_X, y_pc + 800, 2, 3)
    riser(sheet, VBP2_X, [units["ib1"]["tracks"]["vbp2"], units["ib2"]["tracks"]["vbp2"]],
          strips=[pc["gates"]["vbp2"][0]])
    for name, x in (("xcbp", VBP_X), ("xcbp2", VBP2_X)):
        plate = caps[name][0]
        wire(sheet, "m4", plate.right - 500, mid_y(plate), x, mid_y(plate), 1000)
        via(sheet, x, mid_y(plate), 3, 4)

    # Route qref, vbrep and the supply of the follower under the right capacitors
    riser(sheet, QREF_X, [r["tracks"]["qref"] for r in rows_u], ends=[yc + 1500])
    via(sheet, QREF_X, yc + 1500, 2, 3)
    q_cols = [cx for d in (misc_n["xmfq"], misc_n["xmbo"]) for net, cx in d["columns"] if net == "qref"]
    wire(sheet, "m2", QREF_X, yc + 1500, max(q_cols), yc + 1500, 320)
    vbrep_col = [cx for net, cx in misc_n["xmbo"]["columns"] if net == "vbrep"][0]
    rbo_x = (rbo_low.left + rbo_low.right) // 2
    wire(sheet, "m2", vbrep_col, yc + 1000, rbo_x, yc + 1000, 320)
    via(sheet, rbo_x, yc + 1000, 1, 2)
    vdd_col = [cx for net, cx in misc_n["xmfq"]["columns"] if net == "vdda"][0]
    wire(sheet, "m2", vdd_col, yc + 4000, VDD_X, yc + 4000, 320)
    via(sheet, VDD_X, yc + 4000, 2, 3)
    via(sheet, VDD_X, mid_y(ntaps[0]), 1, 3)
    wire(sheet, "m3", VDD_X, yc + 4000, VDD_X, mid_y(ntaps[0]), 400)

    # Route ib4 to its capacitor
    via(sheet, IB4_CAP_X, mid_y(ib4_bar), 1, 4)
    plate = caps["xcb4"][0]
    wire(sheet, "m4", IB4_CAP_X, mid_y(ib4_bar), plate.left + 500, mid_y(ib4_bar), 500)

    # Route vbno on met4: from the source row down to the output cascodes' gates, the resistor and its capacitor
    vbno_y = y_o - 485
    riser(sheet, VBNO_X, [pts[1]["tracks"]["vbno"]], ends=[vbno_y])
    via(sheet, VBNO_X, vbno_y, 3, 4)
    via(sheet, VBNO_GATE_X, vbno_y, 1, 4)
    rbo_y = mid_y(rbo_high)
    wire(sheet, "m4", VBNO_X, vbno_y, rbo_x, vbno_y, 500)
    wire(sheet, "m4", rbo_x, vbno_y, rbo_x, rbo_y, 500)
    via(sheet, rbo_x, rbo_y, 1, 4)
    plate = caps["xcbno"][0]
    wire(sheet, "m4", (plate.left + plate.right) // 2, plate.top - 500, (plate.left + plate.right) // 2, vbno_y, 1000)

    # Tie the capacitors' lower plates: VDDA on the left, VSS on the right
    for a, b in (("xcbp", "xcbp2"), ("xcb4", "xcbno")):
        low, high = caps[a][1], caps[b][1]
        sheet.rect("m3", low.left if a == "xcbp" else low.right - 800, low.top - 10,
                   low.left + 800 if a == "xcbp" else low.right, high.bottom + 10)
    wire(sheet, "m3", VDD_CAP_X, caps["xcbp2"][1].top - 300, VDD_CAP_X, mid_y(ntaps[0]), 400)
    via(sheet, VDD_CAP_X, mid_y(ntaps[0]), 1, 3)
    wire(sheet, "m3", VSS_CAP_X, caps["xcb4"][1].bottom + 300, VSS_CAP_X, yc + 8000, 400)
    via(sheet, VSS_CAP_X, yc + 8000, 1, 3)
    sheet.rect("m1", VSS_CAP_X - 160, taps[3].bottom, VSS_CAP_X + 160, yc + 8000)

    # Label the ports
    label(sheet, "m1", left + 300, mid_y(taps[0]), "vss")
    label(sheet, "m1", left + 300, mid_y(ntaps[0]), "vdda")
    for g in ("ib1", "ib2", "ib3"):
        box = units[g]["gates"][g][0]
        label(sheet, "m1", box.left + 400, mid_y(box), g)
    label(sheet, "m1", ib4_bar.left + 400, mid_y(ib4_bar), "ib4")
    for net in ("gp", "gn"):
        box = inp["gates"][net][0]
        label(sheet, "m1", (box.left + box.right) // 2, mid_y(box), net)
    for side, sign in (("a", -1), ("b", 1)):
        label(sheet, "m1", sign * OUT_X, (y_o + 12000 + y_p) // 2, "out" + side)
        label(sheet, "m3", outs["trim_col_" + side], yi + 12000, "trim" + side)
    label(sheet, "m1", (pwron.left + pwron.right) // 2, mid_y(pwron), "pwron")

    pairs = [
        ("tail ib1", device("ib1", "taila"), device("ib1", "tailb")),
        ("tail ib2", device("ib2", "taila"), device("ib2", "tailb")),
        ("tail ib3", device("ib3", "taila"), device("ib3", "tailb")),
        ("sink ib1", device("ib1", "sinka"), device("ib1", "sinkb")),
        ("sink ib2", device("ib2", "sinka"), device("ib2", "sinkb")),
        ("sink ib3", device("ib3", "sinka"), device("ib3", "sinkb")),
        ("tail cascode", device("ib4", "srca"), device("ib4", "srcb")),
        ("middle cascode", device("ib4", "trima"), device("ib4", "trimb")),
        ("input", device("gn", "folda"), device("gp", "foldb")),
        ("top", device("gpt", "topa"), device("gpt", "topb")),
        ("top cascode", device("vbp2", "folda"), device("vbp2", "foldb")),
    ]
    for name, wa, wb, dx, dy in centroids(fingers, pairs):
        print("gb_ota: %-16s A %7.1f um  B %7.1f um  offset %+.4f um, %+.4f um" % (name, wa, wb, dx, dy))

    box = sheet.cell.bbox()
    finish(sheet, (box.left - 1000, box.bottom - 1000, box.right + 1000, box.top + 1000))
    return sheet.cell
