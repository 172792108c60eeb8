v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_lmatch_in: the input L-section's shunt arm Lg, which is also M1's gate-bias feed (cold end on vb).} -200 -160 0 0 0.3 0.3 {}
N -200 -60 0 -60 {lab=g}
N 0 -60 0 -30 {lab=g}
N 0 30 0 60 {lab=vb}
N 0 60 -200 60 {lab=vb}
C {devices/iopin.sym} -200 -60 0 1 {name=p1 lab=g}
C {devices/iopin.sym} -200 60 0 1 {name=p2 lab=vb}
C {slodrive_coil.sym} 0 0 0 0 {name=lg l=4.5n spiceprefix=X}
T {Lg 4.5nH (R 6.9 ohm, Q 10): with Cin 0.8 pF it turns the ~180 ohm at g
into 50 ohm and tunes out the ~0.35 pF at g (M1 with Miller, wire); <= 5 nH keeps its R
in the gate-bias budget (<= 20 ohm at g, R7)} 100 -25 0 0 0.2 0.2 {}
