# Slodrive datasheet

Slodrive is a class-A 2.4 GHz driver amplifier for the transmit chain of an 802.11b radio on SKY130
(sky130A): an nfet_01v8 cascode on a 1.8 V supply, matched to 50 ohm at both ports by lumped L-sections,
driving the chip's power amplifier (a 50 ohm load). Its gate bias is a replica mirror buffered by a
flipped voltage follower (FVF): the gain device's gate sees 7-16 ohm from 1 kHz to 20 MHz at every
corner. No trim.

Every figure below names the run that made it and what it was simulated on: **extracted** (the drawn
core `slodrive_core`, Magic's C-only extraction, with the coils' schematic models), **model** (the
behavioural model of `slodrive/model/`, whose parameters come from block simulations of the extracted
core at the same corner), or **schematic**. No figure here is from silicon.

## Block diagram

```
          Cin 0.81 pF                                            Cout 3.15 pF
rfin ──────┤├──────┬── g ───────────┐                  ┌── d ───┬────┤├──────── rfout
50 ohm             │   Rq 243 ohm   └──► M1 ──── M2 ───┤        Rsn-Csn        50 ohm
              Lg 4.5 nH (coil)       240/0.15  480/0.15  Ld 5.5 nH (coil, drain choke)
                   │                   vcas ─► M2 (Ccas 10.9 pF)  │
   Cvb 182 pF ──── vb ─┬── MS drain, MR gate (through Rf-Cf)     vdd ── Cvdd + Rd-Cd ── supply
                       │   vbf: the follower's output, joined to vb
             bias: replica MR+MRC (1:20), FVF (MF, MS), vcas, power-down  ◄── iref 100 uA (80-120)
```

The core as drawn: `doc/slodrive_core_layout.png` (536.0 x 332.6 um, 0.178 mm^2; DRC clean in
KLayout's deck and Magic's full rules, LVS match).

## Pins

