import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import settle

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def write_case(folder, tramp, t, currents, targets):
    op = []
    for v in [tramp, *targets]:
        op += [tramp, v]
    np.savetxt(os.path.join(folder, "startup_op.txt"), [op])
    cols = []
    for i in currents:
        cols += [t, i]
    np.savetxt(os.path.join(folder, "startup_tran.txt"), np.column_stack(cols))


def run(folder):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "meas", "settle.py"), str(folder)],
        capture_output=True, text=True, cwd=ROOT,
    )


def figure(out, name):
    for line in out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed: {out}")


def rise(t, start, tau, final):
    return np.where(t > start, final * (1 - np.exp(-(t - start) / tau)), 0.0)


def test_known_waveform(tmp_path):
    tramp, tau = 100e-6, 3e-6
    t = np.linspace(0, 140e-6, 14001)
    write_case(tmp_path, tramp, t, [rise(t, tramp, tau, 10e-6)], [10e-6])
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    # 5% band at tau ln 20 = 8.99 us after the ramp end, not after its start
    assert figure(r.stdout, "settle_us") == pytest.approx(tau * math.log(20) * 1e6, abs=0.02)
    assert figure(r.stdout, "settled") == 1


def test_overshoot_from_above():
    t = np.linspace(0, 50e-6, 5001)
    i = 10e-6 * (1 + np.exp(-t / 2e-6))
    s, _, settled = settle.settle_time(t, [i], [10e-6], 1e-6)
    assert settled
    assert s == pytest.approx(2e-6 * math.log(20) - 1e-6, abs=2e-8)


def test_settles_before_ramp_end(tmp_path):
    t = np.linspace(0, 140e-6, 14001)
    write_case(tmp_path, 100e-6, t, [rise(t, 20e-6, 5e-6, 8e-6)], [8e-6])
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "settle_us") == 0.0


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_of_several(tmp_path, order):
    tramp = 1e-6
    t = np.linspace(0, 41e-6, 8201)
    taus = [1e-6, 4e-6, 2e-6]
    finals = [10e-6, 12e-6, 9e-6]
    cur = [rise(t, tramp, taus[k], finals[k]) for k in order]
    tgt = [finals[k] for k in order]
    write_case(tmp_path, tramp, t, cur, tgt)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "settle_us") == pytest.approx(4 * math.log(20), abs=0.02)


def test_dead_target_with_a_live_current_fails(tmp_path):
    t = np.linspace(0, 41e-6, 4101)
    write_case(tmp_path, 1e-6, t, [rise(t, 1e-6, 1e-6, 10e-6)], [2e-11])
    r = run(tmp_path)
    assert r.returncode != 0
    assert "not live" in r.stderr
    assert "settle_us" not in r.stdout


def test_dead_target_with_a_dead_current_is_the_record_as_bound(tmp_path):
    t = np.linspace(0, 41e-6, 4101)
    cur = [rise(t, 1e-6, 1e-6, 10e-6), np.full_like(t, 2e-11)]
    for order in ([0, 1], [1, 0]):
        write_case(tmp_path, 1e-6, t, [cur[k] for k in order], [[10e-6, 1.8e-6][k] for k in order])
        r = run(tmp_path)
        assert r.returncode == 0, r.stderr
        assert "ends dead" in r.stderr
        assert figure(r.stdout, "settle_us") == pytest.approx(40.0, abs=0.01)
        assert figure(r.stdout, "settled") == 0


def test_dead_transient_prints_the_record_as_bound(tmp_path):
    t = np.linspace(0, 41e-6, 4101)
    cur = [rise(t, 1e-6, 1e-6, 10e-6), np.full_like(t, 9e-12)]
    write_case(tmp_path, 1e-6, t, cur, [10e-6, 10e-6])
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert "never settles" in r.stderr
    assert figure(r.stdout, "settle_us") == pytest.approx(40.0)
    assert figure(r.stdout, "settle1_us") == pytest.approx(math.log(20), abs=0.02)
    assert figure(r.stdout, "settled") == 0


def test_settles_at_record_end_is_unsettled():
    t = np.linspace(0, 41e-6, 4101)
    i = rise(t, 38.5e-6, 0.5e-6, 10e-6)
    s, _, settled = settle.settle_time(t, [i], [10e-6], 1e-6)
    assert not settled
    assert s == pytest.approx(40e-6)


def test_unsettled_in_a_short_record_fails():
    t = np.linspace(0, 21e-6, 2101)
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, [np.full_like(t, 9e-12)], [10e-6], 1e-6)


def test_missing_file_fails(tmp_path):
    t = np.linspace(0, 41e-6, 4101)
    write_case(tmp_path, 1e-6, t, [rise(t, 1e-6, 1e-6, 10e-6)], [10e-6])
    os.remove(tmp_path / "startup_tran.txt")
    r = run(tmp_path)
    assert r.returncode != 0
    assert "missing" in r.stderr


def test_garbled_file_fails(tmp_path):
    t = np.linspace(0, 41e-6, 4101)
    write_case(tmp_path, 1e-6, t, [rise(t, 1e-6, 1e-6, 10e-6)], [10e-6])
    with open(os.path.join(CASES, "settle_garbled_tran.txt")) as f:
        (tmp_path / "startup_tran.txt").write_text(f.read())
    r = run(tmp_path)
    assert r.returncode != 0
    assert "garbled" in r.stderr


def test_no_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "settle.py")],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    assert r.returncode != 0
