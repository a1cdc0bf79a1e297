import sys
from prims import *

# integ1 and integ2 are one circuit but for the integrating caps and the bleed: cell name, cap w and l in um
name, capw, capl = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
start(name, "VDD VSS VCM IB INP INN DP DN RST RSTB AOP AON OUTP OUTN".split(), ["SP", "SN", "X1", "X2"],
      # high-impedance and loop nets take the spines nearest the devices
      "X1 X2 AOP AON ZA ZB OUTP OUTN SP SN C1 C2".split())
# the left half drives AOP, the right half AON; the right half is the left one mirrored
pair(("SP", "SN"), ("C1", "C2"), ("X1", "X2"), ("AOP", "AON"), ("ZA", "ZB"), ("OUTN", "OUTP"),
     ("INP", "INN"), ("DN", "DP"), ("rin1", "rin2"), ("rdac1", "rdac2"), ("rcn", "rcp"))


def half(units):
    # units left of the axis, then their mirror images with the nets swapped
    return units + [(swap(gn), swap(dn)) for gn, dn in reversed(units)]


def ties():
    # ring ties in the gaps of the row below and at both corners
    return [x for g in gaps for x in (g, -g)]


# integrating caps, then the Miller and cmfb caps
x, yt = mrow(0.0, None, [lambda x, y: mim(x, y, capw, capl, "SP", "OUTN")], gap=2.4)
y = mchannel(yt + 0.3)
x, yt = mrow(y + 1.5, None, [lambda x, y: mim(x, y, 31, 31, "X1", "ZA"),
                             lambda x, y: mim(x, y, 10, 10, "OUTN", "CMS")], gap=2.4)
y = mchannel(yt + 0.3)

# resistors: rin and rdac share a centroid a side; rrk in two parallel halves
ends = {"rin1": ("INP", "SP"), "rdac1": ("DN", "SP"), "rcn": ("OUTN", "CMS"), "rrk": ("RK", "RT"),
        "rz1": ("ZA", "AOP"), "dl": ("VSS", "VSS"), "dr": ("VSS", "VSS")}
x, yt = mrow(y + 3.0, None, [
    lambda x, y: res_group(x, y, 24, 0.35, ["rrk"], ends),
    lambda x, y: res_group(x, y, 99.5 / 4, 0.35, ["dr", "rin1", "rdac1", "rdac1", "rin1"] + ["rcn"] * 8 + ["dl"], ends),
    lambda x, y: res_group(x, y, 3 / 2, 1.0, ["rz1"], ends),
], gap=2.0)
y = mchannel(yt + 0.3)

# nmos: mirrors from IB with IB in the middle, second-stage sinks abbabaab, start-up sink and reset switches
mirror = ["TAIL", "CT", "TAIL", "RT", "TAIL", "IB", "TAIL", "RT", "TAIL", "CT", "TAIL"]
r0 = y + 1.2
x1, yt = mrow(r0, fets(4, 1, *pairs("VSS", [("IB", d) for d in mirror]), off="VSS"), [
    fets(8, 1, ["X1", "TAIL"], ["VCM"]),
    fets(4, 1, ["PB", "VSS"], ["IB"]),
    fets(2, 0.5, ["SP", "OUTN"], ["RST"], lvt=True),
])
y = mchannel(tapbar(-x1, x1, yt + 0.3, "VSS", ties=ties()) + 0.3)
P, N = ("IB", "AOP"), ("IB", "AON")
x2, yt = mrow(y + 0.4, fets(16, 2, *pairs("VSS", [P, N, N, P, N, P, P, N]), off="VSS"), [
    (fets(0.5, 8, ["REL", "VSS"], ["IB"]), fets(0.5, 8, ["VSS", "VSS"], ["VSS"])),
])
xr = max(x1, x2) + 0.7
ring(-xr, r0 - 0.7, xr, yt + 0.5, "VSS", ties=ties() + [-xr - 0.2, xr + 0.2])
y = mchannel(yt + 0.5 + 0.41 + 0.3)

