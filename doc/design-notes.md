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

## Issue 6: corners and mismatch closed, the core drawn

### N10. Four resistors at a width the kit cannot draw (design review R13)
- What failed: Rf, Rc, Rt and Rb were res_high_po at W = 1 um; the kit's generators draw 0.35, 0.69,
  1.41, 2.85 and 5.73 um only, so the layout could not match the schematic.
- Fix: Rf W 1.41 L 3.26, Rc W 0.69 L 15.55, Rt W 0.69 L 25.62, Rb W 0.69 L 34.17 (Rt and Rb at one
  width, for their ratio). The lengths come from the kit model's resistance at tt, fitted as head plus
  body per width from two lengths (one-resistor ngspice operating points, 2026-12-23): 1029, 7851,
  12593 and 16621 ohm as before. function, sparam, zbias, loop and startup at tt gave the same
  figures to four digits (schematic, `signoff sim`, 2026-12-23).

### N11. Cr drawn flat while the plan stacks every MIM (design review R19)
- Fix: Cr is 25 cap_mim_m3_1 units under 25 cap_mim_m3_2 units (r on the middle plate). loop and
  startup at tt unchanged (schematic, 2026-12-23).

### N12. Stacked MIM units: the kit's two generators do not stack as drawn
- What failed: a cap_mim_m3_1 unit laid under a cap_mim_m3_2 unit of the same size gave Magic DRC
  errors cap2m.8 (the m3_2 contact crosses the m3_1 contact), cap2m.11 (cap2m within 1.34 um of the
  m3_1 unit's own bottom-plate contact strip, a met4 strip at its right on vss) and met4 shorts
  between that strip and the m3_2 bottom plate (scratch Magic runs, 2026-12-23).
- Cause: each generator brings its bottom plate up beside the cap (m3_1 to a met4 strip, m3_2 to a
  met5 strip) on the same side, and their pitches differ (33.06 and 35.49 um).
- Fix: the m3_2 unit is mirrored (its strip to the left, where it joins the column's met5 rail of
  the middle net) and drawn 29.6 x 30 um, left-aligned with the 30 x 30 m3_1 cap, so cap2m keeps
  1.56 um from the m3_1 strip; the m3_1 contact is narrowed to match the m3_2 contact exactly
  (ccov +98.649). Unit pitch 35.2 x 31.4 um (met4.5b, met5.2). The schematic's m3_2 halves are
  29.6 x 30 um too (Cvb2, Ccas2, Cvdd2, Cd2, Cr2): LVS refused the 1.3 % area difference until they
  were. The stacks lose 0.7 % of their capacitance.

### N13. First LVS of the drawn core
- What failed: `signoff extract signoff/slodrive_core.toml slodrive_core` (2026-12-23): 16 nfet_01v8
  groups in the layout against 12 in the schematic, 26 nets against 23.
- Cause: (a) the met1 bar that joins M2a's, MRC's and M2b's gates stopped at M2b's first column,
  0.2 um short of M2b's own gate bars, so each M2 half had its own gate net; (b) M1/M2's middle node
  s1 was joined only within each half of the array, on either side of the replica column.
- Fix: the bar reaches 0.5 um into M2b; a met4 bar across the array joins the s1 straps of both
  halves over the replica column. Then LVS matched.

### N14. The layout script flipped some MIM units back
- What failed: 75 of 108 m3_2 units in Cvb and Cr came out unmirrored (Magic DRC, 2026-12-23).
- Cause: the two stacks were placed twice (a leftover early call); the kit's gencell with an
  instance name that exists changes that instance instead of placing a new one, and the second
  `sideways` flipped it back.
- Fix: each stack placed once. Magic's `sideways` on a gencell instance also needs `what` before it
  in a batch run, or it is not applied.

### N15. Drawing rules met on the way to zero DRC errors (Magic full rules)
- met2.3b: a source or drain bus over 3 um wide (the 10 um fingers) wants 0.28 um to the next
  met2; the buses are 0.3 um apart.
- met1.2: the via patches on the 0.23 um source/drain columns are 0.32 um wide, so a gate strap
  sits 0.2 um beyond the last column, not 0.14.
- met2.2: a via stack on a gate strap next to a bus end keeps 0.15 um clear of the bus (on the
  strap's far end for the L = 0.15 um devices, beyond the bar for the others).
- capm.11: a met3 bridge between Cout's two bottom plates spans the plates' full height (a notch
  within 1.34 um of a cap counts as unrelated metal).
- Vias onto a cap's top plate: via4 cannot sit over the m3_1 cap contact; the plate's met4 is
  carried out beside the cap for the via4.
- Every drop in the channel is checked by the script against every other drop (it stops on two
  that would touch), which found eight such pairs in the first placement.

### N16. The coil fault's patch no longer applied
- What failed: tests/faults/coil_q_slip.patch did not apply after the sheets were redrawn (R14).
- Fix: the patch made again against the redrawn coil sheet (the same slip, the same row).

### N17. The xschem sheets redrawn with wires (design review R14)
- What failed: the first redraw of the cascode used the ground symbol devices/gnd.sym for vss, and
  the netlist gained a `.GLOBAL vss` line, making vss a global net instead of a subcircuit port.
- Cause: xschem's gnd.sym and vdd.sym carry `global=true`.
- Fix: every gnd/vdd label instance in the leaf sheets sets `global=false`; each sheet's netlist
  equals the one before the redraw (`.subckt` line and sorted device lines compared, scratch,
  2026-12-23, schematic).

### N18. Bench faults found while preparing the benches for the extracted core
- `make sim` never stopped on a failed bench: `signoff sim ... | tee FILE || exit 1` takes tee's exit
  status. Fix: `set -o pipefail` in the target.
- compress probed inside the core through the hand-written top level (design review R17):
  `v(xdut.xcore.xcas.s1)` would vanish on the drawn core. Fix: the deck builds the top level itself
  and probes `v(xcore.xcas.s1)` and `v(xcore.vcas)`; at tt the figures are unchanged (op1db
  8.4899 dBm, vmax 1.7797 V; schematic, 2026-12-23).
- twotone took about 255 s a corner with three 1 us transients (R18). `make twotone-settling`
  (schematic, 2026-12-23, doc/runs/twotone_settling.txt) shows every settling from 1 us down to
  50 ns within 0.005 dB of the 1 us figure at all five corners (0.00021 dB at 100 ns). Fix: the
  every-corner row has its own one-level bench `asymmetry` with 100 ns of settling; twotone keeps
  the two slope levels at tt only.

### N19. K below zero on the extracted core
- What failed: the first `signoff sim signoff/slodrive.toml sparam --corner tt` on the extracted core
  (2026-12-23, commit e2c6d00) gave k_min -0.38 at 10 GHz (1.70 on the schematic without wire loads);
  S22 rose above 0 dB beyond 8 GHz. K fell below 1.2 from 3.2 GHz up.
- Cause: the drawn M2's drain-source coupling, 125 fF between d and s1 (the alternating source and
  drain columns of 480 fingers, their buses and straps), which the schematic's device model does not
  carry. With M2 in common gate and the cascode node's capacitance Cs, a coupling Cx gives the drain
  an admittance of about -w^2 Cx Cs / (gm2 + jw Cs): a negative conductance of a few mS at 10 GHz.
  Scratch runs on the extracted netlist (ngspice with signoff's start-up file): deleting that one
  coupling capacitor gave K 0.98, deleting every coupling to nets other than vss 1.15.
- Fix: a damping branch at d, Rsn 100 ohm (res_high_po 5.73 x 0.67) in series with Csn 0.21 pF
  (cap_mim_m3_1 10 x 10), in slodrive_mimnet and drawn above Cout. Scratch runs chose it from
  100 ohm / 0.15-0.3 pF and 60-200 ohm: 100 ohm with 0.2 pF gave K 1.94 at tt for 0.57 dB of S21.
  On the extracted core with the branch drawn: k_min 1.76 (ff_cold) to 2.19 (ss_hot), S21 15.05 dB
  at ss_hot, S11 -12.4 dB at ss_hot (`signoff sim ... sparam`, five corners, commit 2e5d68a).

### N20. The follower's headroom at 1.71 V rested on a resistor's absolute value (design review R22)
- What failed: the gate-bias impedance's worst mismatch sample was 19.97 ohm at ss_hot, 21.54 at ss,
  85 C, 1.71 V, passives low, and 21.11 at ff, 85 C, 1.71 V, passives high (the plan's budget 20 ohm,
  the limit 25), with a spread of sigma 0.67-0.82 ohm against 0.05 at tt (schematic, 30 fixed-seed
  samples, `make mismatch` and scratch zbias runs at every corner, 2026-12-23, e2c6d00-dirty).
- Cause: node X sat at Vgs(MS) plus a fixed 25 uA from MN3 times Rls. That drop (0.53-0.70 V) moves
  about 0.09 V with the resistor corner, while at 1.71 V the window between the native cascode's
  saturation and MP2's is only about 0.05 V wide: with resistors high MP2 reached triode (Vsd 0.279 V
  against Vdsat 0.276 V at ss_hot), with resistors low the natives did (MFC Vds 0.11 V against
  Vdsat 0.14 V). X's resistance, and with it the follower's gain above the replica loop's bandwidth,
  collapsed, and mismatch pushed devices across the edge.
- Attempts (schematic, scratch, nominal zbias at ss_hot / ss 85 C 1.71 V passives low / fs 85 C
  1.71 V, against 18.6 / 20.0 / 15.8 ohm before): (1) Rls's length alone, L 21: 15.5 / 34.7 / 16.7,
  L 27: 29.0 / 15.6 / 21.1 (one resistor corner always fails); (2) MS at W 240: 15.4 / 29.7 / 15.4,
  MP2 at W 252: 20.5 / 21.8 / 18.0; (3) a divider, Rg from MS's gate to vss in place of MN3, Rg's
  length swept: L 29 gave 15.8 / 16.6 / 16.4.
- Fix: MN3 replaced by Rg (res_high_po W 0.35 L 29, Rls's width, drawn beside Rls as a pair), so X is
  set by the ratio of two matched resistors; Cls from 20 x 20 to 30 x 30 restores the gain the divider
  takes below about 10 MHz, and Cc from 20 x 20 to 12 x 12 for phase margin (Cc swept over none, 8 to
  30 um: 12 x 12 gave the best least margin over the cold crossings). Schematic, scratch: worst sample
  18.72 ohm over all sixteen corners and crossings, least phase margin 62.8 deg (was 55.8), DC power,
  stage current and RF figures unchanged.

### N21. The bias loop's phase margin on the extracted core: plan budget missed
- What failed: on the extracted core with the mend of N20 the least phase margin is 57.3 deg at
  ff_cold and 56.8 deg at ss, -40 C, 1.89 V, passives high (`signoff sim ... loop`, 2026-12-23,
  extracted, C only); the plan's budget is 60 deg (the limit 45 deg). On the schematic it was 62.8.
- Cause: the extraction's capacitance on the follower's inner nodes (X, xg, vfc) lowers the node-X
  pole; the crossover at ff_cold is 157 MHz.
- Attempts (scratch runs of the extracted netlist with Cc and Cls changed, ngspice with signoff's
  start-up file): Cc 12, Cls 30 (as built): 56.8 deg, zbias 18.74 ohm at sf 85 C 1.71 V; Cc 12, Cls 24:
  58.0 deg, 19.43 ohm; Cc 10, Cls 24: 59.1 deg, 19.46 ohm; Cc 8, Cls 24: 59.5 deg, 19.48 ohm; Cc 12,
  Cls 20: 59.2 deg, 20.25 ohm; Cc 10, Cls 20: 60.2 deg, 20.29 ohm (least margin over ss -40 C 1.89 V
  passives high, ff -40 C 1.89 V passives high and ff_cold; zbias nominal at the worst crossing).
  With these two capacitors the 60 deg and the 20 ohm budgets cannot both hold.
- Decision: the gate-bias impedance is the technique's figure, so its budget is kept (Cc 12, Cls 30)
  and the phase margin budget is missed, best figure 56.8 deg, 11.8 deg above the limit; the recorded
  `make crossings` on the layout of d9ebd76 gives 56.5 deg there. The loop bench's row bias_pm (at
  least 45 deg) gates at every corner.

### N22. The first RC extraction: the stage's return and the follower's output ran through thin tracks
- What failed: the one RC extraction (design review R10; Magic's resistance and capacitance, scratch
  `signoff sim sweeps/rc.toml`, 2026-12-23, layout of b099d90) gave S21 -2.9 dB at tt (16.6 dB on the
  C-only extraction) and a gate-bias impedance of 88.7 ohm (11.8 ohm), so s21 and zbias would fail
  there while sign-off's C-only extraction met them.
- Cause: resistances the C-only extraction leaves out, found by solving the RC netlist's wiring for the
  resistance from each port to its device terminals (scratch numpy, /tmp): about 29 ohm from M1's
  sources to the vss pin, because the array's vss rail (met4) stopped short of the vss spine and the
  via3 array meant to join them sat beside it, so the 15 mA returned through the 0.5 um vss track;
  about 32 ohm from the vbf pin to the follower's sources, and as much on vb, because both pins sat at
  the far left end of 0.5 um met2 tracks about 100 um long; about 23 ohm from the g pin to M1's gates,
  through single-cut via stacks into Cin and a 0.4 um g bus.
- Fix: the rail carried over the spine with a via3 array, 6.6 um tall, and the vss pin on it beside
  M1; 2 um met4 straps over the vb, vbf and vss tracks, joined by via stacks every 4 um, and the vb
  and vbf pins side by side at the follower; a 2 um met1 line with 1.6 um via arrays from Cin, a via1
  array onto a 1.2 um g bus over M1's top gate bars, a second g bus under the bottom gate bars (at
  L = 0.15 um the generator contacts every other finger at the bottom only), and two-cut vias on every
  strap. Then (same scratch runs, commit d9ebd76): S21 13.4 dB, S11 -9.3 dB, K 1.34, zbias 12.3 ohm at
  tt on the RC extraction; port to terminals 2.2 ohm (vss to M1's sources), 7.5 ohm (g to M1's
  gates), 0.86 ohm (d). What remains on g is mostly the gate poly and its contacts: each finger has one
  poly contact (about 150 ohm) at one end, which the generator alternates at L = 0.15 um; a poly strap
  at both ends of the fingers is the next step. The recorded run is `make rc-extraction`
  (doc/runs/rc_extraction.txt).

