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
                         │                (gate vcas, Ccas 10.9 pF)  (damping above the band)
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
  │ Cc Cls Cf  Cout Rsn Csn │ Cd (18 + 18 stacked) │ Cvdd (9 + 9) │ Ccas (3 + 3)            │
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
configuration in `signoff/`) on a clean clone of commit aa0c7de with an empty HOME and `shared/` beside
it, 2026-12-24, **293 s on this machine's 8 cores** for both products (the same CI on a clean clone of commit a16a082,
whose circuit is the same, pinned to two cores with `taskset -c 0,1`: 687 s, the same verdicts): `signoff run
signoff/slodrive.toml` **SIGNOFF PASS** (22 of 22 rows, both circuit faults caught), `signoff run
signoff/slodrive_core.toml` **SIGNOFF PASS**, `signoff run signoff/slodrive_hv.toml` SIGNOFF OPEN (the
variant, below). Commits after it change docs and records only. The full table at every corner is in
`doc/datasheet.md`.

Every row was simulated on the drawn core's **extraction** (C only, Magic, from
`layout/slodrive_core.tcl`) with the coils' cells from their schematics. Sign-off simulates Magic's
netlist with each group of equal MOS fingers written as one device of nf fingers (`make merged`,
`python3 -m slodrive.merge`: 689 fingers in 24 devices; signoff's `extracted` key, which checks that it
matches the schematic and keeps Magic's capacitance); `make merged-sidebyside` (below) compares every
row's figures with Magic's own finger-by-finger netlist. signoff's table words each row "met on the
schematic" because the coil cells, which are never drawn, come from their netlists (the run's
`cells.spice` says "slodrive_core, extracted by the project"). Kit models from `libs.tech/combined`.
Corners: tt (1.8 V, 27 C); ss_cold and ss_hot (ss, 1.71 V, -40 and 85 C, resistors and capacitors
high); ff_cold and ff_hot (ff, 1.89 V, -40 and 85 C, resistors and capacitors low). The model's rows
are the behavioural model's (slodrive/model/), its parameters from block simulations of the extracted
core at the same corner. The reference current is 100 uA except where a row says otherwise (the IP
accepts 80-120 uA).

| row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| function_tt: gain, 2.45 GHz at -20 dBm | >= 9 dB | 16.19 dB | - | function |
| function: the same at every corner | >= 9 dB | 16.19 dB | 14.78 dB (ss_hot) | function |
| s21, least over 2.40-2.50 GHz | >= 9 dB | 16.10 dB | 14.69 dB (ss_hot) | sparam |
| s11, greatest over 2.40-2.50 GHz | <= -7 dB | -10.03 dB | -9.181 dB (ss_cold) | sparam |
| k, Rollett K, least over 10 MHz-10 GHz (200 points a decade) | > 1 | 1.889 | 1.378 (ff_cold) | sparam |
| delta, greatest over 10 MHz-10 GHz | < 1 | 0.99996 | 0.99997 (ff_cold) | sparam |
| op1db | >= 4 dBm | 8.500 dBm | 6.827 dBm (ss_hot) | compress |
| zbias, 1 kHz-20 MHz at g | <= 25 ohm | 10.26 ohm | 15.36 ohm (ss_hot) | zbias |
| zbias_mismatch, 30 samples at every corner | <= 25 ohm | 10.36 ohm (worst sample) | 16.27 ohm (ss_hot, sample 18) | zbias |
| pdc, no RF, reference included | <= 45 mW | 31.97 mW | - | function |
| bias_pm, loop broken in the vbf-vb wire | >= 45 deg | 66.42 deg | 61.74 deg (ff_cold) | loop |
| startup, stage current within 2% | <= 2 us | 0.304 us | 0.349 us (ss_cold) | startup |
| imd3_symmetry (model), 100 kHz-20 MHz | <= 1 dB | 0.1053 dB | 0.1066 dB (ss_cold) | model |
| model_gain (model against transistors, -20 dBm to IP1dB) | <= 0.5 dB | 0.0253 dB | - | model |
| oip3 (stretch) | >= 13 dBm | 18.60 dBm | - | twotone |
| pae at OP1dB (stretch) | >= 10 % | 19.19 % | - | compress |
| device_voltage (project): at the 1 dB step | <= 1.95 V | 1.709 V | 1.753 V (ff_cold) | compress |
| device_voltage_iref (project): the same with iref 120 uA, at ff_cold, where it peaks | <= 1.95 V | - | 1.920 V (ff_cold) | compress |
| switch_off (project): iref off | <= 2 us | 0.143 us | 0.186 us (ss_hot) | startup |
| imd3_symmetry_transistors (project): 20 MHz spacing | <= 1 dB | 0.1081 dB | 0.1096 dB (ff_cold) | asymmetry |
| startup_peak_ratio (project): stage current's peak over power-on and re-enable, against settled | <= 1.25 | 1.0003 | 1.0018 (ss_cold) | startup |
| device_voltage_switchon (project): M1, M2 over power-on and re-enable, -6 dBm in | <= 1.95 V | 1.709 V | 1.788 V (ff_cold) | startup_rf |
| device_voltage_switchon_iref (project): the same with iref 120 uA, at ff_cold | <= 1.95 V | - | 1.920 V (ff_cold) | startup_rf |
| model_op1db (project): the model's OP1dB at ss_hot, the corner of least OP1dB | >= 4 dBm | - | 6.687 dBm (ss_hot) | model |
| core_idd (project, `signoff/slodrive_core.toml`): the core alone, idle | 14-19 mA | 17.76 mA | 17.45-18.02 mA (ss_hot, ff_cold) | core |

