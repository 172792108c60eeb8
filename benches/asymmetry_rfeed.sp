* Slodrive asymmetry_rfeed bench: the asymmetry bench (benches/asymmetry.sp) on the bench variant
* slodrive_rfeed, where Lg takes the gate bias from vb through 2 kohm with 30 pF at its cold end (the follower
* A/B of design review R16; never a product configuration). The same tones, level and settling: two
* equal tones from 50 ohm, the lower at f1 = 2.40 GHz and the upper at f1 + df (df = 20 MHz here; other
* spacings by --at df=..., each a whole divisor of 2.40 GHz so that every tone and product falls on an
* FFT bin), each -14 dBm available, ramped in over 2 ns; tsettle = 100 ns of settling before one whole
* beat period 1/df, resampled on a uniform 2.5 ps grid and written as tt_hi.raw. The post
* (python3 -m slodrive.post asymmetry --spacing) prints pout_tone_hi_dbm, imd3_upper_hi_dbc,
* imd3_lower_hi_dbc, imd3_asym_db and spacing_mhz.
.include ../spice/slodrive_rfeed.spice
.include supply.inc

.param f1=2.40e9 df=20e6 ptone=-14 tsettle=100n
Bsrc src 0 v = sqrt(8*50*1e-3*pow(10, ptone/10))*min(1, time/2n)*(sin(2*pi*f1*time) + sin(2*pi*(f1 + df)*time))
Rs src rfin 50
Rl rfout 0 50
xdut rfin rfout vdd iref 0 slodrive_rfeed
.options reltol=1e-4
.tran 2.5p {tsettle + 1/df} {tsettle} 2.5p

.control
set filetype=binary
save v(src) v(rfout)
run
linearize
let vsrc = v(src)
let vout = v(rfout)
write tt_hi.raw vsrc vout
.endc
.end
