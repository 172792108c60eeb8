Slodrive: cases from the second review of the plan
===================================================

The second review read the plan and the specification; nothing was simulated for it. Each case that
held for the plan is entered here in the project's words, with what was done about it. The first
review's findings (R1-R11) are in ``doc/review.md``.

Case 1: nothing that gates checks the model's memory behind the IMD3 symmetry row
----------------------------------------------------------------------------------

The row ``imd3_symmetry`` judges the behavioural model alone, and the only gating check of the model,
``model_gain``, compares a single-tone compression curve at the typical corner, which says nothing of
memory. A fit that lost the bias's envelope response, or got its phase wrong, would print a near-zero
asymmetry and pass both rows while the transistors are asymmetric at some corner.

Held: yes. Done: the project row ``imd3_symmetry_transistors`` (``twotone.imd3_asym_20mhz_db`` at most
1 dB, every corner, transistors) now gates in ``signoff/slodrive.toml``. The transistor two-tone run at
spacings near the replica loop's bandwidth (the replica loop hands over to the follower near 5-8 MHz
at tt in the first cut) is the recorded make target ``make twotone-spacing`` (1, 5 and 10 MHz at tt and
ss_hot, output in ``doc/runs/twotone_spacing.txt``: at most 0.015 dB on the schematic). Still to do,
with the model: the same spacings from the model, compared with that record; the model is listed in
``signoff/pending`` under ``model-bench``.

Case 2: a stage that never starts passes the start-up row
----------------------------------------------------------

``settle_us`` measured against the stage current's own final value passes a stage that hangs at
leakage or at a wrong current; the other benches start from ngspice's solved operating point and
would not show it either. The bench also never switched iref on again with the supply held up,
although iref is the on/off control.

Held: yes. Done: ``benches/startup.sp`` takes the reference stage current from an operating point
solved with everything on, before the transient; a window that ends outside 2% of it is 'never'
(1000 us) and fails the row. It switches iref off at 3 us and on again at 6 us with the supply held,
and prints the worse of the two switch-on times as ``settle_us``; ``off_us`` is held by the project
row ``switch_off``.
