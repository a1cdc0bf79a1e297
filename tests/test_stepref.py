import numpy as np
import pytest

from meas import stepref
from meas.wrdata import DataError

PERIOD = 62.5e-9


def run(diffs, start=0.0, shift=0.0):
    times = start + shift + PERIOD * np.arange(len(diffs))
    diffs = np.asarray(diffs, float)
    return times, diffs, diffs > 0


def test_same_runs_change_nothing():
    a = run([0.1, -0.2, 0.05, -0.01])
    assert stepref.compare(a, run([0.1, -0.2, 0.05, -0.01]), start=0.0) == (0, 0, 4)


def test_a_marginal_flip_is_allowed_and_a_firm_one_is_not():
    ref = run([0.1, -0.2, 0.005, -0.01])
    marginal = run([0.1, -0.2, -0.004, -0.01])
    firm = run([0.1, 0.03, 0.005, -0.01])
    assert stepref.compare(ref, marginal, start=0.0) == (1, 0, 4)
    assert stepref.compare(ref, firm, start=0.0) == (1, 1, 4)
    # a firm differential in either run makes the change firm
    assert stepref.compare(firm, ref, start=0.0) == (1, 1, 4)


def test_decisions_before_the_window_are_left_out():
    ref = run([0.1, -0.2, 0.1, -0.1])
    early = run([-0.1, -0.2, 0.1, -0.1])
    assert stepref.compare(ref, early, start=PERIOD / 2) == (0, 0, 3)


def test_runs_that_do_not_line_up_fail():
    with pytest.raises(DataError):
        stepref.compare(run([0.1, -0.1, 0.1]), run([0.1, -0.1]), start=0.0)
    with pytest.raises(DataError):
        stepref.compare(run([0.1, -0.1]), run([0.1, -0.1], shift=5e-9), start=0.0)
    with pytest.raises(DataError):
        stepref.compare(run([0.1]), run([0.1]), start=1.0)


def test_agreement_limits():
    assert stepref.agrees(2.0, 2.009, 0.5, "%")
    assert not stepref.agrees(2.0, 2.011, 0.5, "%")
    assert not stepref.agrees(2.011, 2.0, 0.5, "%")
    assert stepref.agrees(-1.2, -1.25, 0.1, "mV")
    assert not stepref.agrees(-1.2, -1.35, 0.1, "mV")
    assert not stepref.agrees(-1.35, -1.2, 0.1, "mV")


def test_post_log_figures():
    assert stepref.figures("against = 0\nfreq_mhz = 2.1164\n") == {"against": 0.0, "freq_mhz": 2.1164}
    with pytest.raises(DataError):
        stepref.figures("freq_mhz 2.1\n")
    with pytest.raises(DataError):
        stepref.figures("freq_mhz = fast\n")


def test_missing_run_fails(tmp_path):
    with pytest.raises(DataError):
        stepref.load(str(tmp_path), "freq_mhz")
    lines, ok = stepref.table(str(tmp_path))
    assert not ok
    assert all("failed" in line for line in lines[1:])


def test_reference_decks_replace_the_adopted_step_and_tolerances(tmp_path):
    stepref.decks(str(tmp_path))
    for name, setting in stepref.SETTINGS.items():
        inc = (tmp_path / f"loop_{name}.inc").read_text()
        if setting is None:
            assert inc == open("bench/loop.inc").read()
        else:
            step, options = setting
            assert f"{stepref.STEP_LINE}{step}\n" in inc
            assert options in inc
            assert [l for l in inc.splitlines() if l.startswith(".option") and "tol=" in l] == [options]
        for bench in stepref.BENCHES:
            deck = (tmp_path / f"{bench}_{name}.sp").read_text()
            assert f".include {tmp_path}/loop_{name}.inc" in deck
            tran = [l for l in deck.splitlines() if l.startswith("tran ")]
            assert tran == [f"tran 2n {stepref.STOP.get(bench, '24u')} 0 $&loop_step"]
    config = (tmp_path / "stepref.toml").read_text()
    assert config.count('name = "lc8_refh"') == 1
    assert config.count('name = "dc_adopted"') == 1


def test_stop_time_of_the_one_tran_line():
    deck = "title\n.include bench/loop.inc\ntran 2n 46u 0 $&loop_step\n.end\n"
    assert stepref.stopped(deck, "24u") == "title\n.include bench/loop.inc\ntran 2n 24u 0 $&loop_step\n.end\n"
    with pytest.raises(DataError):
        stepref.stopped("title\n.end\n", "24u")
    with pytest.raises(DataError):
        stepref.stopped(deck + "tran 1n 2u\n", "24u")
    with pytest.raises(DataError):
        stepref.stopped("title\ntran 2n\n", "24u")


def write_run(folder, diffs, highs, figure):
    from tests.test_decisions import VDD, latch_run
    t, ck, pdiff, q, rst = latch_run(diffs, highs)
    spec = folder / "spec" / "lc8" / "tt"
    spec.mkdir(parents=True)
    (spec / "post.log").write_text(f"against = 0\nfreq_mhz = {figure}\n")
    columns = ["time", "v(xdut.ck)", "v(xdut.xc.pap)", "v(xdut.xc.pan)", "v(xdut.q)", "v(xdut.rst)"]
    rows = np.column_stack([t, ck, 0.9 + pdiff / 2, 0.9 - pdiff / 2, q, rst])
    np.savetxt(spec / "loop.txt", rows, header=" ".join(columns), comments="")
    return VDD


def test_load_reads_figure_and_decisions_of_a_run_folder(tmp_path):
    diffs, highs = [0.1, -0.2, 0.05, -0.3], [True, False, True, False]
    write_run(tmp_path / "run", diffs, highs, 2.1164)
    figure, (times, got, high) = stepref.load(str(tmp_path / "run"), "freq_mhz")
    assert figure == 2.1164
    assert list(high) == highs
    assert np.allclose(got, diffs)
    assert np.diff(times) == pytest.approx(np.full(3, PERIOD), abs=0.5e-9)
