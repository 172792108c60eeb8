Slodrive: the review table
==========================

Every finding of the design reviews, in one table: the plan's first review (R1-R11), the second
review's cases (C1, C2), the review of the first circuit (R12-R22) and the review of the drawn core
and the model (R23-R29), the review of Slodrive HV's plan (HV1-HV4), of its first circuit
(HV5-HV10) and of the first part of its drawn-core work (HV11, HV14-HV16; HV12 and HV13 come with the
variant's drawn core). Each row gives the failing
case, its severity (high: a row or sign-off would be void or wrong; medium: a margin, a record or a
check is missing; low: readability), the fix, and the bench, row, test or recorded run that covers
it. "Row" means a row of ``signoff/slodrive.toml`` (with the locked limits it includes) or
``signoff/slodrive_core.toml`` (for HV1-HV10, of ``signoff/slodrive_hv.toml``; HV11-HV16 name the configuration); whether a row is met is
in the last ``signoff run`` report and in ``signoff/pending``. Recorded runs are in ``doc/runs/``, each
with the line that generated it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 6 25 25

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Cvb of 10 pF cannot hold the gate-bias impedance to 20 MHz
     - with Cvb dominant, Zout ~ 1/(2 pi f_c Cvb): about 94 ohm at a safe crossover
     - high
     - Cvb 181.8 pF, stacked (cap_mim_m3_1 30 x 30 m=50 under cap_mim_m3_2 29.6 x 30 m=50) in
       ``slodrive_mimnet``; the follower's crossover and node-X pole set in ``slodrive_bias``
     - bench ``zbias``, rows ``zbias`` and ``zbias_mismatch`` (30 samples, every corner); bench
       ``loop``, row ``bias_pm``
   * - R2
     - the loop bench could break neither loop
     - MR's gate and the follower output joined inside the bias cell
     - high
     - the bias brings MF's source out as ``vbf``; ``spice/slodrive.spice`` joins vbf to vb; the
       drawn core keeps vb and vbf two pins
     - bench ``loop`` (Tian's probe in the vbf-vb wire), row ``bias_pm``; the probe's formula
       checked on a loop of known gain (design note N6)
   * - R3
     - Cout of 1-2 pF gives too high a load line
     - R_L 71-134 ohm, OP1dB about 3.8 dBm at tt
     - high
     - Cout 3.15 pF, Ld 5.5 nH, I(M1) about 14.5 mA
     - bench ``compress``, row ``op1db`` at every corner, on the extracted core
   * - R4
     - the cascode-node window is nearly empty
     - d peaks about 2.76 V at ff; M2 over 1.95 V
     - high
     - M2 twice M1; vcas from an M2 replica with a vdd-tracking offset; Cout at the low end
       (design note N2)
     - project row ``device_voltage`` (compress.vmax_v <= 1.95 V, every corner); ``make crossings``
       (doc/runs/crossings.txt)
   * - R5
     - the replica branch needs more than 1.71 V at ss_cold
     - Ir collapses with MF an nfet_01v8_lvt
     - high
     - MF the native nfet_03v3_nvt, cascoded (design notes N1, N7)
     - bench ``function`` (idd_ma, gain), rows ``function``, ``op1db``, ``s21`` at ss_cold;
       ``make crossings``
   * - R6
     - K and delta at 10 MHz are rounding noise
     - 1 - abs(S11)^2 about 6e-6; K takes a random sign with 6-7 digits
     - medium
     - S and Y written in double precision; K from Y parameters
     - ``slodrive/stability.py`` and ``tests/test_stability.py``; rows ``k``, ``delta``
   * - R7
     - the gate-bias budget did not add up at the worst case
     - worst sample about 23.5 of 25 ohm
     - medium
     - follower budget at ss_hot; Lg 4.5 nH
     - rows ``zbias``, ``zbias_mismatch``; ``make mismatch`` (doc/runs/mismatch.txt)
   * - R8
     - RF on vb is rectified by the replica
     - up to about 1 dB of asymmetry a linear gate model misses
     - medium
     - kit RC filter Rf-Cf at MR's gate; the model takes the bias's envelope response to RF at g
       from a block simulation (``benches/model/bias_envelope.sp``: vb's step response, transformed
       with a fitted tail into Hb(f)); with Cvb on vb the response is microvolts with or without the
       filter (design note N26)
     - bench ``asymmetry``, project row ``imd3_symmetry_transistors`` (every corner); bench ``model``,
       rows ``imd3_symmetry`` (every corner) and ``model_gain``; ``make spacing``
       (doc/runs/spacing.txt: transistors at 1, 5, 10, 20 MHz beside the model)
   * - R9
     - the gate impedance barely moves IMD3 symmetry
     - a model fault in the bias would not fail imd3_symmetry
     - medium
     - the model's memory: the 2 x 2 baseband impedance at g and d (choke, Cvdd and its damping, the
       supply lead, Lg, Rq, the follower, Cvb; ``benches/model/baseband.sp``) driven by the drain's
       rectified current and the gate's capacitive current, and the bias's envelope response; the
       model fault chosen from the model's sensitivities
     - bench ``model``, rows ``imd3_symmetry``, ``model_gain``; tests/test_model.py; the model fault:
       no slip that leaves the bias stable moves imd3_asym_db past 0.015 dB against the 1 dB limit
       (attempts in design note N26), so it stays in ``signoff/pending`` (fault-model)
   * - R10
     - C-only extraction leaves out gate and strap resistance
     - 1 ohm in M1's source costs about 0.5 dB
     - medium
     - 2 um fingers; gate bars at both ends of every row on two g buses, source and drain straps on
       met3 every 2.4 um to met4 rails, the vss pin on the rail beside M1; the first RC extraction
       found 29 ohm in the stage's return and 32 ohm on vbf, mended (design note N22)
     - ``make rc-extraction`` (doc/runs/rc_extraction.txt): C only against RC at tt and ss_hot
   * - R11
     - vb is not discharged when iref turns off
     - the stage stays on for milliseconds
     - medium
     - the power-down MN5, Rpd, Mpd pulls vb to vss without iref
     - bench ``startup``, project row ``switch_off``
   * - C1
     - nothing that gates checks the model's memory behind the IMD3 symmetry row
     - a model that lost the bias's envelope response passes both model rows
     - medium
     - the transistor asymmetry gates at every corner
     - project row ``imd3_symmetry_transistors`` (bench ``asymmetry``); the model against the
       transistors at 1, 5, 10 and 20 MHz at tt and 1 and 10 MHz at ss_hot: ``make spacing``
       (doc/runs/spacing.txt), printed and recorded, not gating (the bench ``model`` runs the
       transistors' compress transient, not their two-tone)
   * - C2
     - a stage that never starts passes the start-up row
     - settle_us measured against the stage's own final value
     - medium
     - the reference value from an operating point with everything on; iref off and on again
     - bench ``startup``, rows ``startup``, ``switch_off``
   * - R12
     - the K sweep is too coarse
     - 20 points a decade miss a narrow dip of K near 5.6-6.3 GHz
     - medium
     - the wide sweep at 200 points a decade, 10 MHz-10 GHz
     - bench ``sparam``, rows ``k``, ``delta``; ``make crossings``
   * - R13
     - four resistors cannot be drawn
     - res_high_po at W = 1 um
     - high
     - drawable widths, lengths refitted (design note N10)
     - LVS of the drawn core (``signoff/slodrive_core.toml``)
   * - R14
     - the sheets cannot be read
     - grids of symbols joined by labels
     - low
     - every leaf sheet redrawn with wires, signal left to right, supply up, mirrors side by side;
       netlists compared before and after (design note N17)
     - the sheets in ``xschem/``
   * - R15
     - thin margins at the crossings
     - zbias 23.2 ohm at fs 85 C 1.71 V; K 1.13 at ff -40 C 1.89 V passives high; device voltage
       1.916 V
     - medium
     - recorded crossings and mismatch; the plan's budgets as stretch rows there; K raised by the
       output damping branch Rsn-Csn (design note N19)
     - ``make crossings``, ``make mismatch``
   * - R16
     - the gate-bias impedance barely moves IMD3 symmetry (R9 measured)
     - 0.023 dB with the follower against 0.031 dB with a 2 kohm feed
     - medium
     - the model's memory on the drain, supply and bias-loop paths; the A/B on transistors and the
       model, and the datasheet says what the follower buys (an 18-fold lower gate-bias impedance)
       and what it does not (IMD3 symmetry, which no feed moves by more than 0.006 dB here)
     - ``make follower-ab`` (doc/runs/follower_ab.txt); doc/datasheet.md and doc/plot_spacing.png
   * - R17
     - inner probes break on the extracted core
     - compress probed through the hand-written top level
     - high
     - compress builds the top level itself and probes ``xcore.xcas.s1``, ``xcore.vcas`` (design
       note N18)
     - bench ``compress`` on the extracted core, rows ``op1db``, ``device_voltage``, ``pae``
   * - R18
     - CI time on the extracted core
     - twotone 255 s a corner on the schematic, ten to twenty times more extracted
     - high
     - settling shown (``make twotone-settling``); the one-level bench ``asymmetry`` at every corner;
       twotone at tt only
     - CI time in the closing note; doc/runs/twotone_settling.txt
   * - R19
     - Cr: plan and schematic disagree
     - 50 m3_1 units alone
     - medium
     - 25 m3_1 under 25 m3_2 (design note N11)
     - LVS; rows ``bias_pm``, ``startup``
   * - R20
     - the crossing list left out the thinnest cases
     - ff -40 C 1.89 V passives high; ss 85 C 1.71 V passives low
     - medium
     - eleven crossings, sparam at the dense sweep
     - ``make crossings`` (sweeps/crossings.toml)
   * - R21
     - a finger-width slip passes LVS
     - a replica of 3 x 4 um matches 6 x 2 um
     - medium
     - the layout fault is a dropped replica finger, which LVS sees
     - [[fault]] ``replica_finger_dropped`` in ``signoff/slodrive_core.toml``
   * - R22
     - under mismatch the gate-bias impedance fails at a crossing
     - 21.5-25.9 ohm at fs 85 C 1.71 V; a tt-only mismatch row hides it
     - high
     - X set by a divider of two matched resistors (Rls:Rg) in place of a fixed current through
       Rls; Cls 30 x 30, Cc 12 x 12 (design note N20); the locked row ``zbias_mismatch`` at every
       corner; the phase-margin budget then missed on the extracted core (design note N21)
     - row ``zbias_mismatch``; ``make mismatch`` (doc/runs/mismatch.txt)
   * - R23
     - stability is not shown with the wiring's resistance at the fast corners, nor above 10 GHz
     - the sparam deck on the RC extraction (layout of a29bbab): K 0.962 at 3.69 GHz at ff_cold
       (C only 1.613); the C-only netlist below K = 1 above about 20 GHz (0.57 at 55 GHz, ss_cold)
     - high
     - vcas, which sat about 105 ohm of wiring from Ccas, brought to M2's gates on met2 buses, a met4
       strip and a met5 strap to Ccas (2.8 ohm; design note N30); the datasheet states the span and
       the extraction over which stability is shown
     - ``make rc-extraction`` (rows k and delta on the RC extraction at five corners,
       doc/runs/rc_extraction.txt); ``make stability-60g`` (K, mu, abs(S22) 10 MHz-60 GHz, five
       corners, both extractions, doc/runs/stability_60g.txt); rows ``k`` and ``delta``
   * - R24
     - the device-voltage row sees one step at one reference current
     - at ff_cold with iref 120 uA, M2's Vds at the 1 dB step 2.018 V (project limit 1.95 V)
     - high
     - the reference's range stated (80-120 uA, an untrimmed on-chip reference) and the benches'
       reference a parameter (``.param iref``); vcas's divider Rt from L 25.62 to 20 um, s1 0.11 V
       higher (design note N29); the absolute-maximum input from the compress post's ``--vlimit``
       (doc/datasheet.md)
     - rows ``device_voltage`` (100 uA, every corner) and ``device_voltage_iref`` (120 uA, ff_cold)
   * - R25
     - the replica's stress environment differs from M1's
     - MR and MRC 6-finger islands 1.3 um from M1: with the drawn sa, sb the kit's stress terms raise
       the stage current 14.34 -> 15.42 mA at ss_hot; the extraction writes no sa or sb
     - medium
     - MR abutted into M1's diffusion (shared vss source columns); MRC, which shares no net with M2,
       an island with M2's own diffusion ends (design notes N31, N39); the layout writes the drawn
       sa, sb, sd (build/layout/lod.txt)
     - ``make replica-lod`` (doc/runs/replica_lod.txt: the schematic annotated from the drawn
       geometry); row ``core_idd``
   * - R26
     - the gate and the source are not contacted as the plan says
     - 7.46 ohm from g to M1's gates (4.53 ohm in one-ended finger contacts), 0.96 ohm from vss to
       M1's sources; S21 on the RC extraction 3.2 dB below C only at tt
     - high
     - every gain-array finger contacted at both ends (the generator's min_allc and min_effl, 0.54 um
       pitch); g on a met4 strip fed from Cin and at its middle on met5; two-cut via2 on every strap;
       vb, rfout, vss and vdd widened (design notes N31, N33-N35). The targets g <= 2 ohm, vss <= 0.4
       ohm and S21 within 1 dB of C only are not met (``signoff/pending``, three attempts each)
     - ``make rc-extraction``: the wiring's resistance solved for equal current into every finger
       (``python3 -m slodrive.wireres``), S21 and the gate-bias impedance on both extractions
   * - R27
     - OP1dB is not known with the wiring's resistance
     - the RC compress transient had not ended after 120 minutes
     - medium
     - the record's runs on ngspice's KLU solver and a staircase of 21 steps from -21 dBm for the RC
       record alone, run on C only beside it and against CI's full staircase (design note N36); no
       element of the RC network dropped
     - ``make rc-extraction`` (OP1dB on the RC extraction at tt and ss_hot)
   * - R28
     - the model fault aims at the one figure no slip can reach
     - no stable slip moves the model's IMD3 asymmetry past 0.015 dB against 1 dB (design note N26)
     - medium
     - the model's OP1dB held at ss_hot, the corner of least OP1dB, to the specification's 4 dBm;
       the slip Ld written 0.55n for 5.5n moves it to -8.71 dBm
     - row ``model_op1db``; [[fault]] ``ld_decimal_slip`` (``tests/faults/ld_decimal_slip.patch``)
   * - R29
     - CI has room for one product only
     - CI 1228 s with nothing beside it; the variant adds as many rows again
     - medium
     - issue 12 added only the CPU its new rows need (one compress run at ff_cold for
       ``device_voltage_iref``, one model run at ss_hot for the fault ``ld_decimal_slip``); issue 13
       cut the compress staircase, every compress run of CI, from 29 steps of 20 ns from -25 dBm
       (600 ns) to 24 steps of 12 ns from -20 dBm (308 ns), where the model's comparison starts; no
       row dropped or moved to fewer corners. The variant's whole configuration runs on its
       schematic leaves in under a minute
     - ``make staircase-study`` (``doc/runs/staircase_study.txt``: steps of 12 ns against 20 ns at
       the five corners and at ff_cold with 120 uA, each figure within a tolerance fixed before
       the study); CI time in the README and the closing note
   * - HV1
     - one device-voltage figure cannot judge thin and 5 V devices together
     - at ff_cold M2's Vds reaches about 4.8 V at the 1 dB step; in power-down the product's Mpd
       gate drive would put up to 3.465 V on a thin device
     - high
     - the variant's compress and startup decks (derived from the product's by make) save every
       MOS net (``python3 -m slodrive.devices``) and their posts print two figures, thin devices
       against 1.95 V and 5 V devices against 5.5 V, at the 1 dB step, over the power-down window
       (iref off, supply up) and over a supply ramp with iref held off for 1 us; the product's
       row keeps its one figure. Mpd, its gate drive Rpd-MN5 and every device that can see more
       than 1.95 V are 5 V devices (``slodrive_hv_bias``). At the five corners: thin devices at
       most 1.28 V at the 1 dB step, 1.03 V in power-down, 1.01 V on the ramp; 5 V devices at
       most 4.65 V (ff_cold), 3.46 V and 3.58 V (design note ND2)
     - rows ``device_voltage_thin``, ``device_voltage_5v``, ``device_voltage_thin_pd``,
       ``device_voltage_5v_pd``, ``device_voltage_thin_ramp``, ``device_voltage_5v_ramp``;
       [[fault]] ``hv_mpd_thin`` (``tests/faults/hv_mpd_thin.patch``: Mpd a thin device, its gate
       at vdd in power-down; caught by ``device_voltage_thin_pd`` at every corner)
   * - HV2
     - the product's damping leaves K below 1 at the variant's gain
     - with 125 fF from d to s1 and no damping, K 0.23 at 10 GHz at ff_cold (design note NA2)
     - high
     - the gain ceiling set with Rq 60 ohm and the input match (S21 19.47 dB at ff_cold, 19.57 dB
       at ss_cold, where the gain peaks; design notes NA1, ND1); damping at d as Csn1 - Rsn 150
       ohm - Csn2, its capacitor a series pair of 12 x 12 MIMs with the middle held at vdd/2;
       125 fF from d to s1 as a commented wire load in ``slodrive_hv_cascode`` until M2 is drawn.
       K least 1.936 at ff_cold over 10 MHz-10 GHz (2.357 at tt)
     - rows ``k`` and ``s21_ceiling`` (the ceiling judged at every corner, design note ND1)
   * - HV3
     - the output match costs more than booked
     - Ld about 3.5 nH at Q 10 is a 540 ohm shunt and the damping about 1 kohm: 0.72 dB at 65 ohm
     - medium
     - Ld 3.2 nH (a 497 ohm shunt), Cout 2.38 pF as two MIMs in series: R_L 64.8 ohm at d at tt;
       output match loss 0.70 dB at tt, 0.17 dB of it the damping (``slodrive_hv_mimnet``'s
       comments, design notes NA2, NA3); s1 raised to 0.66 V so that M1 stays saturated at the
       1 dB step: OP1dB 14.57 dBm at tt, 13.66 dBm at ss_hot (budgets 14.5 and 13.5, limit 13;
       design notes NA4, ND2)
     - row ``op1db`` at every corner
   * - HV4
     - the DC power budget did not add up
     - 40 mA and 2.5 mA of bias at 3.3 V are 140 mW against the 135 mW budget
     - medium
     - I(M1) set by the replica mirror: supply current 37.87 mA in all at tt, DC power 124.96 mW
       (budget 135, limit 150); 136.7 mW at ff_hot's 3.465 V
     - row ``pdc`` (at tt, as the specification sets it); bench ``function`` prints it at every
       corner
   * - HV5
     - the reference range breaks OP1dB
     - compress at ss_hot: 13.66 dBm at 100 uA, 12.09 dBm at 80 uA (limit 13); the stage current and
       s1 both follow iref
     - high
     - not fixed: rows ``op1db_iref`` (80 uA at ss_hot), ``device_voltage_thin_iref``,
       ``device_voltage_5v_iref`` and ``k_iref`` (120 uA at ff_cold) added; three recorded attempts
       in the RF path (M2 W 1400, a higher load line, M1 W 640: at best 12.79 dBm, design notes
       NF1-NF4) did not close ``op1db_iref``, which is pending with its figure; the fix lies in the
       bias (s1 from a current that does not follow iref, NF4). DC power with 120 uA stated in the
       README (148.3 mW at tt, schematic)
     - rows ``op1db_iref`` (pending), ``device_voltage_thin_iref``, ``device_voltage_5v_iref``,
       ``k_iref`` (met); ``make crossings-hv`` (``doc/runs/crossings_hv.txt``: the same miss at six
       crossings, ``signoff/pending``)
   * - HV6
     - M2's d-s1 coupling is a guess and K depends on it steeply
     - K at ff_cold 1.94 with 125 fF, 0.83 with 200 fF (schematic)
     - high
     - M2's array drawn first (``layout/slodrive_hv_core.tcl``: s1 on met2 in the fingers' lower
       third, d on met3 in the upper third, a vss met2/met3 shield between): 61.45 fF extracted (C
       only, the array alone); the sheet's Cds1 set to it: K 3.14 at ff_cold on the schematic leaves
       (design note NG1). The whole core is not drawn yet, so K on its extraction is not shown
     - ``make hv-m2-coupling`` (``doc/runs/hv_m2_coupling.txt``, DRC of the array in Magic and
       KLayout); row ``k``; the drawn core's extraction is pending (``hv-layout-core``)
   * - HV7
     - every switch-on overshoots, and nothing judges it
     - the stage current peaks at 2.6 times its settled value at ff_cold; +6 dBm at re-enable drives
       M2's Vds to 5.73 V
     - high
     - not fixed: the startup deck prints the stage current's peak over power-on and re-enable as a
       ratio to its settled value, and a new deck ``startup_rf`` holds the tone at the stated
       absolute-maximum input (-6 dBm, the product; +6 dBm, the variant, the review's level, as its
       datasheet states none yet) over both windows. The overshoot is a slew race (r rises at about
       12 V/us, vb at about 4 V/us); three recorded attempts on the variant's bias (Ir soft-started
       by an RC, r clamped by diodes, a capacitor from r to vb) found no fix that also keeps the
       2 us start-up, so both bias sheets are unchanged (design notes NE1, NE2)
     - rows ``startup_peak_ratio`` (both products), ``device_voltage_switchon`` (the product),
       ``device_voltage_thin_switchon`` (met) and ``device_voltage_5v_switchon`` (the variant);
       the missed ones in ``signoff/pending`` with their figures
   * - HV8
     - the layout's resistance costs OP1dB through the bias, not the gain
     - 0.86 ohm in M1's source lowers the stage current 36.9 to 32.0 mA at ss_hot (OP1dB 13.01 dBm)
     - high
     - not built yet: M1's source at most 0.3 ohm and MR's source wiring at 32 times M1's are for the
       variant's drawn core, of which only M2's array is drawn
     - the variant's RC record, not built yet (``hv-layout-core`` in ``signoff/pending``)
   * - HV9
     - sizing comments that misstate
     - M2's comment gave the knee at d as its reason; Rq's gave about 120 ohm a leg
     - low
     - ``slodrive_hv_cascode``: M2's comment gives the reason its width was simulated for (its Vgs
       against MRC sets s1, and M1 leaving saturation at s1 sets OP1dB, design notes NA4, ND2); Rq's
       gives about 130 ohm a leg as design review HV9 quotes the kit's model (not run again here);
       ``slodrive_hv_bias``'s power-down comment states that vcas decays (0.79-1.07 V 2.8 us after iref
       stops, the startup runs of issue 13) while s1 and the thin devices stay within 1.95 V
     - the sheets ``xschem/slodrive_hv_*.sch``
   * - HV10
     - the drawn variant will not fit CI as simulated now
     - extracted netlists simulate finger by finger (the product's compress at tt 266 s, 19 s with
       its fingers merged into nf devices)
     - high
     - not built yet: the variant's core is not drawn, so CI still runs its schematic leaves; the nf
       merge through ``extracted`` comes with the drawn core
     - CI time in the closing note
   * - HV11
     - the switch-on overshoot is integrator wind-up in the replica loop, and the attempt that looked
       best (design note NE1's attempt 4) breaks the gate-bias impedance
     - r winds up while the follower is open and only its bias current charges Cvb: peak stage
       current 2.28 to 2.63 times settled (variant), 1.84 to 2.22 (product); attempt 4 gives zbias
       55 ohm
     - high
     - the variant: a class-AB pull-up that senses x - vb and is off at rest (MAS, MP5, MAB onto vb,
       MAC onto vcas; 3-15 pA at rest), in ``xschem/slodrive_hv_bias.sch`` (design note NH1); the
       product: the follower's bias at twice its width (MP2, MF, MFb, MFC, MFCb), drawn in
       ``layout/slodrive_core.tcl`` (design note NH2); NE1 corrected (attempt 4 is no fix)
     - rows ``startup_peak_ratio``, ``startup``, ``bias_pm``, ``zbias``, ``zbias_mismatch`` in
       ``signoff/slodrive.toml`` and ``signoff/slodrive_hv.toml`` at every corner (met: peak at most
       1.0028 in the product on its merged extraction, 1.0032 in the variant on its schematic);
       ``make crossings`` and ``make crossings-hv`` (``doc/runs/crossings.txt``,
       ``doc/runs/crossings_hv.txt``)
   * - HV14
     - the switch-on device-voltage rows ran at 100 uA only
     - the variant's 5 V devices reached 5.948 V at ff_cold with 120 uA
     - medium
     - rows at ff_cold with ``at = {iref = ["120u"]}``, the 100 uA rows kept; the product's needed
       Ccas halved to 10.9 pF so that vcas settles before vb brings the current (design note NH2)
     - rows ``device_voltage_switchon_iref`` (product: 1.920 V, merged extraction),
       ``device_voltage_thin_switchon_iref`` and ``device_voltage_5v_switchon_iref`` (variant: 1.588 V
       and 5.359 V, schematic)
   * - HV15
     - CI had little room left on a two-core machine
     - 3053 s on 8 cores, 5845 s pinned to two cores, most of it startup_rf on the finger-by-finger
       extraction
     - high
     - ``make merged``: Magic's C-only netlist with each group of equal fingers as one nf device
       (``python3 -m slodrive.merge``), signed off through ``extracted`` in ``signoff/slodrive.toml``;
       ``make merged-sidebyside`` compares every row's figures at tt and ss_hot on both netlists (no
       row changes its verdict; K reads higher on the merged one, design note NH3)
     - ``doc/runs/merged_sidebyside.txt``; CI's time on 8 cores and pinned to two cores in the
       README and the closing note
   * - HV16
     - with the wind-up mended, the product's switch-on with RF still overstressed M2, because vcas
       lagged vb
     - M2's Vds 2.03 V at ff_cold with -6 dBm in, vcas at 1.14-1.36 V of its 1.678 V when vb arrived
     - high
     - the vcas branch at twice its current with the same densities, MNU (a diode from vdd to vcas,
       off at rest), and Ccas 10.9 pF (design note NH2); checked in the variant, where the lag stressed
       nothing, and MAC lifts vcas with vb (design note NH1)
     - rows ``device_voltage_switchon`` (five corners) and ``device_voltage_switchon_iref`` (ff_cold,
       120 uA) in both products; ``make crossings`` runs startup_rf at each crossing: the 120 uA row
       misses by 2 mV at ff, -40 C, 1.89 V, passives high (pending ``crossing-switchon-iref``, design
       note NH5)
