* Slodrive core bench: the drawn core alone (slodrive_core), no coils. vbf is joined to vb as the top
* level joins them; the drain is fed from the supply through 8.5 ohm, the drain choke's DC
* resistance (its coil model's series R at 5.5 nH), and both RF ports see 50 ohm. The supply and the
* reference current come as in every bench (supply.inc). A transient of 2 us from the operating
* point (the bias settles in about 0.5 us); the idle current is read over its last 0.5 us.
* Prints idd_ma (supply current, reference included) and vb_v.
.include ../spice/slodrive_core.spice
.include supply.inc

Rs rfin 0 50
Rl rfout 0 50
Rch vdd d 8.5
xcore rfin g vb vb d rfout vdd iref 0 slodrive_core

.tran 2n 2u 0 2n
.save i(Vsup) v(vb)
.meas tran isup avg i(Vsup) from=1.5u to=2u
.meas tran idd_ma param='-isup*1e3'
.meas tran vb_v avg v(vb) from=1.5u to=2u
.end
