import os
import sys

import klayout.db as db

sys.modules["pya"] = db
KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
DRAWING = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
       "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


class Sheet:
    """One cell being drawn, in microns."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pcells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(DRAWING[name])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))

    def via(self, lower, upper, x1, y1, x2, y2):
        """Via arrays from metal `lower` up to metal `upper` filling a box, with the metals drawn."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.cuts(VIAS[level], x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05, 0.19, 0.29)  # V*.b1 in arrays

    def cuts(self, name, x1, y1, x2, y2, size, space):
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
        x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
        y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(name, x, y, x + size, y + size)

    def top_via(self, x1, y1, x2, y2):
        """Metal5 to TopMetal1 through TopVia1 over a box."""
        self.box("Metal5", x1, y1, x2, y2)
        self.box("TopMetal1", x1, y1, x2, y2)
        self.cuts("TopVia1", x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42, 0.42, 0.42)

    def port(self, net, metal, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.cell.shapes(self.layer(PIN[metal])).insert(db.DBox(x1, y1, x2, y2))
        self.cell.shapes(self.layer(TEXT[metal])).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# MOS
FINGER_PITCH = 0.51    # gate pitch of the kit's MOS PCell at L = 0.13 um
STRIP = (0.07, 0.23)   # Metal1 contact strip of a diffusion, from its left edge


def mos(sheet, kind, x, y, w, l, ng):
    """A kit MOS at (x, y) with its gates joined by a poly bar above the active.

    Returns the x centres of the diffusion strips (left to right, source first),
    the finger width and the y of the gate Metal1 bar's centre.
    """
    cell = sheet.pcell(kind, model=f"sg13_lv_{kind}", w=f"{w}u", l=f"{l}u", ng=ng)
    sheet.place(cell, x, y)
    finger = w / ng
    pitch = l + 0.38
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
    bar_low = y + finger + 0.12
    sheet.box("GatPoly", gates[0] - 0.15, bar_low, gates[-1] + 0.15, bar_low + 0.40)
    for gx in gates:
        sheet.box("Cont", gx - 0.08, bar_low + 0.14, gx + 0.08, bar_low + 0.30)
    sheet.box("Metal1", gates[0] - 0.13, bar_low + 0.09, gates[-1] + 0.13, bar_low + 0.35)
    return strips, finger, bar_low + 0.22


def strap(sheet, strips, y1, y2, x_from, x_to):
    """Via1 from every diffusion strip to a Metal2 bar between y1 and y2."""
    for sx in strips:
        sheet.box("Metal1", sx - 0.125, y1, sx + 0.125, y2)
        sheet.cuts("Via1", sx - 0.095, y1 + 0.05, sx + 0.095, y2 - 0.05, 0.19, 0.22)
    sheet.box("Metal2", x_from, y1, x_to, y2)


# IF LOAD
RES_W, RES_L = 3.0, 1.76   # two series halves a side, 175 ohm each
RES_PITCH = 4.0


def draw_if_load(layout):
    sheet = Sheet(layout, "if_load")

    # RESISTORS
    # Row D A1 B1 B2 A2 D: each side is two series halves about a common
    # centre, with a dummy at each end shorted to vdd.
    half = sheet.pcell("rppd", model="res_rppd", w=f"{RES_W}u", l=f"{RES_L}u", b="0")
    left = [i * RES_PITCH for i in range(6)]
    for x in left:
        sheet.place(half, x, 0)
    low = (-0.43, -0.13)            # contact heads, Metal1
    high = (RES_L + 0.13, RES_L + 0.43)

    def head(i, y):
        return left[i] + 0.02, y[0], left[i] + RES_W - 0.02, y[1]

    # vdd bus on Metal2 below the row, to the dummies and the first halves
    bus = (low[0] - 2.0, low[0] - 0.8)
    sheet.box("Metal2", left[0] - 3.0, bus[0], left[5] + RES_W, bus[1])
    for i in (0, 1, 2, 5):
        x1, y1, x2, y2 = head(i, low)
        sheet.via("Metal1", "Metal2", x1, y1, x2, y2)
        sheet.box("Metal2", x1, bus[0], x2, y2)
    for i in (0, 5):
        sheet.box("Metal1", left[i] + 0.02, low[0], left[i] + 0.5, high[1])

    # middle nodes: n halves side by side in Metal1, p halves over them in Metal2
    sheet.box("Metal1", left[2] + 0.02, high[0], left[3] + RES_W - 0.02, high[1])
    for i in (1, 4):
        x1, y1, x2, y2 = head(i, high)
        sheet.via("Metal1", "Metal2", x1, y1, x2, y2)
        sheet.box("Metal2", x1, y1, x1 + 0.8, high[1] + 1.4)
    sheet.box("Metal2", left[1] + 0.02, high[1] + 0.8, left[4] + 0.8, high[1] + 1.4)

    # outputs: Metal3 down from the second halves, if_n right on Metal3, if_p left on Metal4
    run_y = {"if_p": (low[0] - 4.6, low[0] - 3.6), "if_n": (low[0] - 6.2, low[0] - 5.2)}
    for i, net in ((3, "if_n"), (4, "if_p")):
        x1, y1, x2, y2 = head(i, low)
        sheet.via("Metal1", "Metal3", x1, y1, x2, y2)
        sheet.box("Metal3", x1, run_y[net][0], x1 + 1.0, y2)
    sheet.via("Metal3", "Metal4", left[4] + 0.02, run_y["if_p"][0], left[4] + 1.02, run_y["if_p"][1])

    # SUBSTRATE TIE
    tap = sheet.pcell("ptap1", w="2u", l="1u")
    sheet.place(tap, left[5] + RES_W + 2.0, -1.2)
    sheet.port("vss", "Metal1", left[5] + RES_W + 2.1, -1.1, left[5] + RES_W + 2.9, 0.7)

    # CAPACITORS
    # cap_p and cap_n to vdd in the upper row, the bridge halves below them,
    # mirrored about the centre line. Top plates are TopMetal1, bottom plates Metal5.
    centre = (left[0] + left[5] + RES_W) / 2
    big, small, gap, trunk = 31.6, 18.26, 8.0, 4.0
    small_y = high[1] + 8.0
    big_y = small_y + small + gap
    cap_big = sheet.pcell("cmim", model="cap_cmim", w=f"{big}u", l=f"{big}u")
    cap_small = sheet.pcell("cmim", model="cap_cmim", w=f"{small}u", l=f"{small}u")
    for net, side in (("if_p", -1), ("if_n", 1)):
        x_big = centre + gap / 2 if side > 0 else centre - gap / 2 - big
        x_small = centre + gap / 2 if side > 0 else centre - gap / 2 - small
        sheet.place(cap_big, x_big, big_y)
        sheet.place(cap_small, x_small, small_y)

        # top plates out to a TopMetal1 trunk on the outer edge
        outer = centre + side * (gap / 2 + big + 3.0)
        trunk_x = sorted((outer, outer + side * trunk))
        for x_cap, width in ((x_big, big), (x_small, small)):
            y_cap = big_y if width == big else small_y
            inner = x_cap + width - 2 if side > 0 else x_cap + 2
            sheet.box("TopMetal1", min(inner, trunk_x[0]), y_cap + 2, max(inner, trunk_x[1]), y_cap + 6)
        foot = (run_y["if_n"][0] - 1.0, run_y["if_p"][1] + 1.0)
        sheet.box("TopMetal1", trunk_x[0], foot[0], trunk_x[1], big_y + 6)
        sheet.top_via(trunk_x[0], foot[0], trunk_x[1], foot[1])
        sheet.via("Metal3", "Metal5", trunk_x[0], foot[0], trunk_x[1], foot[1])
        sheet.port(net, "TopMetal1", trunk_x[0], foot[0], trunk_x[1], foot[1])
        metal = "Metal4" if net == "if_p" else "Metal3"
        start = left[4] if net == "if_p" else left[3]
        sheet.box(metal, min(start, trunk_x[0]), run_y[net][0], max(start + 1.0, trunk_x[1]), run_y[net][1])

        # bridge bottom plate: a Metal5 tab into the gap, then Metal4 under the
        # other bridge half to the far trunk
        far_outer = centre - side * (gap / 2 + big + 3.0)
        far_x = sorted((far_outer, far_outer - side * trunk))
        tab = (centre - 0.6, centre - 0.1) if side < 0 else (centre + 0.1, centre + 0.6)
        y_tab = small_y + (12.0 if side < 0 else 5.0)
        edge = x_small + small + 0.6 if side < 0 else x_small - 0.6
        sheet.box("Metal5", min(edge, tab[0]), y_tab, max(edge, tab[1]), y_tab + 2)
        sheet.via("Metal4", "Metal5", tab[0], y_tab, tab[1], y_tab + 2)
        sheet.box("Metal4", min(tab[0], far_x[0]), y_tab, max(tab[1], far_x[1]), y_tab + 2)
        sheet.via("Metal4", "Metal5", far_x[0], y_tab, far_x[1], y_tab + 2)
        sheet.top_via(far_x[0], y_tab, far_x[1], y_tab + 2)

    # vdd: both big bottom plates joined across the gap, down the left side to the bus
    spine = (left[0] - 3.0, left[0] - 1.5)
    sheet.box("Metal5", centre - gap / 2, big_y + 10, centre + gap / 2, big_y + 14)
    sheet.via("Metal3", "Metal5", centre - 1.0, big_y + 10, centre + 1.0, big_y + 14)
    sheet.box("Metal3", spine[0], big_y + 10, centre + 1.0, big_y + 12)
    sheet.box("Metal3", spine[0], bus[0], spine[1], big_y + 12)
    sheet.via("Metal2", "Metal3", spine[0], bus[0], spine[1], bus[1])
    sheet.port("vdd", "Metal2", left[0] + 0.02, bus[0], left[0] + RES_W - 0.02, bus[1])
    return sheet


# BALUN
BLOCK_W, BLOCK_L = 81.6, 40.8   # 10 pF as two halves, because one MIM may not exceed 5625 um2
COUPLE, BYPASS_CG, BYPASS, BYPASS_SINK = 36.5, 36.0, 26.0, 36.0


def draw_balun(layout):
    sheet = Sheet(layout, "balun")
    left, top = 87.0, 50.0   # CG left edge, CS top edge
    cg_right = left + 0.3 + 64 * FINGER_PITCH
    axis, cs_left = cg_right + 1.0, cg_right + 2.0
    cs_right = cs_left + 0.3 + 64 * FINGER_PITCH
    sink_bypass_x = cs_right + 8.0   # clear of the CS gate's TopMetal1 riser
    stack = (BLOCK_W + 1.8, BLOCK_W + 3.8)  # x from Metal2 up to TopMetal1

    # DC BLOCK
    # Bottom plates (rf_in) on Metal5, top plates (x) joined on TopMetal1
    block = sheet.pcell("cmim", model="cap_cmim", w=f"{BLOCK_W}u", l=f"{BLOCK_L}u")
    sheet.place(block, 0, 0)
    sheet.place(block, 0, BLOCK_L + 0.6)
    sheet.box("TopMetal1", 0.48, BLOCK_L - 0.4, BLOCK_W - 0.48, BLOCK_L + 1.0)
    sheet.port("rf_in", "Metal5", -3.6, BLOCK_L - 1.2, 0.0, BLOCK_L + 1.8)

    # CG, SINK AND CS
    # CG and CS sit either side of the axis with their centres on one line.
    # The sink hangs below the CG, and x is the Metal2 plate between them.
    cg, _, cg_gate = mos(sheet, "nmos", left, top - 2.5, 144, 0.13, 64)
    sink, _, sink_gate = mos(sheet, "nmos", left, top - 6.6, 192, 0.13, 64)
    cs, _, cs_gate = mos(sheet, "nmos", cs_left, top - 1.375, 88, 0.13, 64)
    sink_right = left + 0.3 + 64 * FINGER_PITCH
    strap(sheet, cg[1::2], top - 0.95, top - 0.35, left, cg_right)
    strap(sheet, cs[1::2], top - 0.35, top, cs_left, cs_right)
    strap(sheet, cg[0::2], top - 2.4, top - 1.8, left, cg_right)
    strap(sheet, sink[1::2], top - 4.3, top - 3.7, left, sink_right)
    strap(sheet, sink[0::2], top - 6.5, top - 5.9, left, sink_right)
    strap(sheet, cs[0::2], top - 1.325, top - 0.975, cs_left, cs_right)
    sheet.box("Metal2", stack[0], top - 4.3, sink_right, top - 1.8)

    # SUBSTRATE TIE
    tap = sheet.pcell("ptap1", w="13.4u", l="1u")
    for i in range(4):
        x = left + 0.2 + i * 13.9
        sheet.place(tap, x, top - 11.6)
        sheet.cuts("Via1", x + 0.15, top - 11.5, x + 13.25, top - 10.7, 0.19, 0.29)
    sheet.box("Metal2", left, top - 11.6, cs_right, top - 8.9)
    sheet.box("Metal2", left, top - 8.9, sink_right, top - 5.9)
    sheet.box("Metal2", cs_left, top - 11.6, cs_right, top - 0.975)
    sheet.port("vss", "Metal2", left + 1.0, top - 11.6, left + 3.0, top - 8.9)

    # BLEED
    # The da and db plates, vdd straps, taps and risers are mirror images about
    # the axis, and each bleed is centred on its own plate.
    plate = 15.66
    da_plate, db_plate = (cg_right - plate, cg_right), (cs_left, cs_left + plate)
    bleed_y = top + 1.6
    half_a, half_b = (0.3 + 14 * 0.68) / 2, (0.3 + 16 * 0.68) / 2
    bleed_a, _, bleed_gate = mos(sheet, "pmos", sum(da_plate) / 2 - half_a, bleed_y, 21, 0.3, 14)
    bleed_b, _, _ = mos(sheet, "pmos", sum(db_plate) / 2 - half_b, bleed_y, 24, 0.3, 16)
    strap(sheet, bleed_a[1::2], bleed_y + 0.1, bleed_y + 0.5, *da_plate)
    strap(sheet, bleed_b[1::2], bleed_y + 0.1, bleed_y + 0.5, *db_plate)
    # the CS sources are strapped just below the db plate
    for net, (x1, x2), bottom in (("da", da_plate, top - 0.95), ("db", db_plate, top - 0.35)):
        sheet.box("Metal2", x1, bottom, x2, bleed_y + 0.5)
        sheet.port(net, "Metal2", (x1 + x2) / 2 - 1.0, top, (x1 + x2) / 2 + 1.0, top + 1.0)

    # NWELL TIE
    tap_a, tap_b = axis - 18.54, axis + 17.54
    ntap = sheet.pcell("ntap1", w="1u", l="3u")
    source = (bleed_y + 0.95, bleed_y + 1.4)
    strap(sheet, bleed_a[0::2], *source, tap_a, cg_right)
    strap(sheet, bleed_b[0::2], *source, cs_left, tap_b + 1.0)
    for x in (tap_a, tap_b):
        sheet.place(ntap, x, bleed_y)
        sheet.cuts("Via1", x + 0.15, source[0] + 0.05, x + 0.85, source[1] - 0.05, 0.19, 0.29)
    sheet.box("NWell", tap_a - 0.5, top + 0.9, tap_b + 1.5, bleed_y + 4.0)
    sheet.port("vdd", "Metal2", tap_a, *source[:1], tap_a + 1.0, source[1])

    # bleed gates joined across the axis and up to their bypass cap
    bypass = sheet.pcell("cmim", model="cap_cmim", w=f"{BYPASS}u", l=f"{BYPASS}u")
    sheet.place(bypass, axis - BYPASS / 2, top + 12.0)
    sheet.box("Metal1", axis - 5.0, bleed_gate - 0.13, bleed_b[1] + 0.2, bleed_gate + 0.13)
    sheet.via("Metal1", "Metal5", axis - 1.0, bleed_gate - 0.13, axis + 1.0, bleed_gate + 1.87)
    sheet.top_via(axis - 1.0, bleed_gate - 0.13, axis + 1.0, bleed_gate + 1.87)
    sheet.box("TopMetal1", axis - 1.0, bleed_gate - 0.13, axis + 1.0, top + 13.0)
    sheet.port("pbleed", "Metal2", axis - 1.0, bleed_gate - 0.13, axis + 1.0, bleed_gate + 1.87)
    for x in (axis - 10.0, axis + 8.0):
        sheet.box("Metal2", x, source[0], x + 2.0, top + 11.6)
        sheet.via("Metal2", "Metal5", x, top + 9.0, x + 2.0, top + 11.6)

    # COUPLING CAP AND FEED
    # Bottom plate (x) on the x stack, top plate (cs_gate) round the CS sources to the gate.
    sheet.place(sheet.pcell("cmim", model="cap_cmim", w=f"{COUPLE}u", l=f"{COUPLE}u"), BLOCK_W + 2.4, 0)
    sheet.via("Metal2", "Metal5", stack[0], top - 4.3, stack[1], top - 1.8)
    sheet.top_via(stack[0], top - 4.3, stack[1], top - 1.8)
    sheet.box("TopMetal1", BLOCK_W - 1.0, top - 4.3, stack[1], top - 1.8)
    sheet.box("Metal5", stack[0], COUPLE, stack[1], top - 1.8)

    sheet.box("Metal1", cs_right - 0.5, cs_gate - 0.13, cs_right + 2.8, cs_gate + 0.13)
    sheet.via("Metal1", "Metal5", cs_right + 0.8, top, cs_right + 2.8, top + 2.0)
    sheet.top_via(cs_right + 0.8, top, cs_right + 2.8, top + 2.0)
    sheet.box("TopMetal1", 116.0, COUPLE - 1.5, 120.1, top - 7.0)
    sheet.box("TopMetal1", 116.0, top - 9.0, cs_right + 2.8, top - 7.0)
    sheet.box("TopMetal1", cs_right + 0.8, top - 9.0, cs_right + 2.8, top + 2.0)

    feed = sheet.pcell("rppd", model="res_rppd", w="0.5u", l="40u", b="0")
    feed_x, feed_y = cs_right + 3.86, cs_gate + 0.3
    sheet.place(feed, feed_x, feed_y)
    sheet.box("Metal1", cs_right + 2.0, cs_gate - 0.13, feed_x + 0.48, cs_gate + 0.17)
    sheet.box("Metal1", feed_x - 0.1, feed_y + 40.13, feed_x + 0.6, feed_y + 41.5)
    sheet.via("Metal1", "Metal2", feed_x - 0.1, feed_y + 40.5, feed_x + 0.6, feed_y + 41.5)
    sheet.port("ncs", "Metal2", feed_x - 0.1, feed_y + 40.5, feed_x + 0.6, feed_y + 41.5)

    # BYPASS
    # ncg runs down beside the x stack and under the coupling cap. The CG and
    # sink bypass caps share one vss bottom plate.
    sheet.place(sheet.pcell("cmim", model="cap_cmim", w=f"{BYPASS_CG}u", l=f"{BYPASS_CG}u"), 125.1, 0)
    sheet.place(sheet.pcell("cmim", model="cap_cmim", w=f"{BYPASS_SINK}u", l=f"{BYPASS_SINK}u"),
                sink_bypass_x, BYPASS_CG + 1.2)
    sheet.box("Metal1", 85.9, cg_gate - 0.13, left + 0.4, cg_gate + 0.13)
    sheet.box("Metal1", 85.9, 19.0, 86.4, cg_gate + 0.13)
    sheet.via("Metal1", "Metal2", 85.9, 19.0, 87.4, 21.0)
    sheet.box("Metal2", 85.9, 19.0, 123.8, 21.0)
    sheet.via("Metal2", "Metal5", 122.2, 19.0, 123.8, 21.0)
    sheet.top_via(122.2, 19.0, 123.8, 21.0)
    sheet.box("TopMetal1", 122.2, 19.0, 126.2, 21.0)
    sheet.port("ncg", "Metal2", 122.2, 19.0, 123.8, 21.0)

    sheet.box("Metal1", sink_right - 0.5, sink_gate - 0.13, cs_right + 1.4, sink_gate + 0.13)
    sheet.via("Metal1", "Metal2", cs_right + 0.4, sink_gate - 0.5, cs_right + 1.4, sink_gate + 0.5)
    tab = sink_bypass_x - 2.9
    sheet.box("Metal2", cs_right + 0.4, sink_gate - 0.5, tab + 1.6, sink_gate + 0.5)
    sheet.via("Metal2", "Metal5", tab, sink_gate - 1.0, tab + 1.6, sink_gate + 1.0)
    sheet.top_via(tab, sink_gate - 1.0, tab + 1.6, sink_gate + 1.0)
    sheet.box("TopMetal1", tab, sink_gate - 1.0, sink_bypass_x + 0.9, sink_gate + 1.0)
    sheet.port("nsink", "Metal2", cs_right + 0.4, sink_gate - 0.5, cs_right + 1.4, sink_gate + 0.5)

    # vss up to the sink bypass bottom plate, and across to the CG bypass one
    sheet.box("Metal2", cs_right, top - 11.6, tab + 1.6, top - 8.9)
    sheet.via("Metal2", "Metal5", tab, top - 11.6, tab + 1.6, top - 8.9)
    sheet.box("Metal5", tab, top - 11.6, sink_bypass_x + 1.0, top - 8.9)
    sheet.box("Metal5", tab, BYPASS_CG - 1.0, tab + 1.6, top - 8.9)
    return sheet


# QUAD
SWITCH_W, SWITCH_L, SWITCH_NG = 40.0, 0.13, 8
SWITCH_PITCH = 5.0
# Row A0 B90 C0 D90 D270 C180 B270 A180 as (drain, gate, source). Every switch
# position, balun drain and output has its centroid at the middle of the row,
# and the right half mirrors the left with p0 and p90 swapped for p180 and p270.
SWITCH_ROW = [("da", "p0", "if_p"), ("da", "p90", "if_n"), ("db", "p0", "if_n"), ("db", "p90", "if_p"),
              ("db", "p270", "if_p"), ("db", "p180", "if_n"), ("da", "p270", "if_n"), ("da", "p180", "if_p")]


def draw_quad(layout):
    sheet = Sheet(layout, "quad")
    row_width = SWITCH_PITCH * (len(SWITCH_ROW) - 1) + 4.38
    dummy_width, gap = 1.32, 0.62
    start, end = -dummy_width - gap - 0.6, row_width + dummy_width + gap + 0.6

    # TRUNKS
    # Drains and outputs run on Metal4 below the row, pulse lines on Metal3 above
    # it. The trunks are paired (da db, if_p if_n, p0 p180, p90 p270) with a wide
    # gap between pairs, so each couples to one neighbour and a pulse line's
    # neighbour is quiet while it switches.
    low = {"da": (-4.0, -3.0), "db": (-5.6, -4.6), "if_p": (-9.0, -8.0), "if_n": (-10.6, -9.6)}
    high = {"p0": (6.2, 7.0), "p180": (7.6, 8.4), "p90": (10.6, 11.4), "p270": (12.0, 12.8)}
    floor, ceiling = low["if_n"][0], high["p270"][1]
    for net, (y1, y2) in low.items():
        sheet.box("Metal4", start, y1, end, y2)
        sheet.port(net, "Metal4", start, y1, start + 1.0, y2)
    for net, (y1, y2) in high.items():
        sheet.box("Metal3", start, y1, end, y2)
        sheet.port(net, "Metal3", start, y1, start + 1.0, y2)

    # SWITCHES
    for slot, (drain, gate, source) in enumerate(SWITCH_ROW):
        x = slot * SWITCH_PITCH
        strips, finger, gate_y = mos(sheet, "nmos", x, 0, SWITCH_W, SWITCH_L, SWITCH_NG)
        edges = strips[0] - 0.125, strips[-1] + 0.125
        source_bar = (0.2, 1.1)
        drain_bar = (finger - 1.1, finger - 0.2)
        strap(sheet, strips[0::2], *source_bar, *edges)
        strap(sheet, strips[1::2], *drain_bar, *edges)

        # Every riser runs across all trunks to the far one, so each net sees the
        # same crossings. The drain riser is on the outer side to mirror the halves.
        outer, inner = (x + 0.8, x + 2.98) if slot < len(SWITCH_ROW) // 2 else (x + 2.98, x + 0.8)
        for rx, net, bar in ((outer, drain, drain_bar), (inner, source, source_bar)):
            sheet.via("Metal2", "Metal3", rx, bar[0], rx + 0.6, bar[1])
            sheet.box("Metal3", rx, floor, rx + 0.6, bar[1])
            sheet.via("Metal3", "Metal4", rx, low[net][0], rx + 0.6, low[net][1])

        # gate bar up to its pulse line
        gate_x = ((strips[0] + strips[1]) / 2 - 0.13, (strips[-2] + strips[-1]) / 2 + 0.13)
        sheet.box("Metal2", gate_x[0], gate_y - 0.13, gate_x[1], gate_y + 0.13)
        sheet.cuts("Via1", gate_x[0] + 0.05, gate_y - 0.095, gate_x[1] - 0.05, gate_y + 0.095, 0.19, 0.22)
        middle = x + 2.19
        sheet.box("Metal2", middle - 0.3, gate_y, middle + 0.3, ceiling)
        sheet.via("Metal2", "Metal3", middle - 0.3, high[gate][0], middle + 0.3, high[gate][1])

    # END DUMMIES
    # A two-finger dummy at each end gives the outer switches the same
    # neighbours as the inner ones. Its gate and diffusions go down to the tap.
    for x in (-dummy_width - gap, row_width + gap):
        strips, finger, gate_y = mos(sheet, "nmos", x, 0, 2 * SWITCH_W / SWITCH_NG, SWITCH_L, 2)
        for sx in strips:
            sheet.box("Metal1", sx - 0.08, -1.3, sx + 0.08, 0.0)
        sheet.box("Metal1", strips[0] - 0.08, finger - 0.2, strips[0] + 0.23, gate_y + 0.13)

    # SUBSTRATE TIE
    tap = sheet.pcell("ptap1", w=f"{row_width + 2 * (dummy_width + gap + 0.3)}u", l="0.5u")
    sheet.place(tap, -dummy_width - gap - 0.3, -1.6)
    sheet.port("vss", "Metal1", -dummy_width - gap - 0.1, -1.48, -gap, -1.22)
    return sheet


CELLS = {"balun": draw_balun, "quad": draw_quad, "if_load": draw_if_load}


def main(out, names):
    os.makedirs(out, exist_ok=True)
    for name in names or CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = CELLS[name](layout)
        layout.write(os.path.join(out, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout", sys.argv[2:])
