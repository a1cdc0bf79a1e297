import os
import shutil

import numpy as np
import pytest

from meas import beatrun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "tapsweep_figures_tt.txt")


# one beat and a window from 4 us, to the next whole us, and never under 200 us
@pytest.mark.parametrize("beat_s, stop_s", [(325e-6, 349e-6), (158e-6, 204e-6), (196.2e-6, 221e-6), (0.0, 204e-6)])
def test_stop_time(beat_s, stop_s):
    assert beatrun.stop_time(beat_s) == pytest.approx(stop_s, abs=1e-12)


def loop_file(path, f_bs, stop, vdd=1.8):
    """A wrdata table of CLK at 32 MHz and a BS square wave of f_bs that moves on falling CLK edges."""
    edges = 5e-9 + np.arange(0, int(stop / 15.625e-9)) * 15.625e-9
    t = np.repeat(edges, 2) + np.tile([0.0, 0.5e-9], len(edges))
    rising = (np.arange(len(edges)) % 2 == 0)
    clk = np.repeat(np.where(rising, 0.0, vdd), 2)
    clk[1::2] = np.where(rising, vdd, 0.0)
    # bs settles between edges from the clock count
    phase = np.floor(t * 2 * f_bs) % 2
    bs = np.where(phase == 1, vdd, 0.0)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    np.savetxt(path, np.c_[t, clk, bs], header="time v(clk) v(bs)", comments="")


def out_folder(tmp_path, f_bs=2e6, skip=()):
    out = tmp_path / "beat"
    out.mkdir()
    for corner in ("ff_hot", "ss_cold"):
        shutil.copy(CASE, out / f"figures.{corner}.txt")
    stops = []
    for bench, corner in beatrun.POINTS:
        name = beatrun.point_name(bench, corner)
        stops.append(f"{name} 150e-6 205e-6")
        if name in skip:
            continue
        run = out / name / "spec" / name / corner
        loop_file(str(run / "loop.txt"), f_bs, 206e-6)
        (run / "post.log").write_text("bs_early = 0\nagainst = 0\nfreq_mhz = 2\n")
    (out / "stops.txt").write_text("\n".join(stops) + "\n")
    return str(out)


def test_table_of_known_transistor_runs(tmp_path):
    lines, ok = beatrun.table(out_folder(tmp_path))
    assert ok
    heads = [line for line in lines if line.endswith("decisions against the preamp 0")]
    assert heads == [f"{beatrun.point_name(b, c)}: 4 to 204 us, 10 windows of 20 us, model beat period over 1 ms "
                     "150 us, decisions against the preamp 0" for b, c in beatrun.POINTS]
    transistors = [line.split() for line in lines if line.startswith("transistors ")]
    assert len(transistors) == 3
    for words in transistors:
        assert [float(w) for w in words[1:]] == pytest.approx([2.0, 2.0, 2.0], abs=2e-3)
    models = [line for line in lines if line.startswith("model ")]
    assert len(models) == 3
    assert lines.count("transistor windows outside 1.4 to 2.8 MHz: 0") == 3


def test_table_counts_windows_out_of_band(tmp_path):
    lines, ok = beatrun.table(out_folder(tmp_path, f_bs=1.0e6))
    assert ok and lines.count("transistor windows outside 1.4 to 2.8 MHz: 10") == 3


def test_table_with_a_missing_run_fails(tmp_path):
    lines, ok = beatrun.table(out_folder(tmp_path, skip=("lc8_ss_cold",)))
    assert not ok
    assert any(line.startswith("lc8_ss_cold: failed: ") for line in lines)
    assert any(line.startswith("lc8_ff_hot: 4 to 204 us") for line in lines)


def test_table_without_against_fails(tmp_path):
    out = out_folder(tmp_path)
    name = beatrun.point_name(*beatrun.POINTS[0])
    post = os.path.join(out, name, "spec", name, beatrun.POINTS[0][1], "post.log")
    open(post, "w").write("bs_early = 0\nfreq_mhz = 2\n")
    lines, ok = beatrun.table(out)
    assert not ok and lines[0].startswith(f"{name}: failed: ")
