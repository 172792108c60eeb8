* Slodrive switch-on bench with RF present (design review HV7): the device voltages over power-on and
* over re-enable with a 2.45 GHz tone at the absolute-maximum input on the input all along. The
* product's datasheet states -6 dBm available (pin_dbm); Slodrive HV's deck (derived by make) sets
* pin_dbm to +6 dBm, the level of design review HV7 (the variant states no absolute maximum yet).
* The tone comes from 50 ohm; its amplitude ramps in 0.5 ns at the start. Schedule, shorter than the
* startup deck's so that the RF transient stays short: the supply and iref switch on together with
* 100 ns edges from 100 ns (power-on window 0.1-1.1 us; the stage settles in under 0.7 us at every
* corner, startup bench); iref switches off at 1.1 us (the stage is off within 0.2 us, switch_off
* row) and on again at 2.1 us with the supply held (re-enable window 2.1-3.1 us).
* Prints vmax_on_v, vmax_re_v and vmax_sw_v (the worse): the greatest |Vds|, |Vgs|, |Vgd| of M1 and
* M2 over each window (the product's one figure, held to 1.95 V). The transient is written as
* startup_rf.raw; in Slodrive HV's deck it also holds the drain, gate and source nets of every MOS
* (build/hv/startup_rf.devices.save), and its post (python3 -m slodrive.post startup_rf) prints the
* thin and 5 V figures over the same windows.
* The deck builds the top level itself, as compress.sp does, so that the probes of s1 and vcas reach
* their nets once the core is extracted flat.
.include ../spice/slodrive.spice

.param f0=2.45e9
.param pin_dbm=-6
* EMF amplitude of the available power pin_dbm from 50 ohm: sqrt(8*50*P)
.param vrf={sqrt(8*50*pwr(10,(pin_dbm-30)/10))}
Venv env 0 dc 0 pwl(0 0 0.5n {vrf})
Rload_env env 0 1meg
Bsrc src 0 v = v(env)*sin(2*pi*f0*time)
Rs src rfin 50
Rl rfout 0 50

* supply through the package lead; reference current from 1 Mohm and 1 pF, drawn from the supply
Vsup vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})
Lsup vsup vlead 1n
Rsup vlead vdd 0.2
.param iref=100u
Iref vsup iref dc {iref} pwl(0 0 100n 0 200n {iref} 1.1u {iref} 1.2u 0 2.1u 0 2.2u {iref})
Riref iref 0 1meg
Ciref iref 0 1p

xcore rfin g vb vb d rfout vdd iref 0 slodrive_core
xlin g vb slodrive_lmatch_in
xlout d vdd slodrive_lmatch_out

.save v(d) v(xcore.xcas.s1) v(g) v(xcore.vcas)

.control
set filetype=binary
tran 10p 3.1u 0 10p
write startup_rf.raw
let vd = v(d)
let vs1 = v(xcore.xcas.s1)
let vg = v(g)
let vcas = v(xcore.vcas)
* M1: d=s1, g=g, s=0; M2: d=d, g=vcas, s=s1 (greatest of the six by (a+b+|a-b|)/2)
let a1 = abs(vd - vs1)
let a2 = abs(vcas - vs1)
let a3 = abs(vd - vcas)
let a4 = abs(vs1)
let a5 = abs(vg)
let a6 = abs(vs1 - vg)
let b1 = (a1 + a2 + abs(a1 - a2))/2
let b2 = (a3 + a4 + abs(a3 - a4))/2
let b3 = (a5 + a6 + abs(a5 - a6))/2
let b4 = (b1 + b2 + abs(b1 - b2))/2
let vm = (b4 + b3 + abs(b4 - b3))/2
meas tran vmax_on_v max vm from=100n to=1.1u
meas tran vmax_re_v max vm from=2.1u to=3.1u
let vmax_sw_v = (vmax_on_v + vmax_re_v + abs(vmax_on_v - vmax_re_v))/2
print vmax_on_v vmax_re_v vmax_sw_v
.endc
.end
