* Slodrive startup bench: no RF. The supply and the reference current switch on together with 100 ns
* edges (from 100 ns); at 3 us the reference current switches off with the supply up; at 6 us it switches
* on again with the supply held (standby to transmit). At 9 us both switch off again; at 11 us the supply
* ramps up once more (100 ns) with the reference current held off for 1 us after it, to 12.1 us: the
* power-up with no bias yet (design review HV1), after the windows that the two rows read. The stage
* current is read as the voltage across the drain choke's series resistance (the choke's coil model),
* so only its ratio to the reference value counts. The reference value is the stage current of the
* solved operating point with everything on (an op before the transient), not the transient's own end:
* a stage that hangs is never settled.
* Prints settle_us (the worse of the two switch-on edges: last time the stage current is more than 2%
* from the operating point's, after the edge starts; it must be within 2% at the end of the window)
* and off_us (time after iref starts to fall until the stage current stays below 1% of its on value),
* and the switch-on overshoot (design review HV7): peak_on_ratio and peak_re_ratio, the greatest stage
* current over the power-on window (0.1-3 us) and over the re-enable window (6-9 us) as a ratio to the
* operating point's, and peak_ratio, the worse of the two. The device voltages of both windows with RF
* present are the startup_rf bench's.
* The transient is written as startup.raw. In Slodrive HV's deck (derived from this one by make) it also
* holds the drain, gate and source nets of every MOS (the .save lines that make writes beside it,
* build/hv/startup.devices.save), and its post (python3 -m slodrive.post startup) prints the greatest
* |Vds|, |Vgs|, |Vgd| of every thin and every 5 V device over the power-down window (3-6 us:
* vmax_thin_pd_v, vmax_5v_pd_v) and over the ramp with iref held off (11-12.1 us: vmax_thin_ramp_v,
* vmax_5v_ramp_v). The saves are .save lines, because a `save` command in .control would drop the
* included ones.
.include ../spice/slodrive.spice

* supply through the package lead; the DC values are the on state, for the op
Vsup vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} 9u {vdd} 9.1u 0 11u 0 11.1u {vdd})
Lsup vsup vlead 1n
Rsup vlead vdd 0.2
* reference current: iref (100 uA; the IP accepts 80-120 uA) from a source of 1 Mohm and 1 pF, drawn
* from the supply
.param iref=100u
Iref vsup iref dc {iref} pwl(0 0 100n 0 200n {iref} 3u {iref} 3.1u 0 6u 0 6.1u {iref} 9u {iref} 9.1u 0)
Riref iref 0 1meg
Ciref iref 0 1p
Rs rfin 0 50
Rl rfout 0 50
xdut rfin rfout vdd iref 0 slodrive

.save v(xdut.xlout.xld.m) v(vdd)

.control
set filetype=binary
op
let ion = v(xdut.xlout.xld.m) - v(vdd)
print ion
tran 1n 12.1u 0 1n
write startup.raw
let ist = v(xdut.xlout.xld.m) - v(vdd)
let ratio = ist/op1.ion
let err = abs(ratio - 1)
* A crossing that is not there leaves these starting values (the measures may fail, see may_fail in
* signoff/slodrive.toml): then the current was inside its band all along, or never got there, which
* the check of the window's end below tells apart.
let t_on = 100n
let t_re = 6u
let t_off = 3u
meas tran t_on when err=0.02 fall=last from=100n to=3u
meas tran err_on_end find err at=2.95u
meas tran t_re when err=0.02 fall=last from=6u to=9u
meas tran err_re_end find err at=8.95u
meas tran t_off when ratio=0.01 fall=last from=3u to=6u
meas tran ratio_off_end find ratio at=5.95u
let settle_first_us = (t_on - 100n)*1e6
let settle_again_us = (t_re - 6u)*1e6
let off_us = (t_off - 3u)*1e6
* a window that ends unsettled is no pass: 1000 us stands for 'never'
if err_on_end > 0.02
  let settle_first_us = 1000
end
if err_re_end > 0.02
  let settle_again_us = 1000
end
if abs(ratio_off_end) > 0.01
  let off_us = 1000
end
meas tran peak_on_ratio max ratio from=100n to=3u
meas tran peak_re_ratio max ratio from=6u to=9u
let peak_ratio = (peak_on_ratio + peak_re_ratio + abs(peak_on_ratio - peak_re_ratio))/2
let settle_us = (settle_first_us + settle_again_us + abs(settle_first_us - settle_again_us))/2
print settle_first_us settle_again_us settle_us off_us peak_on_ratio peak_re_ratio peak_ratio
.endc
.end
