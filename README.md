# Slodrive

Slodrive is a class-A 2.4 GHz driver amplifier for the transmit chain of an 802.11b radio on SKY130
(sky130A). Its gain stage is an nfet_01v8 cascode on a 1.8 V supply (1.71 to 1.89 V, -40 to 85 C), fed
through a drain choke and matched to 50 ohm at each port by a lumped L-section; it drives the chip's power
amplifier, modelled as a 50 ohm load. Its gate bias is a replica mirror buffered by a flipped voltage
follower (FVF), so that the gain device's gate sees a low impedance from 1 kHz to 20 MHz and the upper and
lower third-order products stay equal over tone spacing. The bias has no trim.

## Block diagram

```
             Cin 0.81 pF                                     Cout 3.15 pF
 rfin ─────────┤├────────┬── g ────────┐                 ┌── d ──┬────┤├────────── rfout
 50 ohm                  │  Rq 243 ohm └──► M1 ─ s1 ─ M2 ─┤       │               50 ohm
                   Lg 4.5 nH (coil)       240/0.15  480/0.15      Rsn 100 ohm ─ Csn 0.21 pF ─ vss
                         │                (gate vcas, Ccas 21.8 pF)  (damping above the band)
   Cvb 182 pF ─── vb ────┤                               Ld 5.5 nH (coil, drain choke)
   (stacked MIM)         │ vbf (joined to vb in slodrive)  │
                         │                                vdd ── Cvdd 32.7 pF + Rd-Cd damping ── supply
        slodrive_bias: replica MR+MRC (1:20 of M1+M2), Rf-Cf at MR's gate, follower MF (native,
        cascoded), X divided by Rls:Rg onto the shunt MS, vcas from an M2 replica with a
        vdd-tracking offset, power-down
                         ▲
                        iref (100 uA from the chip's reference; 80-120 uA accepted)
```

