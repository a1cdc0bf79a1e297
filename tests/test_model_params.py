import re

import numpy as np
import pytest

from meas import model_params
from meas.model_params import RunError

LOG = """Note: Simulation executed from .control section
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gbw1                =  7.109551e+07
lag1                =  5.837288e-09 from=  1.000000e+06 to=  6.000000e+06
a1                  =  4.848067e+03
w1x                 =  1.890253e+06 from=  1.000000e+05 to=  3.162278e+05
vos1 = -2.34354E-13
w1y                 =  -1.890236e+06 from=  1.000000e+05 to=  3.162278e+05
en1 = 9.28199E-08
en1_10k = 9.5123E-08
"""


def test_parser_reads_a_known_log():
    figures = model_params.parse(LOG, "integ1", model_params.DECKS["integ1"])
    assert list(figures) == list(model_params.DECKS["integ1"])
    assert figures["w1x"] == 1.890253e6
    assert figures["w1y"] == -1.890236e6
    assert figures["vos1"] == -2.34354e-13
    assert figures["en1_10k"] == 9.5123e-8


def test_missing_figure_fails():
    log = LOG.replace("en1_10k = 9.5123E-08\n", "")
    with pytest.raises(RunError, match="integ1: no figure en1_10k"):
        model_params.parse(log, "integ1", model_params.DECKS["integ1"])


@pytest.mark.parametrize("line", ["en1 = ", "en1 = 9.2e-08.1", "a1 = nan", "delay_rise = a dac edge without its ck edge"])
def test_garbled_line_fails(line):
    with pytest.raises(RunError, match="integ1: line 11 does not parse"):
        model_params.parse(LOG + line + "\n", "integ1", model_params.DECKS["integ1"])


def test_ngspice_error_fails():
    log = LOG + "Error: measure  w1x  when(WHEN) : out of interval\n"
    with pytest.raises(RunError, match="integ1: ngspice error"):
        model_params.parse(log, "integ1", model_params.DECKS["integ1"])


RESET_LOG = """v1_reset            =  4.305500e-01
v2_reset            =  7.980000e-01
vg1_release         =  5.000000e-03
vg2_release         =  -3.000000e-03
vg1_reset_mv = 5
vg2_reset_mv = -3
"""
RESET_NAMES = ("v1_reset", "v2_reset", "vg1_reset_mv", "vg2_reset_mv")


def test_reset_input_difference_of_a_known_log():
    figures = model_params.parse(RESET_LOG, "loop", RESET_NAMES)
    assert figures["vg1_reset_mv"] == 5
    assert figures["vg2_reset_mv"] == -3


def test_missing_reset_input_difference_fails():
    with pytest.raises(RunError, match="loop: no figure vg2_reset_mv"):
        model_params.parse(RESET_LOG.replace("vg2_reset_mv = -3\n", ""), "loop", RESET_NAMES)


# a failed measure leaves the echo without its value, or ngspice's error in its place
@pytest.mark.parametrize("line", ["vg1_reset_mv = ", "vg1_reset_mv = nan",
                                  "Error: vg1_mv: no such vector."])
def test_garbled_reset_input_difference_fails(line):
    log = RESET_LOG.replace("vg1_reset_mv = 5", line)
    with pytest.raises(RunError, match="loop: (line 5 does not parse|ngspice error)"):
        model_params.parse(log, "loop", RESET_NAMES)


def test_limit_cycle_of_known_bitstream(tmp_path):
    # 32 MHz clk, bs moving on its falling edges, high 6 of every 16 samples: 2 MHz
    t = np.arange(0, 24e-6, 0.125e-9)
    clk = np.where(((t - 5e-9) % 31.25e-9) < 15.625e-9, 1.8, 0.0)
    bs = np.where(((t - 20.625e-9) % 500e-9) < 187.5e-9, 1.8, 0.0)
    path = tmp_path / "lc.txt"
    np.savetxt(path, np.column_stack([t, clk, bs]), header="time v(clk) v(bs)", comments=" ")
    assert model_params.limit_cycle(str(path)) == pytest.approx(2e6, rel=1e-9)


