* Slodrive sparam bench: two-port S-parameters with 50 ohm ports, the supply and reference up.
* 10 MHz to 10 GHz at 200 points a decade (stability; design review R12: a narrow dip of K between
* points 12 % apart would be missed), and 2.40 to 2.50 GHz in 10 MHz steps (the band).
* fstop (default 10 GHz) moves the wide sweep's stop at the same 200 points a decade (make stability-60g
* takes it to 60 GHz, design review R23); the band sweep stays as it is.
* Both sweeps are written as binary raw files, in double precision, with S and Y: the post
* (python3 -m slodrive.post sparam) takes K from the Y parameters (design review R6) and prints
* s21_min_db, s11_max_db, s22_max_db, k_min, k_min_band and delta_max.
.include ../spice/slodrive.spice
.include supply.inc

Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vdd iref 0 slodrive
.param fstop=10g
.csparam sp_stop={fstop}

.control
set filetype=binary
sp dec 200 10meg $&sp_stop
write sp_wide.raw frequency S_1_1 S_1_2 S_2_1 S_2_2 Y_1_1 Y_1_2 Y_2_1 Y_2_2
sp lin 11 2.4g 2.5g
write sp_band.raw frequency S_1_1 S_1_2 S_2_1 S_2_2 Y_1_1 Y_1_2 Y_2_1 Y_2_2
let s21_band_db = db(S_2_1)
let s21_db_mid = s21_band_db[5]
print s21_db_mid
.endc
.end
