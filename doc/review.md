# Slodrive: review table

Each finding of the design review of the architecture (R1-R11), with what covers it in this project:
a bench and its row, a test, a recorded run, or the later part that will. "Row" means a row of
`signoff/slodrive.toml` (including the locked limits it includes); whether a row is met at a corner is
in the last `signoff run` report and in `signoff/pending`. The cases of the second review are in
`doc/design_review.rst`.

| # | finding (short) | fix in the design | covered by |
|---|---|---|---|
| R1 | Cvb of 10 pF cannot hold the gate-bias impedance to 20 MHz | Cvb 181.8 pF (cap_mim_m3_1 over cap_mim_m3_2, 30x30 um, m=50 each) in `slodrive_mimnet`; the follower's crossover and node-X pole set in `slodrive_bias` | bench `zbias`, rows `zbias` and `zbias_mismatch` (30 samples); bench `loop`, row `bias_pm` |
| R2 | the loop bench could break neither loop | `slodrive_bias` brings the follower's output out as `vbf`; `spice/slodrive.spice` joins vbf to vb | bench `loop` (Tian's probe in the vbf-vb wire, `benches/loop.sp`), row `bias_pm`; the probe's formula was checked on a loop with a known gain (design notes) |
| R3 | Cout of 1-2 pF gives too high a load line | Cout 2.4-3.2 pF and Ld 5-6 nH in `slodrive_mimnet` / `slodrive_lmatch_out`; I(M1) 14-15 mA | bench `compress`, row `op1db` at every corner |
| R4 | the cascode-node window is nearly empty | M2 twice M1; vcas from an M2 replica plus a vdd-tracking offset in `slodrive_bias` | bench `compress`, project row `device_voltage` (compress.vmax_v <= 1.95 V at every corner); corner crossings (outside CI) still to run |
| R5 | the replica branch needs more than 1.71 V at ss_cold | MF is the kit's native nfet_03v3_nvt, not nfet_01v8_lvt: measured here, the lvt device's Vgs leaves no room at 1.71 V (design notes) | bench `function` (idd_ma, gain) and row `function` at ss_cold; rows `op1db`, `s21` |
| R6 | K and delta at 10 MHz are rounding noise | S and Y written in double precision (binary raw); K from Y parameters | `slodrive/stability.py` and its tests (`tests/test_stability.py`: attenuator, nearly lossless reflective two-port); rows `k`, `delta` |
| R7 | the gate-bias budget did not add up at the worst case | FVF output impedance budget at ss_hot; Lg <= 5 nH | bench `zbias`, rows `zbias`, `zbias_mismatch` |
| R8 | RF on vb is rectified by the replica | kit RC filter Rf-Cf at MR's gate in `slodrive_bias`; the model takes the bias's envelope response from a block simulation (model not built yet) | bench `twotone`, project row `imd3_symmetry_transistors` (imd3_asym_20mhz_db at every corner); recorded make target `make twotone-spacing` (1, 5 and 10 MHz at tt and ss_hot, `doc/runs/twotone_spacing.txt`); the model's envelope response comes with the model |
| R9 | the gate impedance barely moves IMD3 symmetry | the model's memory covers the drain and supply side and the bias's envelope response | the model and its planted fault (not built yet; listed in `signoff/pending`) |
| R10 | C-only extraction leaves out gate and strap resistance | fingers of 2 um (M1 nf=120, M2 nf=240) to be contacted at both ends | the drawn core and its one RC extraction (not built yet; listed in `signoff/pending`) |
| R11 | vb is not discharged when iref turns off | the bias pulls vb to vss without iref | bench `startup` (iref off with the supply up, then on again), project row `switch_off` (startup.off_us <= 2 us) |
