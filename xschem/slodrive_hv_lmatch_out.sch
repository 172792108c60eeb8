v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_hv_lmatch_out: Slodrive HV's output L-section shunt arm Ld, which is also the drain choke (cold end on vdd).} -200 -160 0 0 0.3 0.3 {}
N -200 60 0 60 {lab=d}
N 0 60 0 30 {lab=d}
N -200 -60 0 -60 {lab=vdd}
N 0 -60 0 -30 {lab=vdd}
C {devices/iopin.sym} -200 60 0 1 {name=p1 lab=d}
C {devices/iopin.sym} -200 -60 0 1 {name=p2 lab=vdd}
C {slodrive_coil.sym} 0 0 2 1 {name=ld l=3.2n spiceprefix=X}
T {Ld 3.2 nH (R 4.9 ohm, Q 10; DC drop 0.18 V at 36 mA): resonates the ~0.6 pF at d (M2, wire, damping)
and the shunt part of Cout + 50 ohm; a 493 ohm shunt loss at 2.45 GHz} 100 -25 0 0 0.2 0.2 {}
