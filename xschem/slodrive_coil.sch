v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_coil: the one lumped coil model of Slodrive, used for every coil.
No coil is drawn or extracted: the kit has no inductor, and the specification
takes each coil as an inductance l in series with R = 2*pi*2.45 GHz*l/10,
so Q = 10 at band centre and the same R at DC and baseband (conservative for
the gate-bias impedance and the choke's DC drop).
Its symbol is of type primitive: a parent's netlist names slodrive_coil
without copying it in, and this sheet's own netlist defines it once.} -200 -320 0 0 0.3 0.3 {}
N -200 -120 0 -120 {lab=p}
N 0 -120 0 -90 {lab=p}
N 0 -30 0 30 {lab=m}
N 0 90 0 120 {lab=n}
N 0 120 -200 120 {lab=n}
C {devices/iopin.sym} -200 -120 0 1 {name=p1 lab=p}
C {devices/iopin.sym} -200 120 0 1 {name=p2 lab=n}
C {devices/ind.sym} 0 -60 0 0 {name=L1 value=\{l\}}
C {devices/lab_pin.sym} 0 0 0 0 {name=p4 lab=m}
C {devices/res.sym} 0 60 0 0 {name=R1 value=\{2*3.141592653589793*2.45e9*l/10\}}
T {series loss: Q = 10 at 2.45 GHz} 230 45 0 0 0.2 0.2 {}
