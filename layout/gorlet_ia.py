"""Draws the IA core gorlet_ia with the kit's PCells (library SG13_dev) and writes its GDS and PNG.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gorlet_ia.py \
        -rd gds=build/layout/gorlet_ia.gds -rd png=layout/gorlet_ia.png

Devices sit in rows above and below a channel of Metal4 tracks, one track a net. Each device
terminal rises on its own Metal3 line to its net's track; source and drain bars are Metal1 and
Metal2 in the device, gates are joined by a poly bar above the fingers. The capacitors keep their
plates on Metal5 and TopMetal1 and come down to Metal3 by via stacks below each plate.
"""
import pya

gds_path = globals().get("gds", "build/layout/gorlet_ia.gds")
png_path = globals().get("png", "layout/gorlet_ia.png")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("gorlet_ia")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m4pin": (50, 2), "m4text": (50, 25),
}
L = {k: ly.layer(*v) for k, v in LAYERS.items()}


def um(v):
    return 5 * int(round(v * 200))


def grid(v):
    return um(v) / 1000


def rect(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def square(layer, x, y, size):
    x, y = grid(x), grid(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return pcells[key]


def boxes(cell, layer):
    out = []
    it = cell.begin_shapes_rec(ly.layer(*LAYERS[layer]))
    while not it.at_end():
        if not it.shape().is_text():
            b = it.shape().bbox().transformed(it.trans())
            out.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        it.next()
    return sorted(set(out))


# taps: each is a point where a Metal3 line starts; the line runs to its net's track
taps = []
NETS = []


def tap(net, x0, x1, y, kind="m3"):
    """kind: the layer at the point; m1 and m2 get their vias once the line's x is chosen"""
    if net not in NETS:
        NETS.append(net)
    taps.append((net, x0, x1, y, kind))


def m1_up(x, y):
    """via1 and via2 on a Metal1 shape, with a Metal2 pad between"""
    square("via1", x, y, 0.19)
    rect("m2", x - 0.26, y - 0.15, x + 0.26, y + 0.15)
    square("via2", x, y, 0.19)


def m2_up(x, y):
    square("via2", x, y, 0.19)


# mos devices

class Mos:
    def __init__(self, name, cell, w, l, ng, d, g, s):
        self.name, self.g = name, g
        self.cell = pcell(cell, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.nets = [s if i % 2 == 0 else d for i in range(ng + 1)]
        self.local = set()
        m1 = boxes(self.cell, "m1")
        self.strips = sorted(set((bx[0], bx[2]) for bx in m1))
        self.sy0 = min(bx[1] for bx in m1)
        self.sy1 = max(bx[3] for bx in m1)
        self.gates = sorted(set((bx[0], bx[2]) for bx in boxes(self.cell, "poly")))
        self.py1 = max(bx[3] for bx in boxes(self.cell, "poly"))
        bb = self.cell.bbox()
        self.width = (bb.right - bb.left) / 1000
        self.left = bb.left / 1000
        self.x = self.y = 0

    def place(self, x, y):
        """x is the left edge of the active area, y the bottom of the strips"""
        self.x, self.y = grid(x), grid(y - self.sy0)
        top.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(um(self.x), um(self.y))))

    def sx(self, i):
        return self.x + (self.strips[i][0] + self.strips[i][1]) / 2

    def draw(self, gate_tap=True):
        X, Y = self.x, self.y
        # gate bar, contacts and metal
        gx0 = X + self.gates[0][0]
        gx1 = X + self.gates[-1][1]
        if gx1 - gx0 < 0.3:
            c = (gx0 + gx1) / 2
            gx0, gx1 = c - 0.15, c + 0.15
        yb = Y + self.py1
        rect("poly", gx0, yb, gx1, yb + 0.44)
        cxs = [X + (g0 + g1) / 2 for g0, g1 in self.gates]
        for cx in cxs:
            square("cont", cx, yb + 0.22, 0.16)
        mx0, mx1 = cxs[0] - 0.13, cxs[-1] + 0.13
        if mx1 - mx0 < 2.2:
            mx1 = mx0 + 2.2
        rect("m1", mx0, yb + 0.09, mx1, yb + 0.35)
        self.gbar = (mx0, mx1, yb + 0.22)
        if gate_tap:
            tap(self.g, mx0 + 0.3, mx1 - 0.3, yb + 0.22, "m1")
        # source and drain groups
        groups = []
        for i, n in enumerate(self.nets):
            if i in self.local:
                continue
            for gr in groups:
                if gr[0] == n:
                    gr[1].append(i)
                    break
            else:
                groups.append((n, [i]))
        sy0, sy1 = Y + self.sy0, Y + self.sy1
        for k, (net, idx) in enumerate(groups):
            if k == 0:
                yb0 = sy0 - 0.62
                for i in idx:
                    c = self.sx(i)
                    rect("m1", c - 0.08, yb0, c + 0.08, sy0 + 0.01)
                x0, x1 = self.sx(idx[0]) - 0.08, self.sx(idx[-1]) + 0.08
                if x1 - x0 < 2.2:
                    if idx[0] == 0:
                        x0 = x1 - 2.2
                    else:
                        x1 = x0 + 2.2
                rect("m1", x0, yb0, x1, yb0 + 0.26)
                self.sbar = (x0, x1, yb0 + 0.13)
                tap(net, x0 + 0.3, x1 - 0.3, yb0 + 0.13, "m1")
            else:
                ym = (sy0 + sy1) / 2
                yc = ym - 0.0725
                for i in idx:
                    c = self.sx(i)
                    rect("m1", c - 0.145, ym - 0.25, c + 0.145, ym + 0.105)
                    square("via1", c, yc, 0.19)
                x0, x1 = self.sx(idx[0]) - 0.15, self.sx(idx[-1]) + 0.15
                if x1 - x0 < 2.2:
                    x1 = x0 + 2.2
                rect("m2", x0, yc - 0.15, x1, yc + 0.15)
                tap(net, x0 + 0.3, x1 - 0.3, yc, "m2")

    def extent(self):
        return (self.x + self.left - 0.1, self.y + self.sy0 - 0.8, self.x + self.left + self.width + 0.1,
                self.y + self.py1 + 0.6)


def mos(name, model, w, l, ng, d, g, s, b):
    cell = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV",
            "sg13_hv_pmos": "pmosHV"}[model]
    return Mos(name, cell, w, l, ng, d, g, s)