### N23. Core area over the plan's budget
- What failed: slodrive_core.area_um2 = 178,274 um^2 (536.0 x 332.6 um; `signoff run
  signoff/slodrive_core.toml`, 2026-12-23), against the plan's 150,000 um^2 (0.15 mm^2).
- Cause: 108 stacked MIM units at a pitch of 35.2 x 31.4 um (the two kit generators' contact strips
  and cap2m.11 set it; 30 x 30 um of cap in 1,105 um^2) are 0.119 mm^2 before any bar, device or wire;
  the floor plan keeps each stack whole and next to its node, and the device band is 55 um tall.
- Not fixed in this issue: a tighter plan (the three upper stacks in two rows, the small caps into the
  device band's free right end) could save about 0.02 mm^2. The figure is reported as it is.
- Recorded afterwards (`make rc-extraction`, commit d9ebd76): at ss_hot with resistance S21 11.55 dB
  (C only 14.98), S11 -9.61 dB, zbias 21.57 ohm (C only 15.73; limit 25, over the plan's 20 ohm
  budget); OP1dB on the RC extraction not measured: its compress transient (12,359 resistors) had not
  ended after 120 minutes at either corner.

### N24. The follower A/B's resistive feed first cut the bias (design review R16)
- What failed: a bench variant of the top level that fed vb from the follower's output vbf through
  2 kohm left vb at 34 mV and the stage off (pout -46 dBm a tone; scratch, tt, extracted core,
  2026-12-23, helper run).
- Cause: the follower's shunt device MS sinks the follower's current at vb inside the core, so that
  current crossed the 2 kohm.
- Fix: vbf stays joined to vb, and the variant feeds Lg's cold end from vb through 2 kohm with 30.9 pF
  (spice/slodrive_rfeed.spice; the model's feed_rfeed.inc wires it the same way). Rq stays in parallel
  inside the core, so g sees 164-217 ohm against 6.8-11.8 ohm with the follower (`make follower-ab`).

### N25. 100 ns of settling is short at 1 MHz tone spacing
- What failed: the transistor asymmetry at 1 MHz with the deck's 100 ns of settling, 0.0225 dB at tt,
  is 0.0085 dB above the settled value (scratch runs, tt, extracted core, 2026-12-23: 0.0140 dB after
  1 us, 0.0138 dB after 2 us); the rule of the settling study is 0.005 dB.
- Cause: the settling study (doc/runs/twotone_settling.txt) covered 20 MHz spacing only; over a 1 us
  window the bias loop is still drifting after 100 ns.
- Fix: the recorded 1 MHz runs of `make spacing` and `make follower-ab` take `--at tsettle=1e-6`. The
  sign-off row at 20 MHz keeps 100 ns, which that study shows enough. At ss_hot the error is larger:
  -0.0123 dB after 100 ns (the transistor-only record of make spacing, committed in 6b7d47f),
  -0.0016 dB after 1 us (doc/runs/spacing.txt, commit 74c27d7), where the model gives -0.0015 dB.

### N26. No slip that leaves the bias stable moves the model's IMD3 asymmetry to the limit
- What failed: the model fault. The issue asks for a slip a designer could make that the model picks
  up until imd3_symmetry (1 dB) fails. Attempts, each the model bench's blocks on a patched schematic
  netlist at tt (scratch, /tmp, 2026-12-23), greatest |upper - lower| over 100 kHz-20 MHz:
  the product 0.0102 dB; 1) the RF filter Rf-Cf at MR's gate left out: 0.0102 dB (vb's step response
  to RF at g stays about 10 uV); 2) Cvb drawn as 5 + 5 units instead of 50 + 50: 0.0112 dB (the
  response grows to about 0.6 mV a unit of drive at 10-20 MHz); 3) Cvb returned to vdd instead of vss:
  0.0142 dB; 4) Cvb left out: the bias oscillates (tens of millivolts on vb near 50-100 MHz), the
  model refuses to fit a growing step response and prints no figure.
- Cause: the design does what it claims. IM3 is about -31 dBc at OP1dB - 6 dB; one dB of asymmetry
  needs a memory term near 6 % of the IM3 in quadrature, about 1.2 mV of gate baseband voltage at the
  tone spacing (the gain's sensitivity kg is about 1.4 /V), or some 10 ohm of reactance at the drain at
  baseband. Cvb holds vb's RF to millivolts, the gate draws almost no envelope current (design review
  R9), and the drain's baseband impedance is Ld's 8.5 ohm and the supply lead, with no reactance near
  the spacings. The slips above reach a hundredth of that.
- Not done: case 4 fails imd3_symmetry only by voiding the model (the loop bench's bias_pm sees the
  same oscillation); it is not planted as the model fault, which stays in signoff/pending with these
  figures. The design is not weakened so that a fault is caught.

### N27. An 11 MHz ripple in the bias's step response was the sampling, not the bias
- What failed: the first bias_envelope runs showed vb ringing at about 11 MHz, +-7 uV, undamped over
  1 us, which the tail fit read as a pole in the right half plane (scratch, schematic, tt).
- Cause: the deck wrote 5 ps steps, 81.6 a carrier cycle; each "cycle mean" averaged 82 samples and
  aliased the 2.45 GHz carrier to 2.45 GHz - 1/(82 x 5 ps) = 11 MHz. A run without RF showed no ripple.
- Fix: the model's transients (stage.sp, bias_envelope.sp) write 80 points a cycle (5.102 ps), as
  compress.sp does; the step response then settles to 2.5 uV with a -1.2 MHz pole, and a 250 ns run
  gives the same Hb(f) as a 1 us one (within 1 %).

### N28. The model bench's own compress run lost its inner probes on the extracted core
- What failed: the model bench at tt on the extracted core ended with `RHS "v(xcore.xcas.s1)"
  invalid` (signoff sim model --corner tt, 2026-12-23).
- Cause: the command runs the compress deck itself; signoff renames an inner probe x1.n to the flat
  net x1_n in the decks it runs, but not in a command's.
- Fix: the model renames xcore.A.B to xcore.A_B where the corner's cells hold the flat net A_B.

## Issue 12: the device voltage over the reference's range, the model fault, the amplifier's symbol

