"""samples: worst sample, mean and sigma of a figure over a signoff sim run's sample folders."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from slodrive import MeasureError, samples

ROOT = Path(__file__).resolve().parent.parent
LOG = """Circuit: * Slodrive zbias bench
Total analysis time (seconds) = 0.5
zmax_ohm            =  {z:.6e} at=  2.000000e+07
gain_db             =  1.58950e+01
"""


def spec_folder(tmp_path, values, nominal=15.0, corner="fs_1v71_85"):
    """A spec/ folder of one bench, zbias, at one corner: a nominal run and one run a sample value."""
    bench = tmp_path / "spec" / "zbias"
    runs = {corner: nominal} | {f"{corner}_sample_{k}": v for k, v in enumerate(values, start=1)}
    for name, z in runs.items():
        (bench / name).mkdir(parents=True)
        (bench / name / "run.log").write_text(LOG.format(z=z))
    return tmp_path / "spec"


def test_figures_reads_named_numbers_only():
    found = samples.figures(LOG.format(z=21.5))
    assert found == {"zmax_ohm": 21.5, "gain_db": 15.895}


def test_statistics_known_answer():
    mean, sigma, lo, hi = samples.statistics({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0})
    assert mean == 2.5
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert lo == (1.0, 1) and hi == (4.0, 4)


def test_summary_names_worst_sample(tmp_path):
    folder = spec_folder(tmp_path, [20.0, 25.9, 21.5])
    (line,) = samples.summary(folder, "zbias.zmax_ohm")
    assert "nominal 15," in line and "3 samples" in line and "mean 22.467" in line
    assert "greatest 25.9 (sample 2)" in line and "least 20 (sample 1)" in line


def test_missing_figure_fails(tmp_path):
    folder = spec_folder(tmp_path, [20.0, 21.0])
    with pytest.raises(MeasureError, match="no finite figure zmin_ohm"):
        samples.summary(folder, "zbias.zmin_ohm")


def test_one_sample_is_no_spread(tmp_path):
    with pytest.raises(MeasureError, match="two or more"):
        samples.summary(spec_folder(tmp_path, [20.0]), "zbias.zmax_ohm")


def test_command_line_exits_nonzero_on_missing_bench(tmp_path):
    folder = spec_folder(tmp_path, [20.0, 21.0])
    r = subprocess.run([sys.executable, "-m", "slodrive.samples", str(folder), "function.idd_ma"],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert r.returncode == 1 and r.stdout == "" and "no such run folder" in r.stderr
