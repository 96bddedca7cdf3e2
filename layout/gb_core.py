#!/usr/bin/env python3
# gopburst drawn core

import importlib
import os
import sys

import klayout.db as db

from gb_devices import (SD, Sheet, cap_mim_m3_1, column, finish, first_x, gate_bar, label, last_x, nmos,
                        path, pmos, res_high_po, strip_y, tap, via, wire)
from gb_integrator import gb_integrator
from gb_ota import gb_ota


# Cells

def gb_mirror_opamp(layout):
    sheet = Sheet(layout, "gb_mirror_opamp")
    left, right = -1200, 47000

    # Place the bias row
    b1 = 1100
    bias = nmos(sheet, 0, b1, 2500, 1000, ["ib", "vss", "tsrc", "vss", "tsrc", "vss", "pdb"],
                ["ib"] * 6, "vss", ["pdb", "tsrc"])
    lines = nmos(sheet, 9000, b1, 1250, 1000, ["vbp", "vss", "vcp"], ["ib"] * 2, "vss", ["vbp", "vcp"])
    mnn = nmos(sheet, 13000, b1, 500, 3000, ["vss", "vcn"], ["vcn"], "vss")

    # Place the mirror load and the second stage
    b3 = bias["top"] + 3000
    load = nmos(sheet, 0, b3, 3000, 2000,
                ["vss", "vss", "y", "vss", "x", "vss", "x", "vss", "y", "vss", "vss"],
                [None] + ["y"] * 8 + [None], "vss", ["x"])
    m7 = nmos(sheet, 28500, b3, 3000, 500, ["vss", "out"] * 2 + ["vss"], ["x"] * 4, "vss", ["out"])
    clamp = nmos(sheet, 44800, b3, 1000, 500, ["x", "vss", "en"], ["pdb"] * 2, "vss", ["x", "en"])

    # Place the input pair in common centroid, and the tail cascode
    b5 = load["top"] + 3000
    pair = nmos(sheet, 5000, b5, 4000, 1000,
                ["tail", "tail", "fb", "tail", "fa", "tail", "fa", "tail", "fb", "tail", "tail"],
                [None, "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", None], "tail", ["fb", "fa"])
    m5c = nmos(sheet, 19200, b5, 2000, 500, ["tail", "tsrc", "tail"], ["vcn"] * 2, "tail", ["tsrc"])

    # Place the cascodes
    well_bottom = pair["top"] + 1100
    tap_low = well_bottom + 900
    b8 = tap_low + 1100
    m11 = pmos(sheet, 5650, b8, 5000, 1000, ["fa", "y", "fa", "y", "fa"], ["vcp"] * 4, "fa", ["y"])
    m12 = pmos(sheet, 12100, b8, 5000, 1000, ["fb", "x", "fb", "x", "fb"], ["vcp"] * 4, "fb", ["x"])
    mpc = pmos(sheet, 19100, b8, 1000, 3000, ["vdda", "vcp"], ["vcp"], "vdda")

    # Place the folding sources in common centroid, and the output source
    b9 = m11["top"] + 3000
    sources = pmos(sheet, 0, b9, 12500, 2000,
                   ["vdda", "vdda", "fa", "vdda", "fb", "vdda", "fb", "vdda", "fa", "vdda", "vdda"],
                   [None] + ["vbp"] * 8 + [None], "vdda", ["fa", "fb"])
    m6 = pmos(sheet, 28000, b9, 12500, 1000, ["vdda", "out"] * 2 + ["vdda"], ["vbp"] * 4, "vdda", ["out"])

    # Place the pMOS bias and the power-down logic
    b10 = sources["top"] + 3000
    mpb = pmos(sheet, 0, b10, 5000, 2000, ["vbp", "vdda", "vcn"], ["vbp"] * 2, "vdda", ["vcn"])
    pull = pmos(sheet, 6000, b10, 420, 20000, ["vdda", "pdb"], ["ib"], "vdda", ["pdb"])
    invp = pmos(sheet, 27500, b10, 1000, 500, ["vdda", "en"], ["pdb"], "vdda", ["en"])
    clampo = pmos(sheet, 29500, b10, 1000, 500, ["vdda", "out"], ["en"], "vdda", ["out"])
    tap_high = mpb["top"] + 1500
    well = (left - 400, well_bottom, m6["x1"] + 400, tap_high + 545)
    sheet.rect("nwell", *well)

    # Place the Miller capacitor and the zero resistor
    cap_top, cap_bottom = cap_mim_m3_1(sheet, 36000, 20000, 9000, 9000)
    rz_low, rz_high = res_high_po(sheet, 48500, 10080, 1000, 14000)

    # Draw the taps
    ground = [tap(sheet, "p", left, right, y) for y in (0, bias["top"] + 1500, load["top"] + 1500)]
    supply = [tap(sheet, "n", left, m6["x1"], y) for y in (tap_low, m11["top"] + 1500, tap_high)]

    # Give each net that crosses rows its own met3 column, 0.9 um or more from the next.
    column = {
        "vbp_top": 3000, "y": first_x(m11["tracks"]["y"]), "ib": (bias["x1"] + lines["x0"]) // 2,
        "fa": first_x(pair["tracks"]["fa"]), "vbp": 11300, "vcp": 12500,
        "fb": last_x(sources["tracks"]["fb"]), "vcn": 14800, "x": last_x(m12["tracks"]["x"]),
        "tsrc": first_x(m5c["tracks"]["tsrc"]), "pdb": first_x(pull["tracks"]["pdb"]),
        "out": last_x(m7["tracks"]["out"]), "pdb_clamp": clamp["x0"] + 700, "en": 50500,
    }

    # Route vss
    spine = 1500
    wire(sheet, "m1", -spine, ground[0].bottom, -spine, ground[2].top, 600)
    sheet.rect("m1", left, ground[0].top, mnn["x1"], bias["source"].top)
    sheet.rect("m1", left, ground[1].top, clamp["x1"], load["source"].top)

    # Route vdda
    wire(sheet, "m1", -spine, supply[0].bottom, -spine, supply[-1].top, 600)
    sheet.rect("m1", mpc["x0"], supply[0].top, mpc["x1"], mpc["source"].top)
    sheet.rect("m1", -spine, sources["source"].bottom, m6["x1"], sources["source"].top)
    sheet.rect("m1", -spine, mpb["source"].bottom, clampo["x1"], mpb["source"].top)

    # Route tail
    sheet.rect("m1", pair["x0"], pair["source"].bottom, m5c["x1"], pair["source"].top)

    # Route ib
    ib_bias = strip_y(bias["gates"][0][1])
    ib_lines = strip_y(lines["gates"][0][1])
    x_ib = column["ib"]
    path(sheet, "m1", [(bias["gates"][0][1].right, ib_bias), (x_ib, ib_bias), (x_ib, ib_lines),
                       (lines["gates"][0][1].left, ib_lines)], 320)
    ib_pull = strip_y(pull["gates"][0][1])
    via(sheet, x_ib, ib_bias, 1, 3)
    via(sheet, x_ib, ib_pull, 1, 3)
    wire(sheet, "m3", x_ib, ib_bias, x_ib, ib_pull, 400)

    # Route tsrc
    tsrc_bias = strip_y(bias["tracks"]["tsrc"])
    tsrc_cascode = strip_y(m5c["tracks"]["tsrc"])
    x_tsrc = column["tsrc"]
    wire(sheet, "m2", last_x(bias["tracks"]["tsrc"]), tsrc_bias, x_tsrc, tsrc_bias, 320)
    via(sheet, x_tsrc, tsrc_bias, 2, 3)
    via(sheet, x_tsrc, tsrc_cascode, 2, 3)
    wire(sheet, "m3", x_tsrc, tsrc_bias, x_tsrc, tsrc_cascode, 400)

    # Route vbp
    vbp_lines = strip_y(lines["tracks"]["vbp"])
    vbp_sources = strip_y(sources["gates"][0][1])
    vbp_mpb = strip_y(mpb["gates"][0][1])
    x_vbp, x_top = column["vbp"], column["vbp_top"]
    wire(sheet, "m2", first_x(lines["tracks"]["vbp"]), vbp_lines, x_vbp, vbp_lines, 320)
    via(sheet, x_vbp, vbp_lines, 2, 3)
    via(sheet, x_vbp, vbp_sources, 1, 3)
    wire(sheet, "m3", x_vbp, vbp_lines, x_vbp, vbp_sources, 400)
    sheet.rect("m1", sources["gates"][0][1].right, vbp_sources - 160, m6["gates"][0][1].left, vbp_sources + 160)
    via(sheet, x_top, vbp_sources, 1, 3)
    via(sheet, x_top, vbp_mpb, 1, 3)
    wire(sheet, "m3", x_top, vbp_sources, x_top, vbp_mpb, 400)

    # Route vcp
    vcp_lines = strip_y(lines["tracks"]["vcp"])
    vcp_cascode = strip_y(m11["gates"][0][1])
    vcp_mpc = strip_y(mpc["gates"][0][1])
    x_vcp = column["vcp"]
    wire(sheet, "m2", first_x(lines["tracks"]["vcp"]), vcp_lines, x_vcp, vcp_lines, 320)
    via(sheet, x_vcp, vcp_lines, 2, 3)
    via(sheet, x_vcp, vcp_cascode, 1, 3)
    wire(sheet, "m3", x_vcp, vcp_lines, x_vcp, vcp_cascode, 400)
    sheet.rect("m1", m11["gates"][0][1].right, vcp_cascode - 160, m12["gates"][0][1].left, vcp_cascode + 160)
    x_from, x_to = m12["x1"] - 550, mpc["x0"] + 1900
    via(sheet, x_from, vcp_cascode, 1, 2)
    via(sheet, x_to, vcp_mpc, 1, 2)
    path(sheet, "m2", [(x_from, vcp_cascode), (x_to, vcp_cascode), (x_to, vcp_mpc)], 320)

    # Route vcn
    vcn_mpb = strip_y(mpb["tracks"]["vcn"])
    vcn_mnn = strip_y(mnn["gates"][0][1])
    vcn_cascode = strip_y(m5c["gates"][0][1])
    x_vcn, x_gate = column["vcn"], m5c["x0"] + 600
    wire(sheet, "m2", first_x(mpb["tracks"]["vcn"]), vcn_mpb, x_vcn, vcn_mpb, 320)
    via(sheet, x_vcn, vcn_mpb, 2, 3)
    via(sheet, x_vcn, vcn_mnn, 1, 3)
    via(sheet, x_vcn, vcn_cascode, 2, 3)
    wire(sheet, "m3", x_vcn, vcn_mnn, x_vcn, vcn_mpb, 400)
    via(sheet, x_gate, vcn_cascode, 1, 2)
    wire(sheet, "m2", x_vcn, vcn_cascode, x_gate, vcn_cascode, 320)

    # Route fa and fb
    for net, cascode in (("fa", m11), ("fb", m12)):
        x_net = column[net]
        low = strip_y(pair["tracks"][net])
        mid = strip_y(cascode["source"])
        high = strip_y(sources["tracks"][net])
        via(sheet, x_net, low, 2, 3)
        via(sheet, x_net, mid, 1, 3)
        via(sheet, x_net, high, 2, 3)
        wire(sheet, "m3", x_net, low, x_net, high, 400)

    # Route y
    y_load = strip_y(load["gates"][0][1])
    y_cascode = strip_y(m11["tracks"]["y"])
    x_y = column["y"]
    via(sheet, x_y, y_load, 1, 3)
    via(sheet, x_y, y_cascode, 2, 3)
    wire(sheet, "m3", x_y, y_load, x_y, y_cascode, 400)

    # Route x
    load_y = strip_y(load["tracks"]["x"])
    line_y = strip_y(load["gates"][0][1])
    clamp_y = strip_y(clamp["tracks"]["x"])
    cascode_y = strip_y(m12["tracks"]["x"])
    rz_y, rz_x = strip_y(rz_low), (rz_low.left + rz_low.right) // 2
    load_x, gate_x, clamp_x = last_x(load["tracks"]["x"]), (m7["x0"] + m7["x1"]) // 2, first_x(clamp["tracks"]["x"])
    path(sheet, "m2", [(load_x, load_y), (load_x, line_y), (rz_x, line_y), (rz_x, rz_y)], 320)
    wire(sheet, "m2", clamp_x, line_y, clamp_x, clamp_y, 320)
    via(sheet, gate_x, line_y, 1, 2)
    via(sheet, rz_x, rz_y, 1, 2)
    via(sheet, column["x"], line_y, 2, 3)
    via(sheet, column["x"], cascode_y, 2, 3)
    wire(sheet, "m3", column["x"], line_y, column["x"], cascode_y, 400)

    # Route cc
    cc_y = strip_y(rz_high)
    wire(sheet, "m3", cap_bottom.right, cc_y, rz_x, cc_y, 400)
    via(sheet, rz_x, cc_y, 1, 3)

    # Route out
    x_out = column["out"]
    out_low = strip_y(m7["tracks"]["out"])
    out_mid = strip_y(m6["tracks"]["out"])
    out_high = strip_y(clampo["tracks"]["out"])
    wire(sheet, "m2", first_x(clampo["tracks"]["out"]), out_high, x_out, out_high, 320)
    for y in (out_low, out_mid, out_high):
        via(sheet, x_out, y, 2, 3)
    wire(sheet, "m3", x_out, out_low, x_out, out_high, 400)
    out_cap = strip_y(cap_top)
    via(sheet, x_out, out_cap, 3, 4)
    wire(sheet, "m4", x_out, out_cap, cap_top.left, out_cap, 1000)

    # Route pdb
    pdb_bias = strip_y(bias["tracks"]["pdb"])
    pdb_clamp = strip_y(clamp["gates"][0][1])
    pdb_pull = strip_y(pull["tracks"]["pdb"])
    pdb_invp = strip_y(invp["gates"][0][1])
    x_pull, x_clamp = column["pdb"], column["pdb_clamp"]
    x_invp = invp["x0"] + SD + 250
    wire(sheet, "m2", first_x(bias["tracks"]["pdb"]), pdb_bias, x_clamp, pdb_bias, 320)
    via(sheet, x_clamp, pdb_bias, 2, 3)
    via(sheet, x_clamp, pdb_clamp, 1, 3)
    wire(sheet, "m3", x_clamp, pdb_bias, x_clamp, pdb_clamp, 400)
    via(sheet, x_pull, pdb_bias, 2, 3)
    via(sheet, x_pull, pdb_pull, 2, 3)
    via(sheet, x_invp, pdb_invp, 1, 3)
    path(sheet, "m3", [(x_pull, pdb_bias), (x_pull, pdb_pull), (x_invp, pdb_pull), (x_invp, pdb_invp)], 400)

    # Route en
    en_invp = strip_y(invp["tracks"]["en"])
    en_clampo = strip_y(clampo["gates"][0][1])
    en_clamp = strip_y(clamp["tracks"]["en"])
    x_en, x_drop, x_gate = column["en"], invp["x1"] + 420, clampo["x0"] + 400
    path(sheet, "m2", [(first_x(invp["tracks"]["en"]), en_invp), (x_gate, en_invp), (x_gate, en_clampo)], 320)
    via(sheet, x_gate, en_clampo, 1, 2)
    via(sheet, x_drop, en_invp, 2, 4)
    wire(sheet, "m4", x_drop, en_invp, x_en, en_invp, 400)
    via(sheet, x_en, en_invp, 3, 4)
    wire(sheet, "m3", x_en, en_clamp, x_en, en_invp, 400)
    via(sheet, x_en, en_clamp, 2, 3)
    wire(sheet, "m2", first_x(clamp["tracks"]["en"]), en_clamp, x_en, en_clamp, 320)

    # Join the inp halves of the pair
    inp_y = strip_y(pair["gates"][0][1])
    inp_left, inp_right = pair["gates"][0][1], pair["gates"][2][1]
    x_left, x_right = inp_left.left + 1120, inp_right.right - 1110
    via(sheet, x_left, inp_y, 1, 2)
    via(sheet, x_right, inp_y, 1, 2)
    wire(sheet, "m2", x_left, inp_y, x_right, inp_y, 320)

    # Label the ports
    label(sheet, "m1", -spine, 5000, "vss")
    label(sheet, "m1", -spine, 30000, "vdda")
    label(sheet, "m3", x_ib, 20000, "ib")
    label(sheet, "m3", x_out, 20000, "out")
    label(sheet, "m2", x_left + 3300, inp_y, "inp")
    label(sheet, "m1", x_left + 4300, inp_y, "inn")

    finish(sheet, (left - 1000, -800, right + 700, tap_high + 1200))
    return sheet.cell


