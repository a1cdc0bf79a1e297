import os
import subprocess
import sys

import numpy as np
import pytest

from meas import loopgain

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F = np.logspace(3, 9.3, 253)


def probes(t, zo=2e3, cl=0.5e-12):
    """Tian's four readings for a loop of return ratio t.

    Driver: ideal gain -a behind zo; load: cl to ground. Then t = a / (1 + zo yl)
    and the readings are v1 = 1/d, i1 = -yl/d, v2 = zo/d, i2 = (1 + a)/d,
    with d = 1 + a + zo yl.
    """
    yl = 2j * np.pi * F * cl
    a = t * (1 + zo * yl)
    d = 1 + a + zo * yl
    return 1 / d, -yl / d, zo / d, (1 + a) / d


def delay_loop(fu, pm):
    """A pole at 1 kHz, |t| = 1 at fu, phase -90 - 360 f tau there, so the margin is pm."""
    tau = (90.0 - pm) / 360.0 / fu
    return fu / (1e3 + 1j * F) * np.exp(-2j * np.pi * F * tau)


def write(folder, prefix, mode, t):
    v1, i1, v2, i2 = probes(t)
    for run, v, i in (("v", v1, i1), ("i", v2, i2)):
        rows = np.column_stack([F, v.real, v.imag, i.real, i.imag])
        path = os.path.join(folder, f"{prefix}_{mode}_{run}.txt")
        with open(path, "w") as handle:
            handle.write(" frequency vx vx ix ix\n")
            np.savetxt(handle, rows, fmt="%.12e")


def run(folder):
    return subprocess.run(
        [sys.executable, "-m", "meas.loopgain", str(folder)],
        capture_output=True, text=True, cwd=ROOT,
    )


def figures(out):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def test_tian_returns_the_loop():
    t = delay_loop(30e6, 60.0)
    assert np.allclose(loopgain.tian(*probes(t)), t, rtol=1e-9)


def test_known_margin_and_crossover(tmp_path):
    write(tmp_path, "loop", "dm", delay_loop(30e6, 62.0))
    write(tmp_path, "loop", "cm", delay_loop(4e6, 47.0))
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    got = figures(res.stdout)
    assert got["pm_deg"] == pytest.approx(62.0, abs=0.3)
    assert got["fc_mhz"] == pytest.approx(30.0, rel=0.01)
    assert got["pm_cm_deg"] == pytest.approx(47.0, abs=0.3)
    assert got["fc_cm_mhz"] == pytest.approx(4.0, rel=0.01)


def test_gain_doubled_moves_crossover():
    fc, _ = loopgain.worst(F, 2 * delay_loop(30e6, 60.0))
    assert fc == pytest.approx(60e6, rel=0.01)


def test_positive_feedback_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.worst(F, -delay_loop(30e6, 60.0))


def bumpy(pms):
    """|t| crosses unity at 1, 3 and 10 MHz (down, up, down) with margins pms."""
    x = np.log10(F / 1e6)
    r = np.log10([1.0, 3.0, 10.0])
    mag = -3.0 * (x - r[0]) * (x - r[1]) * (x - r[2])
    phase = np.interp(x, [-3.0, *r], [0.0, *(np.array(pms) - 180.0)])
    return 10 ** mag * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("pms,low", [((40, 70, 80), 0), ((80, 70, 40), 2), ((70, 35, 80), 1)])
def test_worst_of_several_crossings(pms, low):
    found = loopgain.crossings(F, bumpy(pms))
    assert [round(c[0] / 1e6, 1) for c in found] == [1.0, 3.0, 10.0]
    fc, pm = loopgain.worst(F, bumpy(pms))
    assert pm == pytest.approx(pms[low], abs=0.5)
    assert fc == pytest.approx([1e6, 3e6, 10e6][low], rel=0.01)


def test_no_crossing_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.worst(F, 1e-6 * delay_loop(30e6, 60.0))


def test_missing_file_fails(tmp_path):
    write(tmp_path, "loop", "dm", delay_loop(30e6, 60.0))
    res = run(tmp_path)
    assert res.returncode != 0
    assert "pm_deg" not in res.stdout


@pytest.mark.parametrize("damage", ["header", "nan", "short_row", "text"])
def test_garbled_file_fails(tmp_path, damage):
    write(tmp_path, "loop", "dm", delay_loop(30e6, 60.0))
    write(tmp_path, "loop", "cm", delay_loop(4e6, 50.0))
    path = tmp_path / "loop_cm_i.txt"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = " frequency vx vx"
    elif damage == "nan":
        lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    elif damage == "short_row":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    else:
        lines[5] = "Error: no such vector"
    path.write_text("\n".join(lines) + "\n")
    res = run(tmp_path)
    assert res.returncode != 0
    assert "pm_cm_deg" not in res.stdout


def test_grids_must_match(tmp_path):
    write(tmp_path, "loop", "dm", delay_loop(30e6, 60.0))
    write(tmp_path, "loop", "cm", delay_loop(4e6, 50.0))
    path = tmp_path / "loop_dm_i.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    assert run(tmp_path).returncode != 0
