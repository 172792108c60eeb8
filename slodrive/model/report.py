"""Tables for the recorded sweeps, from the model_sweep bench's model_sweep.json files.

    python3 -m slodrive.model.report linearity SWEEP_SPEC [COMPRESS_RUN]
    python3 -m slodrive.model.report spacing SWEEP_SPEC [TRANSISTOR_SPEC ...]

SWEEP_SPEC is a signoff output's spec/ folder holding model_sweep/<corner>/model_sweep.json;
COMPRESS_RUN a compress run's folder (its compress.raw: the transistors' curve beside the model's at
that corner); TRANSISTOR_SPEC a spec/ folder of asymmetry-deck runs (bench/<corner>*/post.log with
spacing_mhz or the 20 MHz figure). A missing or unreadable input exits 1 with one line on stderr.
"""

import glob
import json
import os
import sys

import numpy as np

from .. import MeasureError
from . import figures
from ..cli import print_lines

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def load_sweeps(spec):
    """{corner: record} of every model_sweep.json under spec/model_sweep/."""
    found = {}
    for path in sorted(glob.glob(os.path.join(spec, "model_sweep", "*", "model_sweep.json"))):
        with open(path) as f:
            rec = json.load(f)
        found[rec["corner"]] = rec
    if not found:
        raise MeasureError(f"{spec}: no model_sweep/*/model_sweep.json")
    return found


def linearity_lines(sweeps, transistor=None, transistor_corner="tt"):
    """AM/AM (output and gain) and AM/PM against available input, one block a corner; the
    transistors' gain beside the model's at transistor_corner, where given as (pin, gain, ip1db)."""
    out = []
    for corner in [c for c in CORNERS if c in sweeps] + [c for c in sweeps if c not in CORNERS]:
        rec = sweeps[corner]
        lin = rec["linearity"]
        ph0 = lin[0]["phase_deg"]
        out.append(f"== {corner} (model, feed {rec['feed']}): OP1dB {rec['op1db_dbm']:.2f} dBm, "
                   f"IP1dB {rec['ip1db_dbm']:.2f} dBm")
        head = "  Pin dBm   Pout dBm   gain dB   AM/PM deg"
        tr = None
        if transistor is not None and corner == transistor_corner:
            head += "   transistors' gain dB   model - transistors dB"
            tr = dict(zip(np.round(transistor[0]).astype(int), transistor[1]))
        out.append(head)
        for row in lin:
            gain = row["pout_dbm"] - row["pin_dbm"]
            dph = (row["phase_deg"] - ph0 + 180) % 360 - 180
            line = f"  {row['pin_dbm']:7.1f}   {row['pout_dbm']:8.3f}   {gain:7.3f}   {dph:9.3f}"
            if tr is not None and int(round(row["pin_dbm"])) in tr:
                g = tr[int(round(row["pin_dbm"]))]
                line += f"   {g:20.3f}   {gain - g:22.3f}"
            out.append(line)
        if tr is not None:
            out.append(f"  transistors' IP1dB {transistor[2]:.2f} dBm (compress bench, one transient in 1 dB "
                       "steps of 20 ns; the model's rows are steady tones)")
    return out


def transistor_asymmetry(spec):
    """{(corner, spacing MHz): (upper dBc, lower dBc)} from the posts' logs of asymmetry-deck runs
    under spec/ (BENCH/CORNER_df_.../post.log)."""
    found = {}
    for log in sorted(glob.glob(os.path.join(spec, "*", "*", "post.log"))):
        text = open(log, errors="replace").read()
        vals = {}
        for ln in text.splitlines():
            if "=" in ln:
                k, _, v = ln.partition("=")
                try:
                    vals[k.strip()] = float(v.split()[0])
                except (ValueError, IndexError):
                    pass
        if "imd3_upper_hi_dbc" not in vals or "imd3_lower_hi_dbc" not in vals:
            continue
        mhz = vals.get("spacing_mhz", 20.0)
        corner = os.path.basename(os.path.dirname(log)).split("-")[0].split("_df")[0]
        found[(corner, mhz)] = (vals["imd3_upper_hi_dbc"], vals["imd3_lower_hi_dbc"])
    return found


def spacing_lines(sweeps, transistors=None):
    """IMD3 upper and lower against spacing, one block a corner; transistor points beside the model
    where a transistor run has that corner and spacing."""
    transistors = transistors or {}
    out = []
    for corner in [c for c in CORNERS if c in sweeps] + [c for c in sweeps if c not in CORNERS]:
        rec = sweeps[corner]
        out.append(f"== {corner} (model, feed {rec['feed']}): each tone {rec['tone_dbm']:.2f} dBm at the "
                   f"output (OP1dB {rec['op1db_dbm']:.2f} - {figures.TONE_BELOW_OP1DB:g} dB)")
        out.append("  spacing MHz   upper dBc   lower dBc   upper-lower dB")
        for row in rec["spacing"]:
            mhz = row["spacing_hz"] / 1e6
            out.append(f"  {mhz:11.3g}   {row['upper_dbc']:9.3f}   {row['lower_dbc']:9.3f}   "
                       f"{row['upper_dbc'] - row['lower_dbc']:14.4f}")
        asym = max(abs(r["upper_dbc"] - r["lower_dbc"]) for r in rec["spacing"])
        out.append(f"  greatest |upper - lower| (model): {asym:.4f} dB")
        pts = sorted((m, v) for (c, m), v in transistors.items() if c == corner)
        for mhz, (up, low) in pts:
            model = min(rec["spacing"], key=lambda r: abs(r["spacing_hz"] / 1e6 - mhz))
            out.append(f"  transistors at {mhz:g} MHz: upper {up:.3f} dBc, lower {low:.3f} dBc, "
                       f"upper-lower {up - low:.4f} dB (model at {model['spacing_hz'] / 1e6:g} MHz: "
                       f"{model['upper_dbc'] - model['lower_dbc']:.4f} dB)")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) >= 2 and argv[0] == "linearity":
        return print_lines("slodrive.model.report", lambda: linearity_lines(
            load_sweeps(argv[1]), figures.transistor_curve(argv[2]) if len(argv) > 2 else None))
    if len(argv) >= 2 and argv[0] == "spacing":
        def lines():
            tr = {}
            for spec in argv[2:]:
                tr.update(transistor_asymmetry(spec))
            return spacing_lines(load_sweeps(argv[1]), tr)
        return print_lines("slodrive.model.report", lines)
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
