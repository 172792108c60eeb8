v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_hv_lmatch_in: Slodrive HV's input L-section shunt arm Lg, which is also M1's gate-bias feed (cold end on vb).} -200 -160 0 0 0.3 0.3 {}
N -200 -60 0 -60 {lab=g}
N 0 -60 0 -30 {lab=g}
N 0 30 0 60 {lab=vb}
N 0 60 -200 60 {lab=vb}
C {devices/iopin.sym} -200 -60 0 1 {name=p1 lab=g}
C {devices/iopin.sym} -200 60 0 1 {name=p2 lab=vb}
C {slodrive_coil.sym} 0 0 0 0 {name=lg l=2.8n spiceprefix=X}
T {Lg 2.8 nH (R 4.3 ohm, Q 10): with Cin it matches the parallel R at g to 50 ohm
and tunes out the capacitance at g (M1 576 um with Miller, wire)} 100 -25 0 0 0.2 0.2 {}
