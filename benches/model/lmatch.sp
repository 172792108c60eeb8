* Slodrive model block: the L-match coils as two-ports, 2.30-2.60 GHz, 50 ohm ports.
* Each coil block sits in series between port 1 and port 2 (its two pins); scikit-rf reads the S
* matrices (lmatch_in.raw, lmatch_out.raw) and takes each coil's series impedance from them.
.include header.spice
.include cells.spice

Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
xlin p1 p2 slodrive_lmatch_in
Vq1 q1 0 dc 0 ac 1 portnum 3 z0 50
Vq2 q2 0 dc 0 ac 1 portnum 4 z0 50
xlout q1 q2 slodrive_lmatch_out

.control
set filetype=binary
sp lin 61 2.30g 2.60g
write lmatch.raw frequency S_1_1 S_1_2 S_2_1 S_2_2 S_3_3 S_3_4 S_4_3 S_4_4
.endc
.end