def row(devs, x, y, gap=3.2):
    for d in devs:
        d.place(x - d.left, y)
        x += d.width + gap
    return x


def stack(devs, nodes):
    """series devices of one finger side by side: inner nodes joined by Metal1 across the gap"""
    for i, d in enumerate(devs):
        d.nets = [nodes[i], nodes[i + 1]]
        if i > 0:
            d.local.add(0)
        if i < len(devs) - 1:
            d.local.add(1)
    for d in devs:
        d.draw(gate_tap=False)
    for a, b in zip(devs, devs[1:]):
        ym = a.y + (a.sy0 + a.sy1) / 2
        rect("m1", a.sx(1) - 0.08, ym - 0.13, b.sx(0) + 0.08, ym + 0.13)
        rect("m1", a.gbar[0], a.gbar[2] - 0.13, b.gbar[1], a.gbar[2] + 0.13)
    g0, g1 = devs[0].gbar, devs[-1].gbar
    tap(devs[0].g, g0[0] + 0.3, g1[1] - 0.3, g0[2], "m1")


def tie(kind, x0, x1, y, net):
    """a well or substrate tie along x, 1 um high, with its line to the net anywhere along it"""
    x0, x1 = grid(x0), grid(x1)
    t = pcell(kind, w=f"{x1 - x0:g}u", l="1u")
    top.insert(pya.CellInstArray(t.cell_index(), pya.Trans(um(x0), um(y))))
    if net:
        tap(net, x0 + 0.5, x1 - 0.5, y + 0.5, "m1")


