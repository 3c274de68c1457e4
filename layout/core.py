# Core layout
# Draws the OTA with CHin and CHout on the kit's PCells and writes build/layout/core.gds.
# Devices sit in rows, bottom-aligned; every source and drain goes down and every gate up, on
# Metal2, to a Metal3 track of its net in the channel beside the row; a net with tracks in more
# than one channel joins them on a Metal4 spine left of the rows.
# Run: klayout -zz -r layout/core.py (KLAYOUT_PATH set to the kit's klayout folder)
import os
import pya

OUT = os.environ.get("CORE_GDS", "build/layout/core.gds")
PORTS = ("inp inn cip cin vgp vgn outp outn fp fn ci1 ci1b ci2 ci2b co1 co1b co2 co2b orst "
         "itail pcas vdd vss").split()

# device table: name: (type, d, g, s, b, w, l, ng), w in um for the whole device; an array of
# the schematic is drawn as repeated units of one entry
DEV = {
    # input chopper
    "xcinp1": ("n", "inp", "ci1", "cip", "vss", 1, 0.13, 1),
    "xcipp1": ("p", "inp", "ci1b", "cip", "vdd", 1, 0.13, 1),
    "xcinn1": ("n", "inn", "ci1", "cin", "vss", 1, 0.13, 1),
    "xcipn1": ("p", "inn", "ci1b", "cin", "vdd", 1, 0.13, 1),
    "xcinp2": ("n", "inp", "ci2", "cin", "vss", 1, 0.13, 1),
    "xcipp2": ("p", "inp", "ci2b", "cin", "vdd", 1, 0.13, 1),
    "xcinn2": ("n", "inn", "ci2", "cip", "vss", 1, 0.13, 1),
    "xcipn2": ("p", "inn", "ci2b", "cip", "vdd", 1, 0.13, 1),
    # tail unit, 14 drawn
    "xptail": ("p", "tail", "itail", "vdd", "vdd", 1, 4, 1),
    # input pair: each side 30u/3u in four fingers, drawn as four 7.5u/3u units; dummy on the well
    "xpin1": ("p", "fp", "vgp", "tail", "tail", 7.5, 3, 1),
    "xpin2": ("p", "fn", "vgn", "tail", "tail", 7.5, 3, 1),
    "xdum": ("p", "tail", "tail", "tail", "tail", 7.5, 3, 1),
    # sink gate line: pmos unit into the diode
    "xpsg": ("p", "sg", "itail", "vdd", "vdd", 1, 4, 1),
    "xnsg": ("n", "sg", "sg", "vss", "vss", 2, 16, 1),
    # fold sink units, 9 a side
    "xnsp": ("n", "fp", "sg", "vss", "vss", 2, 16, 1),
    "xnsn": ("n", "fn", "sg", "vss", "vss", 2, 16, 1),
    # cmfb sink units, 4 a side
    "xncp": ("n", "fp", "cmc", "vss", "vss", 1, 4, 1),
    "xncn": ("n", "fn", "cmc", "vss", "vss", 1, 4, 1),
    # output chopper
    "xconp1": ("n", "fp", "co1", "xp", "vss", 1, 0.13, 1),
    "xcopp1": ("p", "fp", "co1b", "xp", "vdd", 1, 0.13, 1),
    "xconn1": ("n", "fn", "co1", "xn", "vss", 1, 0.13, 1),
    "xcopn1": ("p", "fn", "co1b", "xn", "vdd", 1, 0.13, 1),
    "xconp2": ("n", "fp", "co2", "xn", "vss", 1, 0.13, 1),
    "xcopp2": ("p", "fp", "co2b", "xn", "vdd", 1, 0.13, 1),
    "xconn2": ("n", "fn", "co2", "xp", "vss", 1, 0.13, 1),
    "xcopn2": ("p", "fn", "co2b", "xp", "vdd", 1, 0.13, 1),
    # regulated nmos cascodes, boosters on the fold nodes and their chopper
    "xncasp": ("n", "outp", "ngp", "xp", "vss", 4, 2, 1),
    "xncasn": ("n", "outn", "ngn", "xn", "vss", 4, 2, 1),
    "xnbp": ("n", "bp", "fp", "vss", "vss", 2, 8, 1),
    "xnbn": ("n", "bn", "fn", "vss", "vss", 2, 8, 1),
    "xpbp": ("p", "bp", "itail", "vdd", "vdd", 1, 8, 1),
    "xpbn": ("p", "bn", "itail", "vdd", "vdd", 1, 8, 1),
    "xchbp1": ("n", "bp", "co1", "ngp", "vss", 0.5, 0.13, 1),
    "xchbn1": ("n", "bn", "co1", "ngn", "vss", 0.5, 0.13, 1),
    "xchbp2": ("n", "bp", "co2", "ngn", "vss", 0.5, 0.13, 1),
    "xchbn2": ("n", "bn", "co2", "ngp", "vss", 0.5, 0.13, 1),
    # pmos cascodes, output source chopper, output source units 3 a side
    "xpcasp": ("p", "outp", "pcas", "yp", "vdd", 8, 2, 1),
    "xpcasn": ("p", "outn", "pcas", "yn", "vdd", 8, 2, 1),
    "xchsp1": ("p", "sp", "co1b", "yp", "vdd", 1, 0.13, 1),
    "xchsn1": ("p", "sn", "co1b", "yn", "vdd", 1, 0.13, 1),
    "xchsp2": ("p", "sp", "co2b", "yn", "vdd", 1, 0.13, 1),
    "xchsn2": ("p", "sn", "co2b", "yp", "vdd", 1, 0.13, 1),
    "xpldp": ("p", "sp", "itail", "vdd", "vdd", 2, 8, 1),
    "xpldn": ("p", "sn", "itail", "vdd", "vdd", 2, 8, 1),
    # common-mode sense pseudo-resistors
    "xprsp1": ("p", "msp", "msp", "outp", "msp", 0.9, 1, 1),
    "xprsp2": ("p", "msp", "msp", "cms", "msp", 0.9, 1, 1),
    "xprsn1": ("p", "msn", "msn", "outn", "msn", 0.9, 1, 1),
    "xprsn2": ("p", "msn", "msn", "cms", "msn", 0.9, 1, 1),
    # sense reset
    "xsrnp": ("n", "outp", "orst", "cms", "vss", 0.3, 0.13, 1),
    "xsrpp": ("p", "outp", "orstb", "cms", "vdd", 0.3, 0.13, 1),
    "xsrnn": ("n", "outn", "orst", "cms", "vss", 0.3, 0.13, 1),
    "xsrpn": ("p", "outn", "orstb", "cms", "vdd", 0.3, 0.13, 1),
    # output common-mode reference, four diodes each in its own well
    "xpcr1": ("p", "cr1", "cr1", "vdd", "vdd", 2, 1, 1),
    "xpcr2": ("p", "cmref", "cmref", "cr1", "cr1", 2, 1, 1),
    "xpcr3": ("p", "cr3", "cr3", "cmref", "cmref", 2, 1, 1),
    "xpcr4": ("p", "vss", "vss", "cr3", "cr3", 2, 1, 1),
    # cmfb amplifier
    "xpcmt": ("p", "cmtail", "itail", "vdd", "vdd", 1, 4, 1),
    "xpcm1": ("p", "vss", "cms", "cmtail", "cmtail", 4, 1, 1),
    "xpcm2": ("p", "cmc", "cmref", "cmtail", "cmtail", 4, 1, 1),
    "xncmd": ("n", "cmc", "cmc", "vss", "vss", 1, 4, 1),
}
# MIM capacitors: name: (top plate, bottom plate, w, l)
CAP = {
    "xcsp": ("outp", "cms", 5, 5),
    "xcsn": ("outn", "cms", 5, 5),
    "xccp": ("outp", "vss", 8, 8),
    "xccn": ("outn", "vss", 8, 8),
}
# standard cell: name: (cell, nets of Y A VDD VSS)
STD = {"xorinv": ("sg13g2_inv_1", ("orstb", "orst", "vdd", "vss"))}


