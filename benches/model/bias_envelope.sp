* Slodrive model block: the bias's envelope response to RF on vb (design review R8).
* The amplifier's gate network as built (core with vbf joined to vb, Lg from g to its cold end vl, which
* feed.inc joins to vb), with
* g driven at RF from a stiff source through a DC block (Ck, 50 units of 30 x 30 um m3_1 MIM, about
* 0.7 ohm at 2.45 GHz) so that g keeps the DC that vb gives it through Lg and Rq. The supply is stiff
* (no lead) and the drain is fed through Ld, so that the drain's envelope current does not reach the
* bias through the supply: that path is in the baseband impedances (baseband.sp). The 2.45 GHz drive
* switches on at 5 ns (ramp 1 ns) at 0.3 V peak at g and stays on to 250 ns: vb's mean over each
* carrier cycle, less its idle value, is the step response of the bias to the rectified drive, whose
* Laplace transform the model takes for the transfer Hb(f) (slodrive/model/blocks.py).
* Written as bias_envelope.raw (80 points a carrier cycle, so that each cycle mean is exact).
.include header.spice
.include cells.spice
.include feed.inc

.param f0=2.45e9 ab=0.3
Vsup vdd 0 dc {vdd}
.param iref=100u
Iref vdd iref dc {iref}
Riref iref 0 1meg
Ciref iref 0 1p
xcore rfin g vb vb d rfout vdd iref 0 slodrive_core
xlin g vl slodrive_lmatch_in
xlout d vdd slodrive_lmatch_out
Rin rfin 0 50
Rl rfout 0 50
Bk gs 0 v = ab*min(1, max(0, time - 5n)/1n)*sin(2*pi*f0*time)
Rk gs gk 1
XCk gk g sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=50 m=50

.control
set filetype=binary
save v(g) v(vb)
tran 5.102040816p 250n 0 5.102040816p
linearize
write bias_envelope.raw v(g) v(vb)
.endc
.end
