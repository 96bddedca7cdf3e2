# gopburst integrator layout

from gb_devices import SD, Sheet, finish, label, nmos, strip_y, tap, via, wire

UNIT = 27600
PITCH_X = UNIT + 2000
GAP_EDGE, GAP_CHANNEL, GAP_CENTRE = 2000, 11000, 3000
TRACK_PITCH = 900
SPINE_PITCH = 1200
SWITCH_PITCH = 13500

# Banks by column in the four active rows, bottom to top. Each bank has one unit
# in every row, as two pairs placed point-symmetrically about the grid's centre.
BANKS = [
    [c for c in range(8)],
    [(c + 4) % 8 for c in range(8)],
    [(11 - c) % 8 for c in range(8)],
    [7 - c for c in range(8)],
]


def mim_unit(sheet, x, y, w):
    """Draw a square cap_mim_m3_1 unit whose top plate is contacted by a met4 comb.

    Magic counts met4 over the top plate as coupling to the bottom plate, about
    66 fF a unit with a full met4 plate, though the top plate shields it. A comb
    of five stripes and a spine down the middle cuts that to about 36 fF. Wider
    gaps between the stripes cut it further but raise what Magic puts between
    VOUT and VSS, from 90 to 140 fF with three stripes, which peak mode pays for.
    """
    sheet.rect("capm", x, y, x + w, y + w)
    sheet.rect("m3", x - 140, y - 140, x + w + 140, y + w + 140)
    mid = x + w // 2
    sheet.rect("m4", mid - 1000, y + 100, mid + 1000, y + w - 100)
    for k in range(5):
        cy = y + 1800 + k * 6000
        sheet.cuts("via3", x + 200, cy - 300, x + w - 200, cy + 300, 200, 200)
        sheet.rect("m4", x + 100, cy - 500, x + w - 100, cy + 500)


def grid_rows():
    # Return the lower edge of every row of units, dummy rows included
    rows, y = [], 0
    for gap in (GAP_EDGE, GAP_CHANNEL, GAP_CENTRE, GAP_CHANNEL, GAP_EDGE, None):
        rows.append(y)
        if gap is not None:
            y += UNIT + gap
    return rows