def well(devs, net, x, hv, nwell=True, ties=True, pad=0.0):
    """a well or thick-oxide region around a group, tied along its top edge, or for nmos along its bottom"""
    ex = [d.extent() for d in devs]
    x0 = min(e[0] for e in ex) - pad
    y0 = min(e[1] for e in ex)
    x1 = max(e[2] for e in ex) + pad
    y1 = max(e[3] for e in ex)
    if nwell:
        if ties:
            x1 = max(x1, x0 + 8.0)
            tie("ntap1", x0, x1, y1 + 0.9, net)
            y1 += 1.9
        rect("nwell", x0 - 0.9, y0 - 0.9, x1 + 0.9, y1 + 0.9)
    elif ties:
        tie("ptap1", x0, x1, y0 - 1.9, "vss")
        y0 -= 1.9
    if hv:
        rect("tgo", x0 - 0.9, y0 - 0.9, x1 + 0.9, y1 + 0.9)
    return x1 + 0.9


def ptap(x, y, side=-1):
    """a substrate tap with a Metal1 tongue of 2 um to the side given"""
    t = pcell("ptap1", w="1u", l="1u")
    top.insert(pya.CellInstArray(t.cell_index(), pya.Trans(um(x), um(y))))
    xa, xb = (x - 2.0, x + 0.5) if side < 0 else (x + 0.5, x + 3.0)
    rect("m1", xa, y + 0.37, xb, y + 0.63)
    tap("vss", xa + 0.3, xb - 0.3, y + 0.5, "m1")


# capacitors: plates at (x, y), pins below the plate

def cap(x, y, size, topnet, botnet, pins=True):
    c = pcell("cmim", w=f"{size:g}u", l=f"{size:g}u")
    top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(um(x), um(y))))
    if not pins:
        return
    xt, xb = x + 0.3 * size, x + 0.7 * size
    # top plate: TopMetal1 down past the bottom plate, TopVia1 onto a Metal5 pad
    rect("tm1", xt - 1.0, y - 5.5, xt + 1.0, y + 1.0)
    rect("m5", xt - 0.6, y - 5.1, xt + 0.6, y - 3.9)
    square("topvia1", xt, y - 4.5, 0.42)
    stack_down(xt, y - 4.5, topnet)
    # bottom plate: Metal5 tongue
    rect("m5", xb - 0.5, y - 3.0, xb + 0.5, y - 0.5)
    stack_down(xb, y - 2.5, botnet)


def stack_down(x, y, net, from_m4=False):
    if not from_m4:
        square("via4", x, y, 0.19)
    rect("m4", x - 3.0, y - 0.15, x + 3.0, y + 0.15)
    tap(net, x - 2.7, x + 2.7, y, "m4")


def c1_array(x0, y0):
    """C1p and C1n, columns p n n p, three units each, in a ring of dummies whose plates are shorted"""
    pitch = 10.8
    cols = [("vss", "vss"), ("iap_sense", "fbp"), ("ian_sense", "fbn"), ("ian_sense", "fbn"), ("iap_sense", "fbp"), ("vss", "vss")]
    for i, (topnet, botnet) in enumerate(cols):
        xc = x0 + i * pitch + 4.05
        for j in range(5):
            cap(x0 + i * pitch, y0 + j * pitch, 8.1, None, None, pins=False)
        ytop = y0 + 4 * pitch + 8.1
        rect("tm1", xc - 1.5, y0 - 5.0, xc + 1.5, ytop + 4.0)
        dummy = topnet == "vss"
        # the end units' bottom plates meet the top plate by TopVia1 on Metal5 tongues
        rect("m5", xc - 3.5, y0 - 5.0, xc + 1.5, y0 - 0.5)
        square("topvia1", xc, y0 - 2.5, 0.42)
        rect("m5", xc - 1.5, ytop + 0.5, xc + 1.5, ytop + 4.0)
        square("topvia1", xc, ytop + 2.5, 0.42)
        if dummy:
            rect("m5", xc - 4.65, y0 - 0.6, xc + 4.65, ytop + 0.6)
        else:
            rect("m5", xc - 4.65, y0 + pitch - 0.6, xc + 4.65, y0 + 3 * pitch + 8.1 + 0.6)
            xb = xc + 3.0
            yv = y0 + pitch + 8.1 + (pitch - 8.1) / 2
            square("via4", xb, yv, 0.19)
            rect("m4", xb - 0.15, yv + 0.25, xb + 0.15, y0 - 8.0)
            stack_down(xb, y0 - 7.8, botnet, from_m4=True)
        stack_down(xc - 2.5, y0 - 4.2, topnet)
    KEEPOUT.append((x0 - 1.0, y0 - 1.0, x0 + 6 * pitch + 1.0, y0 + 4 * pitch + 8.1 + 5.0))
    return x0 + 6 * pitch


