* Slodrive stress_overdrive bench: recovery after overdrive (a recorded sweep, make stress).
* One transient of the whole amplifier: a 2.45 GHz tone from 50 ohm, first at psmall = -20 dBm
* available (100 ns, to measure the small-signal gain), then stepped up to pod dBm for 200 ns, then
* back to psmall for 1.2 us. pod is 4 dB past the corner's IP1dB (from a compress run at that corner)
* and must be given, e.g. signoff sim CONFIG stress_overdrive --corner tt --at pod=-3.18; the post
* fails without it. Each level change ramps in 0.5 ns, as in the compress bench:
*   0-20 ns idle; 20.5 ns psmall; 120-120.5 ns up to pod; 320-320.5 ns down to psmall; end 1520.5 ns.
* The core and the two coils are instantiated here, as in the compress bench (design review R17);
* only the nodes that the post needs are saved: the EMF, the output, the supply current and the gate.
* The run is resampled on a uniform grid of 80 points a cycle (5.10 ps) and written as
* stress_overdrive.raw; the post (python3 -m slodrive.recovery post) measures the gain over windows of
* 2 whole cycles (0.82 ns) and prints the time after the step down from which it stays within 0.1 dB
* of its value before the overdrive (t_recover_ns), among other figures.
.include ../spice/slodrive.spice
.include supply.inc

.param f0=2.45e9 psmall=-20 pod=-3
* the envelope: EMF amplitude sqrt(8*50*P) of each level
Venv env 0 dc 0 pwl(
+ 0 0  20n 0  20.5n {sqrt(8*50*1e-3*pow(10, psmall/10))}  120n {sqrt(8*50*1e-3*pow(10, psmall/10))}
+ 120.5n {sqrt(8*50*1e-3*pow(10, pod/10))}  320n {sqrt(8*50*1e-3*pow(10, pod/10))}
+ 320.5n {sqrt(8*50*1e-3*pow(10, psmall/10))}  1520.5n {sqrt(8*50*1e-3*pow(10, psmall/10))}
+ )
Rload_env env 0 1meg
Bsrc src 0 v = v(env)*sin(2*pi*f0*time)
Rs src rfin 50
Rl rfout 0 50
xcore rfin g vb vb d rfout vdd iref 0 slodrive_core
xlin g vb slodrive_lmatch_in
xlout d vdd slodrive_lmatch_out

.control
set filetype=binary
save v(src) v(rfout) i(Vsup) v(g)
tran 5.102040816p 1520.5n 0 5.102040816p
linearize
let vsrc = v(src)
let vout = v(rfout)
let idd = -i(Vsup)
let vg = v(g)
write stress_overdrive.raw vsrc vout idd vg
.endc
.end
