# Slodrive: design notes

Each design failure met while building Slodrive: what failed, its cause, its fix. Figures are from
schematic netlists (xschem, kit models from libs.tech/combined) unless a note says otherwise; each
names the run that made it.

## Issue 2: first whole circuit

### N1. The plan's follower device leaves no headroom at 1.71 V (design review R5)
- What failed: the replica branch's budget vb + Vgs(MF) + Vdsat(Ir source) <= 1.55 V at ss_cold
  cannot be met with MF an nfet_01v8_lvt.
- Cause: the kit's devices sit higher than the plan's hand estimates. Measured here with one-device
  ngspice decks (DC, diode-connected or forced current): M1 (nfet_01v8 L=0.15 W=240 nf=120) needs
  Vgs 0.94 V at 14.5 mA at tt and 0.99 V at ss -40 C (about 1.04 V with its drain at 0.5 V); an
  nfet_01v8_lvt, body tied to source, W=100-200 um, L 0.15-0.5 um at 5 uA/um needs 0.58-0.63 V at tt
  and 0.64-0.70 V at ss -40 C. The replica drain r then sits at 1.6-1.7 V and the PMOS source of Ir
  has under 0.1 V at 1.71 V: Ir collapses, as R5 feared.
- Fix: MF is the kit's native device sky130_fd_pr__nfet_03v3_nvt (L >= 0.5 um, body at vss), whose
  Vgs is 0.05-0.09 V at 5 uA/um with its body at its source; with body effect at vb ~1 V it still leaves
  r near 1.3 V. The nfet_01v8_lvt of the plan is not used. The layout must give MF its thick-oxide and
  native marks.

### N2. M2 above 1.95 V at ff_cold (design review R4)
- What failed: with Cout 2.76 pF (R_L about 61 ohm), M2's Vds reached 1.963 V at the 1 dB step at
  ff_cold (scratch transient with an ideal vcas, before the bias was joined).
- Cause: d swings to about 2.85 V while s1 rises only to about 0.8 V.
- Fix: Cout 3.15 pF (27.9 x 27.9 um, m=2): R_L 58.5 ohm, 1.922 V; OP1dB falls only 0.1 dB. The margin
  is thin and depends on vcas: the bias sets s1 near 0.6 V at 1.89 V.

### N3. K below 1.2 with a real vcas source
- What failed: with Ccas 5.5 pF and vcas fed through 30 ohm to 3 kohm instead of an ideal source,
  K fell to 1.16 at ff_cold near 6.3 GHz (scratch .sp runs).
- Cause: M2's gate is no good RF ground at 6 GHz with 5 pF.
- Fix: Ccas 21.8 pF, stacked (m3_1 m=6 over m3_2 m=6): K >= 1.35 in the same runs.

### N4. Input match centred below the band
- What failed: with Lg 4.7 nH, S11 was best below 2.40 GHz and the corners sat at -13.3 dB.
- Fix: a grid over Lg, Cin and Rq chose Lg 4.5 nH, Cin 0.81 pF and Rq 243 ohm (res_high_po
  W=5.73 L=3): S11 <= -14.5 dB at every corner in the scratch runs.

### N5. Coil definitions copied into their parents' netlists
- What failed: xschem expands a subcircuit symbol below a parent, so the netlists of the two L-match
  cells each carried a copy of slodrive_coil; marking the symbol spice_stop left an empty copy, which
  ngspice would have taken as the coil (it keeps the first definition).
- Fix: slodrive_coil.sym is of type primitive, so a parent names the coil without copying it; the
  coil's own netlist defines it, and the Makefile gives that .subckt line its default l (xschem writes
  a leaf's parameters only when it expands the leaf below a parent).

### N6. Bench faults found while bringing the benches up
- zbias: `.meas ac ... vm(xdut.g)` is not parsed by ngspice with a hierarchical node name; the
  impedance is now taken with `let zmag = mag(v(xdut.g))` in a .control block.
- startup: a `when` measure that finds no crossing voids the run; the deck now starts each crossing
  time at the edge, lists those measures as may_fail, and decides by the window's end whether the
  current was inside its band all along or never got there (1000 us then stands for "never").
- loop: with the probe facing the replica loop, |T| never reached 1 (its peak was -52 dB at 1 kHz and
  stayed small), so no margin could be read. The follower's loop runs the other way through the wire
  (vbf to vb); the probe now faces it. The two-injection formula was first checked on a one-pole loop
  with a known gain (T matched the closed form to all printed digits).