# other nets' lines pass beside the C1 array where they can, not under its feedback plates
KEEPOUT = []


# the feedback nodes keep their lines clear of the outputs' and of other nets' but ground where they
# run side by side, and their tracks at the far side of the channel: a femtofarad from an output onto
# a feedback node is 0.2 % of C1
OUTPUTS = {"iap", "ian", "iap_sense", "ian_sense"}
FEEDBACK = {"fbp", "fbn"}

# the reset lines swing the full supply, so they keep well clear of the feedback lines wherever
# they run side by side for long: 8 fF from fe_rst onto fbn over 150 um at 1.2 um spacing stepped
# va by 0.15 V at release
SWITCHING = {"fe_rst", "rst_b"}


def clearance(a, b):
    if (a in OUTPUTS and b in FEEDBACK) or (a in FEEDBACK and b in OUTPUTS):
        return 2.5
    if (a in FEEDBACK or b in FEEDBACK) and "vss" not in (a, b):
        return 1.5
    return 0.52


def route(channel_y):
    order = ["iap", "ian", "iap_sense", "ian_sense"] + [n for n in NETS if n not in OUTPUTS | FEEDBACK | {"vss", "vdda"}] + \
        ["vdda", "vss", "fbn", "fbp"]
    tracks = {n: channel_y + 0.8 + 0.8 * k for k, n in enumerate(order)}
    segs = []
    vias = {}
    order = sorted(range(len(taps)), key=lambda k: taps[k][2] - taps[k][1])
    for k in order:
        net, x0, x1, y, kind = taps[k]
        ty = tracks[net]
        ya, yb = min(y, ty) - 0.15, max(y, ty) + 0.15
        n = max(0, int((x1 - x0) / 0.05))
        cands = [grid(x0 + 0.05 * i) for i in range(n + 1)] if n else [grid((x0 + x1) / 2)]
        cands.sort(key=lambda c: abs(c - (x0 + x1) / 2))
        cands = [sx for sx, sa, sb, sn in segs if sn == net and x0 - 0.001 <= sx <= x1 + 0.001] + cands
        def need(sn, sa, sb, wide):
            if {net, sn} & SWITCHING and {net, sn} & FEEDBACK and min(yb, sb) - max(ya, sa) > 20.0:
                return 8.0
            return clearance(net, sn) if wide and min(yb, sb) - max(ya, sa) > 40.0 else 0.52

        def free(x, wide, keepout):
            if keepout and any(k[0] < x < k[2] and ya < k[3] and yb > k[1] for k in KEEPOUT):
                return False
            return all(abs(x - sx) >= need(sn, sa, sb, wide)
                       or ya > sb + 0.22 or yb < sa - 0.22 or (sn == net and abs(x - sx) < 0.001)
                       for sx, sa, sb, sn in segs)
        # the keep-out and the wider clearance where they fit, the least elsewhere
        tiers = ((True, True), (False, True), (True, False), (False, False))
        for x in [c for wide, keep in tiers for c in cands if free(c, wide, keep)]:
            break
        else:
            near = [sg for sg in segs if abs(sg[0] - (x0 + x1) / 2) < 1.5 and not (ya > sg[2] + 0.22 or yb < sg[1] - 0.22)]
            raise RuntimeError(f"no room for the {net} line at x {x0:.2f} to {x1:.2f}, y {y:.2f}: {near}")
        segs.append((x, ya, yb, net))
        if kind == "m1":
            m1_up(x, y)
        elif kind == "m2":
            m2_up(x, y)
        elif kind == "m4":
            square("via3", x, y, 0.19)
        rect("m3", x - 0.15, ya, x + 0.15, yb)
        square("via3", x, ty, 0.19)
        vias.setdefault(net, []).append(x)
    for net, xs in vias.items():
        ty = tracks[net]
        x0, x1 = min(xs) - 0.15, max(xs) + 0.15
        if x1 - x0 < 1.0:
            x1 = x0 + 1.0
        rect("m4", x0, ty - 0.15, x1, ty + 0.15)
    return tracks, vias


