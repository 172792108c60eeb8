"""slodrive.cli: how the command lines end (figures or lines on stdout, or one line on stderr)."""

import numpy as np

from slodrive import MeasureError
from slodrive.cli import print_figures, print_lines, print_verdict


def test_figures_printed_exactly(capsys):
    assert print_figures("t", lambda: {"a_db": 0.1, "b": -3}) == 0
    assert capsys.readouterr().out == "a_db = 0.1\nb = -3.0\n"


def test_figures_with_digits(capsys):
    assert print_figures("t", lambda: {"x": 1 / 3}, digits=6) == 0
    assert capsys.readouterr().out == "x = 0.333333\n"


def test_not_finite_fails_and_prints_nothing(capsys):
    assert print_figures("t", lambda: {"a": 1.0, "b": float("nan")}) == 1
    out = capsys.readouterr()
    assert out.out == "" and out.err.strip() == "t: figure b is not finite"


def test_numpy_divide_by_zero_fails_when_strict(capsys):
    assert print_figures("t", lambda: {"a": float(np.float64(1.0) / np.float64(0.0))}) == 1
    assert "numerical failure" in capsys.readouterr().err
    # without strict numpy gives inf, which the finite check still refuses
    with np.errstate(divide="ignore"):
        assert print_figures("t", lambda: {"a": float(np.float64(1.0) / np.float64(0.0))}, strict=False) == 1


def test_bad_input_exits_1_fault_exits_2(capsys):
    def bad():
        raise MeasureError("f.raw: no vector v(out)")
    assert print_lines("t", bad) == 1
    assert capsys.readouterr().err.strip() == "t: f.raw: no vector v(out)"
    assert print_lines("t", lambda: open("/nonexistent/nokit.raw")) == 1
    assert print_lines("t", lambda: [None.x]) == 2
    assert "internal error AttributeError" in capsys.readouterr().err


def test_verdict(capsys):
    assert print_verdict("t", lambda: (True, "all stable")) == 0
    assert print_verdict("t", lambda: (False, "FAILED")) == 1
    assert capsys.readouterr().out == "all stable\nFAILED\n"

    def bad():
        raise MeasureError("no post.log")
    assert print_verdict("t", bad) == 1