# stand-in blocks of ideal sources with known edges, levels and reset state, for the loop deck's measures
CK0 = 430.25e-9
TS = 62.5e-9
EDGE = 0.5e-9
DELAY_RISE = 18e-9
DELAY_FALL = 20e-9
LEVELS = {"d1": (1.0, -0.9), "d2": (1.2, -1.1), "d3": (0.5, -0.6)}


def dac_source(name, hi, lo):
    # crosses zero the wanted delays after ck edges 1 and 5, and every 8 edges after
    rise = CK0 + TS + DELAY_RISE - EDGE * (-lo) / (hi - lo)
    fall = CK0 + 5 * TS + DELAY_FALL - EDGE * hi / (hi - lo)
    width = fall - rise - EDGE
    return (
        f"v{name}p {name.upper()}P VSS pulse({0.8 + lo:.9g} {0.8 + hi:.9g} {rise:.12g} {EDGE:g} {EDGE:g} {width:.12g} 500n)\n"
        f"v{name}n {name.upper()}N VSS 0.8\n"
    )


def stubs(pdiff=-0.1):
    sampler = "".join(dac_source(name, *levels) for name, levels in LEVELS.items())
    ports = {
        "bias": "VDD VSS IB1 IB2 IB3",
        "integ1": "VDD VSS VCM IB INP INN DP DN RST RSTB AOP AON OUTP OUTN",
        "integ2": "VDD VSS VCM IB INP INN DP DN RST RSTB AOP AON OUTP OUTN",
        "comp": "VDD VSS IB V2P V2N HP HN RSEL RSELB CK RST Q QB",
        "sampler": "VDD VSS VREFP VREFN CLK RANGE RESET_N Q QB STB CK RSEL RSELB RST RSTB BS D1P D1N D2P D2N D3P D3N",
    }
    driven = {
        # op-amp inputs off balance, as a saturated op-amp's: the charge state is the output plus sp - sn
        "integ1": "vo OUTP OUTN pwl(0 0 1u 1)\nvc OUTN VSS 0.8\nvsp SP VSS 0.805\nvsn SN VSS 0.8\n",
        "integ2": "vo OUTP OUTN pwl(0 0 1u 2)\nvc OUTN VSS 0.8\nvsp SP VSS 0.797\nvsn SN VSS 0.8\n",
        # Q stays low: against the preamp where pdiff > 0
        "comp": f"vpap pap VSS {1.0 + pdiff:g}\nvpan pan VSS 1.0\n",
        "bias": "",
        "sampler": sampler
        + "vrst RST VSS pwl(0 1.8 400n 1.8 401n 0)\n"
        + f"vck CK VSS pulse(0 1.8 {CK0 - EDGE / 2:.12g} {EDGE:g} {EDGE:g} 31n {TS:g})\n"
        + "vbs BS VSS pulse(0 1.8 100n 0.5n 0.5n 187n 500n)\n",
    }
    text = ""
    for cell, pins in ports.items():
        text += f".subckt {cell} {pins}\n" + driven[cell]
        text += "".join(f"r{pin.lower()} {pin} VSS 1meg\n" for pin in pins.split()[2:])
        text += f".ends {cell}\n"
    return text


def assert_dac_edges(figures):
    assert figures["delay_rise"] == pytest.approx(DELAY_RISE, abs=1e-12)
    assert figures["delay_fall"] == pytest.approx(DELAY_FALL, abs=1e-12)
    for name, (hi, lo) in LEVELS.items():
        prefix = "dac" if name == "d1" else f"dac{name[1]}"
        assert figures[f"{prefix}_hi"] == pytest.approx(hi, abs=1e-9)
        assert figures[f"{prefix}_lo"] == pytest.approx(lo, abs=1e-9)