### N29. M2's device voltage passed 1.95 V with the reference at the top of its range (design review R24)
- What failed: with iref at 120 uA (the top of an untrimmed on-chip reference's 100 uA +- 20 %),
  M2's |Vds| over the 1 dB step at ff_cold was 2.0185 V against the project's 1.95 V (`signoff sim
  signoff/slodrive.toml compress --corner ff_cold --at iref=120u`, extracted core, the tree of commit 2d31137;
  1.9865 V on the schematic). The deck's reference had been fixed at 100 uA.
- Cause: two things move the same way. The stage current follows iref (replica mirror), so the
  swing at a given input and the 1 dB step rise with it. And vcas's divider takes a net 0.6 iref out
  of its node vs (MN2 sinks 3 iref, MP3 feeds 2.4 iref through MC), so vcas, and s1 with it, falls
  58 mV from 100 to 120 uA at ff_cold (schematic: 1.566 to 1.508 V); M2's Vds peaks where d is at
  its top and s1 at its bottom.
- Attempts (schematic, scratch netlists with Rt's length changed, 2026-12-24; device voltage at
  ff_cold 120 uA / OP1dB at ss_hot 100 uA): Rt L 25.62 (as built) 1.987 V / 5.51 dBm; L 22 1.916 /
  6.41; L 21 1.896 / -; L 20 1.877 / 6.75; L 19 1.859 / 6.89. Raising s1 also raises OP1dB at ss_hot,
  where M1's knee, not M2's, sets the compression. The limit is MP3, which feeds MC from vdd: at
  ss_hot with L 19 its Vsd is 0.232 V against a Vdsat of 0.242 V (triode); with L 20, 0.247 V against
  0.242 V at 100 uA, and 0.200 V against 0.219 V at 80 uA, where vcas is highest. In triode MP3's
  current falls and vcas falls with it, so the error limits itself; the stage current, set by the
  replica, does not move (16.50 mA at ss_hot either way).
- Fix: Rt from L 25.62 to 20 um (about 12.6 to 9.8 kohm): vs = 0.63 vdd - 6.2 kohm x 0.6 iref, s1
  0.11 V higher at every corner (0.52 V at ss_hot, 0.65 V at tt, 0.78 V at ff_cold, schematic,
  100 uA). In the layout only Rt's line changed; it moved 2.5 um right, because its vdd drop at the
  shorter length would have touched the pg and r drops (the script's check stopped it). Extracted
  (commit dd38479, `signoff sim ... compress --corner ff_cold --at iref=I`): device voltage 1.862 V
  at ff_cold with 120 uA, 1.738 V with 100 uA (1.841 V before), 1.570 V with 80 uA; OP1dB 7.07 dBm at
  ss_hot (6.03 dBm before). The other rows that the change can move, re-run at their tight corners,
  are in doc/datasheet.md ("Reference range and absolute-maximum input").

## Issue 12: the drawn core with its wiring's resistance (layout)

Resistances below are from signoff's RC netlist (`signoff sim sweeps/rc.toml ...`, netlists/
slodrive_core.spice), solved for equal current into every finger with the port node grounded
(scratch numpy, /tmp; for vcas, every Ccas terminal grounded as one node). S-parameters: `signoff sim
sweeps/rc.toml sparam` (RC) and `signoff sim signoff/slodrive.toml sparam` (C only), -j 2, --samples 0.

### N30. K below 1 on the RC extraction at ff_cold: M2's gates sat some 100 ohm from Ccas
- What failed: on the layout of a29bbab, k_min 0.962 at ff_cold on the RC extraction (C only 1.613;
  design review R23).
- Cause: vcas left the M2 rows by one drop at M2b's end strap and ran on the 0.5 um met2 track about
  330 um to Ccas: 105.5 ohm from Ccas to M2's gates. The same ff_cold deck with the vcas net's
  resistors scaled by 0.01 (scratch ngspice run of signoff's run.sp) gave k_min 3.44.
- Fix (layout only): a met2 bus with a via1 every 1 um over the M2 rows' facing gate bars and one over
  row 3's top bar, via2-via3 stacks to a 5.2 um met4 strip over the rows at every strap period, a met5
  sheet over it with a via4 every 3 um, and a met5 strap (16.8 um wide beyond the array) down into
  Ccas's signal bar: 2.84 ohm from Ccas to M2's gates. K on the RC extraction at the layout of b4817ac:
  tt 1.81, ss_cold 1.73, ss_hot 2.16, ff_cold 1.49, ff_hot 1.68 (C only 1.65, 1.58, 1.86, 1.40, 1.55).

### N31. The generator alternates the gate contacts at L 0.15 um
- What failed: at L 0.15 um the nfet generator contacts each finger at one end only, alternating
  (542 ohm a finger in the RC extraction, 4.53 of the 7.46 ohm from g to M1's gates; design review R26).
- Cause: `sky130::mos_draw` alternates below `min_allc` (0.26 um), where two 0.33 um poly heads do not
  fit at the 0.48 um pitch.
- Fix: the generator's own keys `min_allc 0.1 min_effl 0.25` for M1, M2, MR and MRC: both ends
  contacted at a 0.54 um pitch (heads 0.21 um apart), DRC clean. The array grew by 5 um and the row to
  its right moved by 5 um; there the drop check stopped the script (eight of the natives' drops would
  have touched the lower row's). The natives' drops got their own offsets along their buses and MD's
  source joins MF's source bus on met2 instead of dropping.
- Cost: the wider pitch (0.39 um of diffusion between gates, 0.33 before) and the g strip over M1
  lowered the C-only stage: S21 at tt 16.55 to 16.12 dB, S11 at tt -13.59 to -10.23 dB, K at ff_cold
  1.613 to 1.40 (C only, layouts of a29bbab and b4817ac).

### N32. First LVS after the redraw: vcas shorted to s1 and rs
- What failed: `signoff extract signoff/slodrive_core.toml slodrive_core`: 22 nets against 24, vcas,
  s1 and rs one net.
- Cause: M2a and MRC kept their end straps (met1, right end) while the gaps between M2a, MRC and M2b
  shrank to 0.31 um of diffusion spacing: each strap landed on the next device's first column.
- Fix: no end strap on M2a and MRC (their gate bars are joined across the row already); M2b keeps
  its strap, where vcas also drops to its track. LVS matched.

### N33. Gate and source resistance: targets below what 2 um fingers allow (not met)
- What failed: g to M1's gates 2.58 ohm (target 2; 7.46 at a29bbab) and vss to M1's sources 0.86 ohm
  (target 0.4; 0.96), layout of b4817ac.
- Cause: with the wiring's resistors (20 ohm or less) shorted, the solve still gives 2.26 ohm on g and
  0.70 ohm on vss: Magic puts about 271 ohm of poly and contact between a 2 um finger's gate and its
  two heads, and about 85 ohm of diffusion and licon to each source column, over 120 fingers. The
  source contacts' count is set by M1's total width, whatever the finger width.
- Tried: a g strip (met4) over M1 fed from Cin and at its middle on met5, 2x2-cut via stacks, the
  bottom gate buses fed at every strap period, the g pin moved onto the met4 where Lg joins (7.46 to
  3.45 to 2.58 ohm); two-cut via2 on every strap (0.94 to 0.86 ohm with the vss changes of N34).
- Not fixed here: g under 2 ohm asks for 1 um fingers (about 0.74 ohm of finger part), twice the
  array's length; vss under 0.4 ohm is not reached by any finger width.
- Not drawn: via1 along each whole source and drain column. Each row's S bus (met2) lies over the
  lower half of the columns and its D bus over the upper half, so via1 covers half of each column;
  whole-column via1 needs a met2 stripe a column with the buses moved to met3. With every wire shorted
  vss still reads 0.70 ohm of its 0.86 ohm, so no wiring change, this one included, reaches 0.4 ohm
  (`signoff/pending`, rc-via1-columns).

### N34. S21 on the RC extraction 3.5 dB below C only after the first cut (1.6 dB at the end; not met)
- What failed: at commit 53dcbd2, S21's least over 2.40-2.50 GHz was 12.72 dB at tt and 11.01 dB at
  ss_hot on the RC extraction against 16.18 and 14.63 dB on C only (target: within 1.0 dB).
- Cause, by elimination (scratch ngspice runs of signoff's tt run.sp, one net's resistors scaled by
  0.01): vss +1.37 dB, vb +0.76 dB, rfout +0.46 dB, s1 +0.15 dB, g +0.12 dB. vb's 1.2 um drop and
  strap between the pin (Lg's cold end) and Cvb, the 2 um and 1 um met4 rfout lines (about 15 ohm),
  and vss's return from the upper stacks (Cvdd, Cd) along the channel's 2 um strap.
- Fix: vb on a 10 um met5 column from Cvb's signal bar to the vb strap beside the pin; rfout on 5 um
  met4 with 3 um met5 over it; the vss spine 12 um wide; a met3 column from the upper stacks' vss
  sheet to the array's vss rail; the vss strap onto the spine through a via3 array; a met4 vdd strap.
  At b4817ac: 14.55 dB at tt, 12.90 dB at ss_hot on RC against 16.12 and 14.57 dB on C only (gaps
  1.57 and 1.67 dB).
- Not fixed: the same elimination at b4817ac (tt, 14.55 dB) gives vss +0.97 dB, of which the
  resistors on M1's 120 source terminals alone (diffusion and licon, N33) +0.60 dB; s1 +0.14, rfout
  +0.08, g +0.05, d +0.04 dB. With every wire ideal the gap would still be near 1 dB: the 1.0 dB
  target is missed.
- Recorded (`make rc-extraction`, record at 94a811a): 14.68 dB at tt and 13.20 dB at ss_hot on RC
  against 16.24 and 14.81 dB on C only, gaps 1.56 and 1.61 dB; K on RC 1.458-2.082 at the five
  corners; g 2.581 ohm and vss 0.860 ohm by `python3 -m slodrive.wireres`. Listed in `signoff/pending`
  (rc-gate-resistance, rc-source-resistance, rc-s21-gap).

### N35. The gate-bias impedance on the RC extraction above 20 ohm at ss_hot
- What failed: zbias at ss_hot on the RC extraction, 21.47 ohm at 53dcbd2 (21.57 at a29bbab; limit
  25, target 20).
- Cause, by elimination on signoff's zbias run.sp at ss_hot: vss -3.4 ohm, vdd -3.2 ohm, vbf -0.9 ohm.
  The follower's shunt MS returned to the array's vss rail through one 0.46 um drop from the vss
  strap, and the PMOS mirror's sources met vdd along the 0.5 um vdd track.
- Fix: the vss strap onto the vss spine (via3 array), a met4 vdd strap over the upper row's vdd drops
  with a via3 on each. zbias at ss_hot on the RC extraction 18.98 ohm (b4817ac).

## Issue 12: the drawn core with its wiring's resistance (records)

### N36. The RC compress transient did not end: ngspice's default solver on the RC netlist
- What failed: `make rc-extraction` ran compress on the RC extraction for more than 120 minutes a
  corner without ending (design review R27; doc/runs/rc_extraction.txt at d9ebd76), so OP1dB with the
  wiring's resistance was never measured.
- Cause: the RC netlist adds 3,199 wiring nodes and 12,359 resistors to the same 849 devices
  (layout of d9ebd76); Magic's extresist writes each contact group as a full mesh, 1,337 of the
  resistors above 1 Mohm beside paths of ohms. ngspice's default solver (Sparse 1.3) spends its time
  in the matrix: a 60 ns piece of the deck (tt, scratch run of the run folder's own deck and start-up
  file, 2026-12-24) had not ended after 660 s on Sparse, and took 210 s on KLU. The C-only netlist
  takes about 7 minutes for the whole 600 ns.
- Fix: sweeps/rc.toml runs both extractions on KLU (`[spice] options = "klu"`; no bench there runs
  .noise, which KLU breaks), and the record runs the compress deck on a shorter staircase for both
  extractions, beside CI's full C-only staircase (design review R27's second remedy): first 18 steps
  from -18 dBm (380 ns), then 21 steps from -21 dBm (440 ns), which on C only reads OP1dB 0.11 dB (tt)
  and 0.08 dB (ss_hot) above CI's full staircase where the first read 0.24 and 0.22 dB (its three
  small-signal steps sat close enough to IP1dB to compress 0.08-0.09 dB). The deck's defaults stay
  CI's staircase (first_dbm -25, nsteps 29): CI's compress bench
  gives 8.4066 and 6.0282 dBm at tt and ss_hot again. On C only at tt, KLU gives Sparse's sparam and
  zbias figures to every printed digit (S and Y within 2e-5 relative); at ss_hot its zbias reads
  15.701 ohm against Sparse's 15.733. No element of the RC network is reduced: dropping the resistors
  above 1 Mohm would move the port-to-finger resistances by at most 0.00003 ohm (above 10 kohm, 0.1
  ohm), but the solver and the staircase were enough.
- Then (`make rc-extraction`, layout of d9ebd76, 2026-12-24, the record at b6a78cf): the RC compress
  at tt and ss_hot side by side in 1691 s wall (1963 s for the 380 ns staircase, with more jobs beside
  it); OP1dB on RC 4.33 dBm at tt and 0.68 dBm at ss_hot (C only on the same staircase 8.51 and 6.11
  dBm, CI's full staircase 8.41 and 6.03 dBm). The ss_hot target (4 dBm) is missed on that layout,
  with S21, zbias, K at ff_cold and both wiring resistances: the layout's fix, not the record's.
- On the redrawn core (`make rc-extraction`, record at 94a811a, runs on the layout of 762e2cd, staircase
  of 21 steps from -21 dBm, which reads 0.07 dB above CI's full staircase on C only): OP1dB on RC 7.42
  dBm at tt and 5.24 dBm at ss_hot (C only 8.60 and 7.02), both targets met; the RC compress 2603 s
  for both corners side by side, 17,946 resistors in the core.

### N37. signoff refused the compress deck's new parameters as unused
- What failed: `signoff sim sweeps/rc.toml compress --at nsteps=2` stopped with "the deck of bench
  compress never uses {nsteps}" while the deck did use it, in `.csparam tstop={(1 + nsteps)*20n}`,
  and then `{first_dbm}` in `.param env_scale={pwr(10, (first_dbm + 25)/20)}`.
- Cause: signoff looks for the name in the deck's expressions, where it reads a `.param` value only up
  to its first space, and reads no `.csparam` line at all.
- Fix: the expressions written without spaces, and the control block's stop time taken from a
  `.param` (`.param tstop_s={(1+nsteps)*20n}`, `.csparam tstop={tstop_s}`); ngspice resolves every
  `.param` before it substitutes, so signoff's own `.param nsteps=...` after the deck still wins (a
  scratch deck with the same order printed the overridden stop time).

### N38. Design note N22's 2.2 ohm from vss to M1's sources could not be reproduced
- What failed: N22 gives 2.2 ohm from vss to M1's sources and 7.5 ohm from g to M1's gates after its
  fix, without its method; design review R26 found 0.96 ohm and 7.46 ohm on the same layout, solved for
  equal current into every finger.
- Cause: the method. `python3 -m slodrive.wireres` on the RC netlist of `signoff sim sweeps/rc.toml
  zbias --corner tt` (layout of d9ebd76, 2026-12-24): equal current into each of the 120 fingers
  gives 0.9634 ohm (vss) and 7.463 ohm (g), as R26; all 120 finger nodes tied together gives 0.9630
  and 7.181 ohm; one finger alone 47-93 ohm (vss) and 544-555 ohm (g, the one-ended poly contact),
  whose mean over 120 is 0.41 ohm and 4.57 ohm. None of these gives 2.2 ohm: N22's figure stands
  unexplained and is superseded by the method in slodrive/wireres.py, which the RC record prints.

### N39. The replica's stress environment differs from M1's (design review R25), unseen by sign-off
- What failed: nothing in sign-off can see it. With the drawn geometry's sa, sb and sd on the gain
  array's schematic devices (`make replica-lod`, layout of d9ebd76, 2026-12-24), the core's idle supply
  current rises from 16.596 to 17.910 mA at tt (+7.9 %) and from 16.486 to 17.607 mA at ss_hot (+6.8 %),
  against 16.612 and 16.410 mA on sign-off's C-only extraction; design review R25 found the stage
  current 14.34 -> 15.42 mA at ss_hot.
- Cause: every part of the array is a generator cell of its own diffusion ending 0.31 um past its outer
  gates (sd 0.33 um). BSIM4 averages the stress over the fingers: for M1's and M2's 60-finger rows the
  single-finger equivalent sa and sb are 5.62 um, for the 6-finger MR and MRC 0.95 um (the kit's saref
  is 3 um), so the replica's threshold and mobility move against M1's and the mirror ratio with them.
  Magic's extraction writes no sa or sb, so the kit's stress terms never act in sign-off's netlists.
- How it is recorded: `python3 -m slodrive.lod annotate` splits each of M1, M2, MR and MRC in the drawn
  core's schematic netlist into its drawn parts (one instance a diffusion, on the same nodes, each with
  its nf and W = nf x 2 um) and gives each part its sa, sb, sd from a parts list (LAYOUTNAME
  SCHEMATIC_DEVICE nf sa sb sd); the same split with sa = sb = sd = 0 is the reference, so the two
  netlists differ in the annotation alone (the split alone moves nothing: 16.5965 against 16.5965 mA
  at tt on the unsplit schematic). The core bench runs on both as schematics through sweeps/lod.toml.
  The list comes from `make layout` (build/layout/lod.txt) once the layout writes it; until then
  tests/cases/lod.txt, read off the generator's cells for the layout of d9ebd76.
- Fix (layout, design note N31's redraw): MR abutted into M1's diffusion between M1a and M1b, sharing
  their vss source columns, so that its fingers lie 32.7 um from either end of the one diffusion, and
  M1's halves reach 36 um past their inner ends; MRC shares no net with M2 and stays an island with
  M2's own diffusion ends (sa = sb = 0.34 um both). `make layout` writes the drawn sa, sb, sd
  (build/layout/lod.txt).
- Then (`make replica-lod`, commit 42ff973, doc/runs/replica_lod.txt): the drawn stress moves the core's
  idle current from 16.612 to 16.619 mA at tt (+0.04 %) and from 16.484 to 16.499 mA at ss_hot
  (+0.09 %), where it moved +7.9 % and +6.8 %. Booked as the remaining error of the replica's
  stress: 0.1 % of the stage current. MRC's equivalent sa (1.05 um against M2's 6.23 um) is left:
  MRC sets MR's drain voltage, not a current, and the record shows it moves nothing that counts.

## Issue 12: what the CI run of the redrawn core showed

### N40. The IMD3 asymmetry doubled with the redrawn gain array (no limit missed; cause not isolated)
- What was seen: the CI run of commit 0edd2b6 (extracted core, C only) gives the model's greatest
  upper-less-lower IMD3 magnitude over 100 kHz-20 MHz 0.094-0.103 dB at the five corners, and the
  transistors' at 20 MHz 0.077-0.089 dB, where the CI runs before this issue gave 0.042-0.054 and
  0.039-0.049 dB (limit 1 dB). Rt's change alone did not do it: the model bench at ss_hot after it, on
  the old gain array (design note N29's runs, commit 1eb2412), gave 0.0525 dB against 0.0487 before.
- Cause: not isolated in this issue. The redraw moved the C-only stage itself (S21 16.55 to 16.24 dB
  at tt, K 1.613 to 1.337 at ff_cold: the 0.54 um pitch's longer columns, the g and vcas strips over
  the array), and the model, fitted to block simulations of the same extraction, follows the
  transistors (model_gain 0.021 dB); which of the new capacitances sets the larger asymmetry was not
  run down.
- Fix: none needed for the limit (ten times inside it); a run of the asymmetry deck with the g strip's
  and the vcas strap's capacitance removed one at a time is the next step, if the margin matters.

## Issue 13: Slodrive HV, first whole circuit

Figures in NA1-NA5 are from schematic netlists of the RF path's sheets (xschem/slodrive_hv_cascode,
_mimnet, _lmatch_in, _lmatch_out) with a designer's scratch stand-in for slodrive_hv_bias, which was
not built yet: vb from a 1:32 diode replica of M1 fed by an ideal current through an ideal follower
and 15 ohm, vcas from 0.6 V plus a 1:32 diode replica of M2 through 200 ohm (I(M1) 35.7 mA at tt,
34.8 at ff_cold, 36.3 at ss_hot; s1 0.64, 0.65, 0.63 V). The decks were the product's sparam,
function and compress decks with the variant's names (the compress staircase from -15 dBm, 29 steps,
the post's --first-dbm -15), run by `signoff sim` on a scratch configuration, 2026-12-24. Figures
from other configurations of the block are from scratch ngspice runs of the same sparam deck.

### NA1. S21 above the gain ceiling at ff_cold with a 150 ohm Rq (design review HV2)
- What failed: with Rq 150 ohm (5.73 x 1.5), Cin 0.8 pF, Lg 2.5 nH and Ld 3.5 nH, S21 over the
  band was 21.4-21.7 dB at ff_cold (ceiling 20 dB), 20.8 dB at tt, and S11 -7.2 dB at ff_cold.
- Cause: the gain goes with the parallel resistance at g; with 150 ohm and Lg's loss it stays near
  130 ohm. A grid over Rq, Cin and Lg at tt showed the matched gain still near 19 dB at Rq 71 ohm.
- Fix: Rq 60 ohm (two 5.73 x 1 in parallel), which leaves the parallel R at g near 50 ohm, so Cin
  mainly blocks DC and trims the match: Cin 2.7 pF (2 x 26 x 26), Lg 2.8 nH. S21 18.52-18.60 dB at tt,
  19.35-19.43 dB at ff_cold (0.57 dB under the ceiling), 17.54-17.61 dB at ss_hot; S11 -23.6 dB at
  tt, -16.0 dB at ff_cold, -26.2 dB at ss_hot. The margin to 20 dB at ff_cold is thin; the drawn
  core's wiring will take some gain off.

### NA2. K below 1 without output damping; the product's damping loads d in band
- What failed: with the gain ceiling met and no damping at d, K fell to 0.38 at 8.5 GHz (tt), 0.23
  at 10 GHz (ff_cold) and 0.60 at 7.5 GHz (ss_hot), with 125 fF from d to s1 (HV2).
- Cause: M2's d-s1 coupling returns d's swing to s1, where M2 (common gate) amplifies it back to d:
  a negative output conductance above about 7 GHz.
- Fix: Csn1 - Rsn - Csn2 from d to vss, Rsn 150 ohm (5.73 x 1.5), its capacitor a series pair of
  12 x 12 MIMs (0.15 pF together), their middle held at vdd/2 through Rbs (about 100 kohm) from the
  Cout pair's middle (NA5), so that each MIM takes half of d's DC and swing. A sweep at ff_cold
  (Rsn 100, 150, 200 ohm; arms 8, 10, 12 um) gave K 0.67-1.15 with 8-10 um arms and 1.81-1.93 with
  12 um; Rsn 150 ohm gave the most (1.93). K least over 10 MHz-10 GHz: 2.363 at tt (9.9 GHz),
  1.928 at ff_cold (10 GHz, the sweep's end), 2.830 at ss_hot. In band the branch is a 1.43 kohm
  shunt at tt: 0.17 dB of the output match loss (the product's 100 ohm with 0.21 pF, tried first,
  gave K 2.64 at ff_cold but loaded d harder).

### NA3. Ld 3.5 nH left d detuned
- What failed: with Ld 3.5 nH the admittance at d, stage biased, was +2.9 mS at 2.45 GHz (tt,
  capacitive), and S22 about -3.7 dB.
- Cause: M2's drain (1280 um of 5 V device), the wire load and the damping put about 0.6 pF at d,
  more than the plan's 3.5 nH tunes together with Cout's shunt part.
- Fix: Ld 3.2 nH with Cout 2.38 pF: +0.05 mS at d (tt). Its shunt loss is 497 ohm (Q 10).

### NA4. OP1dB below the plan's budgets: M1's knee at s1 sets the compression (not met in the RF path)
- What failed: OP1dB 14.52 dBm at tt (budget 14.5, met by 0.02 dB), 13.26 dBm at ss_hot (budget
  13.5; limit 13), 15.60 dBm at ff_cold, with Cout 2.38 pF (R_L 64.8 ohm at tt); with Cout 2.55 pF
  (R_L 62.9 ohm) 14.44 and 13.20 dBm.
- Cause: at ss_hot's 1 dB step (-3 dBm in, 13.3 dBm out) d swings only 1.32-4.56 V, inside its
  range, while s1 falls to 0.33 V at the current's crest with g at 1.27 V: M1 leaves saturation.
  s1 swings 0.33-0.95 V about its 0.63 V because M2 (fixed at 1280/0.5) needs 0.3 V more Vgs for the
  crest current. R_L moves it little: Cout about 2.22 pF (3 x 27 x 27 an arm, R_L about 67 ohm,
  Ld not retuned) gave 13.27 dBm at ss_hot, 14.53 at tt.
- What moves it: s1. With the stand-in's vcas raised so that s1 sits near 0.78 V at ss_hot and
  I(M1) held at 35.9 mA (its reference current lowered), OP1dB at ss_hot was 14.28 dBm. s1 is the
  bias's (vcas = s1 + Vgs(M2)); the interface's 0.5-0.7 V window would need its top end or more at
  ss_hot, with M1's voltage at ff_cold checked (M1's greatest |V| at the 1 dB step was 1.19 V at
  ff_cold with s1 at 0.65 V). A wider M2 would lower s1's swing but changes the replica. Left to
  the bias and the lead; not fixed here.

### NA5. The Cout pair's middle node has no DC path
- What failed: two MIMs in series (Cout, design review HV3's split of up to 4.7 V) leave their
  middle floating at DC: the split of d's 3.1 V between them would be set by the dielectrics'
  leakage, not halved.
- Fix: Rco1 and Rco2 (0.35 x 50, about 50 kohm each) from vdd and vss hold the middle dco at vdd/2
  (33 uA from vdd); at 2.45 GHz their 25 kohm is negligible beside Cout's 27 ohm. The damping's
  pair (NA2) takes its middle from dco through Rbs. At the 1 dB step at ff_cold (-2 dBm in; a
  scratch rerun of that compress run with dco, dsn and dsm saved) d reaches 5.56 V, and the greatest
  voltage across one MIM is 2.15 V (Cout1), 2.33 V (Cout2), 2.66 V (Csn1), 2.82 V (Csn2), inside
  the 5 V rating.

### NB1. The variant's follower loop: 41 deg of phase margin in the first cut
- What failed: the first cut of slodrive_hv_bias (the product's follower with 5 V devices: MP2 L 1
  W 120 for 0.6 mA into X, MFC as wide as MF, W 120, Cls 30 x 30, Rc about 12 kohm) gave a bias-loop
  phase margin of 40.6 deg at tt, crossing at 130 MHz (limit 45, budget near 60), with the
  gate-bias impedance at 6.7 ohm (schematic, scratch `signoff sim` of the loop and zbias decks with
  the variant's names, on stand-in cascode and MIM cells of the plan's sizes, Cvb about 182 pF,
  2026-12-24, on the tree of commit f11ef26 with the new sheet).
- Cause: the follower's second pole, at X and at m (MF's drain), is low: MP2 at L 1 puts a large
  drain capacitance on X, and MF and its cascode MFC at 5 uA/um are wide. Less current makes it
  worse (MP2 W 80: 35.3 deg), since the pole at m is MFC's gm over its capacitance.
- Attempts (same runs, tt; phase margin / zbias): MP2 W 180 at L 1: 51.1 deg / 7.1 ohm (bias current
  over its budget); Cc 20 x 20: 36.6 / 6.6; Cc 6 x 6: 42.6 / 6.6; Cls 15 x 15: 45.7 / 7.9; MP2 at
  L 0.5 W 60: 57.5 / 8.4 (0.8 mA, bias block 2.54 mA, over 2.5); MP2 L 0.5 W 40 with MFC W 60:
  53.6 / 9.3; then Cls swept over 20, 16, 15, 12, 8 and 5 um at five corners.
- Fix: MP2 at L 0.5 W 40 (about 0.55 mA; its ratio to MP0 at L 1 is not exact), MFC W 60, Cls
  8 x 8 (about 0.15 pF), with Rc as in NB2: phase margin 58.1 deg at ff_cold to 68.6 deg at ss_hot
  (63.0 at tt), zbias 8.9-15.0 ohm, at five corners (same runs).

### NB2. The gate-bias impedance at 18 ohm at ff_hot: the follower at the edge of triode
- What failed: with NB1's first mend (Cls 16 x 16, Rc about 12 kohm) zbias was 18.1 ohm at ff_hot
  against 10.8 ohm at tt (budget 20, limit 25; same scratch runs).
- Cause: MF's Vds is 25 uA x Rc less the extra Vgs of MFC, which runs at twice MD's density: 0.15 V
  at ff_hot, where MF's saturation voltage is about that, so its output resistance and the
  follower's gain fell.
- Fix: Rc from L 24.5 to 40 (about 19 kohm): Vds(MF) 0.32 V at tt; zbias at ff_hot 15.0 ohm with
  Cls 8 x 8 (nominal; worst of 30 mismatch samples 15.6 ohm), the worst of the five corners.

### NC1. A `save` command in .control drops the deck's .save lines, and a .save of an absent net is silent
- What failed: the variant's compress and startup decks must keep the drain, gate and source nets of
  every MOS, from .save lines that make writes (build/hv/BENCH.devices.save, `python3 -m
  slodrive.devices saves`) and the deck includes. With the product's `save ...` command in .control
  beside them, ngspice 45 wrote only the command's vectors: the included .save lines were gone. And a
  .save of a name that is no node (a subcircuit's port spelt as its inner name, x1.q where the net is
  the parent's) is dropped with no message.
- Cause: in ngspice a `save` command replaces the netlist's .save list; a .save of an unknown vector
  is ignored.
- Fix: the compress and startup decks save with .save lines (the same nets as before), which add up
  with the included ones. slodrive.devices names every net as ngspice does (a port takes its parent's
  net, an inner net its instance path, ground 0), and the posts fail when a device's net is missing
  from the raw file rather than judging fewer devices.

### NC2. Writing the whole plot made the compress post's `vsup` ambiguous
- What failed: with `write compress.raw` of the whole linearized plot (so that the device nets go with
  the named vectors), the variant's compress post exited 1: "vector 'vsup' is ambiguous (v(vsup),
  i(vsup))" (signoff sim signoff/slodrive_hv.toml compress --corner tt, stand-in cells).
- Cause: the plot holds the node vsup and the supply source's branch current, which `write` spells
  i(vsup); the reader takes either spelling of a name.
- Fix: the deck drops the branch current (`unlet vsup#branch`) once idd holds it, before `write`.

### NC3. The product's compress deck cannot include a generated file
- What failed (found before it ran): the model bench (slodrive.model) runs benches/compress.sp itself
  in its run folder, replacing only the include of ../spice/slodrive.spice; any other relative
  .include stays, and ngspice 45 stops on an include it cannot find ("Could not find include file",
  fatal error, exit 1). A generated .save include in the product's deck would have voided the model
  bench's compress run at tt and with it the product's model_gain row.
- Fix: the derivation (mk/hv.mk, `python3 -m slodrive.derive --saves`) adds the include of the device
  saves to the variant's compress and startup decks only. The product's decks keep no device list;
  the product's row device_voltage keeps compress.vmax_v (M1 and M2) and its posts print no split
  figure (its configuration passes no --devices). Both decks are still one text: the derivation adds
  one line after the last .include.

Figures in ND1-ND3 are from `signoff sim signoff/slodrive_hv.toml BENCH` at the five sign-off corners on
the schematic leaves (xschem/slodrive_hv_*.sch, the variant's derived decks, CI's compress staircase of
24 steps of 12 ns from -20 dBm), 2026-12-24; attempts on scratch copies of the tree with one size
changed, the adopted one on commit a2996cd (every figure here that the CI runs of cf99224 and becb6f6
also print, they print the same; the operating points of ND2 are scratch .op runs of the function deck).

### ND1. The gain peaks at ss_cold, not at ff_cold where the plan holds its ceiling
- What failed: nothing failed, but the row s21_ceiling, held at ff_cold alone as the plan reads
  (design review HV2), would not judge the corner of most gain: S21 greatest over the band 19.57 dB at
  ss_cold against 19.47 dB at ff_cold (18.62 at tt, 17.65 at ss_hot, 18.14 at ff_hot).
- Cause: the gain follows M1's gm at its bias, and the replica holds I(M1) near 36-39 mA at every
  corner; cold devices have the most gm at a given current, and the ss corner's 3.135 V supply takes
  little off it. K is least at ff_cold (1.94) as the plan expects; the gain is not.
- Fix: s21_ceiling is judged at every corner (the sparam bench runs there for s21, s11 and k anyway),
  so the ceiling holds where the gain peaks. The margin is 0.43 dB at ss_cold; the drawn core's wiring
  will take some gain off.

### ND2. OP1dB at ss_hot under the plan's budget: s1 too low for M1 at the 1 dB step (NA4's fix)
- What failed: with the bias sheet's first cut (Rb 1.41 x 5.2, about 1.48 kohm; s1 0.596 V at tt,
  0.632 V at ss_hot, 0.556 V at ff_cold), OP1dB was 13.99 dBm at tt (budget 14.5) and 13.05 dBm at
  ss_hot (budget 13.5, limit 13: met by 0.05 dB); PAE 18.9 % and 16.6 %.
- Cause: as in NA4, M1 leaves saturation at the current's crest: s1 swings down to about 0.3 V while
  d still has room. s1 is set by the bias: vs from MC's 275 uA into Rb with Rt's vdd-tracking part,
  s1 one replica Vgs above it.
- Attempts (compress at tt and ss_hot; OP1dB tt / ss_hot, s1 at tt / ss_hot / ff_cold): Rb L 5.72
  (about 1.6 kohm): 14.39 / 13.48 dBm, s1 0.636 / 0.674 / 0.593 V; Rb L 6.0 (about 1.66 kohm):
  14.57 / 13.66 dBm, s1 0.657 / 0.696 / 0.612 V.
- Fix: Rb 1.41 x 6.0. At the five corners: OP1dB 14.57 (tt), 14.87 (ss_cold), 13.66 (ss_hot), 15.47
  (ff_cold), 13.95 dBm (ff_hot); PAE 17.3-24.5 %; thin devices at most 1.28 V and 5 V devices at most
  4.65 V (ff_cold) at the 1 dB step. I(M1) and DC power did not move (124.96 mW at tt). The
  gate-bias impedance is 12.2 ohm at tt and 15.2 ohm at ss_hot, the worst corner; the worst of 150
  mismatch samples is 15.8 ohm at ff_hot (budget 20, limit 25); bias-loop phase margin 58.3 deg at
  ff_cold, 63.2 at tt.
- Left outside the plan's interface: s1 is 0.612-0.696 V at the five corners with their supplies, in
  the 0.5-0.7 V window, but at ss_hot with 3.465 V (a supply the sign-off corners do not pair with ss)
  it is 0.735 V, 0.716 V at 3.3 V (scratch .op of the function deck). vcas is 1.85-2.07 V (plan
  1.84-2.0 V): Vgs(M2) is 1.24-1.38 V as planned, and s1 is higher. The window's top was set for the
  knee at d; at this R_L the knee is not what compresses first (NA4), so the window's top is the
  interface's to move in the variant's next issue, with M1's voltage at ff_cold (1.20 V at its 1 dB
  step) checked there.

### ND3. The scratch checks at ff_cold and ss_hot (issue 13, section 5)
- sparam: K least over 10 MHz-10 GHz 1.936 at ff_cold and 2.812 at ss_hot (the plan's budget 1.2;
  2.357 at tt); S21 19.39-19.47 dB at ff_cold and 17.58-17.65 dB at ss_hot; S11 -16.0 and -26.3 dB.
- function: gain 19.42 dB at ff_cold and 17.61 dB at ss_hot; DC power 134.0 and 115.7 mW (136.7 mW
  at ff_hot, over the 135 mW that the plan budgets at tt: the fast corner's 3.465 V supply).
- compress: OP1dB 15.47 dBm at ff_cold and 13.66 dBm at ss_hot (ND2); nothing failed at either
  corner. The corners are closed in the variant's next issue.

### ND4. CI had room for one product only (design review R29); what the shorter staircase moved
- What failed: CI took 1228 s for the product alone (issue 12's run), most of it the compress
  transients (29 steps of 20 ns from -25 dBm, 600 ns), and the variant adds its own rows.
- Fix: every compress run of CI on a staircase of 24 steps of 12 ns from -20 dBm (308 ns), where
  the model's comparison starts (mk/staircase.mk). `make staircase-study` (doc/runs/staircase_study.txt,
  commit d8724a6, extracted core, C only, the five corners and ff_cold with 120 uA; 479 s for the
  five corners on 12 ns steps against 857 s on 20 ns, JOBS=4) judged steps of 12 ns against 20 ns
  from the same start: 30 of 30 figures within tolerances fixed before it ran (OP1dB within
  0.005 dB, device voltage within 0.0004 V).
- What the start at -20 dBm moved (the same record, unjudged, against the old staircase's record of
  the same netlists): the small-signal gain read at the first steps is 0.036-0.049 dB lower, so
  the 1 dB point comes 0.11-0.19 dB later in input: OP1dB +0.08 to +0.15 dB (ss_hot 6.96 to
  7.05 dBm), PAE +0.3 to +0.6 points: the gain at -20 dBm is already some 0.04 dB below the gain
  at -25 dBm, so the new staircase reads OP1dB up to 0.15 dB higher than the old one. At ff_cold
  with 120 uA the 1 dB step moves from -7 to -6 dBm, so the row device_voltage_iref now reads
  1.937 V (was 1.894 V; limit 1.95 V): the same step that the
  README's absolute-maximum input of -6 dBm already names. No limit moved, no row was dropped or
  moved to fewer corners; the margin of device_voltage_iref is 13 mV.

## Issue 17: Slodrive HV over the reference's range, its crossings and mismatch

Figures in NF1-NF5 are from `signoff sim signoff/slodrive_hv.toml BENCH --corner C` on the schematic
leaves (the variant's derived decks, CI's compress staircase from -18 dBm), 2026-12-24, on commit
7d67ce2 (the rows of design review HV5), the attempts each with one size changed in the working tree
of that commit and then restored; s1 and vcas read from the compress runs' raw files at 19 ns, before
the first RF step. The crossings' figures are those of doc/runs/crossings_hv.txt.

### NF1. OP1dB at ss_hot with 80 uA: 12.09 dBm (limit 13); the bias takes s1 down with iref
- What failed: the row op1db_iref, 12.087 dBm at ss_hot with 80 uA (13.655 dBm with 100 uA, 14.695
  with 120 uA). At ff_cold with 120 uA the other range rows are met: K 1.891, thin devices 1.224 V,
  5 V devices 4.746 V at the 1 dB step.
- Cause: the stage current and s1 both follow iref. Supply current at tt is 30.65, 37.87 and
  44.95 mA with 80, 100 and 120 uA (function): 0.358 mA a uA, all but about 2 mA of it proportional.
  vcas is 1.910, 2.069 and 2.214 V at ss_hot and s1 0.613, 0.696 and 0.771 V (MC's current into Rb,
  which sets vs and with it s1, is mirrored from iref), and s1 is what compresses the stage (M1 leaves saturation at the current's
  crest, notes NA4, ND2: s1 0.06 V higher gave 0.6 dB there). At 80 uA both the crest current and
  s1's room fall. The load line is not the first limit: at the 1 dB step with 80 uA the 5 V devices
  reach only 3.52 V (d's room is larger than its swing); NF3 shows what a higher R_L gives.
- Attempts: NF2, NF3, NF4. Fix: not found in the cascode, the MIM network or the match; the row is
  pending. The place is the bias: s1 (vs) set by a current that does not follow iref (see NF4).

### NF2. Attempt 1: M2 at the plan's top width, W 1400 (nf 140) against 1280
- Why: s1 = vcas - Vgs(M2), and vcas comes from the replica MRC at M2's 1:32 density; a wider M2
  runs at a lower density, so its Vgs falls and s1 rises, and s1 swings less at the crest.
- Figures: OP1dB at ss_hot 12.377 dBm with 80 uA (+0.29 dB), 13.906 dBm with 100 uA (+0.25 dB); s1
  0.630 V with 80 uA, 0.715 V with 100 uA (+0.017, +0.019 V). Short of 13 dBm by 0.62 dB.
- Not adopted: 0.29 dB does not close the row, and M2 beyond 1:32 of MRC moves the replica's ratio
  (the sheet's own note) and widens M2's d-s1 coupling, on which K depends steeply (HV6).

### NF3. Attempt 2: a higher load line, Cout arms 3 x 26 x 26 (with attempt 1)
- Why: at 80 uA the crest current is closer to the stage's DC current than the drain's swing is to
  its room, so a higher R_L gives more power for the same current: Cout 2.38 to 2.05 pF moves R_L
  from about 65 to about 70 ohm (50 ohm through Cout's series reactance, Ld not retuned).
- Figures: OP1dB at ss_hot 12.472 dBm with 80 uA (+0.10 dB over attempt 1), 13.958 dBm with 100 uA;
  S21 at ss_cold greatest 19.75 dB (s21_ceiling 20: 0.25 dB of margin, was 0.52 dB).
- Not adopted: 0.10 dB, bought with a third of the gain ceiling's margin; the crossings already miss
  the ceiling (NF5).

### NF4. Attempt 3: more current within the DC power limit, M1 W 640 (nf 320) against 576 (with 1, 2)
- Why: the stage current is set by M1 against the 1:32 replica, so a wider M1 takes 11 % more current
  at every iref, within 150 mW at tt with 100 uA (125.0 mW before).
- Figures: OP1dB at ss_hot 12.790 dBm with 80 uA, 14.188 dBm with 100 uA; DC power at tt 137.8 mW
  with 100 uA, 163.6 mW with 120 uA; gain at tt 19.55 dB (function; 18.57 dB before), so the gain
  ceiling would need Rq lowered; s1 0.609 V with 80 uA.
- Not adopted: still 0.21 dB short, and it spends the DC power margin and the gain ceiling.
- What would close it (the bias sheet, not changed here): s1 set by a current that does not follow
  iref, e.g. Rb fed from a reference of its own (a resistor-defined current, ratioed to Rb so that
  the resistors' corner cancels too: the crossing with passives low loses 0.1 V of s1, NF5). With
  s1 held at its 100 uA value at 80 uA (0.083 V more), notes ND2 and NA4 give about 0.6-0.8 dB (an
  estimate from their slopes, not run), to about 12.7-12.9 dBm at ss_hot; the window's top is free (thin devices at most 1.325 V with 120 uA at
  every crossing, limit 1.95 V). The rest needs a part of the stage current that does not follow
  iref: to keep 91 % of the 100 uA current at 80 uA (13 dBm at ss_hot, design review HV5), about
  55 % of it must be fixed (an estimate from design review HV5's 91 uA, not run), which puts 120 uA
  at about 109 % (some 136 mW at tt).

### NF5. The crossings on 3.135/3.465 V: the gain ceiling, and OP1dB with passives low
- What failed (make crossings-hv): s21_ceiling 20.41 dB at ff, -40 C, 3.465 V, passives high (the
  sign-off corners pair ff with passives low: 19.48 dB at ff_cold); op1db 12.67 dBm at ss, 85 C,
  3.135 V, passives low (13.66 dBm at ss_hot, passives high); op1db_iref with 80 uA at six
  crossings, least 11.11 dBm at the same one. Mismatch (make mismatch-hv): every row met.
- Cause: both are the poly resistors. Rq (res_high_po) sets the gain at g, and high resistors with
  fast, cold devices raise it past the ceiling. Rb (res_high_po) sets s1 from a current: low
  resistors put s1 at 0.589 V (0.524 V with 80 uA) against 0.696 V at ss_hot.
- Fix: not made here (pending). s1 ratioed to resistors of one kind (NF4) removes the second; the
  first needs Rq or the input match re-sized for the ceiling at passives high, its cost in S21 and
  S11 at ss_hot checked.

## Issue 17: Slodrive HV's drawn core, M2's array first

Figures below: M2's array from `make hv-m2-coupling` (layout/slodrive_hv_core.tcl, cell slodrive_hv_m2,
Magic's C-only flat extraction; record doc/runs/hv_m2_coupling.txt of commit f731213, extracted), and
`signoff sim signoff/slodrive_hv.toml sparam --corner C -j 1` on the schematic leaves with the sheet's
Cds1 at the extracted value (the sheet of commit 534a55b), 2026-12-24 (schematic).

### NG1. M2's d-s1 coupling: an estimate that K hung on, drawn and extracted first
- What failed: nothing yet, but K at ff_cold hung on a guess (design review HV6 quotes, on the
  schematic: 1.94 with the sheet's 125 fF, 1.22 with 170 fF, 0.83 with 200 fF).
- Cause: the 125 fF was the product's figure carried over to an M2 2.7 times wider; no array was drawn.
- Fix: M2's array drawn first with d and s1 apart: s1 strapped on met2 over the fingers' lower third, d
  on met3 over their upper third, a vss met2 and met3 strip over the middle third tied to a tap column
  beside each of the four 32-finger groups; each net's metal touches only its own columns in its own
  third. Extracted: 61.45 fF between d and s1 (beside it 48.8 fF d-vcas, 46.9 fF s1-vcas, 27.9 fF
  d-vss, 29.6 fF s1-vss); Magic's DRC (drc(full)) and KLayout's (the kit's sky130A_mr.drc, 236 rules)
  0 errors. The sheet's Cds1 is now 61.5 fF: k_min 3.14 at ff_cold (was 1.94), 3.90 at tt, 3.69 at
  ss_cold; s21_ceiling 19.39 dB at ff_cold, 19.49 dB at ss_cold (limit 20); S21 least in band 18.46 dB
  at tt. How much of the gain over the product's way of strapping (both buses over every finger) the
  thirds buy was not measured.
- Not yet in the figure: what the rest adds once drawn (d's run to Cout, s1's link to M1, the replica
  MRC beside M2); vcas is joined on li only along the fingers' ends. The coupling is read again on the
  whole core's extraction.

## Issue 17: switch-on overshoot (design review HV7)

### NE1. Nothing judged the switch-on; the new rows miss in both products
- What failed: the stage current at power-on and at re-enable overshoots its settled value, and no
  row read it. The new rows (startup_peak_ratio at most 1.25; device voltages over both switch-on
  windows with RF at the absolute-maximum input, startup_rf bench) miss at commit 52bd8ad:
  Slodrive HV (schematic, `signoff sim signoff/slodrive_hv.toml startup` / `startup_rf`, one corner
  each): peak_ratio 2.279 tt, 2.625 ff_cold, 2.145 ss_cold, 2.300 ff_hot, 1.940 ss_hot; 5 V devices
  at +6 dBm 5.730 V at ff_cold (limit 5.5), 5.020 tt, 5.151 ff_hot, 4.909 ss_cold, 4.391 ss_hot;
  thin devices 1.911 V at ss_hot at most (met). Slodrive (extracted core, C only): peak_ratio
  1.867 tt, 2.130 ff_cold, 1.639 ss_hot; M1's and M2's voltages at -6 dBm 2.066 V at tt (M2's Vds
  over power-on; 1.728 V once settled in the same run; limit 1.95), 2.317 V at ff_cold.
- Cause (HV, tt, the same run's waveforms): Ir (about 1.1 mA from MP1) charges Cr (about 90 pF) at
  about 12 V/us, while vb rises at about 4 V/us (MP2's current into M1's gate). r runs up to
  3.18 V against 2.15 V settled; when vb reaches its settled 0.98 V, r is still 0.9 V high, only MR
  can discharge it, and vb runs on to 1.23 V: the overshoot is a slew race between r and vb, not
  the small-signal phase margin (63 deg at tt, note NB1). The 5.73 V at ff_cold is the overshoot's:
  the same run reads 5.21 V on M2 once settled (0.7-1.1 us) against 5.73 V over 0.1-0.7 us.
- Attempts (scratch edits of the HV bias netlist, startup at tt; peak_ratio / settle_us):
  1. Ir soft-started, MP1's gate fed from pg through res_high_po W 0.35 (L 100, 120, 150, 200,
     300, 600 um) with a MIM from its gate to vdd (20 x 20 or 30 x 30): 2.04 / 0.74; 1.53 / 1.69;
     1.27 / 2.08; 1.43 / 1.60 (L 200, 20 x 20); 0.91 and 0.42 with the stage never settled within
     2 % in the window. An RC on a square-law gate has a long tail: the peak falls to 1.25 only
     where the current's last 2 % takes more than 2 us.
  2. r clamped to vbf by two diode-connected nfet_g5v0d10v5 in series (W 5, 60, 120 at L 0.5):
     2.28, 2.26, 2.24: the upper diode's body effect keeps the clamp near 2.2 V above vb, little
     below the 2.3 V that r reaches above vb.
  3. A capacitor from r to vbf (ideal 5 pF and 20 pF, scratch only): 2.25, 2.15.
  4. A check of the cause, not a fix: MP2 (the follower's current source) W 40 to 80 and 160 at
     L 0.5: 1.80 and 1.11 (settle 0.37 and 0.39 us); at W 160 the loop deck gives 88.9 deg at tt
     (63.2 deg in the README's run) and the function deck 36.9 mA and 121.8 mW at tt, but the
     stage's settled current falls about 7 % (the startup deck's op, 0.1633 against 0.1751), which
     OP1dB at ss_hot cannot spare (design review HV5), and the follower's current is spent in every
     packet; not adopted, no other corner run.
- Fix: not found within issue 17's first hour; the sheets are unchanged. Next: make r's slew slower
  than vb's without an exponential tail (a current-limited ramp of Ir, or MP2's current raised only
  while vb is below its settled value, as attempt 4 suggests), then loop at five corners for
  bias_pm. The rows stay in signoff/pending until then.
- Correction (issue 21, design review HV11): attempt 4 is no fix, and its figures above are not all
  it does. MP2 at four times moves r up 0.49 V and starves MP1 (Ir 6.3 % low, the stage current
  6.8 % low), puts x at 2.39 V with MP2 near triode, and gives the gate-bias impedance 55.4 ohm at tt
  and 57.4 ohm at ss_hot (limit 25); its 88.9 deg of phase margin came with the loop's crossover
  pulled down to about 20 MHz. These figures are the review's scratch runs, not a run of the project.
  The cause named above (a slew race) is the right one; its mechanism is wind-up: while the follower
  is open, Ir winds r up as an integrator, and only the follower's own bias current charges Cvb. The
  fixes adopted in issue 21 are in the notes NH1 to NH3.

### NE2. The variant states no absolute-maximum input; the switch-on deck uses the review's +6 dBm
- What failed: the startup_rf bench needs the absolute-maximum input that each datasheet states;
  the product's is -6 dBm available (doc/datasheet.md), the variant has no datasheet section yet.
- Fix: the variant's derived deck runs at +6 dBm (mk/hv.mk, HV_DERIVE_startup_rf), the level of
  design review HV7, until the variant's datasheet states its own; the deck's pin_dbm moves with it.

## The README's history paragraphs of issues 12 and 13 (moved here in issue 17)

The README says what the design is; these paragraphs said how it came to be, and stood in the README
until issue 17. They are kept here as they were written, their figures those of the runs they name.

What issue 13 changed in the product: CI's compress staircase, every compress run of CI, is 24 steps
of 12 ns from -20 dBm (was 29 steps of 20 ns from -25 dBm), so that CI runs both products in about 21
minutes (design review R29). `make staircase-study` (doc/runs/staircase_study.txt, commit d8724a6)
shows the 12 ns steps give the 20 ns steps' figures (OP1dB within 0.005 dB, device voltage within
0.0004 V); the start at -20 dBm reads the small-signal gain 0.04-0.05 dB lower, so OP1dB reads 0.08-0.15
dB higher than before, and at ff_cold with 120 uA the 1 dB step is the -6 dBm step, whose device
voltage (1.937 V) the row device_voltage_iref now judges (design note ND4).

What issue 12 changed (design review R23-R29; the figures above are the design's as it changed then,
read on issue 13's staircase):
- The gain array redrawn (design notes N30-N35): every finger of M1, M2 and the replica contacted at
  both ends, MR abutted into M1's diffusion, g on a met4 strip fed at its middle, vcas on a met5 strap
  to Ccas (the cascode gate sat about 105 ohm of wiring from its decoupling, which left K below 1 at
  ff_cold on the RC extraction), two-cut via2 on every strap, vb, rfout, vss and vdd widened. The
  C-only stage lost a little: S21 16.55 to 16.24 dB at tt, K 1.613 to 1.337 at ff_cold, S11 -13.59 to
  -10.16 dB at tt; and the IMD3 asymmetry rose from 0.05 to 0.10 dB, the model's and the
  transistors' alike (design note N40). With the wiring's resistance every specification row that
  the RC record runs is met; three of its targets are not (below, and `signoff/pending`).
- The reference current: 100 uA nominal, **80-120 uA accepted** (an untrimmed on-chip reference); the
  benches' reference is the parameter `iref` (`.param iref=100u` in `benches/supply.inc`). With 120 uA
  M2's device voltage at the 1 dB step was 2.0185 V at ff_cold: Rt of vcas's divider from L 25.62 to
  20 um lifts s1 by 0.11 V (design note N29), and the project row device_voltage_iref holds it (1.894 V
  on the older staircase, 1.937 V on CI's, design note ND4).
- Absolute-maximum input: **-6 dBm** available at 2.45 GHz, the greatest 1 dB step of the compress
  deck whose device voltage stays within 1.95 V at ff_cold with iref 120 uA (1.937 V there); -2 dBm at
  ff_cold with 100 uA (1.948 V), +2 dBm at tt (1.937 V); `make reference-range`
  (doc/runs/reference_range.txt, commit 7b40762: compress at tt, ss_hot and ff_cold with 80, 100 and
  120 uA, extracted core, the post's `--vlimit 1.95` on each run), whose least OP1dB over the range is
  6.32 dBm (ss_hot, 80 uA).
- The model fault (design review R28): the project row model_op1db holds the model's OP1dB to 4 dBm at
  ss_hot; the planted slip Ld written 0.55n for 5.5n (`tests/faults/ld_decimal_slip.patch`) fails it
  (caught in this CI run: -8.86 dBm under the fault). Three faults now: two in
  circuits (coil_q_slip, caught by zbias; ld_decimal_slip, by the model's OP1dB), one in the layout.
- The integrator's views: the core's LEF abstract (`make layout` writes `build/layout/slodrive_core.lef`
  with Magic, size, pins on metal, the other metal as obstruction; judged by the lef check) and the
  amplifier's xschem symbol `xschem/slodrive.sym`, whose instance netlists to `slodrive` and includes
  `build/netlist/slodrive.spice`, its SPICE level in one file (`make netlist`; `tests/test_symbol.py`).


### NE3. CI over its 30-minute aim with the switch-on bench on the extracted core
- What failed: CI on a clean clone of commit 16e655f took 2622 s (aim 1800 s); the product's spec check
  took 2257 s of it.
- Cause: the new startup_rf deck (3.1 us of 2.45 GHz transient at 10 ps steps) runs on the product's
  extracted core, written by Magic one device a finger, about 20-25 minutes a corner on one thread
  (five corners side by side in that run); the variant's schematic leaves take about 35 s a corner.
- Fix: not made yet. The extracted netlist merged into nf devices (design review HV10: 19 s against
  266 s for the compress deck) and signed off through `extracted` after a side-by-side on every row;
  meanwhile the bench may run 60 minutes (signoff/slodrive.toml) so that it cannot time out. Pending as
  ci-time-merged-extraction.

## Issue 21: switch-on without overshoot, and CI on merged extractions

### NH1. Slodrive HV: the wind-up mended with a class-AB pull-up that is off at rest
- What failed: the switch-on peak of the stage current was 1.94 to 2.63 times its settled value and
  the 5 V devices saw 5.753 V at ff_cold with +6 dBm in (note NE1): integrator wind-up in the
  replica loop (design review HV11). The review's scratch cut, a pfet pull-up gated by x, draws about
  81 uA at rest: vdd - x at rest runs from 0.84 V (ss_cold) to 1.49 V (ff_hot) against 2.2 to 2.9 V
  at start-up, and no offset built from pfet thresholds falls between those at every corner.
- Fix: sense x - vb instead, which is MF's Vds plus MFC's Vgs, 1.0 to 1.3 V at rest and about 0.1 V
  while MF is in triode (while vb lags r). MAS (nfet_g5v0d10v5 W 5, L 0.5, gate x, source vb) holds
  node y within 0.053 V of vb at rest (ss_hot, the worst); when it turns off, MP5 (about 3 uA from
  pg) lifts y, and the followers MAB (W 10, drain vdd, source vb; 2.7 mA at its peak, above the
  2.2 mA that Cvb Ir / Cr asks) and MAC (W 5, source vcas) pull vb and vcas up until MF's stack is
  back. At rest MAB and MAC carry 3 to 15 pA. In power-down MP5 is off and MAS holds y at vb, so no
  power-down switch is needed. Figures (`signoff sim signoff/slodrive_hv.toml BENCH`, schematic
  leaves, commit 4aa44b5; before the change in brackets): peak_ratio 1.0014 tt, 1.0027 ss_hot,
  1.0032 ss_cold, 1.0000 ff_hot, 1.0006 ff_cold (2.28, 1.94, 2.14, 2.30, 2.63); settle 0.24-0.32 us;
  bias_pm 62.0, 67.6, 61.8, 66.7, 57.1 deg (63.2, 68.8, 62.9, 67.7, 58.3); zbias 12.23, 15.25,
  11.07, 15.14, 9.06 ohm (unchanged to 0.02 ohm), 15.81 ohm the worst of 30 mismatch samples; 5 V
  devices over switch-on 4.668, 4.140, 4.612, 4.790, 5.262 V (5.753 V at ff_cold), and 5.359 V at
  ff_cold with 120 uA (5.948 V, design review HV14); OP1dB at ss_hot 13.611 dBm (13.610); DC power
  124.97 mW at tt (124.96).
- Attempts on the way (loop at ff_cold unless said): 1. MP5 W 5, L 1 (25 uA) with MAS W 10: at
  ss_hot y rose to 2.08 V, MAB carried 56 uA and the phase margin fell to 8.6 deg (MAS's density too
  close to MFC's); 2. MP5 W 1, L 1 (6 uA) with MAS W 10: 56.0 deg; 3. MAS W 5 with MP5 at L 2: 57.1
  deg, adopted (MAS's gate on x costs 1.2 deg of the 58.3). MAC at W 10 took vcas 5 % past its value
  at ff and the 5 V figure at ff_cold with 120 uA to 5.389 V; at W 5 the switch-on peak equals the
  settled swing. The plan's 60 deg aim is missed at ff_cold by 2.9 deg (57.1; 58.3 without the
  pull-up; limit 45).
- vcas's lag (design review HV16), checked in the variant: without MAC, vcas was at 87 to 91 % of
  its value when vb reached 95 % at power-on, but the 5 V peak was no higher than the settled swing,
  so the lag stressed nothing here; with MAC vcas is at 93.0 to 99.1 % at power-on and 97.2 to 103 %
  at re-enable (startup_rf at five corners), 100.8 % at ff_cold with 120 uA.
- Left as it was (no row reads it): at ss_cold vb sits at 0.32 V in power-down and at 1.0 V through
  the supply ramp with iref off, charge left on Cvb from the on state that MS drains slowly there.

### NH3. CI near its limit on two cores: the extraction simulated finger by finger
- What failed: CI on a clean clone took 3053 s on 8 cores and 5845 s pinned to two cores (design
  review HV15; aim 30 minutes, bar 90 on two cores), most of it the product's startup_rf deck on
  the drawn core's C-only extraction, which Magic writes one device a finger (596 MOS fingers then,
  689 with the doubled follower of note NH2), about 20 to 25 minutes a corner on one thread.
- Cause: ngspice's time grows with the device count; the fingers are equal groups of the same nets
  and size.
- Fix: `make merged` writes build/extracted/slodrive_core_merged.spice, Magic's own C-only netlist
  with each group of equal MOS fingers (one model, gate and bulk, the same drain and source in either
  order, the same w and l) written as one device with nf the finger count and w, ad, as, pd and ps
  summed (`python3 -m slodrive.merge`, tests/test_merge.py); never m, whose copies share one mismatch
  draw. Capacitors, resistors and Magic's wiring capacitances stay as Magic wrote them.
  signoff/slodrive.toml signs off on it through `extracted` (signoff checks that it matches the
  schematic and holds at least half of Magic's capacitance; scratch copies without the wiring
  capacitance, and with one device dropped, were refused). startup_rf at tt: 57 s against about 20
  minutes; compress at two corners 28 s against 574 s.
- The side-by-side (`make merged-sidebyside`, doc/runs/merged_sidebyside.txt): every bench that a
  row names, at tt and ss_hot, on Magic's netlist and on the merged one; no row changes its verdict.
  Merged less Magic's at tt on the design of commit e5a668a: gain -0.078 dB, OP1dB -0.096 dB (ss_hot
  -0.119), the switch-on device voltage -0.0075 V, zbias at ss_hot -0.15 ohm; but K, whose least
  lies at 9.3 to 10 GHz, reads higher on the merged netlist: 2.003 against 1.612 at tt, 2.369
  against 1.800 at ss_hot, and 1.477 against 1.336 at ff_cold, the corner of least K (`signoff sim
  ... sparam --corner ff_cold` on both, a check beside the record). Cause, found on one device: the
  kit's MOS cards carry a body-resistance network (rbodymod = 1) of fixed resistances for each
  device, not scaled by nf; four fingers written as four devices put four networks in parallel, one
  device of nf 4 has one. A bench of one nfet_01v8 (w 8, l 0.15, at 0.8 V gate and 1 V drain, the
  sign-off's continuous models at tt) gives the gate's input conductance at 10 GHz 16 % apart between
  the two, its DC current and its capacitance equal to eight digits; with the junction areas set to
  zero the gap stays, so it is the gate-to-body path through that network. The schematic's devices
  are one device of nf fingers each, as the merged netlist is; Magic's finger-by-finger netlist is
  the pessimistic one for K. K is met on both at every corner run (least 1.336, Magic's, ff_cold,
  before Ccas was halved); the RC record (`make rc-extraction`) stays on Magic's own netlist.
- The record on the final circuit (commit aa0c7de's, written at d5bad4a; startup_rf also at ff_cold
  with 120 uA): no row changes its verdict; K 1.889 against 1.564 at tt and 2.303 against 1.767 at
  ss_hot; the gate-bias impedance at ss_hot 15.36 against 16.12 ohm (merged lower; at tt equal to
  0.003 ohm); OP1dB -0.10 and -0.12 dB; the switch-on device voltage at ff_cold with 120 uA 1.9201
  against 1.9241 V. The same body network is the likely cause of the zbias gap at ss_hot (not
  isolated). Time on the same tree: Magic's startup_rf 1873 s at ff_cold, the merged one 56 s.
- CI after the fix, clean clones with an empty HOME and shared/ beside them: 293 s on 8 cores (commit
  aa0c7de) and 687 s pinned to two cores (`taskset -c 0,1`, commit a16a082, the same circuit, with
  recorded runs pinned to the other six cores), both green with the same verdicts.

### NH2. Slodrive: the wind-up mended with a stronger follower; vcas brought up before vb
- What failed: the stage current's switch-on peak was 1.837 (tt) to 2.115 (ff_cold) times its
  settled value on the schematic leaves (1.867 to 2.130 on the extraction), and M1 and M2 saw
  2.317 V at ff_cold over switch-on with -6 dBm in (note NE1; design review HV7, HV11). With the
  wind-up mended M2 still saw 2.03 V there (design review HV16): vb and g at their targets while vcas
  was at 1.14 to 1.36 V of its 1.678 V, so s1 sat low while d swung.
- Cause: MP2's 0.82 mA slews vb at about 5 V/us while Ir winds r up at about 8 V/us (wind-up); vcas
  is charged by MP3's 0.24 mA into Ccas (about 12 V/us), then settles with a tail of about 140 ns
  through MC and Rt parallel Rb.
- Fix, in three parts:
  1. The follower's bias at twice its width: MP2 336/0.5 (nf 48); MF, MFb, MFC, MFCb 200/0.5 (nf 20),
     the cut of design review HV11. Schematic leaves, scratch copy of signoff/slodrive.toml without
     the layout key, signoff sim at commit 899fee4: peak_ratio 1.0009 tt, 1.0025 ss_cold, 1.0019
     ss_hot, 1.0008 ff_cold, 1.0011 ff_hot, 1.0015 at sf, 1.71 V, -40 C; bias_pm 71.2, 83.6, 84.1,
     67.7, 70.4 deg; zbias 10.03 ohm (tt) and 15.19 ohm (ss_hot), zbias_mismatch at most 16.05 ohm;
     DC power 31.93 mW at tt (29.90 before); OP1dB at ss_hot 6.853 dBm (6.880).
  2. The vcas branch at twice its current with the same densities (MP3 240 nf 24, MC 16 nf 8, MN2 120
     nf 24, Rt and Rb at W 1.41, L 20.38 and 34.87, half the resistance at the same ratio), which
     halves vcas's time constant, and MNU (nfet_01v8 4/0.5, a diode from vdd to vcas), which pulls
     vcas to vdd - Vgs while it lags and is off at rest (Vgs 0.1 to 0.2 V); MNU also takes away the
     1.91 V that M2 saw while the supply ramps with the branch doubled alone. Tries on the schematic
     at ff_cold (switch-on device voltage): a pull-down on r gated by a sense of vcas's lag 2.001 V;
     the branch doubled alone 1.796 V; MNU alone 1.88 to 1.90 V; both 1.764 V (adopted).
  3. Ccas from 21.8 to 10.9 pF (3 + 3 stacked units). The row added in this issue,
     device_voltage_switchon_iref (120 uA at ff_cold), missed on the extraction after parts 1 and 2:
     1.966 V at ff_cold finger by finger and 1.9596 V merged (signoff sim startup_rf, commit 368a0ef
     and its merge), of which 1.933 to 1.937 V stays once settled (the absolute-maximum input is
     chosen there); the rest came at about 340 ns, with vcas still 46 mV short. Attempts (ff_cold,
     120 uA, -6 dBm): on the schematic MNU as nfet_01v8_lvt 1.891 V and MNU at W 16 1.891 V against
     1.895 V (the schematic meets the row; the extraction's vcas is slower); on scratch copies of the
     merged extraction (ngspice on the run's deck): MNU at W 16 1.954 V; the vcas branch doubled
     again (MP3, MC, MN2 and the resistors' conductance, the same vcas) 1.933 V, with 0.6 mA more;
     Ccas halved 1.929 V, K at ff_cold 1.427 against 1.476. Adopted: Ccas halved, the smaller change
     to the drawn core (one line of the layout script) and no more current. On the drawn change
     (merged extraction, signoff sim, commit aa0c7de): 1.920 V at ff_cold with 120 uA (1.830 tt,
     1.837 ss_cold), 1.788 V with 100 uA; K 1.378 at ff_cold (1.476 before; limit 1; the sheet's
     5.5 pF gave 1.16), slodrive_core DRC 0 in both tools, LVS match.
- Drawn (layout/slodrive_core.tcl): the natives at 20 fingers in their one region, MP2 at 48, MP3 at
  24 and MN2 at 24 interdigitated in their mirrors as before, MC at 8, Rt and Rb at W 1.41, MNU in the
  lower row; Ccas's stack 3 x 1. signoff run signoff/slodrive_core.toml: DRC 0 in KLayout's deck and
  Magic's full rules, LVS match, core_idd 17.45 to 18.02 mA (16.41 to 16.87 before; 14 to 19), the
  layout fault caught.

### NH4. The README's first command stopped at the first missed row, and without PDK at once
- What failed: on a fresh clone with an empty HOME, `make sim` stopped after 486 s at the product's
  startup bench with Error 123 (its pending switch-on row missed), printed neither results table and
  never reached the variant; in a shell without PDK, make stopped at once with xschem's bare
  "Error 10".
- Cause: the benches ran under one xargs whose status stopped make, and the tables were printed only
  after every bench passed; the Makefile took PDK from the shell, which .ci/run sets and a user's shell
  may not.
- Fix: `make sim` runs every bench of both products, prints both tables whatever a bench's rows did,
  with a verdict column; `python3 -m slodrive.results --pending signoff/pending` prints each missed row
  with its pending reason (or NOT PENDING) and exits non-zero only for a missed row that is not pending,
  a void bench or an unreadable values.csv (tests/test_results.py); the Makefile sets `PDK ?= sky130A`
  and exports it. From a fresh clone (commit 7c2eb17, env -i with an empty HOME) make sim took 174 s
  and printed both tables.

### NH5. The switch-on at 120 uA misses by 2 mV at the fast, cold crossing with passives high
- What failed: `make crossings`, now with startup_rf at each crossing (doc/runs/crossings.txt, merged
  extraction, commit a16a082): device_voltage_switchon_iref is 1.9521 V at ff, -40 C, 1.89 V,
  passives high (limit 1.95 V); every other crossing and every sign-off corner meet it (1.920 V at
  ff_cold), and device_voltage_switchon (100 uA) is 1.811 V at worst over the crossings.
- Cause: at that crossing the settled swing at the absolute-maximum input (-6 dBm, 120 uA) is already
  about 1.949 V (the re-enable window reads 1.9490 V): -6 dBm was chosen at the five sign-off corners,
  and passives high with fast, cold devices raise the gain. The 3 mV more at power-on is what is left
  of vcas's lag (Ccas high there: a slower vcas).
- Scratch runs on that crossing's deck (ngspice on the run's own deck with the merged netlist edited,
  not drawn): the vcas branch doubled again with the same vcas (MP3 480, MC 32, MN2 240, Rt and Rb
  halved) 1.9485 V, met by 1.5 mV at 0.6 mA more; Ccas at 7.3 pF 1.9387 V, with K lower. Not adopted
  within this issue: the first is a redraw of both mirror rows for 1.5 mV of margin, and the margin is
  really the absolute-maximum input's, which the next issue on the datasheet should state over the
  crossings (for example -6 dBm with 120 uA at the sign-off corners and the stated figure at the
  crossing). Pending as crossing-switchon-iref.