| pin | function | rating (the kit's 1.8 V devices) |
|---|---|---|
| rfin | RF input, 50 ohm, DC blocked by Cin | absolute maximum -6 dBm available, 2.45 GHz (device voltage 1.920 V there at ff_cold with iref 120 uA, 1.920 V over switch-on, extracted, CI run of aa0c7de; see "Reference range and absolute-maximum input"); the recorded overdrive test went to IP1dB + 4 dB (-3.2 dBm at tt) |
| rfout | RF output, 50 ohm, DC blocked by Cout | into 50 ohm; stable into any passive load (K > 1, \|delta\| < 1) from 10 MHz to 60 GHz on the RC extraction at every corner, and from 10 MHz to 10 GHz on the C-only one (the rows k, delta); see "Wiring resistance and stability"; 2:1 VSWR at 8 phases recorded |
| vdd | supply, 1.71-1.89 V | device voltages <= 1.95 V at the 1 dB step (project rows device_voltage, and device_voltage_iref at 120 uA) |
| iref | reference current in, 100 uA nominal, 80-120 uA accepted | an untrimmed on-chip reference (100 uA +- 20 %); iref off powers the stage down: vb pulled to vss (row switch_off) |
| vss | ground, the substrate tap | |
| g, vb, vbf, d | inner nodes brought out of the core for the level above and the benches | vbf joins vb in the top level |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V, through the package lead (benches: 1 nH, 0.2 ohm) |
| temperature | -40 to 85 C |
| reference | 100 uA nominal, 80 to 120 uA (an untrimmed on-chip reference, +- 20 %), from a source of 1 Mohm and 1 pF; the benches' `iref` parameter (`benches/supply.inc`) |
| frequency | 2.40 to 2.50 GHz |
| source and load | 50 ohm |
| corners | tt 1.8 V 27 C; ss_cold, ss_hot: ss 1.71 V -40 / 85 C, passives high; ff_cold, ff_hot: ff 1.89 V -40 / 85 C, passives low |

## Every row at every corner

From one run of `.ci/run` on a clean clone of commit aa0c7de with an empty HOME and no other simulation
running (2026-12-24, 293 s on 8 cores for both products; `signoff run signoff/slodrive.toml` ended
**SIGNOFF PASS**, `signoff/slodrive_core.toml` SIGNOFF PASS), copied from signoff's values.csv (table
generated from it by a few lines of Python run by hand, not committed). Its compress runs use CI's
staircase of 24 steps of 12 ns from -20 dBm, which reads OP1dB 0.08-0.15 dB higher than the older one
from -25 dBm that the plots below were made with (design note ND4); the plots are of an older design
(before the follower, vcas branch and Ccas of issue 21, design note NH2). "extracted": the drawn
core's C-only extraction, its equal fingers merged into nf devices as sign-off simulates it (`make
merged`; design note NH3), with the coils' schematic models (signoff's table words these "met on the
schematic" because the coils are never drawn); "model": the behavioural model, its parameters from
block simulations of the same extracted core at the corner. Reference current 100 uA unless the row
says otherwise. Limits: function and function_tt >= 9 dB, s21 >= 9 dB, s11 <= -7 dB, k > 1, delta < 1,
op1db >= 4 dBm, zbias and zbias_mismatch <= 25 ohm, imd3_symmetry <= 1 dB, pdc <= 45 mW, bias_pm >= 45
deg, startup <= 2 us, model_gain <= 0.5 dB; stretch: oip3 >= 13 dBm, pae >= 10 %; the project's own:
device_voltage, device_voltage_iref, device_voltage_switchon and device_voltage_switchon_iref <= 1.95
V, switch_off <= 2 us, imd3_symmetry_transistors <= 1 dB, startup_peak_ratio <= 1.25, model_op1db >= 4
dBm. A dash: the row runs at the corners it names only. Every row is met at
every corner it runs at.

| row | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|
| function_tt | dB | 16.19 | - | - | - | - | extracted |
| function | dB | 16.19 | 16.69 | 14.78 | 17.36 | 16.17 | extracted |
| s21 | dB | 16.10 | 16.61 | 14.69 | 17.30 | 16.10 | extracted |
| s11 | dB | -10.03 | -9.181 | -9.233 | -9.563 | -9.918 | extracted |
| k |  | 1.889 | 1.860 | 2.303 | 1.378 | 1.552 | extracted |
| delta |  | 0.99996 | 0.99995 | 0.99995 | 0.99997 | 0.99997 | extracted |
| op1db | dBm | 8.500 | 8.083 | 6.827 | 9.113 | 8.549 | extracted |
| zbias | ohm | 10.26 | 14.90 | 15.36 | 8.729 | 10.16 | extracted |
| zbias_mismatch | ohm | 10.36 (worst of 30) | 16.20 (worst of 30) | 16.27 (worst of 30) | 8.773 (worst of 30) | 10.25 (worst of 30) | extracted |
| imd3_symmetry | dB | 0.1053 | 0.1066 | 0.09957 | 0.09756 | 0.09762 | model |
| pdc | mW | 31.97 | - | - | - | - | extracted |
| bias_pm | deg | 66.42 | 83.07 | 82.39 | 61.74 | 65.44 | extracted |
| startup | us | 0.3042 | 0.3491 | 0.3424 | 0.2716 | 0.2563 | extracted |
| model_gain | dB | 0.02527 | - | - | - | - | model |
| oip3 | dBm | 18.60 | - | - | - | - | extracted |
| pae | % | 19.19 | - | - | - | - | extracted |
| device_voltage | V | 1.709 | 1.697 | 1.620 | 1.753 | 1.709 | extracted |
| device_voltage_iref | V | - | - | - | 1.920 (120 uA) | - | extracted |
| switch_off | us | 0.1428 | 0.1447 | 0.1858 | 0.1129 | 0.1462 | extracted |
| imd3_symmetry_transistors | dB | 0.1081 | 0.1029 | 0.09678 | 0.1096 | 0.1040 | extracted |
| startup_peak_ratio | x | 1.0003 | 1.0018 | 1.0013 | 1.0001 | 1.0003 | extracted |
| device_voltage_switchon | V | 1.709 | 1.726 | 1.621 | 1.788 | 1.709 | extracted |
| device_voltage_switchon_iref | V | - | - | - | 1.920 (120 uA) | - | extracted |
| model_op1db | dBm | - | - | 6.687 | - | - | model |

The drawn core alone (`signoff/slodrive_core.toml`, the same run): core_idd 17.76 mA at tt, 17.45 at
ss_hot, 18.02 at ff_cold (limit 14-19 mA); DRC clean, LVS match, the LEF abstract passes the lef check,
the layout fault caught.

## Wiring resistance and stability

Sign-off simulates the drawn core from Magic's C-only extraction. The core's one RC extraction (Magic's
resistance and capacitance, 17,946 resistors in the core) is a recorded run outside CI, `make rc-extraction`
(doc/runs/rc_extraction.txt, commit 94a811a, its runs on the layout of 762e2cd, 2026-12-24; both extractions on ngspice's KLU solver, the
coils' schematic models):

| figure | corner | C only | RC | limit or target |
|---|---|---|---|---|
| g to M1's gates, equal current into every finger | tt | - | 2.581 ohm | target <= 2 ohm: missed |
| vss to M1's sources, likewise | tt | - | 0.860 ohm | target <= 0.4 ohm: missed |
| d to M2's drains; s1 between M1's drains and M2's sources | tt | - | 0.729 ohm; 1.164 ohm | - |
| S21, least over 2.40-2.50 GHz | tt | 16.24 dB | 14.68 dB | >= 9 dB (row s21); target RC within 1.0 dB of C only: missed (1.56 dB) |
| | ss_cold | 16.72 dB | 15.02 dB | |
| | ss_hot | 14.81 dB | 13.20 dB | target: missed (1.61 dB) |
| | ff_cold | 17.45 dB | 15.93 dB | |
| | ff_hot | 16.25 dB | 14.83 dB | |
| S11, greatest over 2.40-2.50 GHz | tt | -10.16 dB | -9.83 dB | <= -7 dB (row s11) |
| | ss_cold | -9.29 dB | -8.97 dB | |
| | ss_hot | -9.32 dB | -9.03 dB | |
| | ff_cold | -9.72 dB | -9.66 dB | |
| | ff_hot | -10.06 dB | -9.93 dB | |
| Rollett K, least over 10 MHz-10 GHz | tt | 1.612 | 1.775 | > 1 (row k), at every corner on RC: met |
| | ss_cold | 1.533 | 1.691 | |
| | ss_hot | 1.800 | 2.082 | |
| | ff_cold | 1.337 | 1.458 | (0.962 on the RC extraction of a29bbab) |
| | ff_hot | 1.487 | 1.646 | |
| \|delta\|, greatest over 10 MHz-10 GHz | every corner | 0.99997 at most | 0.99996 at most | < 1 (row delta) |
| gate-bias impedance, greatest over 1 kHz-20 MHz | tt | 11.72 ohm | 12.48 ohm | <= 25 ohm (row zbias) |
| | ss_hot | 15.55 ohm | 18.54 ohm | target <= 20 ohm on RC: met (21.57 at a29bbab) |
| OP1dB (the record's short staircase) | tt | 8.60 dBm | 7.42 dBm | >= 4 dBm (row op1db): met |
| | ss_hot | 7.02 dBm | 5.24 dBm | met |
| PAE at OP1dB (same runs) | tt | 20.80 % | 16.18 % | >= 10 % (stretch row pae, tt) |
| | ss_hot | 16.07 % | 10.90 % | |

OP1dB on the RC extraction comes from a staircase of 21 steps of 1 dB from -21 dBm (440 ns, for this
record alone), run on both extractions; on C only that staircase reads OP1dB 0.07 dB higher at tt and at ss_hot than the
full staircase of 29 steps from -25 dBm (CI's until issue 13), which the record prints beside it (design note N36). The
wiring's resistance is solved for equal current into every finger (`python3 -m slodrive.wireres`, on
the RC netlist of the zbias run at tt): the port at 0 V, I/N into each finger's terminal node, the
resistance the mean finger-node voltage over I. Three of the record's targets are not met (g to M1's
gates <= 2 ohm, vss to M1's sources <= 0.4 ohm, S21 within 1.0 dB of C only): with every wire shorted,
Magic's extraction still puts 2.26 ohm and 0.70 ohm in the fingers' own poly, diffusion and contacts
(design notes N33, N34; `signoff/pending`). Every specification row that the record runs is met with
resistance.

Stability (`make stability-60g`, doc/runs/stability_60g.txt, commit 762e2cd, 2026-12-24: the sparam deck
from 10 MHz to 59.6 GHz, 200 points a decade, five corners, both extractions): on the RC extraction K > 1
over the whole span at every corner (least 1.458 at 5.8 GHz, ff_cold; load-plane mu above 1 GHz least
1.061, ff_cold; |S22| at most 0.9999); on the C-only extraction K > 1 over the whole span at four corners
and up to 29.5 GHz at ss_cold (least 0.936 at 52 GHz, |S22| 1.000 there). The kit's MOS models carry no
gate resistance and the C-only extraction none of the poly's, so above about 20 GHz the C-only netlist is
pessimistic and the RC extraction is the fairer test. Stability into any passive load is therefore shown
from 10 MHz to 60 GHz on the RC extraction at every corner, and from 10 MHz to 10 GHz on the C-only
extraction by the rows k and delta at every corner in CI.

The replica's stress (`make replica-lod`, doc/runs/replica_lod.txt, commit 42ff973): with the drawn sa, sb,
sd of the gain array annotated on the core's schematic (the extraction writes none), the core's idle
current moves +0.04 % at tt and +0.09 % at ss_hot (schematic; +7.9 % and +6.8 % before MR was abutted
into M1's diffusion, design note N39).

## Reference range and absolute-maximum input

The IP takes its reference from an untrimmed on-chip source: **100 uA nominal, 80 to 120 uA
accepted** (+- 20 %). Two things follow iref: the stage current (the replica mirror), and vcas with
s1, which fall as iref rises, because vcas's divider takes a net 0.6 iref out of its node (design
note N29). Both raise M2's device voltage at the top of the range. The project row device_voltage
holds 1.95 V at 100 uA at every corner; device_voltage_iref holds it with 120 uA at ff_cold, where
the voltage peaks (highest supply, fast devices, cold). Before this issue's change of Rt (L 25.62 to
20 um, s1 0.11 V higher), ff_cold with 120 uA gave 2.0185 V (extracted, the tree of commit 2d31137).

The absolute-maximum input is the greatest input step of the compress deck (1 dB steps of 20 ns,
-25 to +3 dBm available) whose device voltage, and every lower step's, stays within 1.95 V
(`python3 -m slodrive.post compress ... --vlimit 1.95` on the run's compress.raw).

| corner | iref | OP1dB (dBm) | device voltage at the 1 dB step (V) | absolute-maximum input (dBm available) | device voltage there (V) |
|---|---|---|---|---|---|
| ff_cold | 120 uA | 9.85 | 1.894 | **-6.0** | 1.937 |
| ff_cold | 100 uA | 9.04 | 1.767 | -2.0 | 1.948 |
| ff_cold | 80 uA | 8.12 | 1.628 | 0.0 | 1.929 |
| tt | 120 uA | 9.17 | 1.843 | -1.0 | 1.942 |
| tt | 100 uA | 8.52 | 1.720 | +2.0 | 1.937 |
| tt | 80 uA | 7.56 | 1.557 | at least +3 (1.897 V at the deck's last step) | - |
| ss_hot | 120 uA | 6.89 | 1.694 | at least +3 (1.890 V) | - |
| ss_hot | 100 uA | 6.96 | 1.630 | at least +3 (1.842 V) | - |
| ss_hot | 80 uA | 6.32 | 1.490 | at least +3 (1.793 V) | - |

This table is of the design of commit 7b40762, before the follower, the vcas branch and Ccas of issue
21 (design note NH2); `make reference-range` was not run again. On the current design the CI run of
aa0c7de gives 1.920 V at ff_cold with 120 uA at CI's 1 dB step and 1.920 V over switch-on with -6 dBm
in (rows device_voltage_iref and device_voltage_switchon_iref), so -6 dBm stays within 1.95 V there.

(`make reference-range`, doc/runs/reference_range.txt, commit 7b40762, 2026-12-24: `signoff sim
signoff/slodrive.toml compress --corner tt,ss_hot,ff_cold --at iref=80u,100u,120u` on the extracted
core, C only, then the post with `--vlimit 1.95` on each run's compress.raw; the 100 uA runs equal the
CI run's.) The datasheet's absolute-maximum input is the worst of these, **-6 dBm** available at
2.45 GHz (the -5 dBm step gives more than 1.95 V at ff_cold with 120 uA). The least OP1dB over the
range is 6.32 dBm (ss_hot, 80 uA; limit 4 dBm). The recorded overdrive test (IP1dB + 4 dB, -3.2 dBm at
tt, before the redraw) lies above the absolute maximum at ff_cold.

After the change of Rt and before the redraw of the gain array, the rows that it can move, at their
tight corners (extracted, commit dd38479, 2026-12-24, `signoff sim`; CI's table above is the redrawn
core's): S21 17.91 dB, S11
-12.89 dB, K 1.557 at ff_cold (1.613 before); S21 15.23 dB, S11 -11.46 dB, K 1.938 at ss_hot; bias
loop phase margin 56.78 deg at ff_cold (57.04 before); gate-bias impedance 15.55 ohm at ss_hot, worst
of 30 mismatch samples 15.91 ohm; startup 0.537 us and switch-off 0.187 us at ss_hot; gain 16.69 dB
and pdc 29.93 mW at tt; OP1dB 8.71 dBm at tt (PAE 21.36 %) and 7.07 dBm at ss_hot (6.03 before);
core_idd 16.41-16.87 mA (`signoff run signoff/slodrive_core.toml`: SIGNOFF PASS, DRC clean, LVS
match). The model at ss_hot: OP1dB 7.01 dBm, IMD3 asymmetry 0.0525 dB. At the other corners (same
runs): K 1.787 at tt, 1.712 at ss_cold, 1.688 at ff_hot (S21 16.68, 17.15, 16.69 dB; S11 -13.51,
-11.52, -13.51 dB); bias loop 60.86 deg at tt, 69.85 at ss_cold, 65.31 at ff_hot.

The other rows at the reference's ends, where each is tight (extracted, `signoff sim ... --at
iref=I`, the tree of commit 72e90db, before the redraw, 2026-12-24; no row runs them): with 80 uA at ss_hot, S21
14.81 dB, S11 -11.50 dB, K 1.957, gate-bias impedance 15.52 ohm (worst mismatch sample 15.68 ohm),
startup 0.585 us, switch-off 0.185 us, OP1dB 6.46 dBm; with 120 uA at ff_cold, S21 18.26 dB, K 1.525,
bias loop 56.50 deg (56.93 deg with 80 uA); with 120 uA at tt, pdc 35.61 mW (19.79 mA) and gain
17.02 dB. Each of these meets its limit.

## Model

The model (`slodrive/model/envelope.py`; its docstring holds its equations) is a complex-envelope
stage: AM/AM and AM/PM F(A) of the cascode with its output network, measured with the gate held stiff
(`benches/model/stage.sp`); the gate's large-signal admittance and the coils' two-ports (scikit-rf) map
the source to the gate; the memory is the 2 x 2 baseband impedance at g and d, 1 kHz-1 GHz
(`baseband.sp`: choke, Cvdd and its damping, the supply lead, Lg, Rq, the follower, Cvb), driven by the
drain's rectified current and the gate's capacitive current, and the bias's envelope response to RF at
the gate (`bias_envelope.sp`). Nothing is fitted to the whole amplifier's compression or two-tone runs.

| corner | OP1dB model (dBm) | IMD3 upper less lower, greatest over 100 kHz-20 MHz (dB) | NF (dB) | output noise (nV/sqrt(Hz)) |
|---|---|---|---|---|
| tt | 8.34 | 0.051 (20 MHz) | 4.01 | 4.92 |
| ss_cold | 7.52 | 0.054 (20 MHz) | 3.55 | 4.34 |
| ss_hot | 5.88 | 0.049 (20 MHz) | 3.79 | 4.39 |
| ff_cold | 9.38 | 0.047 (20 MHz) | 4.50 | 5.27 |
| ff_hot | 8.64 | 0.042 (20 MHz) | 4.56 | 5.71 |

(`signoff sim signoff/slodrive.toml model` at each corner, 2026-12-23, the code of commit ba10893,
before this issue's change of Rt and redraw of the gain array; model, its blocks simulated on the
extracted core. The CI run of commit 0edd2b6, on the redrawn core, gives the model's greatest
asymmetry 0.094-0.103 dB at the five corners and its OP1dB 6.88 dBm at ss_hot; design note N40. At every corner the asymmetry grows with the
spacing, upper below lower, and is greatest at 20 MHz.)

Noise is the model's `.noise` of the whole amplifier at idle (`benches/model/noise.sp`, the default
solver), the greatest over 2.40-2.50 GHz; the same deck checks that the kit's poly resistor makes
4kTR (ratio 1.000 at every corner).

The model against the transistors (extracted core), at tt:
- compression: the model's gain follows the transistors' compress run (the same 1 dB staircase of 20 ns
  steps) within 0.026 dB from -20 dBm input to the transistors' IP1dB of -7.18 dBm (row model_gain,
  limit 0.5 dB); the model's steady-tone IP1dB is -7.31 dBm and OP1dB 8.34 dBm, the transistors'
  -7.18 and 8.41 dBm (model bench at tt, extracted, 2026-12-23, before this issue's redraw; the CI
  run of commit 0edd2b6 on the redrawn core gives model_gain 0.021 dB, and that of cf99224, on CI's
  staircase from -20 dBm with 12 ns steps, 0.025 dB).
- IMD3 asymmetry (upper less lower, each tone OP1dB - 6 dB; transistors from the asymmetry deck, 1 MHz
  after 1 us of settling, the others after 100 ns; model from its block simulations at the corner):

| corner | spacing | transistors, upper less lower (dB) | model (dB) |
|---|---|---|---|
| tt | 1 MHz | -0.0140 (-0.0225 after 100 ns, design note N25) | -0.0021 |
| tt | 5 MHz | -0.0093 | -0.0123 |
| tt | 10 MHz | -0.0302 | -0.0249 |
| tt | 20 MHz | -0.0489 | -0.0508 |
| ss_hot | 1 MHz | -0.0016 | -0.0015 |
| ss_hot | 10 MHz | -0.0247 | -0.0238 |

All from `make spacing` (doc/runs/spacing.txt, 2026-12-23, commit 74c27d7; extracted core; 6530 s at
JOBS=2 with other jobs beside it, each 1 MHz transistor run about 4700 s). The sign agrees at every
point and the magnitude within 0.007 dB from 5 to 20 MHz at tt and within 0.001 dB at ss_hot; at 1 MHz
at tt the model is 0.012 dB low. All are fifty times inside the 1 dB limit. `doc/plot_spacing.png`
draws the model at every corner with these points.

The model's OP1dB is held by the project row model_op1db (at least 4 dBm, the specification's OP1dB
limit) at ss_hot, the corner of least OP1dB: 7.01 dBm there (model bench at ss_hot, extracted core,
commit 1eb2412, 2026-12-24). The model fault is a slip a designer could make in a cell whose block
simulations the model is fitted to: the drain choke Ld written 0.55n instead of 5.5n in
`xschem/slodrive_lmatch_out.sch` (`tests/faults/ld_decimal_slip.patch`), which shunts d with about
8.5 ohm at the carrier. On a clone with the patch applied the model bench at ss_hot gives an OP1dB of
-8.71 dBm (its blocks simulated with l=0.55n through the corner's cells), and the row fails; signoff's
[[fault]] ld_decimal_slip runs that row alone.

## What the follower buys, and what it does not

`make follower-ab` (doc/runs/follower_ab.txt, 2026-12-23, commit 74c27d7, extracted core, tt; 1 MHz
after 1 us of settling, 20 MHz after 100 ns) compares the product's feed with a
bench variant (`spice/slodrive_rfeed.spice`, never a product configuration) whose Lg takes its bias
from vb through 2 kohm with 30 pF:

| feed | gate-bias impedance, 1 kHz-20 MHz (ohm) | upper less lower at 1 MHz (dB) | at 20 MHz (dB) |
|---|---|---|---|
| follower (the product) | 6.8-11.8 | -0.0140 | -0.0489 |
| 2 kohm + 30 pF (bench variant) | 164-217 | -0.0143 | -0.0432 |

The model with each feed at tt (the same record: model_sweep, and model_sweep `--at rfeed=1` for the
resistive feed; blocks on the extracted core): the greatest asymmetry over 100 kHz-20 MHz is 0.0508 dB
with the follower and 0.0507 dB with the resistive feed, both at 20 MHz, and the two curves lie within
0.0002 dB of each other at every spacing (the right half of `doc/plot_spacing.png`).

The follower buys a gate-bias impedance about 18 times lower (the specification's 25 ohm is met only
with it), a bias that holds through overdrive (the gate's mean moved 0.08 mV at IP1dB + 4 dB, gain back
within 0.1 dB in 2 ns; doc/runs/stress.txt) and a start-up in 0.5 us. It does not buy IMD3 symmetry:
a MOS gate draws almost no envelope current, so the gate's feed carries almost none of the memory, and
both feeds stay within a few hundredths of a dB of symmetric from 100 kHz to 20 MHz.

## The integrator's views

- xschem symbol `xschem/slodrive.sym` (pins rfin, rfout, vdd, iref, vss): an instance netlists to
  `slodrive` and brings the amplifier's SPICE level with a `.include` of `build/netlist/slodrive.spice`
  (written by `make netlist`: the hand-written top level, the core and every leaf below it).
  `tests/test_symbol.py` netlists a test sheet with xschem and checks each pin's net and that every
  subcircuit below is defined.

## Plots

| plot | what | made by |
|---|---|---|
| `doc/plot_sparam.png` | \|S21\|, \|S11\|, \|S22\| against frequency, 5 corners | `make datasheet-plots` (doc/plots.py), extracted |
| `doc/plot_compress.png` | gain and output power against input, OP1dB marked, 5 corners | `make datasheet-plots`, extracted |
| `doc/plot_zbias.png` | gate-bias impedance against frequency, 5 corners | `make datasheet-plots`, extracted |
| `doc/plot_k.png` | Rollett K and \|delta\| against frequency, 5 corners | `make datasheet-plots`, extracted |
| `doc/plot_linearity.png` | model gain and AM/PM against input, 5 corners, transistors' compress run at tt | `make model-plots` (doc/plot_model.py) from the runs of `make linearity`; model and extracted |
| `doc/plot_spacing.png` | IMD3 asymmetry against spacing: model at 5 corners with the transistor points; follower A/B | `make model-plots` from the runs of `make spacing` and `make follower-ab`; model and extracted |
| `doc/slodrive_core_layout.png` | the drawn core | `make layout-png` |

## Misses and open items

- Issue targets of the RC record not met (`signoff/pending`, three recorded attempts each; design
  notes N33, N34): g to M1's gates 2.581 ohm (target 2), vss to M1's sources 0.860 ohm (target 0.4),
  S21 on the RC extraction 1.56 dB (tt) and 1.61 dB (ss_hot) below C only (target 1.0 dB). With every
  wire shorted Magic's extraction still puts 2.26 ohm and 0.70 ohm in the 2 um fingers' own poly,
  diffusion and contacts; 1 um fingers, twice the array's length, would reach the g target only. Every
  specification row that the RC record runs is met with resistance.
- Wire resistance is not in sign-off, which simulates the C-only extraction; the RC extraction is the
  recorded run above (section "Wiring resistance and stability").
- Plan budgets missed (no limit of the specification): the bias loop's phase margin 56.5 deg at ff_cold
  against a 60 deg budget (limit 45; N21); the core's area 0.178 mm^2 against 0.15 mm^2 (N23).
- Records made before this issue's redraw of the gain array and its change of Rt, not run again:
  `make crossings`, `make mismatch` (commit d9ebd76), `make stress` (77f98dc), `make linearity`,
  `make spacing`, `make follower-ab` (74c27d7) and the model plots drawn from them; their figures
  above are the older design's.
- |S22| is only about -2.6 to -2.9 dB in band on C only (-3.3 to -3.8 dB with resistance): the output
  is matched for power (R_L about 58 ohm), not for return loss; no limit is set on it.
