* Slodrive compress bench: one transient whose 2.45 GHz input rises in 1 dB steps of 12 ns, from
* -20 dBm to +3 dBm available from 50 ohm (24 steps; IP1dB is near -7 dBm at tt, so the last step is
* well past it at every corner), after an idle window of 20 ns. Each step's amplitude ramps in 0.5 ns.
* The run is resampled on a uniform grid of 80 points a cycle (5.10 ps) and written as compress.raw; the post
* (python3 -m slodrive.post compress) measures each step over its last 20 whole cycles and prints
* op1db_dbm, ip1db_dbm, pae_pct, gain_ss_db and vmax_v (the device voltage of M1 and M2 at the 1 dB
* step); with --devices run.sp (Slodrive HV's configuration) also vmax_thin_v and vmax_5v_v, the same
* over every thin and every 5 V MOS of the run's netlist.
* The staircase starts where the model's comparison with the transistors starts (-20 dBm, row
* model_gain), and its steps of 12 ns (3.8 ns of settling after the ramp, then the 20-cycle window)
* give the figures of steps of 20 ns: make staircase-study (doc/runs/staircase_study.txt) finds them
* within 0.006 dB of OP1dB and 0.0004 V of device voltage at the five corners (steps of 20 ns from
* -25 dBm, 29 of them, were CI's before: 600 ns; now 308 ns).
* Parameters: first_dbm sets the first step's level (the whole table below, written from -25 dBm, is
* scaled by 10^((first_dbm + 25)/20)), nsteps the number of steps, ts their length, ti the idle
* window and tr the ramp; the run stops at ti + nsteps x ts. The post's --first-dbm and --step must
* name the same first level and step (make rc-extraction's short staircase, design review R27, runs
* with its own first_dbm and nsteps).
* The deck builds the top level itself, as slodrive.spice does (vbf joined to vb), so that the probes
* inside the core (M1-M2's node s1, vcas) start at the core's own instance xcore and still reach their
* nets once the core is extracted flat (design review R17).
.include ../spice/slodrive.spice
.include supply.inc

.param f0=2.45e9
.param first_dbm=-20 nsteps=24 ts=12n
* the idle window ti, each step's length ts and its ramp tr
.param ti=20n tr=0.5n
.param env_scale={pwr(10,(first_dbm+25)/20)}
.param tstop_s={ti+nsteps*ts}
.csparam tstop={tstop_s}
* the envelope: EMF amplitude of each step, sqrt(8*50*P)
Venv env 0 dc 0 pwl(
+ 0 0  {ti} 0
+ {ti+0*ts+tr} 0.0355656  {ti+1*ts} 0.0355656
+ {ti+1*ts+tr} 0.0399052  {ti+2*ts} 0.0399052
+ {ti+2*ts+tr} 0.0447744  {ti+3*ts} 0.0447744
+ {ti+3*ts+tr} 0.0502377  {ti+4*ts} 0.0502377
+ {ti+4*ts+tr} 0.0563677  {ti+5*ts} 0.0563677
+ {ti+5*ts+tr} 0.0632456  {ti+6*ts} 0.0632456
+ {ti+6*ts+tr} 0.0709627  {ti+7*ts} 0.0709627
+ {ti+7*ts+tr} 0.0796214  {ti+8*ts} 0.0796214
+ {ti+8*ts+tr} 0.0893367  {ti+9*ts} 0.0893367
+ {ti+9*ts+tr} 0.100237  {ti+10*ts} 0.100237
+ {ti+10*ts+tr} 0.112468  {ti+11*ts} 0.112468
+ {ti+11*ts+tr} 0.126191  {ti+12*ts} 0.126191
+ {ti+12*ts+tr} 0.141589  {ti+13*ts} 0.141589
+ {ti+13*ts+tr} 0.158866  {ti+14*ts} 0.158866
+ {ti+14*ts+tr} 0.17825  {ti+15*ts} 0.17825
+ {ti+15*ts+tr} 0.2  {ti+16*ts} 0.2
+ {ti+16*ts+tr} 0.224404  {ti+17*ts} 0.224404
+ {ti+17*ts+tr} 0.251785  {ti+18*ts} 0.251785
+ {ti+18*ts+tr} 0.282508  {ti+19*ts} 0.282508
+ {ti+19*ts+tr} 0.316979  {ti+20*ts} 0.316979
+ {ti+20*ts+tr} 0.355656  {ti+21*ts} 0.355656
+ {ti+21*ts+tr} 0.399052  {ti+22*ts} 0.399052
+ {ti+22*ts+tr} 0.447744  {ti+23*ts} 0.447744
+ {ti+23*ts+tr} 0.502377  {ti+24*ts} 0.502377
+ {ti+24*ts+tr} 0.563677  {ti+25*ts} 0.563677
+ {ti+25*ts+tr} 0.632456  {ti+26*ts} 0.632456
+ {ti+26*ts+tr} 0.709627  {ti+27*ts} 0.709627
+ {ti+27*ts+tr} 0.796214  {ti+28*ts} 0.796214
+ {ti+28*ts+tr} 0.893367  {ti+29*ts} 0.893367
+ )
Rload_env env 0 1meg
Bsrc src 0 v = v(env)*{env_scale}*sin(2*pi*f0*time)
Rs src rfin 50
Rl rfout 0 50
xcore rfin g vb vb d rfout vdd iref 0 slodrive_core
xlin g vb slodrive_lmatch_in
xlout d vdd slodrive_lmatch_out

* Saved: the nets that the post reads, and in Slodrive HV's deck (derived from this one by make) also
* the drain, gate and source nets of every MOS, from the .save lines that make writes beside it
* (build/hv/compress.devices.save, slodrive.devices), for the thin and 5 V device voltages (design
* review HV1). The saves are .save lines, not a `save` command, because a `save` command in .control
* would drop the included ones; the whole linearized plot is written, the named vectors below with it,
* less the supply's branch current once idd holds it (written as i(vsup), it would make the name vsup
* ambiguous beside the node's v(vsup)).
.save v(src) v(rfout) i(Vsup) v(vsup) v(d) v(xcore.xcas.s1) v(g) v(xcore.vcas)

.control
set filetype=binary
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
unlet vsup#branch
write compress.raw
.endc
.end
