"""The model's command benches (signoff/slodrive.toml, benches `model` and `model_sweep`).

    python3 -m slodrive.model bench    the block simulations at the corner, the fit, then
                                       imd3_asym_db; at tt also the transistors' compress transient
                                       (benches/compress.sp, run here beside the blocks) and
                                       compress_err_db
    python3 -m slodrive.model sweep    the block simulations and the fit, then the recorded sweeps'
                                       curves (AM/AM, AM/PM, gain against input; IMD3 against
                                       spacing), printed and written as model_sweep.json

Both run in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn core's
extraction and the coils), and take the gate-bias feed from benches/model/feed_follower.inc, or,
with SIGNOFF_RFEED = 1 (signoff sim ... --at rfeed=1), from feed_rfeed.inc (the follower A/B of
design review R16). Any failed simulation or unusable output exits 1 with one line on stderr.
"""

import json
import os
import re
import sys

import numpy as np

from .. import MeasureError
from ..cli import print_figures
from . import blocks, figures
from .envelope import Model

COMPRESS_DECK = os.path.join(blocks.DECKS, "..", "compress.sp")
LINEARITY_DBM = np.arange(-30.0, 1.0, 1.0)   # available input, the linearity sweep's levels


def environment():
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST", "CORNER", "TEMP")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise MeasureError(f"not run by signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} unset")
    feed = "feed_rfeed.inc" if os.environ.get("SIGNOFF_RFEED", "0") not in ("", "0") else "feed_follower.inc"
    env["FEED"] = os.path.join(blocks.DECKS, feed)
    return env


def start_compress(folder):
    """The compress bench's deck, run here with the corner's header and cells in place of its own
    includes (it then instantiates the extracted core and the coils itself, as under signoff, and
    its probes inside the core take the extracted core's flat net names where they exist)."""
    with open(COMPRESS_DECK) as f:
        lines = f.read().splitlines()
    with open(os.path.join(folder, "cells.spice")) as f:
        cells = f.read()

    def flat(m):
        """An inner probe xcore.x1.n is the net x1_n of the extracted (flat) core, as signoff names it."""
        name = f"{m.group(1)}_{m.group(2)}"
        return f"xcore.{name}" if re.search(rf"\b{name}\b", cells) else m.group(0)

    lines = [re.sub(r"xcore\.(\w+)\.(\w+)", flat, ln) for ln in lines]
    out = []
    for i, ln in enumerate(lines):
        if ln.startswith(".include ../spice/slodrive.spice"):
            out += [".include header.spice", ".include cells.spice"]
        else:
            out.append(ln)
    if ".include header.spice" not in out:
        raise MeasureError(f"{COMPRESS_DECK}: no '.include ../spice/slodrive.spice' line to replace")
    with open(os.path.join(folder, "compress_tr.sp"), "w") as f:
        f.write("\n".join(out) + "\n")
    raw = os.path.join(folder, "compress.raw")
    if os.path.exists(raw):
        os.remove(raw)
    return blocks.start(folder, "compress_tr.sp", copy=False)


def fitted(env, folder, compress=False):
    proc = start_compress(folder) if compress else None
    try:
        b = blocks.simulate(folder, env["HEADER"], env["NETLIST"], env["FEED"], float(env["TEMP"]))
    except BaseException:
        if proc:
            proc.kill()
        raise
    if proc:
        blocks.finish(folder, "compress_tr.sp", proc, ["compress.raw"])
    return b, Model.fit(b)


def noise_figures(b):
    band = (b.noise.f >= 2.40e9) & (b.noise.f <= 2.50e9)
    return {"nf_db": float(np.max(b.noise.nf_db()[band])),
            "noise_out_nv": float(np.max(b.noise.out[band]) * 1e9),
            "res_noise_ratio": b.noise.res_ratio}


def bench(env):
    folder = env["DIR"]
    at_tt = env["CORNER"] == "tt"
    b, m = fitted(env, folder, compress=at_tt)
    op1, ip1 = figures.op1db(m)
    rows, level = figures.asymmetry_sweep(m, op1)
    out = {"imd3_asym_db": figures.imd3_asym_db(rows), "model_op1db_dbm": op1, "model_ip1db_dbm": ip1,
           "model_tone_dbm": level}
    for s, up, low in rows:
        out[f"imd3_up_less_low_{s / 1e6:g}mhz_db".replace(".", "p")] = up - low
    out.update(noise_figures(b))
    if out["res_noise_ratio"] < 0.5:
        raise MeasureError(f"the kit's poly resistor makes {out['res_noise_ratio']:.3g} of 4kTR: .noise is wrong")
    if at_tt:
        pin_tr, gain_tr, ip1_tr = figures.transistor_curve(folder)
        pin_m, gain_m = figures.compress_curve(m, last_dbm=ip1_tr + 1.0)
        out["compress_err_db"] = figures.compress_err_db(pin_m, gain_m, pin_tr, gain_tr, ip1_tr)
        out["transistor_ip1db_dbm"] = ip1_tr
    return out


def sweep(env):
    folder = env["DIR"]
    b, m = fitted(env, folder)
    op1, ip1 = figures.op1db(m)
    lin = []
    for p in LINEARITY_DBM:
        if p > ip1 + 4:
            break
        vs = np.full(8, figures.emf(p), complex)
        y = m.respond(vs, 1e-9, figures.F0)[0]
        lin.append({"pin_dbm": float(p), "pout_dbm": float(figures.dbm_out(y)),
                    "phase_deg": float(np.degrees(np.angle(y)))})
    rows, level = figures.asymmetry_sweep(m, op1)
    record = {"corner": env["CORNER"], "feed": os.path.basename(env["FEED"]), "op1db_dbm": op1,
              "ip1db_dbm": ip1, "tone_dbm": level, "linearity": lin,
              "spacing": [{"spacing_hz": s, "upper_dbc": up, "lower_dbc": low} for s, up, low in rows],
              "noise": {"f_hz": b.noise.f.tolist(), "out_v_rthz": b.noise.out.tolist(),
                        "nf_db": b.noise.nf_db().tolist()}}
    with open(os.path.join(folder, "model_sweep.json"), "w") as f:
        json.dump(record, f, indent=1)
    out = {"model_op1db_dbm": op1, "model_ip1db_dbm": ip1, "imd3_asym_db": figures.imd3_asym_db(rows)}
    out.update(noise_figures(b))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("bench", "sweep"):
        print(__doc__, file=sys.stderr)
        return 2
    what = bench if argv[0] == "bench" else sweep
    return print_figures(f"slodrive.model {argv[0]}", lambda: what(environment()), digits=6, strict=False)


if __name__ == "__main__":
    sys.exit(main())