The drawn core (`layout/slodrive_core.tcl`, Magic; `doc/slodrive_core_layout.png`), 536 x 333 um,
as it lies (pins: rfin left edge, rfout right edge, the others on the channel's tracks and rails):

```
  ┌────────────────────────────────────────────────────────────────── rfout (met4, top edge) ─┐
  │ Cc Cls Cf  Cout Rsn Csn │ Cd (18 + 18 stacked) │ Cvdd (9 + 9) │ Ccas (6 + 6)            │
  │ Cin (rfin ◄ left edge)                                                                     │
  │ Rq │ gain array: M1a MR M1b / M2a MRC M2b x 2 │ natives MD MF MFb MFC MFCb │ PMOS mirror │ Rd │
  │ ═══════════ channel: one met2 track a net, met3 drops ═════════════════════════════════   │
  │     NMOS mirror (L 2) │ MS MC Mpd │ poly resistors Rpd RX / Rb Rt Rls Rg Rc Rf            │
  │ Cvb (50 + 50 stacked units)                          │ Cr (25 + 25)                       │
  └────────────────────────────────────────────────────────────────────────────────────────────┘
```

| cell | block | written as |
|---|---|---|
| `slodrive` | top level; joins vbf to vb | hand-written SPICE, `spice/slodrive.spice` |
| `slodrive_core` | the drawn core: cascode, bias, MIM network | hand-written SPICE, `spice/slodrive_core.spice`; layout `layout/slodrive_core.tcl` |
| `slodrive_cascode` | M1, M2, Rq | xschem, `xschem/slodrive_cascode.sch` |
| `slodrive_bias` | replica bias, follower, vcas, power-down | xschem, `xschem/slodrive_bias.sch` |
| `slodrive_mimnet` | Cin, Cout, Rsn-Csn, Cvb, Ccas, Cvdd and its damping | xschem, `xschem/slodrive_mimnet.sch` |
| `slodrive_lmatch_in`, `slodrive_lmatch_out` | Lg; Ld, the drain choke | xschem |
| `slodrive_coil` | the one coil model: l in series with 2 pi 2.45 GHz l / 10 (Q = 10) | xschem |

## Results

The transistor figures below come from one run of `.ci/run` (which runs `signoff run` on each
configuration in `signoff/`) on a clean clone of commit 6ad3494, 2026-12-23, 1234 s on this machine's
8 cores, with other jobs running beside it; the model's two rows from the next CI run, on a clean clone
of commit ba10893 (2245 s, with recorded sweeps running beside it), which gave the same transistor
figures. The last two CI runs, on clean clones with an empty HOME and nothing else running
(2026-12-23: commit 60fed8b, 2399 s, 257 min of CPU on 8 cores; commit 132621b, 1916 s, 197 min),
gave every figure of this table again and SIGNOFF PASS on both configurations. The full table at every corner is in `doc/datasheet.md`. Every row was simulated on the drawn core's **extraction** (C only,
Magic, from `layout/slodrive_core.tcl`) with the coils' cells from their schematics; signoff's table
words each row "met on the schematic" because those coil cells, which are never drawn, come from
their netlists (the run's `cells.spice` begins with "slodrive_core, extracted by Magic"). Kit models
from `libs.tech/combined`. Corners: tt (1.8 V, 27 C); ss_cold and ss_hot (ss, 1.71 V, -40 and 85 C,
resistors and capacitors high); ff_cold and ff_hot (ff, 1.89 V, -40 and 85 C, resistors and
capacitors low). The model's rows are the behavioural model's (slodrive/model/), its parameters from
block simulations of the extracted core at the same corner.

| row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| function_tt: gain, 2.45 GHz at -20 dBm | >= 9 dB | 16.56 dB | - | function |
| function: the same at every corner | >= 9 dB | 16.56 dB | 15.00 dB (ss_hot) | function |
| s21, least over 2.40-2.50 GHz | >= 9 dB | 16.55 dB | 14.98 dB (ss_hot) | sparam |
| s11, greatest over 2.40-2.50 GHz | <= -7 dB | -13.59 dB | -11.48 dB (ss_hot) | sparam |
| k, Rollett K, least over 10 MHz-10 GHz (200 points a decade) | > 1 | 1.841 | 1.613 (ff_cold) | sparam |
| delta, greatest over 10 MHz-10 GHz | < 1 | 0.99996 | 0.99997 (ff_cold) | sparam |
| op1db | >= 4 dBm | 8.407 dBm | 6.028 dBm (ss_hot) | compress |
| zbias, 1 kHz-20 MHz at g | <= 25 ohm | 11.81 ohm | 15.73 ohm (ss_hot) | zbias |
| zbias_mismatch, 30 samples at every corner | <= 25 ohm | - | 15.97 ohm (ss_hot, sample 10) | zbias |
| pdc, no RF, reference included | <= 45 mW | 29.90 mW | - | function |
| bias_pm, loop broken in the vbf-vb wire | >= 45 deg | 61.14 deg | 57.04 deg (ff_cold) | loop |
| startup, stage current within 2% | <= 2 us | 0.457 us | 0.552 us (ss_hot) | startup |
| imd3_symmetry (model), 100 kHz-20 MHz | <= 1 dB | 0.0508 dB | 0.0544 dB (ss_cold) | model |
| model_gain (model against transistors, -20 dBm to IP1dB) | <= 0.5 dB | 0.0259 dB | - | model |
| oip3 (stretch) | >= 13 dBm | 18.50 dBm | - | twotone |
| pae at OP1dB (stretch) | >= 10 % | 20.22 % | - | compress |
| device_voltage (project): at the 1 dB step | <= 1.95 V | 1.747 V | 1.841 V (ff_cold) | compress |
| switch_off (project): iref off | <= 2 us | 0.141 us | 0.186 us (ss_hot) | startup |
| imd3_symmetry_transistors (project): 20 MHz spacing | <= 1 dB | 0.0489 dB | 0.0489 dB (tt) | asymmetry |
| core_idd (project, `signoff/slodrive_core.toml`): the core alone, idle | 14-19 mA | 16.61 mA | 16.41-16.83 mA (ss_hot, ff_cold) | core |

The drawn core (`signoff run signoff/slodrive_core.toml` in the same CI run): zero DRC errors in
KLayout's deck and Magic's full rules, an LVS match, area 178,274 um^2 (536.0 x 332.6 um; plan
0.15 mm^2, design note N23), the layout fault caught by LVS: SIGNOFF PASS. `signoff run
signoff/slodrive.toml` ended SIGNOFF OPEN then with only the two model rows open; at ba10893 it ends
SIGNOFF PASS, every row met and its circuit fault caught.

Issue 12 (the reference's range, the model fault, the amplifier's symbol), figures from `signoff sim`
on the extracted core at commits dd38479 and 1eb2412 (2026-12-24), not yet from a CI run; the table
above is from the design before vcas's divider changed:
- The reference current: 100 uA nominal, **80-120 uA accepted** (an untrimmed on-chip reference);
  the benches' reference is the parameter `iref` (`.param iref=100u` in `benches/supply.inc`). With
  120 uA M2's device voltage at the 1 dB step was 2.0185 V at ff_cold (limit 1.95 V): Rt of vcas's
  divider from L 25.62 to 20 um lifts s1 by 0.11 V (design note N29), and the new project row
  device_voltage_iref (120 uA, ff_cold) reads 1.862 V (1.738 V with 100 uA, 1.841 V before;
  1.570 V with 80 uA). OP1dB rose to 7.07 dBm at ss_hot (6.03) and
  8.71 dBm at tt; K 1.557 at ff_cold (1.613), the bias loop's margin 56.78 deg (57.04); the other rows
  moved little (doc/datasheet.md, "Reference range and absolute-maximum input").
- Absolute-maximum input: **-5 dBm** available at 2.45 GHz, the greatest 1 dB step whose device
  voltage stays within 1.95 V at ff_cold with 120 uA (1.938 V there); at tt the voltage stays within
  1.95 V to the deck's last step, +3 dBm (1.947 V). The compress post prints it with `--vlimit V`.
- The model fault (design review R28): the project row model_op1db holds the model's OP1dB to 4 dBm
  at ss_hot (7.01 dBm); the slip Ld written 0.55n for 5.5n (`tests/faults/ld_decimal_slip.patch`)
  takes it to -8.71 dBm on a patched clone. fault-model has left `signoff/pending`.
- The whole amplifier's xschem symbol `xschem/slodrive.sym`: an instance netlists to `slodrive` and
  includes `build/netlist/slodrive.spice`, its SPICE level in one file (`make netlist`);
  `tests/test_symbol.py` checks it with xschem.

Recorded runs outside CI, in `doc/runs/` (each with its generating line):
- `make crossings` (eleven crossings of process, supply, temperature and passives, extracted core,
  2026-12-23, commit d9ebd76): every row met, the worst S21 14.87 dB, S11 -10.99 dB, K 1.44, OP1dB
  6.66 dBm, gate-bias impedance 18.76 ohm, device voltage 1.856 V; the plan's budgets met but the bias
  loop's 60 deg (least 56.5 deg at ss, -40 C, 1.89 V, passives high; design note N21).
- `make mismatch` (30 samples of zbias and function at ss_hot and at fs, 85 C, 1.71 V, and of zbias at
  every crossing, extracted core, 2026-12-23, commit d9ebd76): worst gate-bias impedance 19.39 ohm
  (sf, 85 C, 1.71 V, sample 16; plan budget 20, limit 25), 15.97 ohm at ss_hot, 17.73 ohm at the fs-hot
  crossing; supply current sigma 0.29-0.32 mA on 16.4-16.5 mA, gain sigma 0.05 dB.
- `make rc-extraction` (doc/runs/rc_extraction.txt; Magic's RC extraction against the C-only one, both
  on ngspice's KLU solver, extracted core, 2026-12-24, commit b0c8999, layout of d9ebd76, to be rerun
  on the redrawn gain array): wiring resistance solved for equal current into every finger 7.463 ohm
  from g to M1's gates and 0.9634 ohm from vss to M1's sources (targets 2 and 0.4 ohm); with resistance
  S21 13.39 dB at tt and 11.55 dB at ss_hot (C only 16.55, 14.98), K 0.962 at ff_cold (below 1 from
  3.4 to 4.0 GHz), gate-bias impedance 21.57 ohm at ss_hot; OP1dB on a shortened staircase (18 steps
  from -18 dBm, which reads 0.22-0.24 dB above CI's full one on C only) 4.44 dBm at tt and 1.02 dBm at
  ss_hot; 5 of 12 targets met. The RC compress runs in 33 minutes for both corners side by side.
- `make stability-60g` (doc/runs/stability_60g.txt, same commit and layout): K, load-plane mu and |S22|
  from 10 MHz to 59.6 GHz at five corners on both extractions: the C-only netlist falls below K = 1
  from 18-41 GHz up (least 0.574 at 55.6 GHz, ss_cold, |S22| 1.003), the RC extraction keeps K > 1
  over the whole span at four corners and dips to 0.962 at 3.67 GHz at ff_cold.
- `make replica-lod` (doc/runs/replica_lod.txt, same commit and layout; schematic annotated with the
  drawn sa, sb, sd of the gain array, design note N39): the core's idle current rises 7.9 % at tt and
  6.8 % at ss_hot (16.49 -> 17.61 mA) with the stress terms that the extraction cannot show.
- `make stress` (doc/runs/stress.txt, extracted core, 2026-12-23, commit 77f98dc): into a 2:1 VSWR
  load behind a line at eight phases, every corner, |Gamma_in| < 1 and mu_load > 1 from 10 MHz to
  10 GHz (least mu_load 1.0315 above 1 GHz, ff_cold); after 200 ns at IP1dB + 4 dB the gain is back
  within 0.1 dB in 2.1 ns (tt) and 1.3 ns (ss_hot).
- `make datasheet-plots` (doc/runs/datasheet_plots.txt, extracted core, 2026-12-23, commit 77f98dc):
  the datasheet's S-parameter, K, gate-bias impedance and compression plots at the five corners.
- `make linearity`, `make spacing`, `make follower-ab` (doc/runs/linearity.txt, spacing.txt,
  follower_ab.txt; model from block simulations of the extracted core, transistors on the extracted
  core; 2026-12-23, commit 74c27d7) and `make model-plots` (doc/plot_linearity.png,
  doc/plot_spacing.png): the model's gain within 0.031 dB of the transistors' compress run from -21 to
  -4 dBm at tt; its IMD3 asymmetry at most 0.054 dB over 100 kHz-20 MHz at every corner, beside the
  transistors' 0.0489 dB at 20 MHz (tt) and within 0.007 dB of them from 5 to 20 MHz at tt and 0.001
  dB at ss_hot; the resistive gate feed moves the model's asymmetry by at most 0.0002 dB and the
  transistors' by 0.006 dB, for a gate-bias impedance 18 times higher.
- `make twotone-spacing`, `make twotone-settling` (schematic, before the core was drawn): IMD3
  asymmetry at most 0.012 dB at tt and 0.014 dB at ss_hot for 1, 5 and 10 MHz spacing; any settling
  from 50 ns to 1 us within 0.005 dB of 1 us.

What is not met or not built yet is listed in `signoff/pending`; design failures and their fixes are
in `doc/design-notes.md`, and every review finding with what covers it in `doc/design_review.rst`.

## Use

Tools the project needs: ngspice, xschem, Magic, KLayout (for sign-off's DRC), the SKY130 kit under
`$PDK_ROOT` (`$PDK` = sky130A), Python 3.11 (`make` builds a venv in `build/venv` from
`requirements.txt`), and the sign-off command `signoff`, which is the project's sign-off. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list.

Run every bench once at the typical corner (on the drawn core's extraction) and print the results
table, four significant digits, each mismatch row as its worst sample, mean and sigma (7 min 18 s from
a fresh clone with an empty HOME on this machine's 8 cores, venv included, 2026-12-23):

    make sim

Test it (the Python tests, then `signoff run` whole on each configuration in `signoff/`, then the
pending list):

    make test

Both build what they need first: the venv, the leaf netlists (`make netlist`, to `build/netlist/`)
and the layout (`make layout`, Magic, to `build/layout/`). `.ci/run` installs what the project uses
and runs `make test` on a clean clone. Recorded runs outside CI, each writing its output to
`doc/runs/` with the line that generated it: `make crossings`, `make mismatch`, `make rc-extraction`,
`make stability-60g`, `make replica-lod`, `make twotone-spacing`, `make twotone-settling`, `make stress`,
`make datasheet-plots`, `make linearity`, `make spacing`, `make follower-ab`, `make model-plots`
(mk/*.mk); `make layout-png` draws
`doc/slodrive_core_layout.png`. The datasheet is `doc/datasheet.md`.
