* Slodrive model block: output noise, 2.40-2.50 GHz, from .noise with the default solver (KLU breaks
* .noise). The whole amplifier at idle, driven from 50 ohm (Vsrc, the input to which noise is referred),
* into 50 ohm. Then a check that the kit's poly resistor makes noise: one res_high_po fed a DC current
* from a noiseless source; its output noise against 4kTR, R read from its DC voltage.
* Written as noise_amp.raw and noise_res.raw.
.include header.spice
.include cells.spice
.include feed.inc
.include supply.inc

xcore rfin g vb vb d rfout vdd iref 0 slodrive_core
xlin g vl slodrive_lmatch_in
xlout d vdd slodrive_lmatch_out
Vsrc src 0 dc 0 ac 1
Rs src rfin 50
Rl rfout 0 50
* the resistor check: W 0.35 um, L 6 um (about 7 kohm at tt)
Ir 0 rn dc 10u
XRn rn 0 0 sky130_fd_pr__res_high_po W=0.35 L=6 mult=1 m=1

.control
set filetype=binary
noise v(rfout) Vsrc lin 11 2.40g 2.50g
setplot noise1
write noise_amp.raw frequency onoise_spectrum inoise_spectrum
op
let rdc = v(rn)/10u
print rdc
noise v(rn) Vsrc lin 3 1meg 3meg
setplot noise3
write noise_res.raw frequency onoise_spectrum
.endc
.end
