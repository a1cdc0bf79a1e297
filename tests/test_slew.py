import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import slew

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = np.arange(0, 650e-9, 0.05e-9)


def step(t, at, lo, hi):
    return lo + (hi - lo) * np.clip((t - at) / 0.5e-9, 0, 1)


def dac_case(sign=1, tau=(4e-9, 2e-9), ramp=3.6e6):
    """y steps at 100 and 250 ns; vg decays after each edge to the tracking error of its ramp."""
    t = T
    y = sign * (step(t, 100e-9, 1, -1) + step(t, 250e-9, 0, 2))
    rate = np.where((t > 100e-9) & (t < 250e-9), ramp, -0.4e6) * sign
    vo = np.cumsum(rate) * 0.05e-9
    vg = np.full_like(t, -2e-3)
    on = (t >= 100.25e-9) & (t < 250.25e-9)
    vg[on] = 17e-3 + 20e-3 * np.exp(-(t[on] - 100.25e-9) / tau[0])
    after = t >= 250.25e-9
    vg[after] = -2e-3 - 20e-3 * np.exp(-(t[after] - 250.25e-9) / tau[1])
    return t, vo, sign * vg, y, np.zeros_like(t)


def inj_case(rise=20e6, fall=12e6, kick=0.05, drive=0.3, demands=(8e6, 16e6, 32e6), response=min):
    """steps of rising demand each way, 30 ns long; the output kicks the wrong way, then follows
    the demand up to its slew rate, and the virtual ground leaves the linear range past it."""
    t = np.arange(0, 1100e-9, 0.05e-9)
    j, vo, vg = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for k, demand in enumerate(demands):
        for at, s, cap in ((150e-9 + 300e-9 * k, 1, rise), (300e-9 + 300e-9 * k, -1, fall)):
            on = (t > at) & (t < at + 30e-9)
            j[on] = s * demand / 10e6
            rate = s * response(demand, cap)
            vg[on] = s * (drive if demand > cap else 0.004 * demand / 1e6)
            a = (t > at) & (t <= at + 0.5e-9)
            vo[a] -= s * kick * (t[a] - at) / 0.5e-9
            b = (t > at + 0.5e-9) & (t <= at + 30e-9)
            vo[b] += -s * kick + rate * (t[b] - at - 0.5e-9)
            c = t > at + 30e-9
            vo[c] += -s * kick + rate * 29.5e-9
    return t, vo, vg, np.zeros_like(t), j


def write(folder, run, cols):
    np.savetxt(os.path.join(folder, f"slew_{run}.txt"), np.column_stack(cols),
               header="time vo vg y j", comments="")


def write_all(folder, dac=None, inj=None):
    write(folder, "dac_p", dac or dac_case(1))
    write(folder, "dac_n", dac_case(-1))
    write(folder, "inj_p", inj or inj_case())
    write(folder, "inj_n", inj_case(16e6, 14e6))


def run(folder):
    return subprocess.run([sys.executable, "-m", "meas.slew", str(folder)], capture_output=True, text=True, cwd=ROOT)


def figure(out, name):
    for line in out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed: {out}")


def test_known_case(tmp_path):
    write_all(tmp_path)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "ramp_vus") == pytest.approx(3.6, rel=0.01)
    assert figure(r.stdout, "vg_peak_mv") == pytest.approx(37, abs=0.1)
    # 20 mV decaying with 4 ns reaches 1 mV after 4 ln 20 ns
    assert figure(r.stdout, "vg_settle_ns") == pytest.approx(4 * math.log(20), abs=0.1)
    # rise: 20 in one run, 16 in the other; fall: 12 and 14
    assert figure(r.stdout, "slew_rise_vus") == pytest.approx(16, rel=0.01)
    assert figure(r.stdout, "slew_fall_vus") == pytest.approx(12, rel=0.01)
    assert figure(r.stdout, "slew_vus") == pytest.approx(12, rel=0.01)
    assert figure(r.stdout, "slew_drive_mv") == pytest.approx(300, rel=0.01)
    assert figure(r.stdout, "slew_overload_vus") == pytest.approx(12, rel=0.01)


