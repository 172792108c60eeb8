* Slodrive compress bench: one transient whose 2.45 GHz input rises in 1 dB steps of 20 ns, from
* -25 dBm to +3 dBm available from 50 ohm (29 steps; IP1dB is near -5 dBm at tt, so the last step is
* well past it at every corner), after an idle window of 20 ns. Each step's amplitude ramps in 0.5 ns.
* The run is resampled on a uniform grid of 80 points a cycle (5.10 ps) and written as compress.raw; the post
* (python3 -m slodrive.post compress) measures each step over its last 20 whole cycles and prints
* op1db_dbm, ip1db_dbm, pae_pct, gain_ss_db and vmax_v (the device voltage at the 1 dB step).
* Two parameters shorten the staircase for a record that cannot afford it (make rc-extraction, design
* review R27): first_dbm sets the first step's level (the whole staircase is scaled by
* 10^((first_dbm + 25)/20)) and nsteps the number of steps (the run stops after 20 ns + nsteps x 20 ns).
* Their defaults, -25 dBm and 29, give the staircase above exactly (a scale of 1, a stop at 600 ns); the
* post's --first-dbm must name the same first level.
* The deck builds the top level itself, as slodrive.spice does (vbf joined to vb), so that the probes
* inside the core (M1-M2's node s1, vcas) start at the core's own instance xcore and still reach their
* nets once the core is extracted flat (design review R17).
.include ../spice/slodrive.spice
.include supply.inc

.param f0=2.45e9
.param first_dbm=-25 nsteps=29
.param env_scale={pwr(10,(first_dbm+25)/20)}
.param tstop_s={(1+nsteps)*20n}
.csparam tstop={tstop_s}
* the envelope: EMF amplitude of each step, sqrt(8*50*P)
Venv env 0 dc 0 pwl(
+ 0 0  20n 0  20.5n 0.0355656  40n 0.0355656  40.5n 0.0399052  60n 0.0399052  60.5n 0.0447744
+ 80n 0.0447744  80.5n 0.0502377  100n 0.0502377  100.5n 0.0563677  120n 0.0563677  120.5n 0.0632456
+ 140n 0.0632456  140.5n 0.0709627  160n 0.0709627  160.5n 0.0796214  180n 0.0796214
+ 180.5n 0.0893367  200n 0.0893367  200.5n 0.100237  220n 0.100237  220.5n 0.112468  240n 0.112468
+ 240.5n 0.126191  260n 0.126191  260.5n 0.141589  280n 0.141589  280.5n 0.158866  300n 0.158866
+ 300.5n 0.17825  320n 0.17825  320.5n 0.2  340n 0.2  340.5n 0.224404  360n 0.224404
+ 360.5n 0.251785  380n 0.251785  380.5n 0.282508  400n 0.282508  400.5n 0.316979  420n 0.316979
+ 420.5n 0.355656  440n 0.355656  440.5n 0.399052  460n 0.399052  460.5n 0.447744  480n 0.447744
+ 480.5n 0.502377  500n 0.502377  500.5n 0.563677  520n 0.563677  520.5n 0.632456  540n 0.632456
+ 540.5n 0.709627  560n 0.709627  560.5n 0.796214  580n 0.796214  580.5n 0.893367  600n 0.893367
+ )
Rload_env env 0 1meg
Bsrc src 0 v = v(env)*{env_scale}*sin(2*pi*f0*time)
Rs src rfin 50
Rl rfout 0 50
xcore rfin g vb vb d rfout vdd iref 0 slodrive_core
xlin g vb slodrive_lmatch_in
xlout d vdd slodrive_lmatch_out

.control
set filetype=binary
save v(src) v(rfout) i(Vsup) v(vsup) v(d) v(xcore.xcas.s1) v(g) v(xcore.vcas)
tran 5.102040816p $&tstop 0 5.102040816p
linearize
let vsrc = v(src)
let vout = v(rfout)
let idd = -i(Vsup)
let vsup = v(vsup)
let vd = v(d)
let vs1 = v(xcore.xcas.s1)
let vg = v(g)
let vcas = v(xcore.vcas)
write compress.raw vsrc vout idd vsup vd vs1 vg vcas
.endc
.end
