* Slodrive asymmetry bench: the upper and lower third-order products at the one level that the
* asymmetry row needs. Two equal tones from 50 ohm, the lower at f1 = 2.40 GHz and the upper at f1 + df
* (df = 20 MHz here; the recorded sweep `make twotone-spacing` runs the same deck with other df, each a
* whole divisor of 2.40 GHz, so that every tone and product falls on an FFT bin), each tone -14 dBm
* available (near OP1dB - 6 dB at the output: at tt the gain is about 17 dB and OP1dB about 8.5 dBm).
* The tones ramp in over 2 ns; the run settles for tsettle = 100 ns before one whole beat period 1/df,
* which is resampled on a uniform 2.5 ps grid and written as tt_hi.raw. The settling is short for the
* extracted core's sake (design review R18): `make twotone-settling` (doc/runs/twotone_settling.txt)
* shows the asymmetry after 100 ns within 0.0003 dB of that after 1 us at every corner (the rule is
* 0.005 dB); 50 ns also holds it, and 100 ns keeps a factor of two for the extracted bias loop.
* The post (python3 -m slodrive.post asymmetry) prints pout_tone_hi_dbm, imd3_upper_hi_dbc,
* imd3_lower_hi_dbc and imd3_asym_20mhz_db.
.include ../spice/slodrive.spice
.include supply.inc

.param f1=2.40e9 df=20e6 ptone=-14 tsettle=100n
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
write tt_hi.raw vsrc vout
.endc
.end