- Measurement (from the measurement code's own scratch runs): in an ngspice B-source, `v(x)^3` is
  |x|^3, so a cubic test amplifier gave an IM3 slope of 1, which the slope check refused; use `x*x*x`
  or `pwr()`. `linearize` drops every vector it is not given. ngspice writes a `let` vector of a
  voltage as `v(NAME)`; the raw reader accepts either spelling.

### N7. The bias block's first cuts (scratch decks of the bias block alone, ideal coils, no Rq or Cvdd)
- A lone native MF gave too little loop gain: native devices at L = 0.5 um have gm/gds of only about 7
  (ro 0.5-0.9 kohm), which floors the follower's output impedance near 20 ohm. Fix: a native cascode
  MFC on MF, its gate vfc set by a native diode MD and a kit resistor Rc fed 20 uA, so that the
  headroom between MF and MFC tracks the native threshold.
- MS at a high current density (so that X sits above vb) left MF in triode: X was only 0.06-0.11 V
  above vb. Fix: a level shift between X and MS's gate (Rls carrying 25 uA from the iref mirror,
  bypassed by Cls), which lets MS run at a low density for more gm per current.
- The replica loop crossed at 46 MHz with Cr = 14.5 pF and gave a 65 ohm peak at g near 47 MHz. Fix:
  Cr = 91 pF, crossover near 6 MHz.
- Longer natives (L = 0.9 um) have a much higher threshold (Vgs about 0.49 V); the cascode gate fell
  below what MF needed and vb settled at 0.55 V. Fix: natives at L = 0.5 um only (the kit's native
  model covers L 0.5-0.908 um and W up to 101 um a device, so MF and MFC are two devices each).
- vfc set by Rc alone mis-split the headroom (MF's Vds 0.09 V at ss_cold, MFC's 0.07 V at ff_hot).
  Fix: MD in series with Rc.
- Phase margin 44-52 deg from a pole at vfc near 32 MHz. Fix: Cc from vfc to vbf.
- Switch-off: the natives conduct at Vgs = 0, so without iref X stayed near 0.64 V and vb near 0.5 V
  for 1.5 us. Fix: a power-down (MN5, Rpd, Mpd) that empties Cr when iref stops; vb then rests near
  0.14 V and the stage is off.
- Kit model bins: nfet_01v8 W=6 nf=3 aborts the simulation and W=4 nf=2 falls in another bin with
  about 20% less current a finger: anything that must match M1 uses 2 um fingers with nf >= 4.
The bias sheet was laid out with a drafting script outside the repository; the sheet in `xschem/` is
the source from here on.

### N8. zbias missed at ss_hot once the blocks were joined
- What failed: the first whole-circuit `signoff run signoff/slodrive.toml` (2026-12-23, schematic)
  gave 26.7 ohm at ss_hot, at 15.9 MHz (limit 25); the bias block alone had shown 17.8 ohm there.
- Cause: two things the block's own decks left out. The coil's series resistance (Lg, 6.9 ohm) adds
  directly at g. And signoff runs ngspice with `set ngbehavior=hsa` and the corner's resistor and
  capacitor libraries (res_high, cap_high at ss); the block's decks ran without them (the same deck
  gave 22.0 ohm without the hsa start-up file and 26.7 ohm with it). At ss_hot the follower's crossover
  fell to 40 MHz: MP2 had only 0.25 V across it and the native cascode's output resistance limits the
  gain at X.
- Fix: MP2 from W=112 to W=168 (about 0.8 mA into X) and MS from W=60 to W=120 (gm per current):
  18.6 ohm at ss_hot, 11.4 at tt; the loop's phase margin at ff_cold went from 63.6 to 59.9 deg (limit
  45); bias current up by about 0.25 mA (DC power 29.9 mW at tt). Scratch decks are now run with the
  start-up file that signoff writes (`SPICE_USERINIT_DIR`), so that they agree with it.

### N9. The twotone bench measured before the bias had settled
- What failed: the first twotone deck let each level settle for 30 ns before its FFT window; the
  bias's replica loop settles in about 0.5 us (startup bench), so the bias had not taken its
  large-signal level when IMD3 was read (it gave 0.023 dB of asymmetry at tt all the same).
- Fix: each level now settles for 1 us and one whole beat period follows; the same deck, with the
  tone spacing df as a parameter, serves the recorded sweep `make twotone-spacing` (1, 5, 10 MHz).
