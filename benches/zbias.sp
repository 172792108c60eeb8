* Slodrive zbias bench: the gate-bias impedance seen at the gain device's gate g, through its feed Lg,
* from 1 kHz to 20 MHz (20 points a decade). An AC current of 1 A into xdut.g: v(xdut.g) is the impedance.
* Both ports are terminated in 50 ohm; the supply and reference are up. Prints zmax_ohm;
* writes the sweep as zbias.raw.
.include ../spice/slodrive.spice
.include supply.inc

Rs rfin 0 50
Rl rfout 0 50
xdut rfin rfout vdd iref 0 slodrive
Iz 0 xdut.g dc 0 ac 1

.control
ac dec 20 1k 20meg
let zmag = mag(v(xdut.g))
meas ac zmax_ohm max zmag
meas ac zmin_ohm min zmag
meas ac z20meg_ohm find zmag at=20meg
* the sweep, for the datasheet's plot (make datasheet-plots)
let zg = v(xdut.g)
set filetype=binary
write zbias.raw frequency zg
.endc
.end