def rep(seq, n):
    return (seq + " ") * n


# input pair: a cross-coupled quad over two rows in one well, dummies at the ends
PAIR = ("xdum xpin1 xpin2 ^ xpin2~ xpin1~ xdum~",
        "xdum xpin2 xpin1 ^ xpin1~ xpin2~ xdum~")

# Rows, bottom to top. A row is segments split by "|", each on one well or on the substrate;
# a name ending in "~" is drawn mirrored, and "^" marks the pair's axis, x = 0, in every row.
ROWS = [
    # fold sinks interdigitated over three rows, 3 a side in each; cmfb sinks, the sinks' diode
    # and the cmfb diode at the ends
    "xncp xncn | xnsp xnsn xnsp ^ xnsn~ xnsp~ xnsn~ | xncn~ xncp~",
    "xncp xncn | xnsn xnsp xnsn ^ xnsp~ xnsn~ xnsp~ | xncn~ xncp~",
    "xnsg | xnsp xnsn xnsp ^ xnsn~ xnsp~ xnsn~ | xncmd",
    # CHout nmos, cascodes, boosters and their chopper, sense reset, the reset inverter
    "xorinv | xsrnp xchbn2 xchbp1 xnbp xncasp xconp2 xconp1 ^ xconn1~ xconn2~ xncasn~ xnbn~ xchbn1~ xchbp2~ xsrnn~",
    # CHout pmos, sense reset pmos, source chopper
    "xsrpp xchsn2 xchsp1 xcopp2 xcopp1 ^ xcopn1~ xcopn2~ xchsn1~ xchsp2~ xsrpn~",
    # pmos cascodes and output sources interdigitated, booster loads, sink line source
    "xpsg xpbp xpcasp xpldp xpldn xpldp ^ xpldn~ xpldp~ xpldn~ xpcasn~ xpbn~",
    # tail and cmfb tail
    rep("xptail", 7) + "^ " + rep("xptail~", 7) + "xpcmt",
    # input pair with the sense pseudo-resistors, the cmfb pair and its reference beside it
    "xprsp1 xprsp2 | " + PAIR[0] + " | xprsn2~ xprsn1~",
    "xpcr1 | xpcr2 | " + PAIR[1] + " | xpcm1 xpcm2 | xpcr3 | xpcr4",
    # input chopper
    "xcipp2 xcipp1 | xcinp2 xcinp1 ^ xcinn1~ xcinn2~ | xcipn1~ xcipn2~",
    # capacitors
    "xccp xcsp ^ xcsn~ xccn~",
]
JOIN_WELLS = ["tail"]   # wells of this bulk in several rows are drawn as one
# gate tracks that run side by side get a vss track between them: the cmfb output beside the
# sinks' bias line coupled 29 fF into it
SHIELD = [("cmc", "sg")]

