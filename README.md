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
| `slodrive` | top level; joins vbf to vb | hand-written SPICE, `spice/slodrive.spice`; xschem symbol `xschem/slodrive.sym` for an integrator's sheets |
| `slodrive_core` | the drawn core: cascode, bias, MIM network | hand-written SPICE, `spice/slodrive_core.spice`; layout `layout/slodrive_core.tcl` |
| `slodrive_cascode` | M1, M2, Rq | xschem, `xschem/slodrive_cascode.sch` |
| `slodrive_bias` | replica bias, follower, vcas, power-down | xschem, `xschem/slodrive_bias.sch` |
| `slodrive_mimnet` | Cin, Cout, Rsn-Csn, Cvb, Ccas, Cvdd and its damping | xschem, `xschem/slodrive_mimnet.sch` |
| `slodrive_lmatch_in`, `slodrive_lmatch_out` | Lg; Ld, the drain choke | xschem |
| `slodrive_coil` | the one coil model: l in series with 2 pi 2.45 GHz l / 10 (Q = 10) | xschem |

## Results

Every figure of this table comes from one run of `.ci/run` (which runs `signoff run` on each
configuration in `signoff/`) on a clean clone of commit cf99224 with an empty HOME and no other simulation
running, 2026-12-24, 1286 s on this machine's 8 cores for both products: `signoff run
signoff/slodrive.toml` **SIGNOFF PASS** (19 of 19 rows, both circuit faults caught), `signoff run
signoff/slodrive_core.toml` **SIGNOFF PASS**, `signoff run signoff/slodrive_hv.toml` SIGNOFF OPEN (the
variant, below). Commits after it change docs, records and the configuration's reason texts only. The full table at every corner is in
`doc/datasheet.md`.

**Switch-on (not met):** the configuration also holds two switch-on rows, startup_peak_ratio (the stage
current's peak over power-on and re-enable, at most 1.25 times settled) and device_voltage_switchon
(M1 and M2 over both windows with -6 dBm at the input, at most 1.95 V). Both are missed: the peak is
1.639 to 2.130 times settled and the voltage reaches 2.317 V at ff_cold (extracted core; CI run of
commit 16e655f, 2026-12-24, 2622 s for both products), so `signoff run signoff/slodrive.toml` ends
**SIGNOFF OPEN** with these two rows in `signoff/pending` (design note NE1). The variant misses the
same peak row (1.94 to 2.63 times, schematic) and its 5 V switch-on row (5.753 V at ff_cold). Every row was simulated on the drawn core's **extraction** (C only, Magic, from
`layout/slodrive_core.tcl`) with the coils' cells from their schematics; signoff's table words each row
"met on the schematic" because those coil cells, which are never drawn, come from their netlists (the
run's `cells.spice` begins with "slodrive_core, extracted by Magic"). Kit models from
`libs.tech/combined`. Corners: tt (1.8 V, 27 C); ss_cold and ss_hot (ss, 1.71 V, -40 and 85 C,
resistors and capacitors high); ff_cold and ff_hot (ff, 1.89 V, -40 and 85 C, resistors and capacitors
low). The model's rows are the behavioural model's (slodrive/model/), its parameters from block
simulations of the extracted core at the same corner. The reference current is 100 uA except where a
row says otherwise (the IP accepts 80-120 uA).

| row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| function_tt: gain, 2.45 GHz at -20 dBm | >= 9 dB | 16.32 dB | - | function |
| function: the same at every corner | >= 9 dB | 16.32 dB | 14.90 dB (ss_hot) | function |
| s21, least over 2.40-2.50 GHz | >= 9 dB | 16.24 dB | 14.81 dB (ss_hot) | sparam |
| s11, greatest over 2.40-2.50 GHz | <= -7 dB | -10.16 dB | -9.292 dB (ss_cold) | sparam |
| k, Rollett K, least over 10 MHz-10 GHz (200 points a decade) | > 1 | 1.612 | 1.337 (ff_cold) | sparam |
| delta, greatest over 10 MHz-10 GHz | < 1 | 0.99996 | 0.99997 (ff_cold) | sparam |
| op1db | >= 4 dBm | 8.632 dBm | 7.058 dBm (ss_hot) | compress |
| zbias, 1 kHz-20 MHz at g | <= 25 ohm | 11.75 ohm | 15.55 ohm (ss_hot) | zbias |
| zbias_mismatch, 30 samples at every corner | <= 25 ohm | 11.92 ohm (worst sample) | 15.84 ohm (ss_hot, sample 25) | zbias |
| pdc, no RF, reference included | <= 45 mW | 29.93 mW | - | function |
| bias_pm, loop broken in the vbf-vb wire | >= 45 deg | 60.60 deg | 56.49 deg (ff_cold) | loop |
| startup, stage current within 2% | <= 2 us | 0.450 us | 0.538 us (ss_hot) | startup |
| imd3_symmetry (model), 100 kHz-20 MHz | <= 1 dB | 0.1025 dB | 0.1031 dB (ss_cold) | model |
| model_gain (model against transistors, -20 dBm to IP1dB) | <= 0.5 dB | 0.0255 dB | - | model |
| oip3 (stretch) | >= 13 dBm | 18.76 dBm | - | twotone |
| pae at OP1dB (stretch) | >= 10 % | 20.94 % | - | compress |
| device_voltage (project): at the 1 dB step | <= 1.95 V | 1.719 V | 1.766 V (ff_cold) | compress |
| device_voltage_iref (project): the same with iref 120 uA, at ff_cold, where it peaks | <= 1.95 V | - | 1.937 V (ff_cold) | compress |
| switch_off (project): iref off | <= 2 us | 0.141 us | 0.187 us (ss_hot) | startup |
| imd3_symmetry_transistors (project): 20 MHz spacing | <= 1 dB | 0.0890 dB | 0.0891 dB (ss_cold) | asymmetry |
| model_op1db (project): the model's OP1dB at ss_hot, the corner of least OP1dB | >= 4 dBm | - | 6.878 dBm (ss_hot) | model |
| core_idd (project, `signoff/slodrive_core.toml`): the core alone, idle | 14-19 mA | 16.63 mA | 16.41-16.87 mA (ss_hot, ff_cold) | core |

The drawn core (`signoff run signoff/slodrive_core.toml` in the same CI run): zero DRC errors in
KLayout's deck and Magic's full rules, an LVS match, its LEF abstract judged by the lef check, area
178,274 um^2 (536.0 x 332.6 um; plan 0.15 mm^2, design note N23), the layout fault caught by LVS.

The reference current is 100 uA nominal, **80-120 uA accepted** (an untrimmed on-chip reference); the
benches' reference is the parameter `iref` (`.param iref=100u` in `benches/supply.inc`), and the project
row device_voltage_iref holds the device voltage at the range's top (120 uA at ff_cold, 1.937 V on CI's
staircase). The **absolute-maximum input** is **-6 dBm** available at 2.45 GHz: the greatest 1 dB step of
the compress deck whose device voltage stays within 1.95 V at ff_cold with 120 uA (`make
reference-range`, doc/runs/reference_range.txt, commit 7b40762). Three faults are planted: two in the
circuits (coil_q_slip, caught by zbias; ld_decimal_slip, Ld written 0.55n for 5.5n, caught by the
model's OP1dB row model_op1db) and one in the layout (replica_finger_dropped, caught by LVS). The
integrator's views are the core's LEF abstract (`build/layout/slodrive_core.lef`, written by `make
layout`) and the amplifier's xschem symbol `xschem/slodrive.sym`, which netlists to `slodrive` and
includes `build/netlist/slodrive.spice` (`make netlist`; `tests/test_symbol.py`).

Recorded runs outside CI, in `doc/runs/` (each with its generating line):
- `make rc-extraction` (doc/runs/rc_extraction.txt; Magic's RC extraction against the C-only one, both
  on ngspice's KLU solver; the redrawn core, runs on the layout of commit 762e2cd, record written at
  94a811a, 2026-12-24; about 50 minutes, the RC compress 2603 s for both corners side by side): the
  wiring's resistance solved for equal current into every finger, 2.581 ohm from g to M1's gates and
  0.860 ohm from vss to M1's sources (targets 2 and 0.4 ohm: missed; 7.46 and 0.96 ohm before the
  redraw); with resistance S21 at least 13.20 dB (ss_hot; 1.56 and 1.61 dB below C only at tt and
  ss_hot, target 1.0 dB: missed), S11 at most -8.97 dB, K at least 1.458 (ff_cold) at all five
  corners, gate-bias impedance 18.54 ohm at ss_hot (target 20), OP1dB 7.42 dBm at tt and 5.24 dBm at
  ss_hot on a staircase of 21 steps from -21 dBm (which reads 0.07 dB above CI's full one on C only);
  8 of 12 targets met, every specification row that the record runs met with resistance.
- `make stability-60g` (doc/runs/stability_60g.txt, commit 762e2cd, 75 s): K, load-plane mu and |S22|
  from 10 MHz to 59.6 GHz at five corners on both extractions: on the RC extraction K > 1 over the
  whole span at every corner (least 1.458 at 5.8 GHz, ff_cold); the C-only netlist, whose devices
  carry no gate resistance, keeps K > 1 to 59.6 GHz at four corners and to 29.5 GHz at ss_cold (least
  0.936 at 52 GHz).
- `make replica-lod` (doc/runs/replica_lod.txt, commit 42ff973; the core's schematic annotated with the
  drawn sa, sb, sd of the gain array, design note N39): with MR abutted into M1's diffusion the stress
  terms that the extraction cannot show move the core's idle current +0.04 % at tt and +0.09 % at
  ss_hot (+7.9 % and +6.8 % before the redraw).
- `make reference-range` (doc/runs/reference_range.txt, commit 7b40762, about 34 minutes at JOBS=3 with
  another record beside it): compress at tt, ss_hot and ff_cold with iref 80, 100 and 120 uA, extracted
  core: device voltage at the 1 dB step at most 1.894 V (ff_cold, 120 uA), OP1dB at least 6.32 dBm
  (ss_hot, 80 uA), absolute-maximum input -6 dBm (ff_cold, 120 uA).
- `make hv-m2-coupling` (doc/runs/hv_m2_coupling.txt, commit f731213, a few seconds): Slodrive HV's M2
  array drawn alone (layout/slodrive_hv_core.tcl, the variant's core begun), C-only extraction: 61.45 fF
  between d and s1 (design review HV6: at most 150 fF), Magic's and KLayout's DRC 0 errors; the cascode
  sheet's Cds1 carries the figure (design note NG1).

- `make datasheet-plots` (doc/runs/datasheet_plots.txt, the redrawn core, C-only extraction,
  2026-12-24, commit 0edd2b6; 1413 s at JOBS=6): the datasheet's S-parameter, K, gate-bias impedance
  and compression plots at the five corners, their figures those of the CI run of 0edd2b6 (the
  compress staircase from -25 dBm; CI's from -20 dBm reads OP1dB 0.08-0.15 dB higher, design note ND4).

The records below were made before the gain array was redrawn and its change of Rt (design
notes N29-N35) and were not run again; their figures are the older design's:
- `make crossings` (eleven crossings of process, supply, temperature and passives, extracted core,
  2026-12-23, commit d9ebd76): every row met, the worst S21 14.87 dB, S11 -10.99 dB, K 1.44, OP1dB
  6.66 dBm, gate-bias impedance 18.76 ohm, device voltage 1.856 V; the plan's budgets met but the bias
  loop's 60 deg (least 56.5 deg at ss, -40 C, 1.89 V, passives high; design note N21).
- `make mismatch` (30 samples of zbias and function at ss_hot and at fs, 85 C, 1.71 V, and of zbias at
  every crossing, extracted core, 2026-12-23, commit d9ebd76): worst gate-bias impedance 19.39 ohm
  (sf, 85 C, 1.71 V, sample 16; plan budget 20, limit 25), 15.97 ohm at ss_hot, 17.73 ohm at the fs-hot
  crossing; supply current sigma 0.29-0.32 mA on 16.4-16.5 mA, gain sigma 0.05 dB.
- `make stress` (doc/runs/stress.txt, extracted core, 2026-12-23, commit 77f98dc): into a 2:1 VSWR
  load behind a line at eight phases, every corner, |Gamma_in| < 1 and mu_load > 1 from 10 MHz to
  10 GHz (least mu_load 1.0315 above 1 GHz, ff_cold); after 200 ns at IP1dB + 4 dB the gain is back
  within 0.1 dB in 2.1 ns (tt) and 1.3 ns (ss_hot).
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

## Slodrive HV, the 3.3 V variant

Slodrive HV is the higher-power variant: the same cascode and the same replica-mirror gate bias
buffered by a flipped voltage follower, on the chip's 3.3 V supply (3.135 to 3.465 V), with the kit's
5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) wherever a device can see more than 1.95 V, for an OP1dB
of at least 13 dBm at every corner. M1 stays a thin nfet_01v8 (576/0.15, for gain at 2.45 GHz); M2 is
an nfet_g5v0d10v5 (1280/0.5) that takes the whole drain swing while vcas holds s1 near 0.66 V. Its
configuration is `signoff/slodrive_hv.toml`; its cells are xschem sheets `xschem/slodrive_hv_*.sch` (the
coil model `slodrive_coil` is shared) under the hand-written levels `spice/slodrive_hv_core.spice` and
`spice/slodrive_hv.spice` (ports rfin rfout vdd iref vss, as the product's); its bench decks are the
product's, derived by make (`mk/hv.mk`, `python3 -m slodrive.derive`) into `build/hv/`, never copied.
Its leaves are first-cut transistors, simulated as **schematic** leaves with estimated wire loads
(among them 61.5 fF from M2's drain to s1, as M2's array alone extracts, make hv-m2-coupling); its model bench, drawn core, layout fault and datasheet
section are not built yet (`signoff/pending`).

```
          Cin 2.7 pF                                      Cout 2.38 pF (two MIM arms in series)
