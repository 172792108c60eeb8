* Slodrive model block: the baseband impedances at the gate g and the drain d, 1 kHz to 1 GHz.
* The whole amplifier at idle (core, Lg, Ld, supply and reference as the benches have them, 50 ohm at
* both ports): run 1 injects 1 A AC into g, run 2 into d. v(g) and v(d) of each run are the columns of
* the 2x2 impedance matrix Z = [[Zgg, Zgd], [Zdg, Zdd]] that the envelope currents see: the gate's
* capacitive envelope current at g, the drain's rectified current at d. It holds the choke, Cvdd and its
* damping, the supply lead, Lg, Rq, the follower and Cvb, and the transistors' own small-signal response
* (a current at g moves d through M1). Written as baseband_g.raw and baseband_d.raw.
.include header.spice
.include cells.spice
.include feed.inc
.include supply.inc

.param ag=1 ad=0
xcore rfin g vb vb d rfout vdd iref 0 slodrive_core
xlin g vl slodrive_lmatch_in
xlout d vdd slodrive_lmatch_out
Rin rfin 0 50
Rl rfout 0 50
Ig 0 g dc 0 ac {ag}
Id 0 d dc 0 ac {ad}

.control
set filetype=binary
ac dec 40 1k 1g
write baseband_g.raw frequency v(g) v(d)
alterparam ag=0
alterparam ad=1
reset
ac dec 40 1k 1g
write baseband_d.raw frequency v(g) v(d)
.endc
.end
