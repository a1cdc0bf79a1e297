import os
import subprocess
import sys

import pytest

from meas import pairs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SMALL = os.path.join(CASES, "pairs_small.spice")
MIRROR = os.path.join(CASES, "pairs_mirror.spice")
FF = 1e-15


def near(value):
    # femtofarads, so that pytest's default absolute tolerance of 1e-12 does not swamp them
    return pytest.approx(value * FF, rel=1e-9, abs=0)


def run(path, *names):
    return subprocess.run(
        [sys.executable, "-m", "meas.pairs", path, *names],
        capture_output=True, text=True, cwd=ROOT,
    )


def results(path, *names):
    netlist = pairs.Netlist(path)
    found, swap = pairs.parse_pairs(netlist, names)
    return netlist, pairs.compare(netlist, found, swap)


def section(out, head, end=None):
    rows = out.splitlines()
    start = next(k for k, r in enumerate(rows) if r.startswith(head)) + 1
    stop = next((k for k, r in enumerate(rows) if end and r.startswith(end)), len(rows))
    return rows[start:stop]


def summary(out):
    return section(out, "summary")


def test_known_totals():
    netlist, res = results(SMALL, "SP:SN", "X1:X2", "OUTP:OUTN")
    totals = {t.pair: (t.x, t.y) for t, _ in res}
    assert totals[("sp", "sn")] == (near(34.3), near(32.9))
    assert totals[("x1", "x2")] == (near(3.3), near(9.7))
    assert totals[("outp", "outn")] == (near(109.6), near(116.0))
    assert netlist.total("vss") == near(252.6)
    assert netlist.total("tail") == near(5)


def test_couplings_against_the_other_half():
    _, res = results(SMALL, "SP:SN", "X1:X2", "OUTP:OUTN")
    got = {(c.left, c.right): (c.x, c.y, c.met) for _, cs in res for c in cs}
    assert got[(("sp", "outp"), ("sn", "outn"))] == (near(7.6), near(12.5), False)
    assert got[(("sp", "x2"), ("sn", "x1"))] == (near(6.7), near(0.3), False)
    assert got[(("sp", "vss"), ("sn", "vss"))] == (near(20), near(20.1), True)
    assert got[(("outp", "vss"), ("outn", "vss"))] == (near(100), near(101.5), False)


def test_worst_in_both_orders():
    # the worst coupling is larger on the first side for sp:sn, on the second for outp:outn
    _, res = results(SMALL, "SP:SN", "X1:X2", "OUTP:OUTN")
    worst = {t.pair: max(cs, key=pairs.Compared.badness) for t, cs in res}
    w = worst[("sp", "sn")]
    assert (w.left, w.right) == (("sp", "x2"), ("sn", "x1"))
    assert w.x > w.y and w.diff == near(6.4)
    w = worst[("outp", "outn")]
    assert (w.left, w.right) == (("outp", "sp"), ("outn", "sn"))
    assert w.x < w.y and w.diff == near(4.9)
    _, res = results(SMALL, "SN:SP", "X2:X1", "OUTN:OUTP")
    worst = {t.pair: max(cs, key=pairs.Compared.badness) for t, cs in res}
    assert worst[("sn", "sp")].diff == near(6.4)
    assert worst[("outn", "outp")].diff == near(4.9)


def test_aim_is_one_percent_or_one_femtofarad():
    assert pairs.aim(20 * FF, 20.1 * FF) == near(1)
    assert pairs.aim(100 * FF, 101.5 * FF) == near(1.015)
    assert pairs.aim(250 * FF, 200 * FF) == near(2.5)


def test_report_of_a_crossed_pair():
    out = run(SMALL, "sp:sn", "X1:X2", "OUTP:OUTN")
    assert out.returncode == 0, out.stderr
    rows = out.stdout.splitlines()
    assert "SP:SN  34.300  32.900  diff 1.400" in rows
    over = section(out.stdout, "couplings over the aim", "summary")
    assert sorted(over) == sorted([
        "SP-OUTP  7.600  SN-OUTN  12.500  diff 4.900",
        "SP-x2  6.700  SN-x1  0.300  diff 6.400",
        "OUTP-VSS  100.000  OUTN-VSS  101.500  diff 1.500",
    ])
    last = summary(out.stdout)
    assert len(last) == 3
    assert last[0] == ("SP:SN  total diff 1.400 fF aim 1.000 missed, "
                       "coupling SP-x2 / SN-x1 diff 6.400 fF aim 1.000 missed")
    assert last[1].startswith("x1:x2  total diff 6.400 fF aim 1.000 missed")


def test_mirror_meets_and_needs_the_swap():
    out = run(MIRROR, "SP:SN", "X1:X2", "OUTP:OUTN")
    assert out.returncode == 0, out.stderr
    assert "couplings over the aim, fF\nnone\n" in out.stdout
    assert all(r.endswith(" met") for r in summary(out.stdout))
    # without x1:x2 the other half's x1 is x1 itself, and sp to x1 stands against sn to x1
    out = run(MIRROR, "SP:SN", "OUTP:OUTN")
    assert out.returncode == 0, out.stderr
    assert "SP-x1  6.700  SN-x1  0.000  diff 6.700" in out.stdout
    assert summary(out.stdout)[0].endswith("coupling SP-x1 / SN-x1 diff 6.700 fF aim 1.000 missed")


@pytest.mark.parametrize("case, names, message", [
    ("pairs_garbled.spice", ["SP:SN"], "garbled capacitor"),
    ("pairs_noends.spice", ["SP:SN"], "no .ends"),
    ("pairs_small.spice", ["SP:SQ"], "net SQ is not in"),
    ("pairs_small.spice", ["SP:SN", "CT:TAIL"], "net CT: no capacitor touches it"),
    ("pairs_small.spice", ["SP:SN", "SN:X1"], "in another pair"),
    ("pairs_small.spice", ["SP"], "expected A:B"),
    ("pairs_none.spice", ["SP:SN"], "can't read"),
])
def test_bad_input_fails(case, names, message):
    out = run(os.path.join(CASES, case), *names)
    assert out.returncode != 0
    assert message in out.stderr
    assert out.stdout == ""


def test_garbled_value_fails(tmp_path):
    text = open(SMALL).read().replace("Cw4 SN x1 3e-16", "Cw4 SN x1 3e-16x")
    path = tmp_path / "bad.spice"
    path.write_text(text)
    out = run(str(path), "SP:SN")
    assert out.returncode != 0
    assert "garbled capacitor value 3e-16x" in out.stderr


def test_no_capacitor_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt half VSS SP SN\nX0 SP SN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends half\n")
    out = run(str(path), "SP:SN")
    assert out.returncode != 0
    assert "no capacitor" in out.stderr
