* Slodrive twotone bench: two equal tones from 50 ohm, the lower at f1 = 2.40 GHz and the upper at
* f1 + df (df = 20 MHz, a whole divisor of 2.40 GHz, so that every tone and product falls on an FFT bin).
* Two transients at low levels 6 dB apart (-24 and -18 dBm available per tone), so that the slope of
* IM3 is checked and OIP3 is read in the cubic region. The high level near OP1dB - 6 dB, which the
* every-corner asymmetry row needs, is the asymmetry bench's (design review R18); this bench's rows
* are at tt only. The tones ramp in over 2 ns; each run settles for tsettle = 100 ns, as the asymmetry
* bench does at its higher level, where the bias moves most (scratch schematic runs at tt, 2026-12-23,
* `signoff sim ... twotone --at tsettle=1e-6,1e-7`: OIP3 and the slope after 100 ns are within
* 0.0001 dB and 0.0001 of those after 1 us), and one whole beat period 1/df after that is resampled
* on a uniform 2.5 ps grid and written.
* The post (python3 -m slodrive.post twotone) prints oip3_dbm and im3_slope.
.include ../spice/slodrive.spice
.include supply.inc

.param f1=2.40e9 df=20e6 ptone=-24 tsettle=100n
Bsrc src 0 v = sqrt(8*50*1e-3*pow(10, ptone/10))*min(1, time/2n)*(sin(2*pi*f1*time) + sin(2*pi*(f1 + df)*time))
Rs src rfin 50
Rl rfout 0 50
xdut rfin rfout vdd iref 0 slodrive
.options reltol=1e-4
.tran 2.5p {tsettle + 1/df} {tsettle} 2.5p

.control
set filetype=binary
save v(src) v(rfout)
run
linearize
let vsrc = v(src)
let vout = v(rfout)
write tt_a.raw vsrc vout
alterparam ptone=-18
reset
run
linearize
let vsrc = v(src)
let vout = v(rfout)
write tt_b.raw vsrc vout
.endc
.end