def test_loop_deck_on_known_edges(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vrefp=1.3\n.param vcm=0.8\n.param vrefn=0.3\n")
    netlist = tmp_path / "stubs.spice"
    netlist.write_text(stubs())
    figures = model_params.run(str(tmp_path / "run"), str(header), str(netlist), decks=("loop", "loop32"))
    assert figures["t_release"] == pytest.approx(400.5e-9, abs=1e-12)
    assert figures["t_first_sample"] == pytest.approx(CK0, abs=1e-12)
    assert figures["v1_reset"] == pytest.approx(0.4055, abs=1e-6)
    assert figures["v2_reset"] == pytest.approx(0.798, abs=1e-6)
    assert figures["v1_out_reset"] == pytest.approx(0.4005, abs=1e-6)
    assert figures["v2_out_reset"] == pytest.approx(0.801, abs=1e-6)
    assert figures["vg1_reset_mv"] == pytest.approx(5, abs=1e-6)
    assert figures["vg2_reset_mv"] == pytest.approx(-3, abs=1e-6)
    assert figures["v1_first"] == pytest.approx(0.43525, abs=1e-6)
    assert figures["v2_first"] == pytest.approx(0.8575, abs=1e-6)
    assert_dac_edges(figures)
    assert figures["lc_freq"] == pytest.approx(2e6, rel=1e-9)
    assert figures["lc32_freq"] == pytest.approx(2e6, rel=1e-9)
    # ck edges 62.5 ns apart after the release at 400.5 ns, judged to 5 ns before the end of each run
    for prefix, stop in (("loop_", 24e-6), ("loop32_", 24e-6)):
        assert figures[prefix + "against"] == 0
        assert figures[prefix + "decisions"] == int((stop - 5e-9 - CK0) // TS) + 1
        assert figures[prefix + "against_worst_mv"] == 0


def test_loop_deck_counts_decisions_against_the_preamp(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vrefp=1.3\n.param vcm=0.8\n.param vrefn=0.3\n")
    netlist = tmp_path / "stubs.spice"
    netlist.write_text(stubs(pdiff=0.05))
    figures = model_params.run(str(tmp_path / "run"), str(header), str(netlist), decks=("loop32",))
    assert figures["loop32_against"] == figures["loop32_decisions"] > 300
    assert figures["loop32_against_worst_mv"] == pytest.approx(50, abs=1e-6)


def loop_stub_run(tmp_path, settings, decks=("loop",)):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vrefp=1.3\n.param vcm=0.8\n.param vrefn=0.3\n")
    netlist = tmp_path / "stubs.spice"
    netlist.write_text(stubs())
    return model_params.run(str(tmp_path / "run"), str(header), str(netlist), decks=decks,
                            settings={"loop": settings}, limit_cycles=False)


# rises at 0.51 and 1.01 us, a fall at 0.76 us: one whole phase at each level, as a loop slowed tenfold gives
def test_short_loop_reads_single_phases(tmp_path):
    text = open(model_params.BENCH + "/loop.sp").read()
    assert "set loop_stop = 24u" in text and "set edges_from = 4u" in text
    figures = loop_stub_run(tmp_path, {"loop_stop": "1.1u", "edges_from": "0.4u"})
    assert_dac_edges(figures)
    log = open(tmp_path / "run" / "loop.log").read()
    assert "dac_phases_high = 1" in log and "dac_phases_low = 1" in log


def test_short_loop_of_the_bench_reads_as_the_long_one(tmp_path):
    figures = loop_stub_run(tmp_path, model_params.SHORT_LOOP)
    assert figures["delay_rise"] == pytest.approx(DELAY_RISE, abs=1e-12)
    assert figures["dac2_lo"] == pytest.approx(LEVELS["d2"][1], abs=1e-9)


# every transistor loop deck takes its largest step from the loop include
@pytest.mark.parametrize("deck", ["model/loop", "model/loop32", "lc8", "lc16", "dc", "dcfs", "sine"])
def test_loop_decks_take_the_shared_step(deck):
    text = open(f"{model_params.ROOT}/bench/{deck}.sp").read()
    assert ".include bench/loop.inc" in text
    assert re.search(r"^tran \S+ \S+ 0 \$&loop_step$", text, re.MULTILINE)
    assert "loop_step" not in re.sub(r"^tran .*$", "", text, flags=re.MULTILINE)
    inc = open(f"{model_params.ROOT}/bench/loop.inc").read()
    assert len(re.findall(r"^\.csparam loop_step=\S+$", inc, re.MULTILINE)) == 1


def test_unknown_setting_fails(tmp_path):
    with pytest.raises(RunError, match="loop: no setting loop_end"):
        loop_stub_run(tmp_path, {"loop_end": "6u"})


# a deck that fails beside a running one stops the run
def test_failed_deck_among_two_fails(tmp_path):
    with pytest.raises(RunError, match="integ1: ngspice"):
        loop_stub_run(tmp_path, None, decks=("loop32", "integ1"))


# stand-ins for the integrator, comparator and bias decks: ideal sources with a known lag, gain and threshold
GBW = 50e6
TAU_COMP = 3e-9
# tap of the hysteresis string, as the comparator's: 0.24 with RSEL high, 0.20 low
TAPS = {"r1": 0.205, "r0": 0.17}
VREF = 1.0


def integ_stub(cell, w, a, tau, sign=1):
    # out = sign w/(s + w/a) (in - dac) / (1 + s tau); op-amp input sp - sn = out (1 + s a/gbw) / a
    return (
        f".subckt {cell} VDD VSS VCM IB INP INN DP DN RST RSTB AOP AON OUTP OUTN\n"
        f"bi xi VSS v = {a:g}*(v(INP)-v(INN)-v(DP)+v(DN))\n"
        f"ri xi x 1k\nci x VSS {a / w / 1e3:.12g}\n"
        "el xl VSS x VSS 1\n"
        f"rl xl y 1k\ncl y VSS {tau / 1e3:.12g}\n"
        f"eop OUTP VCM y VSS {sign * 0.5:g}\neon OUTN VCM y VSS {-sign * 0.5:g}\n"
        "gsp SN SP OUTP OUTN 1u\n"
        f"rsp SP m {1e6 / a:.12g}\nlsp m SN {1e6 / (2 * np.pi * GBW):.12g}\n"
        "rsn SN VCM 1\n"
        f".ends {cell}\n"
    )


def comp_stub(tau):
    # pap - pan = 5 vc / (1 + s tau), vc = (1 - k) v2 + k h; the latch takes its sign at CK rising, Q 0.14 ns later
    k = "(0.17+0.035*v(RSEL,VSS)/v(VDD,VSS))"
    return (
        ".subckt comp VDD VSS IB V2P V2N HP HN RSEL RSELB CK RST Q QB\n"
        f"bx x VSS v = (1-{k})*v(V2P,V2N) + {k}*v(HP,HN)\n"
        f"rl x l 1k\ncl l VSS {tau / 1e3:.12g}\n"
        "vpc pc VSS 1.45\nepap pap pc l VSS 2.5\nepan pan pc l VSS -2.5\n"
        "bd d VSS v = v(VDD,VSS)*u(v(pap,pan))\n"
        "s1 d m VDD CK sh\ncm m VSS 1f\nem mb VSS m VSS 1\n"
        "s2 mb s CK VSS sh\ncs s VSS 200f\n"
        "eq Q VSS s VSS 1\neqb QB VDD VSS s 1\n"
        ".model sh sw vt=0.9 vh=0 ron=1k roff=1e12\n"
        ".ends comp\n"
    )


BIAS_STUB = ".subckt bias VDD VSS IB1 IB2 IB3\nr1 IB1 VSS 1meg\nr2 IB2 VSS 1meg\nr3 IB3 VSS 1meg\n.ends bias\n"


def run_stubs(tmp_path, text, decks):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd=1.8\n.param vrefp={0.8 + VREF / 2:g}\n.param vcm=0.8\n.param vrefn={0.8 - VREF / 2:g}\n")
    netlist = tmp_path / "stubs.spice"
    netlist.write_text(text + BIAS_STUB)
    return model_params.run(str(tmp_path / "run"), str(header), str(netlist), decks=decks)


def deck_mean(lag, start, lo=1e6, hi=6e6):
    # as meas avg: trapezoid over the deck's ac points, 40 a decade from start, that lie in lo to hi
    f = start * 10 ** (np.arange(401) / 40)
    f = f[(f >= lo * (1 - 1e-9)) & (f <= hi)]
    return np.trapezoid(lag(f), f) / (f[-1] - f[0])


def integ_lag(w, a, tau):
    # the lag tau less the lead of the leak w/a
    def lag(f):
        om = 2 * np.pi * f
        return (np.arctan(om * tau) - np.arctan(w / (a * om))) / om
    return lag


INTEGS = {"integ1": (2e6, 5000, 5e-9), "integ2": (1e6, 2000, 2e-9)}


@pytest.mark.parametrize("swap", [False, True])
def test_integ_decks_on_known_lag(tmp_path, swap):
    cells = dict(zip(INTEGS, reversed(INTEGS.values()))) if swap else INTEGS
    text = "".join(integ_stub(cell, *p) for cell, p in cells.items()) + comp_stub(TAU_COMP)
    figures = run_stubs(tmp_path, text, ("integ1", "integ2"))
    for n, (w, a, tau) in enumerate(cells.values(), 1):
        assert figures[f"lag{n}"] == pytest.approx(deck_mean(integ_lag(w, a, tau), 10), rel=2e-3)
        assert figures[f"w{n}x"] == pytest.approx(w, rel=1e-4)
        assert figures[f"w{n}y"] == pytest.approx(-w, rel=1e-4)
        assert figures[f"a{n}"] == pytest.approx(a, rel=1e-4)
        assert figures[f"gbw{n}"] == pytest.approx(GBW, rel=1e-3)


def test_inverted_integrators_read_a_negative_lag(tmp_path):
    text = "".join(integ_stub(cell, *p, sign=-1) for cell, p in INTEGS.items()) + comp_stub(TAU_COMP)
    figures = run_stubs(tmp_path, text, ("integ1", "integ2"))
    for n, (w, a, tau) in enumerate(INTEGS.values(), 1):
        # the phase starts near +90 deg: half a period early, about -178 ns
        expected = deck_mean(lambda f: integ_lag(w, a, tau)(f) - 1 / (2 * f), 10)
        assert figures[f"lag{n}"] == pytest.approx(expected, rel=2e-3)
        assert not 0 < figures[f"lag{n}"] < 20e-9
        assert figures[f"w{n}x"] == pytest.approx(-w, rel=1e-4)


def test_integ_deck_without_opamp_input_fails(tmp_path):
    text = re.sub(r"\bS([PN])\b", r"X\1", integ_stub("integ1", *INTEGS["integ1"]))
    with pytest.raises(RunError, match="integ1: ngspice error"):
        run_stubs(tmp_path, text, ("integ1",))


def test_comp_deck_on_known_lag_and_thresholds(tmp_path):
    figures = run_stubs(tmp_path, comp_stub(TAU_COMP), ("comp_r1", "comp_r0"))
    # phase taken from that at 100 kHz
    f0 = 1e5
    expected = deck_mean(lambda f: (np.arctan(2 * np.pi * f * TAU_COMP) - np.arctan(2 * np.pi * f0 * TAU_COMP))
                         / (2 * np.pi * f), f0)
    assert figures["lag_comp"] == pytest.approx(expected, rel=2e-3)
    # the ramps move 0.2 mV a clock period: threshold within 0.1 mV, hysteresis 0 to 0.4 mV plus 2 tau of ramp
    for tap, k in TAPS.items():
        th = k / (1 - k) * VREF
        assert figures[f"th_{tap}_yp"] == pytest.approx(-th, abs=0.11e-3)
        assert figures[f"th_{tap}_ym"] == pytest.approx(th, abs=0.11e-3)
        for y in ("yp", "ym"):
            assert 0.03e-3 < figures[f"hy_{tap}_{y}"] < 0.45e-3


# the r1_yp threshold moved to -0.283 V, outside its ramp: the deck counts the miss
def test_comp_threshold_outside_its_ramp_is_counted(tmp_path):
    text = comp_stub(TAU_COMP).replace("*v(HP,HN)\n", "*v(HP,HN) + 0.02*v(RSEL,VSS)/v(VDD,VSS)*u(v(HP,HN))\n")
    figures = run_stubs(tmp_path, text, ("comp_r1", "comp_r0"))
    assert figures["missed_r1"] >= 1
    assert figures["missed_r0"] == 0