# rules and pitches (um)
DEV_GAP = 0.6    # active to active in a segment
SEG_GAP = 3.2    # tap to tap between segments: different-net wells stay 1.8 apart
TAP_EVERY = 12.0  # latch-up: no device farther than this from a tap
P = 0.52         # track and spine pitch
TW = 0.24        # track and spine width
CAP_GAP = 1.2

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("core")
L = {k: ly.layer(*v) for k, v in dict(
    activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0),
    m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
    psd=(14, 0), nwell=(31, 0), m3t=(30, 25), m4t=(50, 25)).items()}


def grid(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(grid, (x0, y0, x1, y1))
    top.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def sq(layer, x, y, a):
    x, y = grid(x), grid(y)
    box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


# PCell variants and their geometry: active length, strip and gate positions
_pc = {}


def mos(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in _pc:
        c = ly.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                           {"w": "%gu" % w, "l": "%gu" % l, "ng": ng})
        um = lambda r: [b.to_dtype(ly.dbu) for b in (p.bbox() for p in r.each())]
        act = um(pya.Region(c.begin_shapes_rec(L["activ"])).merged())[0]
        strips = sorted(b.center().x for b in um(pya.Region(c.begin_shapes_rec(L["m1"])).merged()))
        gates = sorted((b.left, b.right) for b in um(pya.Region(c.begin_shapes_rec(L["poly"])).merged()))
        _pc[key] = (c, act.width(), act.height(), strips, gates)
    return _pc[key]


# items: each returns its length and, once placed, its terminals (x, y, dir, net)
class Item:
    pass


def mos_item(name, flip):
    kind, d, g, s, b, w, l, ng = DEV[name]
    c, ln, h, strips, gates = mos(kind, w, l, ng)
    it = Item()
    it.kind, it.len, it.h, it.bulk, it.top = kind, ln, h, b, h + 0.75

    def draw(x0, y0):
        fx = (lambda x: x0 + ln - x) if flip else (lambda x: x0 + x)
        t = pya.DTrans(pya.DTrans.M90, x0 + ln, y0) if flip else pya.DTrans(x0, y0)
        top.insert(pya.DCellInstArray(c.cell_index(), t))
        terms = []
        # source and drain strips down
        for k, sx in enumerate(strips):
            x = fx(sx)
            box("m1", x - 0.145, y0 - 0.45, x + 0.145, y0 + 0.05)
            terms.append((x, y0 - 0.25, "down", s if k % 2 == 0 else d))
        # gate fingers joined above the active, one contact
        g0, g1 = fx(gates[0][0]), fx(gates[-1][1])
        box("poly", g0, y0 + h, g1, y0 + h + 0.45)
        for a, bb in gates:
            box("poly", fx(a), y0 + h - 0.01, fx(bb), y0 + h + 0.45)
        gc = fx((gates[0][0] + gates[0][1]) / 2)
        box("poly", gc - 0.15, y0 + h + 0.15, gc + 0.15, y0 + h + 0.45)
        box("cont", gc - 0.08, y0 + h + 0.22, gc + 0.08, y0 + h + 0.38)
        box("m1", gc - 0.145, y0 + h + 0.20, gc + 0.145, y0 + h + 0.72)
        terms.append((gc, y0 + h + 0.52, "up", g))
        return terms
    it.draw = draw
    return it


def tap_item(kind, net):
    it = Item()
    it.kind, it.len, it.h, it.bulk, it.top, it.tap = kind, 0.6, 1.0, net, 1.0, True

    def draw(x0, y0):
        box("activ", x0, y0, x0 + 0.6, y0 + 1.0)
        if kind == "n":   # substrate tie: p+ in the p substrate
            box("psd", x0 - 0.1, y0 - 0.1, x0 + 0.7, y0 + 1.1)
        for cy in (0.2, 0.62):
            box("cont", x0 + 0.22, y0 + cy, x0 + 0.38, y0 + cy + 0.16)
        box("m1", x0 + 0.155, y0 - 0.45, x0 + 0.445, y0 + 0.9)
        return [(x0 + 0.3, y0 - 0.25, "down", net)]
    it.draw = draw
    return it


_std = {}


def std_item(name):
    cell, (y, a, vdd, vss) = STD[name]
    if not _std:
        lib = pya.Layout()
        lib.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
        src = lib.cell(cell)
        dst = ly.create_cell(cell)
        dst.copy_tree(src)
        _std[cell] = dst
    it = Item()
    it.kind, it.len, it.h, it.bulk, it.top = "std", 1.44, 3.78, None, 4.17

    def draw(x0, y0):
        top.insert(pya.DCellInstArray(_std[cell].cell_index(), pya.DTrans(x0, y0)))
        # rails reach out to vias beside the cell
        box("m1", x0 - 0.8, y0 - 0.22, x0, y0 + 0.22)
        box("m1", x0 + 1.44, y0 + 3.56, x0 + 2.24, y0 + 4.0)
        return [(x0 - 0.45, y0, "down", vss), (x0 + 0.4675, y0 + 1.685, "down", a),
                (x0 + 0.97, y0 + 2.4, "down", y), (x0 + 1.89, y0 + 3.78, "down", vdd)]
    it.draw = draw
    return it


def cap_item(name, flip):
    tp, bp, w, l = CAP[name]
    c = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    tm = pya.Region(c.begin_shapes_rec(L["tm1"])).bbox().to_dtype(ly.dbu)
    yc = 2.3
    it = Item()
    it.kind, it.len, it.h, it.bulk, it.top = "cap", w + 1.2, yc + l, None, yc + l + 0.6

    def draw(x0, y0):
        mx = x0 + 0.6
        top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(mx, y0 + yc)))
        # top plate: TopMetal1 down to a landing below the bottom plate, TopVia1 to Metal5
        lx = mx + tm.right - 0.82 if flip else mx + tm.left + 0.82
        box("tm1", lx - 0.82, y0, lx + 0.82, y0 + yc + tm.bottom + 0.5)
        sq("tv1", lx, y0 + 0.82, 0.42)
        sq("m5", lx, y0 + 0.82, 0.62)
        # bottom plate: via stack in the Metal5 margin
        bx = mx - 0.3 if flip else mx + w + 0.3
        terms = []
        for x, y, net in ((lx, y0 + 0.82, tp), (bx, y0 + yc - 0.3, bp)):
            sq("v4", x, y, 0.19)
            sq("m4", x, y, 0.4)
            sq("v3", x, y, 0.19)
            sq("m3", x, y, 0.4)
            terms.append((x, y, "stack", net))
        return terms
    it.draw = draw
    return it