# lvt nmos: input pair abab over baba with end dummies, cascodes, cmfb pair and replicas, below the bleeders
A, B = ("SP", "C1"), ("SN", "C2")
casc = fets(4.5, 0.5, ["C1", "X1", "C1"], ["VBC"] * 2, lvt=True)
r0 = y + 1.2
x1, yt = mrow(r0, fets(5, 2, *pairs("TAIL", [A, B, A, B]), lvt=True, off="VSS"), [
    casc,
    fets(2, 2, ["X1", "CT"], ["VCM"], lvt=True),
    fets(1, 0.5, ["X1", "VSS"], ["REL"], lvt=True),
])
y = mchannel(tapbar(-x1, x1, yt + 0.3, "VSS", ties=ties()) + 0.3)
x2, yt = mrow(y + 0.4, fets(5, 2, *pairs("TAIL", [B, A, B, A]), lvt=True, off="VSS"), [
    casc,
    fets(2, 2, ["CMO", "CT"], ["CMS"], lvt=True),
    fets(3, 0.5, ["VBC", "RK"], ["VBC"], lvt=True),
    fets(1, 1, ["RELB", "CMS"], ["VCM"], lvt=True),
    fets(6.5, 2, ["RT", "VDD"], ["VCM"], lvt=True),
])
xr = max(x1, x2) + 0.7
ring(-xr, r0 - 0.7, xr, yt + 0.5, "VSS", ties=ties() + [-xr - 0.2, xr + 0.2])
y = mchannel(yt + 0.5 + 0.41 + 0.3)

# pmos in one n-well: every PB and CMO device in fingers of W 6, so that their ratios are the drawn ones;
# bleeders, loads and cmfb loads a centroid a side, over the output stage
r0 = y + 1.5
# integ1 bleeds 2 units a side and loads with half a unit, integ2 bleeds 1.5 and loads with 1
prow = {
    "integ1": [("PB", "PB"), ("PB", "C1"), ("PB", "C2"), ("CMO", "X2"), ("CMO", "X1"), ("PB", "C2"), ("PB", "C1"),
               ("PB", "VBC"), ("CMO", "CMO"), ("PB", "X1")],
    "integ2": [("PB", "PB"), ("PB", "C2"), ("PB", "C1"), ("CMO", "X2"), ("CMO", "X1"), ("PB", "X1"), ("PB", "X2"),
               ("PB", "VBC"), ("CMO", "CMO"), ("PB", "C1")],
}[name]
x1, yt = mrow(r0, fets(6, 3, *pairs("VDD", half(prow)),
                       pfet=True, lvt=True, off="VDD"), [])
y = mchannel(tapbar(-x1, x1, yt + 0.3, "VDD", ntap=True, ties=[-x1 + 0.97, x1 - 0.97]) + 0.3, bridges=["C1"])
P, N = ("X1", "AOP"), ("X2", "AON")
x2, yt = mrow(y + 0.4, fets(10, 1.2, *pairs("VDD", [P, N, P, N, N, N, P, P, P, N, P, N]), pfet=True, lvt=True,
                            off="VDD"), [
    fets(4, 0.5, ["SP", "OUTN"], ["RSTB"], pfet=True, lvt=True),
    fets(0.5, 0.5, ["REL", "VDD"], ["RELB"], pfet=True),
    (fets(0.5, 8, ["RELB", "VDD"], ["PB"], pfet=True, lvt=True), fets(0.5, 8, ["VDD", "VDD"], ["VDD"], pfet=True, lvt=True)),
])
xr = max(x1, x2) + 0.9
ring(-xr, r0 - 0.9, xr, yt + 0.7, "VDD", ntap=True, ties=ties() + [-xr - 0.2, xr + 0.2])
y = mchannel(yt + 0.7 + 0.41 + 0.6)

mroute(-xr - 3.0, {"C1": (3.0, 5.0)})
save()