rfin ──────┤├──────┬── g ───────────┐                   ┌── d ─────┬───┤├┤├──────── rfout
50 ohm             │  Rq 60 ohm     └──► M1 ── s1 ── M2 ─┤           │               50 ohm
              Lg 2.8 nH (coil)      576/0.15     1280/0.5  Csn1 - Rsn 150 ohm - Csn2 ─ vss
                   │                (thin)       (5 V, gate vcas, Ccas 21.8 pF)
   Cvb 182 pF ──── vb ──┤                                Ld 3.2 nH (coil, drain choke)
                        │ vbf (joined to vb in slodrive_hv)  │
                        │                                   vdd 3.3 V ── Cvdd 32.7 pF + Rd-Cd damping
        slodrive_hv_bias: replica MR (thin) + MRC (5 V), 1:32 of M1 + M2; follower MF and its
        cascode (5 V devices); vcas from an M2 replica; power-down Mpd and its gate drive (5 V)
                        ▲
                       iref (100 uA from the chip's reference)
```

Results of the variant: every figure from the **schematic** leaves on commit 4c2df24, 2026-12-24: the tt
column from `signoff sim signoff/slodrive_hv.toml BENCH --corner tt` (the Slodrive HV part of `make
sim`), the worst column from `signoff run signoff/slodrive_hv.toml`, which ended **SIGNOFF OPEN** (21
of 23 rows met, the model's two rows pending, the planted fault `hv_mpd_thin` caught), its spec check
31 s and its faults check 4 s on this machine's 8 cores; the CI run of commit cf99224 above gave every
one of these figures again, to the digits printed here. Kit models from `libs.tech/combined`; corners: tt (3.3 V,
27 C); ss_cold and ss_hot (ss, 3.135 V, -40 and 85 C, resistors and capacitors high); ff_cold and
ff_hot (ff, 3.465 V, -40 and 85 C, resistors and capacitors low). The model's rows imd3_symmetry
and model_gain have no model bench to run yet and are pending.

| row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| function_tt: gain, 2.45 GHz at -20 dBm | >= 9 dB | 18.57 dB | - | function |
| function: the same at every corner | >= 9 dB | 18.57 dB | 17.61 dB (ss_hot) | function |
| s21, least over 2.40-2.50 GHz | >= 9 dB | 18.54 dB | 17.58 dB (ss_hot) | sparam |
| s11, greatest over 2.40-2.50 GHz | <= -7 dB | -23.59 dB | -15.99 dB (ff_cold) | sparam |
| k, Rollett K, least over 10 MHz-10 GHz | > 1 | 2.357 | 1.936 (ff_cold) | sparam |
| delta, greatest over 10 MHz-10 GHz | < 1 | 0.9988 | 0.99887 (ss_hot) | sparam |
| op1db | >= 13 dBm | 14.57 dBm | 13.65 dBm (ss_hot) | compress |
| zbias, 1 kHz-20 MHz at g | <= 25 ohm | 12.24 ohm | 15.23 ohm (ss_hot) | zbias |
| zbias_mismatch, 30 samples at every corner | <= 25 ohm | 12.44 ohm (worst sample) | 15.82 ohm (ff_hot, sample 28) | zbias |
| imd3_symmetry (model) | <= 1 dB | pending: no model bench yet | - | model |
| pdc, no RF, reference included | <= 150 mW | 125.0 mW | - | function |
| bias_pm | >= 45 deg | 63.16 deg | 58.27 deg (ff_cold) | loop |
| startup, stage current within 2% | <= 2 us | 0.523 us | 0.619 us (ss_hot) | startup |
| model_gain (model against transistors) | <= 0.5 dB | pending: no model bench yet | - | model |
| oip3 (stretch) | >= 22 dBm | 24.52 dBm | - | twotone |
| pae at OP1dB (stretch) | >= 15 % | 21.26 % | - | compress |
| device_voltage_thin (project): thin devices at the 1 dB step | <= 1.95 V | 1.243 V | 1.283 V (ss_hot) | compress |
| device_voltage_5v (project): 5 V devices at the 1 dB step | <= 5.5 V | 4.126 V | 4.649 V (ff_cold) | compress |
| device_voltage_thin_pd (project): thin devices, iref off, supply up | <= 1.95 V | 0.986 V | 1.026 V (ss_cold) | startup |
| device_voltage_5v_pd (project): 5 V devices, the same | <= 5.5 V | 3.300 V | 3.465 V (ff_cold) | startup |
| device_voltage_thin_ramp (project): thin devices, supply ramp with iref held off | <= 1.95 V | 0.951 V | 1.009 V (ss_cold) | startup |
| device_voltage_5v_ramp (project): 5 V devices, the same | <= 5.5 V | 3.306 V | 3.577 V (ff_hot) | startup |
| s21_ceiling (project): S21 greatest over 2.40-2.50 GHz, every corner | <= 20 dB | 18.62 dB | 19.57 dB (ss_cold) | sparam |
| switch_off (project): iref off | <= 2 us | 0.115 us | 0.144 us (ss_hot) | startup |
| imd3_symmetry_transistors (project): 20 MHz spacing | <= 1 dB | 0.0552 dB | 0.0700 dB (ss_cold) | asymmetry |

The table's figures are those of commit 4c2df24, with M2's d-s1 coupling at its 125 fF estimate. With the
extracted 61.5 fF (make hv-m2-coupling) the CI run of commit 16e655f (schematic leaves, 2026-12-24) gives:
K at least 3.142 (ff_cold; 3.899 at tt), S21 at least 17.49 dB (ss_hot; 18.46 dB at tt), S11 at most
-15.88 dB (ff_cold), s21_ceiling 19.49 dB (ss_cold), OP1dB 14.53 dBm at tt and 13.61 dBm at ss_hot. The
reference-range rows of that run: OP1dB 12.04 dBm at ss_hot with 80 uA (op1db_iref, limit 13: missed,
`signoff/pending`), K 2.993 at ff_cold with 120 uA; DC power with 120 uA is 148.3 mW at tt (schematic,
design note NF1). The switch-on rows are missed (above, and `signoff/pending`).

The plan's budgets at tt: I(M1) within 38 mA (supply current 37.87 mA in all) and DC power 125.0 mW
(budget 135 mW), OP1dB 14.57 dBm at tt and 13.65 dBm at ss_hot (budgets 14.5 and 13.5), K at least
1.936 (budget 1.2), R_L 64.8 ohm at d, output match loss 0.70 dB (0.75 dB booked). Outside the plan:
s1 reaches 0.735 V at ss_hot with a 3.465 V supply (window 0.5-0.7 V) and vcas 2.07 V at ss_hot
(plan 1.84-2.0 V), for the OP1dB (design note ND2).

The reference's range (design review HV5; rows op1db_iref, device_voltage_thin_iref,
device_voltage_5v_iref and k_iref; schematic leaves, `signoff sim signoff/slodrive_hv.toml BENCH
--corner C`, commit 0233e36, 2026-12-24): DC power at tt is 101.1 mW with 80 uA, 125.0 mW with 100 uA
and **148.3 mW with 120 uA** (supply current 30.65, 37.87 and 44.95 mA; the limit of 150 mW holds at
100 uA). At 120 uA and ff_cold: K 1.891, thin devices 1.224 V and 5 V devices 4.746 V at the 1 dB
step, met. At 80 uA and ss_hot OP1dB is **12.09 dBm, under the 13 dBm limit** (pending, design
notes NF1-NF4): the stage current and s1 both follow iref (s1 0.613 V with 80 uA against 0.696 V with
100 uA at ss_hot).

Slodrive HV's crossings and mismatch (sweeps/crossings_hv.toml, the product's eleven crossings on 3.135
and 3.465 V), schematic leaves, 2026-12-24, run on commit 7d67ce2 with the targets committed in
0233e36, JOBS=2. `make crossings-hv` (doc/runs/crossings_hv.txt, 129 s) **misses three rows**
(pending, design note NF5): s21_ceiling 20.41 dB at ff, -40 C, 3.465 V, passives high (Rq high with
fast, cold devices); op1db 12.67 dBm at ss, 85 C, 3.135 V, passives low (s1 0.589 V: Rb low);
op1db_iref, 80 uA, at six of the eleven crossings, least 11.11 dBm at the same crossing. Every other row
is met: the worst S21 16.64 dB, S11 -15.96 dB, K 1.674 (1.632 with 120 uA), gate-bias impedance
19.09 ohm (budget 20), bias phase margin 54.7 deg, DC power 136.8 mW (ff, 85 C, 3.465 V), thin devices
1.272 V (1.325 V with 120 uA) and 5 V devices 4.420 V (4.515 V with 120 uA) at the 1 dB step. `make
mismatch-hv` (doc/runs/mismatch_hv.txt, 85 s): every row met, the worst gate-bias impedance 19.88 ohm
(ss, 85 C, 3.135 V, passives low, sample 28), supply current sigma 0.60-0.62 mA on 36.9-37.1 mA, gain
sigma 0.05 dB.

## Use

Tools the project needs: ngspice, xschem, Magic, KLayout (for sign-off's DRC), the SKY130 kit under
`$PDK_ROOT` (`$PDK` = sky130A), Python 3.11 (`make` builds a venv in `build/venv` from
`requirements.txt`), and the sign-off command `signoff`, which is the project's sign-off. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list.

Run every bench once at the typical corner (the product's on the drawn core's extraction, then Slodrive
HV's on its schematic leaves, under a minute more) and print each product's results table, four
significant digits, each mismatch row as its worst sample, mean and sigma (the product's part took
7 min 18 s from a fresh clone with an empty HOME on this machine's 8 cores, venv included, 2026-12-23):

    make sim

Test it (the Python tests, then `signoff run` whole on each configuration in `signoff/`, then the
pending list):

    make test

Both build what they need first: the venv, the leaf netlists (`make netlist`, to `build/netlist/`)
and the layout (`make layout`, Magic, to `build/layout/`: the GDS, the LEF abstract `slodrive_core.lef` and
the gain array's drawn sa, sb, sd in `lod.txt`). `.ci/run` installs what the project uses
and runs `make test` on a clean clone. Recorded runs outside CI, each writing its output to
`doc/runs/` with the line that generated it: `make crossings`, `make mismatch` (each first runs Slodrive
HV's own, `make crossings-hv` and `make mismatch-hv`), `make rc-extraction`,
`make stability-60g`, `make replica-lod`, `make reference-range`, `make hv-m2-coupling`, `make twotone-spacing`, `make twotone-settling`, `make stress`,
`make datasheet-plots`, `make linearity`, `make spacing`, `make follower-ab`, `make model-plots`
(mk/*.mk); `make layout-png` draws
`doc/slodrive_core_layout.png`. The datasheet is `doc/datasheet.md`.
