import sys
from prims import *

# integ1 and integ2 are one circuit but for the integrating caps: cell name and cap side in um
name, cap = sys.argv[1], float(sys.argv[2])
start(name, "VDD VSS VCM IB INP INN DP DN RST RSTB AOP AON OUTP OUTN".split(), ["SP", "SN", "X1", "X2"],
      # high-impedance and loop nets take the spines nearest the devices
      "X1 X2 AOP AON ZA ZB OUTP OUTN SP SN C1 C2".split())

# integrating caps side by side, the Miller pair above them between the cmfb caps
x, yt = row(0.0, [
    lambda x, y: mim(x, y, cap, cap, "SP", "OUTN"),
    lambda x, y: mim(x, y, cap, cap, "SN", "OUTP"),
], gap=2.0)
y = channel(yt + 0.3)
x, yt = row(y + 1.5, [
    lambda x, y: mim(x, y, 10, 10, "OUTP", "CMS"),
    lambda x, y: mim(x, y, 31, 31, "X1", "ZA"),
    lambda x, y: mim(x, y, 31, 31, "X2", "ZB"),
    lambda x, y: mim(x, y, 10, 10, "OUTN", "CMS"),
], gap=2.0)
y = channel(yt + 0.3)

# resistors, bodies from y + 3
ends = {"rin1": ("INP", "SP"), "rdac1": ("DN", "SP"), "rin2": ("INN", "SN"), "rdac2": ("DP", "SN"),
        "rcp": ("OUTP", "CMS"), "rcn": ("OUTN", "CMS"), "rrk": ("RK", "RT"),
        "rz1": ("ZA", "AOP"), "rz2": ("ZB", "AON"), "dl": ("VSS", "VSS"), "dr": ("VSS", "VSS")}
yb = y + 3.0
x, yt = row(yb, [
    lambda x, y: res_group(x, y, 99.5 / 4, 0.35, ["dl", "rin1", "rdac1", "rin2", "rdac2", "rdac2", "rin2", "rdac1", "rin1", "dr"], ends),
    lambda x, y: res_group(x, y, 398 / 16, 0.35, ["dl"] + ["rcp", "rcn", "rcn", "rcp"] * 4 + ["dr"], ends),
    lambda x, y: res_group(x, y, 24 / 2, 0.35, ["rrk"], ends),
    lambda x, y: res_group(x, y, 3 / 2, 1.0, ["rz1"], ends),
    lambda x, y: res_group(x, y, 3 / 2, 1.0, ["rz2"], ends),
], gap=2.0)
y = channel(yt + 0.3)

# input pair, abba over baab with dummies, cascodes and replicas beside it, in a p-tap ring
A, B = ("SP", "C1"), ("SN", "C2")
casc1 = fets(4.5, 0.5, ["C1", "X1", "C1"], ["VBC"] * 2, lvt=True)
casc2 = fets(4.5, 0.5, ["C2", "X2", "C2"], ["VBC"] * 2, lvt=True)
r0 = y + 1.2
x1, yt = row(r0, [dummy(5, 2, "VSS", lvt=True),
                  fets(5, 2, *pairs("TAIL", [A, B, B, A]), lvt=True),
                  dummy(5, 2, "VSS", lvt=True),
                  casc1, casc2,
                  fets(6.5, 2, ["RT", "VDD", "RT"], ["VCM", "VCM"], lvt=True)])
y = channel(yt + 0.3)
x2, yt = row(y + 0.4, [dummy(5, 2, "VSS", lvt=True),
                       fets(5, 2, *pairs("TAIL", [B, A, A, B]), lvt=True),
                       dummy(5, 2, "VSS", lvt=True),
                       casc2, casc1,
                       fets(3, 0.5, ["RK", "VBC", "RK"], ["VBC", "VBC"], lvt=True),
                       fets(2, 2, ["CT", "CMO", "CT"], ["CMS", "CMS"], lvt=True),
                       fets(2, 2, ["X1", "CT", "X2"], ["VCM", "VCM"], lvt=True),
                       fets(2, 1, ["RELB", "CMS"], ["VCM"], lvt=True),
                       fets(1, 0.5, ["X1", "VSS", "X2"], ["REL", "REL"], lvt=True)])
ring(-0.7, r0 - 0.7, max(x1, x2) + 0.7, yt + 0.5, "VSS")
y = channel(yt + 0.5 + 0.41 + 0.3)

# mirrors from IB, second-stage sinks, start-up pair and reset switches
r0 = y + 1.2
x, yt = row(r0, [
    fets(4, 1, *pairs("VSS", [("IB", d) for d in ["TAIL", "CT", "TAIL", "RT", "TAIL", "IB", "PB", "TAIL", "RT", "TAIL", "CT", "TAIL"]])),
    fets(16, 2, *pairs("VSS", [("IB", d) for d in ["AOP", "AON", "AON", "AOP", "AOP", "AON", "AON", "AOP"]])),
    fets(8, 1, ["X1", "TAIL", "X2"], ["VCM", "VCM"]),
    fets(0.5, 0.5, ["SP", "OUTN"], ["RST"]),
    fets(0.5, 0.5, ["SN", "OUTP"], ["RST"]),
    fets(0.5, 8, ["REL", "VSS"], ["IB"]),
])
ring(-0.7, r0 - 0.7, x + 0.7, yt + 0.5, "VSS")
y = channel(yt + 0.5 + 0.41 + 0.3)

# pmos loads, bleeders and mirrors over the output pmos, one n-well
r0 = y + 1.5
x1, yt = row(r0, [
    fets(3, 3, *pairs("VDD", [("PB", d) for d in ["X1", "X2", "X2", "X1"]]), pfet=True, lvt=True),
    fets(6, 3, *pairs("VDD", [("CMO", d) for d in ["X1", "X2", "X2", "X1"]]), pfet=True, lvt=True),
    fets(12, 3, *pairs("VDD", [("PB", d) for d in ["C1", "C2", "C2", "C1"]]), pfet=True, lvt=True),
    fets(12, 3, *pairs("VDD", [("PB", "PB"), ("PB", "VBC"), ("CMO", "CMO")]), pfet=True, lvt=True),
    fets(0.5, 8, ["RELB", "VDD"], ["PB"], pfet=True, lvt=True),
    fets(1, 0.5, ["REL", "VDD"], ["RELB"], pfet=True),
])
y = channel(yt + 0.3)
x2, yt = row(y + 0.4, [
    fets(10, 1.2, *pairs("VDD", [("X1", "AOP"), ("X2", "AON"), ("X2", "AON"), ("X1", "AOP")] * 3), pfet=True, lvt=True),
    fets(1, 0.5, ["SP", "OUTN"], ["RSTB"], pfet=True),
    fets(1, 0.5, ["SN", "OUTP"], ["RSTB"], pfet=True),
])
ring(-0.9, r0 - 0.9, max(x1, x2) + 0.9, yt + 0.7, "VDD", ntap=True)
y = channel(yt + 0.7 + 0.41 + 0.6)

route(-2.5)
save()