# netlist, in the order of the schematic

ia = {}


def add(name, model, w, l, ng, d, g, s, b):
    ia[name] = mos(name, model, w, l, ng, d, g, s, b)
    return ia[name]


LVN, LVP, HVN, HVP = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"
add("mb", LVP, 1, 4, 1, "ib", "ib", "vdda", "vdda")
for i in range(3):
    add(f"mrs{i}", LVP, 0.3, 10, 1, None, "ib", None, "vdda")
add("mnr", HVN, 1, 4, 1, "nref", "nref", "vss", "vss")
for s, pin, out, fb in (("p", "inp", "iap", "fbp"), ("n", "inn", "ian", "fbn")):
    add(f"st{s}", HVP, 0.3, 10, 1, pin, "vsh", "vsh", "vsh")
    add(f"tail{s}0", LVP, 40, 8, 4, f"cs{s}", "ib", f"tail{s}_1", "vdda")
    add(f"tail{s}1", LVP, 40, 8, 4, f"tail{s}_1", "ib", "vdda", "vdda")
    # input pair units of 15 fingers, two for each device, in the order a b b a
    for u in range(2):
        add(f"in{s}{u}", HVP, 1650, 1, 15, f"d1{s}", pin, f"cs{s}", f"cs{s}")
        add(f"fb{s}{u}", HVP, 1650, 1, 15, f"d2{s}", fb, f"cs{s}", f"cs{s}")
    for ab in "ab":
        for i in range(8):
            add(f"ld{s}{ab}{i}", LVN, 8, 10, 1, None, f"d2{s}", None, "vss")
    add(f"cs{s}", LVN, 6, 6, 1, out, f"d1{s}", "vss", "vss")
    add(f"src{s}", LVP, 10, 4, 10, out, "ib", "vdda", "vdda")
    for i in range(3):
        add(f"ys{s}{i}", LVP, 0.3, 10, 1, None, "ib", None, "vdda")
    add(f"rb{s}", HVP, 0.3, 10, 1, "vss", pin, f"y{s}", f"y{s}")
    add(f"rc{s}", HVP, 140, 1, 14, f"z{s}r", f"z{s}r", f"y{s}", f"y{s}")
    add(f"rd{s}", HVP, 140, 1, 14, f"rg{s}", f"rg{s}", f"z{s}r", f"z{s}r")
    add(f"rk{s}", HVN, 1, 8, 1, f"rg{s}", "nref", "vss", "vss")
    add(f"r1{s}", HVP, 2, 1.5, 1, fb, f"rg{s}", f"{out}_sense", f"{out}_sense")
    add(f"sa{s}", HVN, 10, 0.45, 2, f"m{s}", "fe_rst", f"{out}_sense", "vss")
    add(f"sb{s}", HVN, 4, 0.45, 2, fb, "fe_rst", f"m{s}", "vss")
    add(f"sh{s}", LVN, 0.3, 0.13, 1, f"m{s}", "rst_b", pin, "vss")
    add(f"sd{s}", HVN, 2.5, 0.45, 1, fb, "rst_b", fb, "vss")
add("invp", LVP, 0.3, 0.13, 1, "rst_b", "fe_rst", "vdda", "vdda")
add("invn", LVN, 0.15, 0.13, 1, "rst_b", "fe_rst", "vss", "vss")


