"""How the command lines end: what they made on stdout and exit 0, or one line on stderr and no output.

    print_lines(label, make)        make() -> lines of text
    print_figures(label, compute)   compute() -> {name: number}, printed `name = number`
    print_verdict(label, make)      make() -> (ok, text): text printed, exit 1 unless ok
    run_folder(args)                a post's --dir, which must be given

A bad input (MeasureError, a missing file, a garbled value) exits 1 and a numerical failure (a
division by zero, an overflow, a figure that is not finite) exits 1; a fault in this code still
prints one line, and exits 2. The line names the command (label).
"""

import contextlib
import math
import sys

import numpy as np

from . import MeasureError


def run_folder(args):
    """A post's run folder (--dir, default $SIGNOFF_DIR); none fails."""
    if not args.dir:
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
    return args.dir


def print_lines(label, make):
    """Print make()'s lines and return 0; on any failure, one line on stderr naming label, return 1 or 2."""
    try:
        lines = list(make())
    except (MeasureError, OSError, KeyError, ValueError) as e:
        print(f"{label}: {e}", file=sys.stderr)
        return 1
    except ArithmeticError as e:
        print(f"{label}: numerical failure ({e}): an input is zero or degenerate", file=sys.stderr)
        return 1
    except Exception as e:  # a fault in this code: still one line, still a failure
        print(f"{label}: internal error {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


def print_figures(label, compute, digits=None, strict=True):
    """compute()'s figures as `name = value`, each finite (repr, or `digits` significant digits).
    strict: numpy's divide, overflow and invalid raise inside compute()."""
    def lines():
        with np.errstate(divide="raise", over="raise", invalid="raise") if strict else contextlib.nullcontext():
            figures = compute()
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"figure {bad[0]} is not finite")
        return [f"{name} = {float(value)!r}" if digits is None else f"{name} = {float(value):.{digits}g}"
                for name, value in figures.items()]
    return print_lines(label, lines)


def print_verdict(label, make):
    """make() -> (ok, text): print text and return 0 if ok, else 1; a failure as print_lines."""
    verdict = []

    def lines():
        ok, text = make()
        verdict.append(ok)
        return [text]
    rc = print_lines(label, lines)
    return rc or (0 if verdict[0] else 1)