def axis_item(kind):
    it = Item()
    it.kind, it.len, it.h, it.bulk, it.top, it.axis = kind, 0.0, 0.0, None, 0.0, True
    it.draw = lambda x0, y0: []
    return it


def make(tok):
    flip = tok.endswith("~")
    name = tok.rstrip("~")
    if name in DEV:
        return mos_item(name, flip)
    if name in CAP:
        return cap_item(name, flip)
    return std_item(name)


def is_dev(i):
    return not (getattr(i, "tap", False) or getattr(i, "axis", False))


# rows of segments; a transistor segment gets taps at its ends and every TAP_EVERY um
rows = []
for spec in ROWS:
    segs = []
    for seg in spec.split("|"):
        items = [axis_item(None) if t == "^" else make(t) for t in seg.split()]
        devs = [i for i in items if is_dev(i)]
        kind, bulk = devs[0].kind, devs[0].bulk
        if kind in ("n", "p"):
            assert all(i.kind == kind and i.bulk == bulk for i in devs), seg
            out, run = [tap_item(kind, bulk)], 0.0
            for i in items:
                if run + i.len > TAP_EVERY:
                    out.append(tap_item(kind, bulk))
                    run = 0.0
                out.append(i)
                run += i.len + DEV_GAP
            out.append(tap_item(kind, bulk))
            items = out
            gap = DEV_GAP
        else:
            gap = CAP_GAP
        segs.append((kind, bulk, items, gap))
    rows.append(segs)