def height(devs):
    return max(d.py1 - d.sy0 for d in devs) + 1.5


CHANNEL = 0.0
ABOVE = 40.0

CENTRE = 150.0


def width(devs, gap=3.2):
    return sum(d.width for d in devs) + gap * (len(devs) - 1)


# below the channel: second stages, switches and the sink reference, mirrored about the centre
# the reset inverter sits here beside the switches, so that fe_rst never rises past the channel
n1 = [([ia["csp"], ia["shp"], ia["invn"]], False, None), ([ia["rkp"], ia["sap"], ia["sbp"], ia["sdp"]], True, None),
      ([ia["mnr"]], True, None), ([ia["sdn"], ia["sbn"], ia["san"], ia["rkn"]], True, None),
      ([ia["shn"], ia["csn"]], False, None), ([ia["invp"]], False, "vdda")]
y = CHANNEL - 3.0 - height([d for grp, hv, nw in n1 for d in grp])
x = CENTRE - (sum(width(grp) for grp, hv, nw in n1[:-1]) + 8.0 * (len(n1) - 1)) / 2
for grp, hv, nw in n1:
    x = row(grp, x, y)
    x = well(grp, nw, x, hv=hv, nwell=nw is not None) + 6.0
    for d in grp:
        d.draw()

for s in "pn":
    devs_a = [ia[f"ld{s}a{i}"] for i in range(8)]
    devs_b = [ia[f"ld{s}b{i}"] for i in range(8)]
    y -= 6.0 + height(devs_a)
    x = CENTRE - (width(devs_a) + width(devs_b) + 2.0) / 2 + (0.0 if s == "p" else 4.0)
    x = row(devs_a, x, y)
    x = row(devs_b, x + 2.0, y)
    well(devs_a + devs_b, None, x, hv=False, nwell=False)
    stack(devs_a, [f"d2{s}"] + [f"ld{s}a_{i}" for i in range(1, 8)] + ["vss"])
    stack(devs_b, [f"d1{s}"] + [f"ld{s}b_{i}" for i in range(1, 8)] + ["vss"])

# zero resistors, turned to run along x
for s, a, b in (("p", "zp", "d1p"), ("n", "zn", "d1n")):
    r = pcell("rhigh", w="0.5u", l="200u", b=0)
    y -= 6.0
    xr = CENTRE - 100.0 + (0.0 if s == "p" else 1.2)
    top.insert(pya.CellInstArray(r.cell_index(), pya.Trans(pya.Trans.R270, pya.Vector(um(xr), um(y)))))
    # after the turn the pad that was at the bottom is at the left
    rect("m1", xr - 2.5, y - 0.38, xr - 0.15, y - 0.12)
    rect("m1", xr + 200.15, y - 0.38, xr + 202.5, y - 0.12)
    tap(a, xr - 2.2, xr - 0.5, y - 0.25, "m1")
    tap(b, xr + 200.5, xr + 202.2, y - 0.25, "m1")
    ptap(xr + 206.0 + (0.0 if s == "p" else 4.0), y - 1.5, side=1)

# above the channel: input pairs a b b a in their own wells on the common sources, the C1 array
# between them
y = CHANNEL + ABOVE
x = 4.0
for s in "pn":
    units = [ia[f"in{s}0"], ia[f"fb{s}0"], ia[f"fb{s}1"], ia[f"in{s}1"]]
    x = row(units, x + 3.0, y, gap=3.0)
    # ties between the units for latch-up, on the common source bar
    u0 = units[0]
    sy0, sy1 = u0.y + u0.sy0, u0.y + u0.sy1
    xs = [d.x + d.left - 1.5 for d in units] + [units[-1].x + units[-1].left + units[-1].width + 0.5]
    for tx in xs:
        tx = grid(tx)
        t = pcell("ntap1", w="1u", l=f"{grid(sy1 - sy0):g}u")
        top.insert(pya.CellInstArray(t.cell_index(), pya.Trans(um(tx), um(sy0))))
        rect("m1", tx + 0.08, sy0 - 0.62, tx + 0.92, sy0 + 0.5)
    rect("m1", xs[0] + 0.08, sy0 - 0.62, xs[-1] + 0.92, sy0 - 0.36)
    x = well(units, f"cs{s}", x, hv=True, ties=False, pad=1.5) + 5.0
    for d in units:
        d.draw()
    if s == "p":
        x = c1_array(x + 2.0, y + 10.0) + 4.0
