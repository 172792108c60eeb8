v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_lmatch_out: the output L-section's shunt arm Ld, which is also the drain choke (cold end on vdd).} -200 -160 0 0 0.3 0.3 {}
N -200 60 0 60 {lab=d}
N 0 60 0 30 {lab=d}
N -200 -60 0 -60 {lab=vdd}
N 0 -60 0 -30 {lab=vdd}
C {devices/iopin.sym} -200 60 0 1 {name=p1 lab=d}
C {devices/iopin.sym} -200 -60 0 1 {name=p2 lab=vdd}
C {slodrive_coil.sym} 0 0 2 1 {name=ld l=5.5n spiceprefix=X}
T {Ld 5.5nH (R 8.5 ohm, Q 10; DC drop 0.12 V at 14.5 mA): resonates
the ~0.3 pF at d (M2, wire) and the shunt part of Cout + 50 ohm;
its parallel loss (~850 ohm) costs ~0.3 dB of output power} 100 -25 0 0 0.2 0.2 {}
