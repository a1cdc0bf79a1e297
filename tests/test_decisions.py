import numpy as np
import pytest

from meas import decisions
from meas.wrdata import DataError

PERIOD = 62.5e-9
VDD = 1.8


def latch_run(diffs, highs, reset_edges=0, points=250):
    """One CK edge a period at 0.2 T; pdiff moves to the next decision's at 0.45 T, Q 2 ns after the edge."""
    count = len(diffs) + reset_edges
    t = np.arange(count * points) * PERIOD / points
    phase = (t % PERIOD) / PERIOD
    index = np.floor(t / PERIOD).astype(int)
    ck = np.where((phase >= 0.2) & (phase < 0.7), VDD, 0.0)
    # in reset the preamp sees +0.1 V while Q is held low
    sign = np.r_[np.full(reset_edges, 0.1), np.asarray(diffs, float)]
    level = np.r_[np.zeros(reset_edges, bool), np.asarray(highs, bool)]
    pdiff = np.where(phase >= 0.45, np.roll(sign, -1)[index], sign[index])
    # q moves 2 ns after the edge and holds until the next one
    late = phase >= 0.2 + 2e-9 / PERIOD
    q = np.where(late, level[index], np.r_[False, level][index]) * VDD
    rst = np.where(index < reset_edges, VDD, 0.0)
    return t, ck, pdiff, q, rst


def test_count_and_worst_of_a_known_run():
    diffs = [0.1, -0.1, 0.03, -0.08, 0.005, 0.2, -0.2, 0.1]
    highs = [1, 0, 0, 1, 0, 1, 0, 1]
    count, edges, worst = decisions.against(*latch_run(diffs, highs), VDD)
    # 30 mV and 80 mV against; 5 mV against lies inside the margin
    assert (count, edges) == (2, 8)
    assert worst == pytest.approx(0.08, rel=1e-3)


def test_worst_whatever_the_order():
    one = decisions.against(*latch_run([0.03, -0.08, 0.1], [0, 1, 1]), VDD)
    two = decisions.against(*latch_run([-0.08, 0.03, 0.1], [1, 0, 1]), VDD)
    assert one == two
    assert one[2] == pytest.approx(0.08, rel=1e-3)


def test_swapped_sign_counts_every_decision():
    diffs = [0.1, -0.1, 0.2, -0.05, 0.3]
    highs = [1, 0, 1, 0, 1]
    assert decisions.against(*latch_run(diffs, highs), VDD)[0] == 0
    t, ck, pdiff, q, rst = latch_run(diffs, highs)
    assert decisions.against(t, ck, -pdiff, q, rst, VDD)[0] == 5


def test_falling_ck_edge_is_not_a_decision():
    diffs = [0.1, -0.1, 0.2, -0.05]
    highs = [1, 0, 1, 0]
    t, ck, pdiff, q, rst = latch_run(diffs, highs)
    assert decisions.against(t, ck, pdiff, q, rst, VDD)[0] == 0
    # read on the falling edges, the same waves would go against every decision but the last
    assert decisions.against(t, VDD - ck, pdiff, q, rst, VDD)[0] >= 3


def test_edges_in_reset_are_left_out():
    diffs = [0.1, -0.1, 0.1]
    highs = [1, 0, 1]
    count, edges, _ = decisions.against(*latch_run(diffs, highs, reset_edges=3), VDD)
    assert (count, edges) == (0, 3)


def test_missing_or_short_input_fails():
    t, ck, pdiff, q, rst = latch_run([0.1, -0.1], [1, 0])
    with pytest.raises(DataError):
        decisions.against(t, ck, pdiff[:-5], q, rst, VDD)
    with pytest.raises(DataError):
        decisions.against(t, np.zeros_like(t), pdiff, q, rst, VDD)
    with pytest.raises(DataError):
        decisions.against(t, ck, pdiff, q, np.full_like(t, VDD), VDD)