def test_overload_collapse(tmp_path):
    # past its slew rate the op-amp is dragged: it follows 16 V/us, and gives 12 when asked 32
    inj = inj_case(response=lambda demand, cap: demand if demand <= 16e6 else 12e6)
    write_all(tmp_path, inj=inj)
    write(tmp_path, "inj_n", inj)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "slew_vus") == pytest.approx(16, rel=0.01)
    assert figure(r.stdout, "slew_overload_vus") == pytest.approx(12, rel=0.01)


@pytest.mark.parametrize("rise,fall", [(20e6, 12e6), (12e6, 20e6)])
def test_worst_of_both_directions(tmp_path, rise, fall):
    write_all(tmp_path, inj=inj_case(rise, fall))
    write(tmp_path, "inj_n", inj_case(rise, fall))
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "slew_vus") == pytest.approx(12, rel=0.01)
    assert figure(r.stdout, "slew_rise_vus") == pytest.approx(rise / 1e6, rel=0.01)
    assert figure(r.stdout, "slew_fall_vus") == pytest.approx(fall / 1e6, rel=0.01)


@pytest.mark.parametrize("demands", [(8e6, 16e6, 32e6), (32e6, 16e6, 8e6)])
def test_fastest_step_in_either_order(tmp_path, demands):
    write_all(tmp_path, inj=inj_case(demands=demands))
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "slew_rise_vus") == pytest.approx(16, rel=0.01)


def test_demand_below_slew_rate_fails(tmp_path):
    # every step is followed, so the steepest slope is the demand and no slew rate was seen
    write_all(tmp_path, inj=inj_case(rise=40e6, fall=40e6))
    r = run(tmp_path)
    assert r.returncode == 1
    assert "overdrives" in r.stderr


def test_wrong_way_kick_is_not_slew(tmp_path):
    # a 0.5 ns kick of 0.2 V is 400 V/us against the swing
    write_all(tmp_path, inj=inj_case(kick=0.2))
    write(tmp_path, "inj_n", inj_case(kick=0.2))
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "slew_rise_vus") == pytest.approx(20, rel=0.01)
    assert figure(r.stdout, "slew_fall_vus") == pytest.approx(12, rel=0.01)


@pytest.mark.parametrize("taus", [(4e-9, 2e-9), (2e-9, 4e-9)])
def test_slowest_settling_of_both_edges(tmp_path, taus):
    write_all(tmp_path, dac=dac_case(1, taus))
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "vg_settle_ns") == pytest.approx(4 * math.log(20), abs=0.1)


def test_not_settled_fails(tmp_path):
    t, vo, vg, y, j = dac_case(1)
    vg = vg + 3e-3 * np.sin(2 * np.pi * t / 20e-9) * (t > 100e-9)
    write_all(tmp_path, dac=(t, vo, vg, y, j))
    assert run(tmp_path).returncode == 1


def test_one_step_a_way_fails(tmp_path):
    write_all(tmp_path, inj=inj_case(demands=(32e6,)))
    assert run(tmp_path).returncode == 1


def test_flat_dac_fails(tmp_path):
    t, vo, vg, y, j = dac_case(1)
    write_all(tmp_path, dac=(t, vo, vg, np.zeros_like(t), j))
    assert run(tmp_path).returncode == 1


def test_missing_file_fails(tmp_path):
    write_all(tmp_path)
    os.remove(tmp_path / "slew_inj_n.txt")
    r = run(tmp_path)
    assert r.returncode == 1
    assert "slew_inj_n.txt" in r.stderr


def test_garbled_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "slew_dac_n.txt").write_text("time vo vg y j\n0 1 2 3 x\n1 2 3 4 5\n")
    assert run(tmp_path).returncode == 1


def test_missing_column_fails(tmp_path):
    write_all(tmp_path)
    t, vo, vg, y, j = dac_case(1)
    np.savetxt(tmp_path / "slew_dac_p.txt", np.column_stack([t, vo, vg, y]), header="time vo vg y", comments="")
    assert run(tmp_path).returncode == 1


def test_steepest_window_unit():
    t = np.arange(0, 100e-9, 0.05e-9)
    vo = np.where(t < 20e-9, 0.0, np.minimum((t - 20e-9) * 15e6, 0.6))
    vg = np.full_like(t, 0.2)
    s, d = slew.slew_window(t, vo, vg, 10e-9, 90e-9, 1)
    assert s == pytest.approx(15e6, rel=1e-3)
    assert d == pytest.approx(0.2)
