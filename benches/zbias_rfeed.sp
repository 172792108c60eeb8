* Slodrive zbias_rfeed bench: the zbias bench (benches/zbias.sp) on the bench variant slodrive_rfeed, where
* Lg takes the gate bias from vb through 2 kohm with 30 pF at its cold end (the follower A/B of design review
* R16; never a product configuration). The gate-bias impedance seen at g (Rq to vb beside Lg and the feed), 1 kHz to
* 20 MHz (20 points a decade): an AC current of 1 A into xdut.g, so v(xdut.g) is the impedance. Both
* ports are terminated in 50 ohm; the supply and reference are up. Prints zmax_ohm, zmin_ohm, z20meg_ohm.
.include ../spice/slodrive_rfeed.spice
.include supply.inc

Rs rfin 0 50
Rl rfout 0 50
xdut rfin rfout vdd iref 0 slodrive_rfeed
Iz 0 xdut.g dc 0 ac 1

.control
ac dec 20 1k 20meg
let zmag = mag(v(xdut.g))
meas ac zmax_ohm max zmag
meas ac zmin_ohm min zmag
meas ac z20meg_ohm find zmag at=20meg
.endc
.end