# x of every item: segments side by side, then the row moved to put its axis at x = 0
xs_by_row = []
for segs in rows:
    x, xs, axis = 0.0, [], None
    for kind, bulk, items, gap in segs:
        sx = []
        for i in items:
            if getattr(i, "axis", False):
                axis = x - gap / 2
            sx.append(x)
            x += i.len + gap
        x += SEG_GAP - gap
        xs.append(sx)
    xs_by_row.append([[v - axis for v in sx] for sx in xs])
row_top = [max(i.top for s in segs for i in s[2]) for segs in rows]
row_h = [max(i.h for s in segs for i in s[2]) for segs in rows]


def draw_row(r, y0):
    """draws row r at height y0; returns its terminals (x, y, direction, net)"""
    terms = []
    for (kind, bulk, items, gap), sx in zip(rows[r], xs_by_row[r]):
        for i, x in zip(items, sx):
            terms += i.draw(x, y0)
        # well and implant of a pmos segment
        if kind == "p":
            wb = pya.DBox(sx[0] - 0.5, y0 - 0.5, sx[-1] + items[-1].len + 0.5,
                          y0 + max(i.h for i in items) + 0.8)
            wells.setdefault(bulk, []).append(wb)
            if bulk not in JOIN_WELLS:
                box("nwell", wb.left, wb.bottom, wb.right, wb.top)
            run = []
            for i, x in list(zip(items, sx)) + [(None, None)]:
                if i is not None and not getattr(i, "tap", False):
                    run.append((i, x))
                elif run:
                    box("psd", run[0][1] - 0.2, y0 - 0.3, run[-1][1] + run[-1][0].len + 0.2,
                        y0 + max(j.h for j, _ in run) + 0.5)
                    run = []
    return terms


# a dry run into a scratch cell gives the nets that each channel carries;
# channel c lies below row c: its lower tracks take row c-1's gates, its upper ones row c's
# sources, drains, taps and plates, so the Metal2 of the two never overlap
wells = {}
real_top = top
terms_by_row = []
for r in range(len(rows)):
    top = ly.create_cell("scratch")
    terms_by_row.append(draw_row(r, 0.0))
    ly.delete_cell(top.cell_index())
