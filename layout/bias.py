from prims import *

top = start("bias", [], "vn vp xs vs xa".split(), "vp vn xs vs".split())


def gap(d):
    return lambda x, y: (x + d, y)


def ties(x1, x2, n):
    # n ties along a ring's top side, clear of the pins that go to the same channel
    busy = [p[1] for p in pins if p[0] == len(channels)]
    out = []
    for i in range(n):
        x = round((x1 + (i + 0.5) * (x2 - x1) / n) * 20) / 20
        while any(abs(x - b) < 0.5 for b in busy + out):
            x = round(x + 0.1, 2)
        out.append(x)
    return out


def edge_pin(net, c, x, ye):
    # metal 4 from the net's track in channel c up to the port on the top edge
    yt = channels[c][net]
    via3(x, yt)
    box("m4", x - 0.2, yt - 0.165, x + 0.2, ye)
    pinshape(x, ye, net)


# rs as two 34 um strips left of the nmos; k = 4 pair as b b a b b, each section with its own dummies,
# since xm1 and xm2 share no source strip. xm2's dummies sit on vs with the gate on vs (vgs = 0):
# with the gate on VSS they are no shorted dummy and LVS keeps them.
xres, _ = res_group(0, 1.5, 34, 1, ["rs"], {"rs": ("vs", "VSS")})
xn = xres + 3.4
x, yt = row(0.0, [gap(xn - 1.2),
                  fets(2, 2, *pairs("vs", [("vn", "vp")] * 2), off="vs"),
                  fets(2, 2, *pairs("VSS", [("vn", "vn")]), off="VSS"),
                  fets(2, 2, *pairs("vs", [("vn", "vp")] * 2), off="vs"),
                  fets(2, 2, *pairs("VSS", [("vn", "xs")] * 2)),
                  fets(1, 4, ["vp", "VSS"], ["xs"])])
ring(xn - 0.7, -0.7, x + 0.7, yt + 0.5, "VSS", ties=ties(xn - 1.1, x + 1.1, 5))
y = channel(yt + 0.5 + 0.41 + 0.3)

# pmos mirror, two rows of 14 units (2 fingers of w 1), point-symmetric: c = xm3, d = xm4, 1 2 3 = outputs
C, D = ("vp", "vn"), ("vp", "vp")
o = {k: ("vp", "IB%d" % k) for k in (1, 2, 3)}
half = [o[1], o[2], o[3], o[1], o[2], o[3]]
r1 = y + 1.5
x1, yt = row(r1, [gap(xn - 1.2), fets(1, 2, *pairs("VDD", half + [C, D] + half[::-1]), pfet=True, off="VDD")])
y = channel(yt + 0.3)
x2, yt = row(y + 0.4, [gap(xn - 1.2), fets(1, 2, *pairs("VDD", half + [D, C] + half[::-1]), pfet=True, off="VDD")])
y = channel(yt + 0.3)
# start-up pull-up, two long devices in series
x3, yt = row(y + 0.4, [gap(xn - 1.2), fets(0.42, 20, ["VDD", "xa", "xs"], ["VSS", "VSS"], pfet=True)])
xr = max(x1, x2, x3) + 0.9
ring(xn - 0.9, r1 - 0.9, xr, yt + 0.7, "VDD", ntap=True, ties=ties(xn - 1.3, xr + 0.4, 6))
y = channel(yt + 0.7 + 0.41 + 0.6)

route(-2.5)
ye = top.dbbox().top
for i, n in enumerate(["VDD", "VSS", "IB1", "IB2", "IB3"]):
    edge_pin(n, 2 if n.startswith("IB") else 3, xn + 6.0 * (i + 1), ye)
save()