def gb_rect_pair(layout):
    sheet = Sheet(layout, "gb_rect_pair")

    # Place M2A M1A M1B M2B M2B M1B M1A M2A in one row, two 10 um fingers a
    # device, so A and B share one centroid. Each X is one strip shared by its
    # M1 source and M2 drain, the least junction that X can have.
    w, l = 10000, 500
    pitch = l + SD
    nets = ["vlift", "vlift", "xa", "irect", "xb", "vlift", "xb", "irect", "xa", "vlift", "vlift"]
    gates = [None, "xa", "vb1", "vb1", "xb", "xb", "vb1", "vb1", "xa", None]
    x, y = 0, 0
    top = y + w
    width = len(gates) * pitch + SD
    sheet.regions["ndiff"].insert(sheet.rect("diff", x, y, x + width, top))
    centre = {j: x + SD // 2 + j * pitch for j in range(len(nets))}
    finger = {i: x + SD + i * pitch for i in range(len(gates))}

    # Contact the strips; the diode strips and the outer vlift strips reach up to their gate bars
    upper = top + 645
    strips = {}
    for j, net in enumerate(nets):
        reaches_up = net in ("xa", "xb") or j in (0, len(nets) - 1)
        strips[j] = column(sheet, centre[j], y, top, high=upper if reaches_up else None)

    # Draw the fingers: vb1 contacted below the row, X gates and dummies above
    low_bar, high_bar = y - 485, top + 485
    for i, gate in enumerate(gates):
        px = finger[i]
        if gate == "vb1":
            sheet.rect("poly", px, low_bar, px + l, top + 130)
        else:
            sheet.rect("poly", px, y - 130, px + l, high_bar)

    # Join each run of fingers with a bar, and each diode bar to its strips
    vb1_bars = [gate_bar(sheet, finger[i], finger[i + 1] + l, low_bar) for i in (2, 6)]
    ground_left = gate_bar(sheet, finger[0], finger[0] + l, high_bar)
    ground_right = gate_bar(sheet, finger[9], finger[9] + l, high_bar)
    xa_left = gate_bar(sheet, finger[1], finger[1] + l, high_bar)
    xa_right = gate_bar(sheet, finger[8], finger[8] + l, high_bar)
    xb_mid = gate_bar(sheet, finger[4], finger[5] + l, high_bar)
    sheet.rect("m1", centre[0] - 115, top + 325, ground_left.right, top + 645)
    sheet.rect("m1", ground_right.left, top + 325, centre[10] + 115, top + 645)
    sheet.rect("m1", xa_left.left, top + 325, centre[2] + 115, top + 645)
    sheet.rect("m1", centre[8] - 115, top + 325, xa_right.right, top + 645)
    sheet.rect("m1", centre[4] - 115, top + 325, centre[6] + 115, top + 645)

    # Route vb1 along one strip under the row
    vb1 = sheet.rect("m1", vb1_bars[0].left, low_bar - 160, vb1_bars[1].right, low_bar + 160)

    # Route XA and XB alike: one met2 line each, of equal length, over the row
    xa_y, xb_y = top + 1300, top + 1760
    left, right = centre[1], centre[9]
    for cx in (centre[2], centre[8]):
        sheet.rect("m1", cx - 115, top + 325, cx + 115, xa_y + 160)
        via(sheet, cx, xa_y, 1, 2)
    xa = wire(sheet, "m2", left, xa_y, right, xa_y, 320)
    sheet.rect("m1", centre[5] - 115, top + 325, centre[5] + 115, xb_y + 160)
    via(sheet, centre[5], xb_y, 1, 2)
    xb = wire(sheet, "m2", left, xb_y, right, xb_y, 320)

    # Route irect and vlift on met2 tracks across the row
    irect_y, vlift_y = y + 7000, y + 3000
    for j, net in enumerate(nets):
        if net == "irect":
            via(sheet, centre[j], irect_y, 1, 2)
        if net == "vlift":
            via(sheet, centre[j], vlift_y, 1, 2)
    irect = wire(sheet, "m2", centre[3], irect_y, centre[7], irect_y, 320)
    vlift = wire(sheet, "m2", centre[0], vlift_y, centre[10], vlift_y, 320)

    # Draw the substrate taps and their ring
    x_low, x_high = x - 1500, x + width + 1500
    below = tap(sheet, "p", x_low, x_high, y - 1500)
    above = tap(sheet, "p", x_low, x_high, xb_y + 800)
    sheet.rect("m1", x_low, below.bottom, x_low + 320, above.top)
    sheet.rect("m1", x_high - 320, below.bottom, x_high, above.top)

    # Label the ports
    label(sheet, "m2", left + 200, xa_y, "xa")
    label(sheet, "m2", left + 200, xb_y, "xb")
    label(sheet, "m2", (irect.left + irect.right) // 2, irect_y, "irect")
    label(sheet, "m2", vlift.left + 200, vlift_y, "vlift")
    label(sheet, "m1", (vb1.left + vb1.right) // 2, low_bar, "vb1")
    label(sheet, "m1", x_low + 160, y + 5000, "vss")

    finish(sheet, (x_low - 700, y - 2300, x_high + 700, xb_y + 1600))
    return sheet.cell


def gb_mirror_res(layout):
    sheet = Sheet(layout, "gb_mirror_res")

    # Place six equal units in one row: a dummy, R1 R2 R2 R1, a dummy
    w, l = 2000, 11000
    pitch = w + 1500
    roles = ["dummy", "r1", "r2", "r2", "r1", "dummy"]
    heads = [res_high_po(sheet, k * pitch, 0, w, l) for k in range(len(roles))]
    mid = lambda k: (heads[k][0].left + heads[k][0].right) // 2
    low_y = strip_y(heads[0][0])
    high_y = strip_y(heads[0][1])

    # Join vdda across the upper heads of R1's and R2's first units
    vdda = sheet.rect("m1", heads[1][1].left, heads[1][1].bottom, heads[2][1].right, heads[1][1].top)

    # Join r2mid below the inner units, and r1mid under the row on met2
    sheet.rect("m1", heads[2][0].left, heads[2][0].bottom, heads[3][0].right, heads[2][0].top)
    r1_y = heads[0][0].bottom - 900
    for k in (1, 4):
        sheet.rect("m1", mid(k) - 160, r1_y - 160, mid(k) + 160, heads[k][0].top)
        via(sheet, mid(k), r1_y, 1, 2)
    wire(sheet, "m2", mid(1), r1_y, mid(4), r1_y, 400)

    # Bring n1 and n2 up from the upper heads of the last units
    out_y = heads[0][1].top + 900
    n2 = sheet.rect("m1", mid(3) - 160, heads[3][1].bottom, mid(3) + 160, out_y + 160)
    n1 = sheet.rect("m1", mid(4) - 160, heads[4][1].bottom, mid(4) + 160, out_y + 160)

    # Tie both dummies to vss, and ring the row with a substrate tap
    x_low, x_high = heads[0][0].left - 1800, heads[5][0].right + 1800
    below = tap(sheet, "p", x_low, x_high, r1_y - 1000)
    above = tap(sheet, "p", x_low, x_high, out_y + 1000)
    sheet.rect("m1", x_low, below.bottom, x_low + 320, above.top)
    sheet.rect("m1", x_high - 320, below.bottom, x_high, above.top)
    for k in (0, 5):
        for head in heads[k]:
            sheet.rect("m1", head.left, head.bottom, head.right, head.top)
        edge = x_low if k == 0 else x_high - 320
        reach = x_low + 320 if k == 0 else x_high
        for head in heads[k]:
            sheet.rect("m1", min(edge, head.left), strip_y(head) - 160, max(reach, head.right), strip_y(head) + 160)

    # Label the ports
    label(sheet, "m1", (vdda.left + vdda.right) // 2, strip_y(vdda), "vdda")
    label(sheet, "m1", mid(4), out_y, "n1")
    label(sheet, "m1", mid(3), out_y, "n2")
    label(sheet, "m1", x_low + 160, low_y, "vss")

    finish(sheet, None)
    return sheet.cell


CELLS = {"gb_rect_pair": gb_rect_pair, "gb_mirror_opamp": gb_mirror_opamp, "gb_mirror_res": gb_mirror_res,
         "gb_ota": gb_ota, "gb_integrator": gb_integrator}


def drawer(name):
    """The drawing function of a cell: one of the above, or the one of the same name in layout/NAME.py."""
    if name in CELLS:
        return CELLS[name]
    if not os.path.isfile(os.path.join(os.path.dirname(os.path.abspath(__file__)), name + ".py")):
        sys.exit("unknown cell %s" % name)
    return getattr(importlib.import_module(name), name)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: gb_core.py OUTDIR [CELL ...]")
    outdir = argv[1]
    names = argv[2:] or list(CELLS)
    os.makedirs(outdir, exist_ok=True)
    for name in names:
        draw = drawer(name)
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        target = os.path.join(outdir, name + ".gds")
        layout.write(target)
        box = cell.dbbox()
        print("%s: %.2f x %.2f um, written to %s" % (name, box.width(), box.height(), target))


if __name__ == "__main__":
    main(sys.argv)
