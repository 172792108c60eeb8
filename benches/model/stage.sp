* Slodrive model block: the cascode stage's large-signal transfer at its operating point, with the
* output network (Cout, Ld and the 50 ohm load) as its load.
* The core and the drain coil Ld are instantiated; the gate coil Lg is left out (its two-port comes from
* lmatch.sp), so that g is driven from a stiff source (Bg through Rgs = 1 ohm) at the idle gate voltage
* vg0 that the bias sets: the first run is an operating point with Rgs open (1 Gohm), which reads vg0
* from the bias through Rq. rfin ends in 50 ohm, the source resistance, so that Cin loads g as it does
* in the amplifier. Supply and reference as the benches have them (supply.inc).
* 1. ac: small-signal transfer from g, 2.30-2.60 GHz: v(rfout), v(rfin) and the current into g,
*    for the model's frequency response about the carrier (stage_ac.raw).
* 2. tran: the 2.45 GHz amplitude at g steps through 16 levels, 4 ns each (ramps of 0.3 ns), from
*    10 mV to 1 V; then at four of those levels (indices 3, 8, 11 and 13 of the 16) the gate's DC
*    moves by +-15 mV (offset source Voff) and a current of +-2 mA is injected into d (Iinj), 4 ns each:
*    the model's sensitivities of the gain to the gate's and the drain's baseband voltages.
*    The run is resampled at 80 points a cycle (5.102 ps) and written as stage.raw.
* The step table lives in the model (slodrive/model/blocks.py, STAGE_STEPS); the PWL sources below are
* written from it and must agree with it (the model checks each measured step against it).
.include header.spice
.include cells.spice
.include feed.inc
.include supply.inc

.param f0=2.45e9
xcore rfin g vb vb d rfout vdd iref 0 slodrive_core
* the drain coil, with a 0 V ammeter at its supply end: i(Vid) is the stage's drain current
xlout d vdl slodrive_lmatch_out
Vid vdd vdl dc 0
Rin rfin 0 50
Rl rfout 0 50
* the gate drive: vg0 (set after the operating point) + offset + envelope * sin
Vg0 vg0 0 dc 0
.include stage_pwl.inc
Bg gs 0 v = v(vg0) + v(off) + v(env)*sin(2*pi*f0*time)
Vac gs gs2 dc 0 ac 1
Rgs gs2 g 1e9

.control
set filetype=binary
op
let vg0 = v(g)
let vb0 = v(vb)
print vg0 vb0
alter Vg0 dc = vg0
alter Rgs = 1
ac lin 61 2.30g 2.60g
let ig = (v(gs2) - v(g))/1
write stage_ac.raw frequency v(g) v(rfout) v(rfin) ig
save v(g) v(gs2) v(rfout) v(rfin) v(d) v(vb) i(Vid)
tran 5.102040816p 131n 0 5.102040816p
linearize
let ig = (v(gs2) - v(g))/1
write stage.raw v(g) ig v(rfout) v(rfin) v(d) v(vb) i(Vid)
.endc
.end