top = real_top
wells = {}
nch = len(rows) + 1
lower = [sorted({n for (x, y, d, n) in terms_by_row[c - 1] if d == "up"}) if c else [] for c in range(nch)]
upper = [sorted({n for (x, y, d, n) in terms_by_row[c] if d != "up"}) if c < len(rows) else []
         for c in range(nch)]
shields = []
for c in range(nch):
    for a, b in SHIELD:
        if a in lower[c] and b in lower[c] and "vss" not in lower[c]:
            lower[c] = [n for n in lower[c] if n not in (a, b)] + [a, "vss", b]
            shields.append((c, a, b))

# heights: each channel's tracks, then the row above; rows stay far enough apart that
# wells of different nets keep 1.8 um
track_y = {}
row_y = []
for c in range(nch):
    cur = row_y[c - 1] + row_top[c - 1] + 0.55 if c else 0.0
    for n in lower[c]:
        track_y[(c, "lo", n)] = cur
        cur += P
    if lower[c] and upper[c]:
        cur += 0.4
    for n in upper[c]:
        track_y[(c, "up", n)] = cur
        cur += P
    if c < len(rows):
        y = cur - P + 1.3
        if c:
            y = max(y, row_y[c - 1] + row_h[c - 1] + 3.2)
        row_y.append(y)

# draw the rows, with Metal2 from each terminal to its track
tracks = {}
for r in range(len(rows)):
    for (tx, ty, d, n) in draw_row(r, row_y[r]):
        key = (r + 1, "lo", n) if d == "up" else (r, "up", n)
        yt = track_y[key]
        sq("v2" if d == "stack" else "v1", tx, ty, 0.19)
        box("m2", tx - 0.1, min(ty, yt) - 0.145, tx + 0.1, max(ty, yt) + 0.145)
        sq("v2", tx, yt, 0.19)
        tracks.setdefault(key, []).append(tx)
for c, a, b in shields:
    txs = tracks[(c, "lo", a)] + tracks[(c, "lo", b)]
    tracks[(c, "lo", "vss")] = [min(txs), max(txs)]
for net in JOIN_WELLS:
    hull = pya.DBox()
    for b in wells.get(net, []):
        hull += b
    box("nwell", hull.left, hull.bottom, hull.right, hull.top)

# Metal3 tracks, Metal4 spines for nets in more than one track; a spine runs over the rows
# near the middle of its net's terminals, the spines kept a pitch apart
groups = {}
for (c, g, n) in tracks:
    groups.setdefault(n, []).append((c, g))
want = {n: sorted(x for k in v for x in tracks[(k[0], k[1], n)])
        for n, v in groups.items() if len(v) > 1}
spine_x, last = {}, -1e9
for n in sorted(want, key=lambda n: want[n][len(want[n]) // 2]):
    last = max(round(want[n][len(want[n]) // 2], 2), round(last + P, 2))
    spine_x[n] = last
for (c, g, n), txs in tracks.items():
    y = track_y[(c, g, n)]
    x0, x1 = min(txs) - 0.2, max(txs) + 0.2
    if n in spine_x:
        x0, x1 = min(x0, spine_x[n] - 0.2), max(x1, spine_x[n] + 0.2)
        sq("v3", spine_x[n], y, 0.19)
    box("m3", x0, y - TW / 2, max(x1, x0 + 0.7), y + TW / 2)
for n, x in spine_x.items():
    ys = [track_y[(c, g, n)] for (c, g) in groups[n]]
    box("m4", x - TW / 2, min(ys) - 0.2, x + TW / 2, max(ys) + 0.2)

# port labels: on the spine, or on the one track of a net without one
for n in PORTS:
    if n in spine_x:
        y = min(track_y[(c, g, n)] for (c, g) in groups[n])
        top.shapes(L["m4t"]).insert(pya.DText(n, pya.DTrans(spine_x[n], y)))
    else:
        (c, g), = groups[n]
        top.shapes(L["m3t"]).insert(pya.DText(n, pya.DTrans(min(tracks[(c, g, n)]), track_y[(c, g, n)])))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
bb = top.dbbox()
print("core: %d rows, %.1f x %.1f um" % (len(rows), bb.width(), bb.height()))
