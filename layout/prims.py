import os
import klayout.db as db

LAYERS = dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
    li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20),
    via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20), nsdm=(93, 44),
    psdm=(94, 20), lvtn=(125, 44), npc=(95, 20), rpm=(86, 20), polyres=(66, 13),
    capm=(89, 44), m3label=(70, 5), m4pin=(71, 16), m4label=(71, 5),
)
TRACK = 0.9
SPINE = 1.5
SPINE_RAIL = 0.9

ly = db.Layout()
ly.dbu = 0.001
top = None
idx = {k: ly.layer(*v) for k, v in LAYERS.items()}
pins = []
channels = []
PORTS = []
PROBES = []
FIRST = []


def start(name, ports, probes=(), first=()):
    # one block a run: the cell, its ports, probe labels and the nets that take the inner spines
    global top
    top = ly.create_cell(name)
    PORTS[:] = ports
    PROBES[:] = probes
    FIRST[:] = first
    return top


def save():
    top.flatten(True)
    os.makedirs("build/gds", exist_ok=True)
    ly.write("build/gds/%s.gds" % top.name)
    bb = top.dbbox()
    print("%s: %.1f x %.1f um" % (top.name, bb.width(), bb.height()))


def g(v):
    return int(round(v * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(idx[layer]).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def sq(layer, x, y, a, b=None):
    b = a if b is None else b
    box(layer, x - a / 2, y - b / 2, x + a / 2, y + b / 2)


def via1(x, y):
    sq("via1", x, y, 0.15)
    sq("m1", x, y, 0.26, 0.32)
    sq("m2", x, y, 0.26, 0.32)


def via2(x, y):
    sq("via2", x, y, 0.2)
    sq("m2", x, y, 0.28, 0.37)
    sq("m3", x, y, 0.33, 0.33)


def via3(x, y):
    sq("via3", x, y, 0.2)
    sq("m3", x, y, 0.38, 0.33)
    sq("m4", x, y, 0.33, 0.33)


def pin(x, y, net):
    pins.append((len(channels), x, y, net))


def contacts(x, y1, y2, pitch=0.34):
    # contact centres between y1 and y2
    n = max(1, int((y2 - y1 - 0.17) / pitch) + 1)
    y0 = (y1 + y2) / 2 - (n - 1) * pitch / 2
    return [y0 + i * pitch for i in range(n)]


def island(x0, y0, w, l, strips, gates, pfet=False, lvt=False, off=None):
    # fingers on one diffusion: strips are the source/drain nets, gates the gate nets between them;
    # off adds a dummy finger at each end, gate on that rail and both sides on the end strip's net
    if off:
        strips, gates = [strips[0]] + strips + [strips[-1]], [off] + gates + [off]
    sd = max(0.29, 0.9 - l)
    n = len(gates)
    x2 = x0 + (n + 1) * sd + n * l
    box("diff", x0, y0, x2, y0 + w)
    box("psdm" if pfet else "nsdm", x0 - 0.125, y0 - 0.125, x2 + 0.125, y0 + w + 0.125)
    if lvt:
        box("lvtn", x0 - 0.18, y0 - 0.18, x2 + 0.18, y0 + w + 0.18)
    for i, net in enumerate(strips):
        cx = x0 + i * (sd + l) + sd / 2
        ys = contacts(cx, y0 + 0.06, y0 + w - 0.06)
        for y in ys:
            sq("licon", cx, y, 0.17)
        for y in contacts(cx, ys[0] - 0.085, ys[-1] + 0.085, 0.36):
            sq("mcon", cx, y, 0.17)
        box("li", cx - 0.085, ys[0] - 0.165, cx + 0.085, ys[-1] + 0.165)
        box("m1", cx - 0.115, ys[0] - 0.145, cx + 0.115, ys[-1] + 0.145)
        via1(cx, y0 + w - 0.16)
        pin(cx, y0 + w - 0.16, net)
    gy = y0 + w + 0.235 + 0.085
    for i, net in enumerate(gates):
        cx = x0 + (i + 1) * sd + i * l + l / 2
        box("poly", cx - l / 2, y0 - 0.13, cx + l / 2, gy + 0.165)
        sq("licon", cx, gy, 0.17)
        sq("npc", cx, gy, 0.37)
        sq("li", cx, gy, 0.33, 0.17)
        sq("mcon", cx, gy, 0.17)
        via1(cx, gy)
        pin(cx, gy, net)
    return x2, gy + 0.165


def pairs(src, units):
    # two fingers a unit, sharing the source strips: (gate, drain) each
    strips, gates = [src], []
    for gnet, dnet in units:
        strips += [dnet, src]
        gates += [gnet, gnet]
    return strips, gates


def ring(x1, y1, x2, y2, net, ntap=False, ties=None):
    # tap ring outside the box, tied on first metal
    t = 0.41
    sides = [(x1 - t, y1 - t, x2 + t, y1), (x1 - t, y2, x2 + t, y2 + t),
             (x1 - t, y1 - t, x1, y2 + t), (x2, y1 - t, x2 + t, y2 + t)]
    for a, b, c, d in sides:
        box("tap", a, b, c, d)
        box("li", a + 0.12, b + 0.12, c - 0.12, d - 0.12)
        box("m1", a + 0.09, b + 0.09, c - 0.09, d - 0.09)
        horiz = (c - a) > (d - b)
        if horiz:
            spots = [(x, (b + d) / 2) for x in contacts(0, a + 0.3, c - 0.3, 0.5)]
        else:
            spots = [((a + c) / 2, y) for y in contacts(0, b + t + 0.3, d - t - 0.3, 0.5)]
        for x, y in spots:
            sq("licon", x, y, 0.17)
            sq("mcon", x, y, 0.17)
        box("nsdm" if ntap else "psdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    if ntap:
        box("nwell", x1 - t - 0.3, y1 - t - 0.3, x2 + t + 0.3, y2 + t + 0.3)
    for x in ties or [x1 - t / 2]:
        via1(x, y2 + t / 2)
        pin(x, y2 + t / 2, net)


def res_strip(x, y0, l, w):
    # high-resistance poly strip, body from y0 to y0 + l, contact heads at both ends
    box("poly", x - w / 2, y0 - 2.08, x + w / 2, y0 + l + 2.08)
    box("polyres", x - w / 2, y0, x + w / 2, y0 + l)
    box("npc", x - w / 2 - 0.095, y0 - 2.175, x + w / 2 + 0.095, y0 + l + 2.175)
    # end slots of 0.19 x 2.0 as on the kit's res_high_po
    nslot = max(1, int((w - 0.16 + 0.3) / 0.5))
    for yh in (y0 - 1.0, y0 + l + 1.0):
        for k in range(nslot):
            sx = x + (k - (nslot - 1) / 2) * 0.5
            sq("licon", sx, yh, 0.19, 2.0)
        box("li", x - max(w, 0.35) / 2, yh - 1.08, x + max(w, 0.35) / 2, yh + 1.08)
        for y in contacts(x, yh - 1.0, yh + 1.0, 0.36):
            sq("mcon", x, y, 0.17)
        box("m1", x - 0.125, yh - 1.05, x + 0.125, yh + 1.05)


def res_group(x0, y0, l, w, order, ends):
    # strips in pairs joined at the top, pairs of one resistor joined in series through the channel
    pitch = max(1.2, w + 0.9)
    count = {}
    for i, name in enumerate(order):
        xa, xb = x0 + 2 * i * pitch, x0 + (2 * i + 1) * pitch
        res_strip(xa, y0, l, w)
        res_strip(xb, y0, l, w)
        box("m1", xa - 0.125, y0 + l + 0.5, xb + 0.125, y0 + l + 1.5)
        k = count.get(name, 0)
        count[name] = k + 1
        npairs = order.count(name)
        a, b = ends[name]
        na = a if k == 0 else "%s_%d" % (name, k)
        nb = b if k == npairs - 1 else "%s_%d" % (name, k + 1)
        for xs, net in ((xa, na), (xb, nb)):
            via1(xs, y0 - 1.0)
            pin(xs, y0 - 1.0, net)
    x2 = x0 + (2 * len(order) - 1) * pitch
    box("rpm", x0 - w / 2 - 0.46, y0 - 2.28, x2 + w / 2 + 0.46, y0 + l + 2.28)
    box("psdm", x0 - w / 2 - 0.775, y0 - 2.855, x2 + w / 2 + 0.775, y0 + l + 2.855)
    return x2 + w / 2 + 0.775, y0 + l + 2.855


def mim(x0, y0, w, l, tnet, bnet):
    # top plate (capm, reached from metal 4) first, bottom plate (metal 3) second
    box("capm", x0, y0, x0 + w, y0 + l)
    box("m3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    # a strap along one edge: Magic counts metal 4 over metal 3 across the plate, which the plate screens
    box("m4", x0 + w - 1.0, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    m = int((l - 0.8) / 0.4) + 1
    oy = y0 + (l - (m - 1) * 0.4) / 2
    for j in range(m):
        sq("via3", x0 + w - 0.6, oy + j * 0.4, 0.2)
    xb, xt = x0 + 1.0, x0 + w - 1.0
    # the top plate's landing stays 1.34 off the cap and 1.2 off the bottom plate
    yp = y0 + l + 1.0
    yq = y0 + l + 2.2
    box("m3", xb - 0.2, y0 + l, xb + 0.2, yp + 0.2)
    via2(xb, yp)
    pin(xb, yp, bnet)
    box("m4", xt - 0.25, y0 + l - 1.0, xt + 0.25, yq + 0.2)
    via3(xt, yq)
    via2(xt, yq)
    sq("m3", xt, yq, 0.6)
    pin(xt, yq, tnet)
    return x0 + w + 0.2, yq + 0.2


def channel(y):
    # one metal 3 track for each net of the row below; returns the top of the channel
    nets = []
    for ch, x, yy, net in pins:
        if ch == len(channels) and net not in nets:
            nets.append(net)
    nets.sort(key=lambda n: min(p[1] for p in pins if p[0] == len(channels) and p[3] == n))
    ys = {n: y + 0.6 + i * TRACK for i, n in enumerate(nets)}
    channels.append(ys)
    return y + 0.6 + len(nets) * TRACK + 0.3


def route(xspine):
    # vertical metal 4 spines left of the rows join a net's tracks in several channels
    where = {}
    for c, ys in enumerate(channels):
        for n in ys:
            where.setdefault(n, []).append(c)
    spine = {}
    for n in sorted(where, key=lambda n: FIRST.index(n) if n in FIRST else len(FIRST)):
        if len(where[n]) > 1:
            spine[n] = xspine
            xspine -= SPINE if n in FIRST else SPINE_RAIL
    for ch, x, y, net in pins:
        yt = channels[ch][net]
        box("m2", x - 0.1, y, x + 0.1, yt)
        via2(x, yt)
    for c, ys in enumerate(channels):
        for n, yt in ys.items():
            xs = [p[1] for p in pins if p[0] == c and p[3] == n]
            xl = spine[n] - 0.2 if n in spine else min(xs) - 0.165
            box("m3", xl, yt - 0.165, max(max(xs) + 0.165, xl + 0.8), yt + 0.165)
            if n in spine:
                via3(spine[n], yt)
    for n, xsp in spine.items():
        yy = [channels[c][n] for c in where[n]]
        box("m4", xsp - 0.165, min(yy) - 0.165, xsp + 0.165, max(yy) + 0.165)
    done = set()
    for c, ys in enumerate(channels):
        for n, yt in ys.items():
            if (n in PORTS or n in PROBES) and n not in done:
                xs = min(p[1] for p in pins if p[0] == c and p[3] == n)
                top.shapes(idx["m3label"]).insert(db.Text(n, db.Trans(g(xs), g(yt))))
                done.add(n)


def row(y, items, gap=1.2):
    # items: callables drawing at (x, y) and returning (right, top)
    x, ytop = 0.0, y
    for item in items:
        x2, yt = item(x, y)
        x, ytop = x2 + gap, max(ytop, yt)
    return x - gap, ytop


def fets(w, l, strips, gates, pfet=False, lvt=False, off=None):
    return lambda x, y: island(x, y, w, l, strips, gates, pfet, lvt, off)


def dummy(w, l, rail, pfet=False, lvt=False):
    return fets(w, l, [rail, rail], [rail], pfet, lvt)


# mirror images about x = 0: the right half is the left half mirrored, with each paired net swapped
SWAP = {}
mchans = []
gaps = []


def swap(net):
    if net in SWAP:
        return SWAP[net]
    base, sep, k = net.rpartition("_")
    return SWAP[base] + sep + k if sep and base in SWAP else net


def pair(*pairs):
    for a, b in pairs:
        SWAP[a], SWAP[b] = b, a


def sub(draw):
    # draws an item at x = 0 into a cell of its own; returns the cell, the item's (right, top) and its pins
    global top
    main, n0 = top, len(pins)
    top = ly.create_cell("%s_%d" % (main.name, main.child_cells()))
    cell = top
    try:
        right = draw(0.0)
    finally:
        top = main
    drawn = pins[n0:]
    del pins[n0:]
    return cell, right, drawn


def place(cell, drawn, x, mirror=False):
    t = db.Trans(db.Trans.M90, -g(x), 0) if mirror else db.Trans(g(x), 0)
    top.insert(db.CellInstArray(cell.cell_index(), t))
    for ch, px, py, net in drawn:
        pins.append((ch, -(px + x), py, swap(net)) if mirror else (ch, px + x, py, net))


def mrow(y, centre, left, gap=1.2):
    # centre: one item symmetric about the axis; left: items from the axis outward, each mirrored right,
    # or (item, dummy) where the right side takes a dummy of the same shape
    x, ytop = -gap / 2, y
    gaps[:] = []
    if centre:
        cell, (w, yt), drawn = sub(lambda x0: centre(x0, y))
        place(cell, drawn, -round(w / 2, 3))
        x, ytop = -round(w / 2, 3) - gap, yt
    for item in left:
        a, b = item if isinstance(item, tuple) else (item, item)
        cell, (w, yt), drawn = sub(lambda x0: a(x0, y))
        place(cell, drawn, x - w)
        if b is not a:
            cell, _, drawn = sub(lambda x0: b(x0, y))
        place(cell, drawn, x - w, mirror=True)
        gaps.append(x + gap / 2)
        x, ytop = x - w - gap, max(ytop, yt)
    return -(x + gap), ytop


def side(x, net):
    if swap(net) == net:
        return "C"
    if abs(x) < 0.01:
        raise ValueError("paired net %s on the axis" % net)
    return "L" if x < 0 else "R"


def mchannel(y, bridges=()):
    # one metal 3 track for each piece; a paired net's left piece shares its track with its mirror image;
    # bridges join the two halves of the named nets here, each between two VSS shields
    c = len(mchans)
    pieces = {}
    for ch, x, yy, net in pins:
        if ch == c:
            pieces.setdefault((net, side(x, net)), []).append(x)
    tracks = []
    for k in sorted(pieces, key=lambda k: (round(min(pieces[k]), 3), k)):
        mate = (swap(k[0]), "R")
        if k[1] == "L" and mate in pieces:
            tracks.append([k, mate])
        elif k[1] != "R" or (swap(k[0]), "L") not in pieces:
            # a piece without its mirror image (a drawing fault) takes a track of its own
            tracks.append([k])
    for i, n in enumerate(b for a in bridges for b in (a, swap(a))):
        tracks += [[("VSS", "S%d" % i)], [(n, "B")]]
    if bridges:
        tracks.append([("VSS", "S")])
    ys = {k: y + 0.6 + i * TRACK for i, t in enumerate(tracks) for k in t}
    mchans.append((ys, pieces))
    channels.append(ys)
    return y + 0.6 + len(tracks) * TRACK + 0.3


def pinshape(x, y, net):
    # a port: metal 4 with its pin shape and label at the block's edge
    box("m4", x - 0.3, y - 1.0, x + 0.3, y)
    box("m4pin", x - 0.3, y - 1.0, x + 0.3, y)
    top.shapes(idx["m4label"]).insert(db.Text(net, db.Trans(g(x), g(y - 0.5))))


def mroute(xbank, inner=None, shield=0.4):
    # spines in mirrored banks beside the rows, bridges joining a net's two halves above the last channel,
    # a VSS shield on the axis and every port a metal 4 pin on the top edge; inner puts the spines of a
    # paired net that meets no cap row over the devices: net: (x of its left spine, x of its mate's)
    where = {}
    for c, (ys, pieces) in enumerate(mchans):
        for k in pieces:
            where.setdefault(k, []).append(c)
    sides = {}
    for n, s in where:
        sides.setdefault(n, set()).add(s)
    local = {k[0] for ys, _ in mchans for k in ys if k[1] == "B"}
    bridged = [n for n in sorted(sides) if {"L", "R"} <= sides[n]]
    spine = {}
    order = sorted(sides, key=lambda n: (FIRST.index(n) if n in FIRST else len(FIRST), n))
    want = set()
    for n, s in where:
        if s == "C" and (len(where[(n, s)]) > 1 or n in PORTS):
            want |= {(n, "L"), (n, "R")}
        elif s != "C" and (len(where[(n, s)]) > 1 or n in PORTS or n in bridged):
            want.add((n, s))
    for n, (a, b) in (inner or {}).items():
        spine[(n, "L")], spine[(swap(n), "R")], spine[(swap(n), "L")], spine[(n, "R")] = -a, a, -b, b
    x = xbank
    for n in order + order:
        for k in [(n, "L"), (n, "R")]:
            if k in want and k not in spine:
                mate = (swap(n), "L" if k[1] == "R" else "R")
                spine[k] = x if k[1] == "L" else -x
                if mate in want and mate not in spine:
                    spine[mate] = -spine[k]
                x -= SPINE if n in FIRST or swap(n) in FIRST else SPINE_RAIL
    reach = {}
    for c, (ys, pieces) in enumerate(mchans):
        for k, yt in ys.items():
            n, s = k
            xs = pieces.get(k, [])
            ends = [k] if s in "LR" else [(n, "L"), (n, "R")]
            sx = [spine[e] for e in ends if e in spine]
            lo, hi = min(xs + sx) - 0.165, max(xs + sx) + 0.165
            box("m3", lo, yt - 0.165, max(hi, lo + 0.8), yt + 0.165)
            for e in ends:
                if e in spine:
                    via3(spine[e], yt)
                    reach.setdefault(e, []).append(yt)
    for ch, px, py, net in pins:
        if ch < len(mchans):
            yt = mchans[ch][0][(net, side(px, net))]
            box("m2", px - 0.1, py, px + 0.1, yt)
            via2(px, yt)
    # bridges, each between two VSS shields
    y = max(max(ys.values()) for ys, _ in mchans) + 0.165 + 0.6
    vss = []
    for n in bridged:
        if n in local:
            continue
        vss.append(y)
        y += TRACK
        box("m3", min(spine[(n, "L")], spine[(n, "R")]) - 0.165, y - 0.165,
            max(spine[(n, "L")], spine[(n, "R")]) + 0.165, y + 0.165)
        for e in [(n, "L"), (n, "R")]:
            via3(spine[e], y)
            reach[e].append(y)
        y += TRACK
    vss.append(y)
    for yv in vss:
        box("m3", spine[("VSS", "L")] - 0.165, yv - 0.165, spine[("VSS", "R")] + 0.165, yv + 0.165)
        for e in [("VSS", "L"), ("VSS", "R")]:
            via3(spine[e], yv)
            reach[e].append(yv)
    yedge = y + 2.0
    for (n, s), yy in reach.items():
        pinned = n in PORTS
        y1 = yedge if pinned else max(yy) + 0.165
        box("m4", spine[(n, s)] - 0.165, min(yy) - 0.165, spine[(n, s)] + 0.165, y1)
        if pinned:
            pinshape(spine[(n, s)], yedge, n)
    # shield on the axis, tied to every VSS track it crosses
    y0 = min(min(ys.values()) for ys, _ in mchans if ys) - 0.165
    box("m4", -shield / 2, y0, shield / 2, vss[-1] + 0.165)
    for ys, pieces in mchans:
        for (n, s), yt in ys.items():
            if n == "VSS" and s[0] in "CS":
                via3(0.0, yt)
    for yv in vss:
        via3(0.0, yv)
    # every inner net named, so that the extraction pairs them by name
    done = set()
    for ys, pieces in mchans:
        for (n, s), yt in ys.items():
            if n not in PORTS and n not in done:
                top.shapes(idx["m3label"]).insert(db.Text(n, db.Trans(g(min(pieces[(n, s)])), g(yt))))
                done.add(n)
    return yedge


def tapbar(x1, x2, y, net, ntap=False, ties=()):
    # a tap strip across a well between two rows, tied up into the channel above
    t = 0.41
    box("tap", x1, y, x2, y + t)
    box("li", x1 + 0.12, y + 0.12, x2 - 0.12, y + t - 0.12)
    box("m1", x1 + 0.09, y + 0.09, x2 - 0.09, y + t - 0.09)
    for x in contacts(0, x1 + 0.3, x2 - 0.3, 0.5):
        sq("licon", x, y + t / 2, 0.17)
        sq("mcon", x, y + t / 2, 0.17)
    box("nsdm" if ntap else "psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + t + 0.125)
    for x in ties:
        via1(x, y + t / 2)
        pin(x, y + t / 2, net)
    return y + t