y += height(units) + 6.0

# mirror sources and tails in the vdda well
p2 = [ia[k] for k in ("tailp0", "tailp1", "srcp", "srcn", "tailn1", "tailn0")]
x = row(p2, CENTRE - width(p2) / 2, y)
well(p2, "vdda", x, hv=False)
for d in p2:
    d.draw()
y += height(p2) + 6.0

p3 = [[ia[f"ysp{i}"] for i in range(3)], [ia["mb"]], [ia[f"mrs{i}"] for i in range(3)],
      [ia[f"ysn{i}"] for i in range(3)]]
x = CENTRE - (sum(width(grp) for grp in p3) + 3.5 * len(p3)) / 2
for grp in p3:
    x = row(grp, x, y) + 1.0
well([d for grp in p3 for d in grp], "vdda", x, hv=False)
ia["mb"].draw()
stack(p3[2], ["nref", "mrs_1", "mrs_2", "vdda"])
stack(p3[0], ["yp", "ysp_1", "ysp_2", "vdda"])
stack(p3[3], ["yn", "ysn_1", "ysn_2", "vdda"])
y += height([d for grp in p3 for d in grp]) + 6.0

# thick-oxide pmos in their wells, r1 of each side next to the centre
p4 = [((ia["stp"],), "vsh"), ((ia["rbp"], ia["rcp"]), "yp"), ((ia["rdp"],), "zpr"), ((ia["r1p"],), "iap_sense"),
      ((ia["r1n"],), "ian_sense"), ((ia["rdn"],), "znr"), ((ia["rcn"], ia["rbn"]), "yn"), ((ia["stn"],), "vsh")]
# the two halves stand apart by the C1 array's width, so that their lines pass beside it
x = CENTRE - (sum(max(width(grp), 8.0) for grp, net in p4) + 7.0 * len(p4) + 70.0) / 2
for k, (grp, net) in enumerate(p4):
    if k == 4:
        x += 70.0
    x = row(grp, x, y)
    x = well(grp, net, x, hv=True) + 3.0
    for d in grp:
        d.draw()
y += height([ia["rcp"]]) + 10.0

# miller capacitors outside, the gain capacitor's two units in the middle in opposite orientation
x = 4.0
cap(x, y, 70.7, "iap", "zp")
cap(x + 76.0, y, 70.0, "fbp", "fbn")
cap(x + 151.0, y, 70.0, "fbn", "fbp")
cap(x + 226.0, y, 70.7, "ian", "zn")

tracks, vias = route(CHANNEL)
assert CHANNEL + 0.8 * (len(NETS) + 2) < ABOVE - 2.0, len(NETS)

for net in ("inp", "inn", "vsh", "iap", "ian", "iap_sense", "ian_sense", "fe_rst", "ib", "vdda", "vss"):
    ty = tracks[net]
    x0 = min(vias[net]) - 0.15
    rect("m4pin", x0, ty - 0.15, x0 + 1.0, ty + 0.15)
    top.shapes(L["m4pin"]).insert(pya.Text(net, pya.Trans(um(x0 + 0.5), um(ty))))
    top.shapes(L["m4text"]).insert(pya.Text(net, pya.Trans(um(x0 + 0.5), um(ty))))

top.flatten(True)
ly.write(gds_path)
print(f"gorlet_ia: {len(taps)} lines, {len(NETS)} tracks, box {top.bbox().width() / 1000:.1f} by {top.bbox().height() / 1000:.1f} um")

# a small picture of the layout for the repository, in the kit's colours
view = pya.LayoutView()
view.show_layout(ly, False)
lyp = pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file() if pya.Technology.has_technology("sg13g2") else ""
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png_path, 480, 620)