def gb_integrator(layout):
    sheet = Sheet(layout, "gb_integrator")
    rows = grid_rows()
    columns = [k * PITCH_X for k in range(10)]
    top_edge = rows[-1] + UNIT
    right_edge = columns[-1] + UNIT
    centre_y = top_edge // 2

    # Place the 60 units: a ring of dummies around 32 active units
    units = {}
    for r, y in enumerate(rows):
        for c, x in enumerate(columns):
            mim_unit(sheet, x, y, UNIT)
            units[r, c] = (x, y)

    # Draw a met3 ring on VSS that abuts the dummies' bottom plates and joins both switch groups
    ring = 3000
    inner = (-140, -140, right_edge + 140, top_edge + 140)
    outer = (inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[3] + ring)
    sheet.rect("m3", outer[0], outer[1], inner[0], outer[3])
    sheet.rect("m3", inner[2], outer[1], outer[2], outer[3])
    sheet.rect("m3", outer[0], outer[1], outer[2], inner[1])
    sheet.rect("m3", outer[0], inner[3], outer[2], outer[3])
    ring_left, ring_right = outer[0] + ring // 2, inner[2] + ring // 2
    ring_bottom, ring_top = outer[1] + ring // 2, inner[3] + ring // 2

    # Tie each dummy's top plate to the ring, so that LVS drops it as a shorted dummy
    for (r, c), (x, y) in units.items():
        if 1 <= r <= 4 and 1 <= c <= 8:
            continue
        mid_x, mid_y = x + UNIT // 2, y + UNIT // 2
        if c == 0:
            wire(sheet, "m4", ring_left, mid_y, x + 1000, mid_y, 2000)
            via(sheet, ring_left, mid_y, 3, 4)
        elif c == 9:
            wire(sheet, "m4", x + UNIT - 1000, mid_y, ring_right, mid_y, 2000)
            via(sheet, ring_right, mid_y, 3, 4)
        elif r == 0:
            wire(sheet, "m4", mid_x, ring_bottom, mid_x, y + 1000, 2000)
            via(sheet, mid_x, ring_bottom, 3, 4)
        elif r == 5:
            wire(sheet, "m4", mid_x, y + UNIT - 1000, mid_x, ring_top, 2000)
            via(sheet, mid_x, ring_top, 3, 4)

    # Join the active top plates to VOUT on met4 across the channels and the centre gap
    for c in range(1, 9):
        mid_x = columns[c] + UNIT // 2
        for low, high in ((1, 2), (2, 3), (3, 4)):
            wire(sheet, "m4", mid_x, rows[low] + UNIT - 1000, mid_x, rows[high] + 1000, 2000)
    vout_bar = (columns[1] + UNIT // 2, columns[8] + UNIT // 2)
    wire(sheet, "m4", vout_bar[0], centre_y, vout_bar[1], centre_y, 2000)

    # Place the bank spines right of the ring and the bank switches right of them
    spine_x = [outer[2] + 1750 + k * SPINE_PITCH for k in range(8)]
    switch_x = spine_x[-1] + 1750
    channel_a = rows[1] + UNIT
    track_a = [channel_a + 1900 + k * TRACK_PITCH for k in range(8)]
    track_b = [top_edge - y for y in track_a]

    # Drop each active unit's bottom plate to its bank's track with a met3 tab
    track_start = {}
    for row, banks in enumerate(BANKS):
        r = row + 1
        for col, bank in enumerate(banks):
            x, y = columns[col + 1], rows[r]
            lower_channel = row in (1, 3)
            tab_x = x + (6000 if row in (0, 3) else UNIT - 6000)
            track_y = (track_a if row < 2 else track_b)[bank]
            edge = y + 500 if lower_channel else y + UNIT - 500
            wire(sheet, "m3", tab_x, edge, tab_x, track_y, 500)
            via(sheet, tab_x, track_y, 2, 3)
            key = (bank, row < 2)
            track_start[key] = min(track_start.get(key, tab_x), tab_x)

    # Run each bank's tracks out to its spine
    for bank in range(8):
        x_spine = spine_x[bank]
        for in_a, track_y in ((True, track_a[bank]), (False, track_b[bank])):
            wire(sheet, "m2", track_start[bank, in_a], track_y, x_spine, track_y, 500)
            via(sheet, x_spine, track_y, 2, 3)
        wire(sheet, "m3", x_spine, track_a[bank], x_spine, track_b[bank], 500)

    # Place the bank switches, four 10 um fingers at 1 um each, with a substrate tap under each
    first_switch = centre_y - 4 * SWITCH_PITCH
    for bank in range(8):
        y = first_switch + bank * SWITCH_PITCH
        net = "b%d" % bank
        nets = ["vss", net] * 2 + ["vss"]
        switch = nmos(sheet, switch_x, y, 10000, 1000, nets, ["bank%d" % bank] * 4, "vss", [net])
        stub_y = strip_y(switch["tracks"][net])
        wire(sheet, "m2", spine_x[bank], stub_y, switch["tracks"][net].right - 185, stub_y, 320)

        # Run the spine on to the stub where the switch lies beyond the bank's tracks
        low, high = sorted((track_a[bank], track_b[bank]))
        if not low <= stub_y <= high:
            end = low if stub_y < low else high
            wire(sheet, "m3", spine_x[bank], stub_y, spine_x[bank], end, 500)
        via(sheet, spine_x[bank], stub_y, 2, 3)
        tap_y = y - 1100
        tap(sheet, "p", switch_x - 500, switch["x1"] + 500, tap_y)
        sheet.rect("m1", switch["x0"], tap_y, switch["x1"], switch["source"].top)
        wire(sheet, "m1", ring_right, tap_y, switch_x, tap_y, 320)
        via(sheet, ring_right, tap_y, 1, 3)
        gate = switch["gates"][0][1]
        label(sheet, "m1", (gate.left + gate.right) // 2, strip_y(gate), "bank%d" % bank)
    switch_right = switch["x1"]

    # Place the reset switch, MSI and MSP in one row beside VOUT, MSI and MSP sharing D's strip
    steer_x, steer_w = outer[0] - 7860, 10000
    steer_y = centre_y + 10 - steer_w
    steer = nmos(sheet, steer_x, steer_y, steer_w, 500, ["pr", "d", "vout", "vss", "vout", "vss", "vout"],
                 ["peak", "integ"] + ["rst"] * 4, "vss", ["vout", "d", "pr"])
    vout_x = steer["columns"][4][1]
    via(sheet, vout_x, centre_y, 2, 4)
    vout = wire(sheet, "m4", vout_x, centre_y, vout_bar[0], centre_y, 2000)

    # Place the dump pair left of the row, MSDP's two fingers on the VSS side of MSD
    dump_x = steer_x - 1000 - (3 * (500 + SD) + SD)
    dump = nmos(sheet, dump_x, steer_y, steer_w, 500, ["ds", "vss", "ds", "d"], ["peakb", "peakb", "integb"],
                "vss", ["ds", "d"])
    d_y = strip_y(steer["tracks"]["d"])
    wire(sheet, "m2", dump["tracks"]["d"].left, d_y, steer["tracks"]["d"].right, d_y, 320)

    # Tie both rows' sources to a substrate tap and the ring
    tap_y = steer_y - 1100
    tap(sheet, "p", dump_x - 500, steer["x1"] + 500, tap_y)
    for row in (dump, steer):
        sheet.rect("m1", row["x0"], tap_y, row["x1"], row["source"].top)
    wire(sheet, "m1", steer["x1"], tap_y, ring_left, tap_y, 320)
    via(sheet, ring_left, tap_y, 1, 3)

    # Label the ports
    label(sheet, "m4", outer[0] - 1000, centre_y, "vout")
    for net in ("d", "pr"):
        track = steer["tracks"][net]
        label(sheet, "m2", (track.left + track.right) // 2, strip_y(track), net)
    for net, box in steer["gates"] + dump["gates"]:
        label(sheet, "m1", (box.left + box.right) // 2, strip_y(box), net)
    label(sheet, "m1", dump_x, tap_y, "vss")

    finish(sheet, (dump_x - 2000, outer[1] - 1000, switch_right + 2000, outer[3] + 1000))
    return sheet.cell
