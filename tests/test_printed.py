import pytest

from meas import printed
from meas.wrdata import DataError


def test_figures_by_name_and_other_lines_passed_over():
    text = "Circuit: run\nfreq_mhz = 2.1164\n  gbw1 =  -3.5e6 extra\nNote: done\n"
    assert printed.figures(text, "log") == {"freq_mhz": 2.1164, "gbw1": -3.5e6}


def test_every_line_must_be_a_figure_when_asked():
    assert printed.figures("against = 0\nfreq_mhz = 2.1\n", "log", every_line=True) == {"against": 0.0, "freq_mhz": 2.1}
    with pytest.raises(DataError, match="log: line 2 does not parse"):
        printed.figures("against = 0\nfreq_mhz 2.1\n", "log", every_line=True)


@pytest.mark.parametrize("line", ["a1 = fast", "a1 =", "a1 = nan", "a1 = inf"])
def test_a_value_that_is_no_finite_number_fails(line):
    with pytest.raises(DataError, match="line 2 does not parse"):
        printed.figures(f"a0 = 1\n{line}\n", "log")


def test_an_error_line_fails():
    with pytest.raises(DataError, match="log: ngspice error at line 2"):
        printed.figures("a0 = 1\nError: no such vector v(x)\n", "log")


def test_a_name_twice_fails_only_with_two_values():
    assert printed.figures("a0 = 1\na0 = 1.0\n", "log") == {"a0": 1.0}
    with pytest.raises(DataError, match="a0 given twice"):
        printed.figures("a0 = 1\na0 = 2\n", "log")
    with pytest.raises(DataError, match="a0 given twice"):
        printed.figures("a0 = 2\na0 = 1\n", "log")