**Switch-on:** a transmit driver is switched on for every packet. The replica loop would wind up its
integrator (r) while the follower is still open; the follower's bias is strong enough (MP2 336/0.5
with the natives at 200/0.5) that vb keeps up with r, so the stage current comes up within 0.35 us
with a peak at most 1.0018 times its settled value. vcas comes up before vb (its branch at 0.48 mA,
MNU pulling it up from vdd while it lags, Ccas 10.9 pF), so that M2's s1 is up when d starts to swing:
with the absolute-maximum input present, M1 and M2 stay within 1.788 V at 100 uA and 1.920 V at 120 uA
(design notes NH2, NE1).

The drawn core (`signoff run signoff/slodrive_core.toml` in the same CI run): zero DRC errors in
KLayout's deck and Magic's full rules, an LVS match, its LEF abstract judged by the lef check, area
178,270 um^2 (signoff's figure 1.7827e+05; 536.0 x 332.6 um; plan 0.15 mm^2, design note N23), the layout
fault caught by LVS.

The reference current is 100 uA nominal, **80-120 uA accepted** (an untrimmed on-chip reference); the
benches' reference is the parameter `iref` (`.param iref=100u` in `benches/supply.inc`), and the project
row device_voltage_iref holds the device voltage at the range's top (120 uA at ff_cold, 1.920 V in the
CI run above). The **absolute-maximum input** is **-6 dBm** available at 2.45 GHz: the greatest 1 dB step
of the compress deck whose device voltage stays within 1.95 V at ff_cold with 120 uA (`make
reference-range`, doc/runs/reference_range.txt, commit 7b40762, a design before the follower and Ccas
of issue 21; on the current design that step gives 1.920 V, the row above), and the switch-on rows
hold it over power-on and re-enable. Three faults are planted: two in the
circuits (coil_q_slip, caught by zbias; ld_decimal_slip, Ld written 0.55n for 5.5n, caught by the
model's OP1dB row model_op1db) and one in the layout (replica_finger_dropped, caught by LVS). The
integrator's views are the core's LEF abstract (`build/layout/slodrive_core.lef`, written by `make
layout`) and the amplifier's xschem symbol `xschem/slodrive.sym`, which netlists to `slodrive` and
includes `build/netlist/slodrive.spice` (`make netlist`; `tests/test_symbol.py`).

Recorded runs outside CI, in `doc/runs/` (each with its generating line):
- `make merged-sidebyside` (doc/runs/merged_sidebyside.txt, the circuit of commit aa0c7de, record written at d5bad4a, 2026-12-24;
  72 minutes at SBS_JOBS=3 beside other runs, nearly all of it Magic's finger-by-finger startup_rf): every bench that a row of
  `signoff/slodrive.toml` names, at tt and ss_hot (and compress and startup_rf at ff_cold with 120 uA),
  on Magic's own finger-by-finger netlist and on the merged one that sign-off simulates. No row
  changes its verdict. Merged less Magic's: gain -0.08 dB, OP1dB -0.10 dB (tt) and -0.12 dB (ss_hot),
  the switch-on device voltage -0.004 V (1.9201 against 1.9241 V at ff_cold with 120 uA), bias phase
  margin -1.8 deg at ss_hot; but two figures read less pessimistic on the merged netlist: K, 1.889
  against 1.564 at tt and 2.303 against 1.767 at ss_hot (least K lies at 9-10 GHz), and the gate-bias
  impedance at ss_hot, 15.36 against 16.12 ohm. The kit's MOS cards give each device one fixed
  body-resistance network, so Magic's fingers carry one each and a merged device one (design note
  NH3); the schematic's devices are merged as sign-off's are. Both netlists meet every row with margin.
- `make crossings` (doc/runs/crossings.txt, eleven crossings of process, supply, temperature and
  passives, each block's shortest bench and startup_rf, merged extraction, commit a16a082, 2026-12-24,
  about 10 minutes at JOBS=3): **one row missed**, device_voltage_switchon_iref 1.9521 V at ff, -40 C,
  1.89 V, passives high (limit 1.95; pending, design note NH5); every other row met: the worst S21
  14.43 dB, S11 -8.777 dB, K 1.372, OP1dB 7.240 dBm, gate-bias impedance 17.38 ohm, bias phase margin
  61.80 deg, switch-on peak 1.0026, start-up 0.346 us, device voltage 1.773 V (1.927 V with 120 uA),
  1.811 V over switch-on at 100 uA.
- `make mismatch` (doc/runs/mismatch.txt, 30 samples of zbias and function at ss_hot and at fs, 85 C,
  1.71 V, and of zbias at every crossing, merged extraction, commit a2e82cb with the crossings record
  being rewritten beside it, 2026-12-24): every row met; worst gate-bias impedance 18.47 ohm (fs, 85 C,
  1.71 V, sample 18; plan budget 20, limit 25), 16.27 ohm at ss_hot; supply current sigma 0.30-0.31 mA
  on 17.6-17.8 mA, gain sigma 0.05 dB. The merged devices draw mismatch once a device, as the
  schematic's do.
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
        cascode (5 V devices); vcas from an M2 replica; a class-AB switch-on pull-up onto vb and
        vcas (MAS senses x - vb, MP5, MAB, MAC; off at rest); power-down Mpd and its gate drive (5 V)
                        ▲
                       iref (100 uA from the chip's reference)
```

Results of the variant: every figure from the **schematic** leaves, from the CI run of commit aa0c7de
above (`signoff run signoff/slodrive_hv.toml`, 2026-12-24), which ended **SIGNOFF OPEN**: 29 of 32
rows met; pending are the model's two rows (no model bench yet) and op1db_iref (80 uA at ss_hot); the
planted fault `hv_mpd_thin` caught. Kit models from `libs.tech/combined`; corners: tt (3.3 V, 27 C);
ss_cold and ss_hot (ss, 3.135 V, -40 and 85 C, resistors and capacitors high); ff_cold and ff_hot (ff,
3.465 V, -40 and 85 C, resistors and capacitors low). M2's drain-to-s1 wire load is the 61.5 fF that
M2's array alone extracts (make hv-m2-coupling).

| row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| function_tt: gain, 2.45 GHz at -20 dBm | >= 9 dB | 18.49 dB | - | function |
| function: the same at every corner | >= 9 dB | 18.49 dB | 17.52 dB (ss_hot) | function |
| s21, least over 2.40-2.50 GHz | >= 9 dB | 18.46 dB | 17.49 dB (ss_hot) | sparam |
| s11, greatest over 2.40-2.50 GHz | <= -7 dB | -23.28 dB | -15.88 dB (ff_cold) | sparam |
| k, Rollett K, least over 10 MHz-10 GHz | > 1 | 3.899 | 3.143 (ff_cold) | sparam |
| delta, greatest over 10 MHz-10 GHz | < 1 | 0.99876 | 0.99887 (ss_hot) | sparam |
| op1db | >= 13 dBm | 14.53 dBm | 13.61 dBm (ss_hot) | compress |
| zbias, 1 kHz-20 MHz at g | <= 25 ohm | 12.23 ohm | 15.25 ohm (ss_hot) | zbias |
| zbias_mismatch, 30 samples at every corner | <= 25 ohm | 12.44 ohm (worst sample) | 15.81 ohm (ff_hot, sample 28) | zbias |
| imd3_symmetry (model) | <= 1 dB | pending: no model bench yet | - | model |
| pdc, no RF, reference included | <= 150 mW | 125.0 mW | - | function |
| bias_pm | >= 45 deg | 62.03 deg | 57.11 deg (ff_cold) | loop |
| startup, stage current within 2% | <= 2 us | 0.278 us | 0.319 us (ss_hot) | startup |
| model_gain (model against transistors) | <= 0.5 dB | pending: no model bench yet | - | model |
| oip3 (stretch) | >= 22 dBm | 24.49 dBm | - | twotone |
| pae at OP1dB (stretch) | >= 15 % | 21.03 % | - | compress |
| device_voltage_thin (project): thin devices at the 1 dB step | <= 1.95 V | 1.242 V | 1.282 V (ss_hot) | compress |
| device_voltage_5v (project): 5 V devices at the 1 dB step | <= 5.5 V | 4.114 V | 4.636 V (ff_cold) | compress |
| device_voltage_thin_pd (project): thin devices, iref off, supply up | <= 1.95 V | 0.986 V | 1.026 V (ss_cold) | startup |
| device_voltage_5v_pd (project): 5 V devices, the same | <= 5.5 V | 3.300 V | 3.465 V (ff_cold) | startup |
| device_voltage_thin_ramp (project): thin devices, supply ramp with iref held off | <= 1.95 V | 0.951 V | 1.009 V (ss_cold) | startup |
| device_voltage_5v_ramp (project): 5 V devices, the same | <= 5.5 V | 3.306 V | 3.577 V (ff_hot) | startup |
| s21_ceiling (project): S21 greatest over 2.40-2.50 GHz, every corner | <= 20 dB | 18.53 dB | 19.49 dB (ss_cold) | sparam |
| op1db_iref (project): OP1dB with iref 80 uA at ss_hot | >= 13 dBm | - | **12.04 dBm (ss_hot): missed, pending** | compress |
| device_voltage_thin_iref (project): 120 uA at ff_cold | <= 1.95 V | - | 1.223 V (ff_cold) | compress |
| device_voltage_5v_iref (project): 120 uA at ff_cold | <= 5.5 V | - | 4.728 V (ff_cold) | compress |
| k_iref (project): K with 120 uA at ff_cold | > 1 | - | 2.993 (ff_cold) | sparam |
| switch_off (project): iref off | <= 2 us | 0.115 us | 0.144 us (ss_hot) | startup |
| imd3_symmetry_transistors (project): 20 MHz spacing | <= 1 dB | 0.0530 dB | 0.0672 dB (ss_cold) | asymmetry |
| startup_peak_ratio (project): stage current's peak over power-on and re-enable, against settled | <= 1.25 | 1.0014 | 1.0032 (ss_cold) | startup |
| device_voltage_thin_switchon (project): thin devices over switch-on, +6 dBm in | <= 1.95 V | 1.636 V | 1.709 V (ss_cold) | startup_rf |
| device_voltage_5v_switchon (project): 5 V devices over switch-on, +6 dBm in | <= 5.5 V | 4.668 V | 5.262 V (ff_cold) | startup_rf |
| device_voltage_thin_switchon_iref (project): the same with 120 uA at ff_cold | <= 1.95 V | - | 1.588 V (ff_cold) | startup_rf |
| device_voltage_5v_switchon_iref (project): the same with 120 uA at ff_cold | <= 5.5 V | - | 5.359 V (ff_cold) | startup_rf |

Switch-on: while vb lags r at switch-on, MF runs in triode and x falls to vb; MAS, which senses x - vb,
turns off, MP5 lifts node y, and the followers MAB and MAC pull vb and vcas up (MAB 2.7 mA at its
peak) until the follower's stack is back; at rest y sits within 0.053 V of vb and MAB and MAC carry
picoamps (design note NH1). DC power with 120 uA is 148.3 mW at tt (schematic, design note NF1).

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
and 3.465 V), schematic leaves, 2026-12-24, JOBS=2. `make crossings-hv` (doc/runs/crossings_hv.txt,
commit a16a082, with startup_rf at each crossing, about 9 minutes) **misses three rows** (pending, design note NF5, design
review HV13, the variant's drawn-core issue): s21_ceiling 20.34 dB at ff, -40 C, 3.465 V, passives high
(Rq high with fast, cold devices); op1db 12.64 dBm at ss, 85 C, 3.135 V, passives low (Rb low puts s1
low); op1db_iref, 80 uA, at six of the eleven crossings, least 11.07 dBm at the same crossing. Every
other row is met: the worst S21 16.55 dB, S11 -15.85 dB, K 2.928 (2.777 with 120 uA), gate-bias
impedance 19.12 ohm (budget 20), bias phase margin 53.65 deg (ff, -40 C, 3.465 V, passives high), the
switch-on peak at most 1.0034, start-up 0.312 us, over switch-on with +6 dBm in thin devices 1.711 V
(1.739 V with 120 uA) and 5 V devices 5.205 V (5.270 V with 120 uA), DC power 136.8 mW (ff, 85 C, 3.465 V), thin devices
1.271 V (1.324 V with 120 uA) and 5 V devices 4.407 V (4.625 V with 120 uA) at the 1 dB step. `make
mismatch-hv` (doc/runs/mismatch_hv.txt, commit 5f35127, the same sheets): every row met, the worst gate-bias impedance
19.96 ohm (ss, 85 C, 3.135 V, passives low, sample 6; budget 20), supply current sigma 0.60-0.62 mA on
36.9-37.1 mA.

## Use

Tools the project needs: ngspice, xschem, Magic, KLayout (for sign-off's DRC), the SKY130 kit under
`$PDK_ROOT` (`$PDK` = sky130A), Python 3.11 (`make` builds a venv in `build/venv` from
`requirements.txt`), and the sign-off command `signoff`, which is the project's sign-off. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list.

Run every bench of both products once at the typical corner (the product's on the drawn core's merged
extraction, then Slodrive HV's on its schematic leaves) and print each product's results table, four
significant digits, each mismatch row as its worst sample, mean and sigma, and each row's verdict; a
missed row is printed as missed with its reason from `signoff/pending`, both tables are printed
whatever a bench's rows did, and make ends non-zero only for a missed row that is not pending, a void
bench or an unreadable table (from a fresh clone of commit 31b7261 with an empty HOME, venv included,
pinned to two cores with `taskset -c 0,1` while other runs used the other six: 303 s, both tables
printed, exit 0; 2026-12-24). Without `PDK` set, make takes sky130A:

    make sim

Test it (the Python tests, then `signoff run` whole on each configuration in `signoff/`, then the
pending list):

    make test

Both build what they need first: the venv, the leaf netlists (`make netlist`, to `build/netlist/`)
and the layout (`make layout`, Magic, to `build/layout/`: the GDS, the LEF abstract `slodrive_core.lef` and
the gain array's drawn sa, sb, sd in `lod.txt`), and `make merged` the merged extraction that sign-off
simulates (`build/extracted/slodrive_core_merged.spice`). `.ci/run` installs what the project uses
and runs `make test` on a clean clone: on this machine's 8 cores it took 293 s (commit aa0c7de,
2026-12-24); pinned to two cores with `taskset -c 0,1 bash .ci/run` (signoff follows the affinity)
it took 687 s (commit a16a082, the same circuit, 2026-12-24, with recorded runs pinned to the other six
cores beside it). Recorded runs outside CI, each writing its output to
`doc/runs/` with the line that generated it: `make crossings`, `make mismatch` (each first runs Slodrive
HV's own, `make crossings-hv` and `make mismatch-hv`), `make merged-sidebyside`, `make rc-extraction`,
`make stability-60g`, `make replica-lod`, `make reference-range`, `make hv-m2-coupling`, `make twotone-spacing`, `make twotone-settling`, `make stress`,
`make datasheet-plots`, `make linearity`, `make spacing`, `make follower-ab`, `make model-plots`
(mk/*.mk); `make layout-png` draws
`doc/slodrive_core_layout.png`. The datasheet is `doc/datasheet.md`.
