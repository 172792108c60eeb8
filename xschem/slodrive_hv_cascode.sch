v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_hv_cascode: Slodrive HV's cascode gain stage. M1 (thin gain device), M2 (5 V cascode), Rq from g to vb.
M1 and M2 are copied 1:32 by the bias's replica (MR W 18 nf 9, MRC W 40 nf 4): keep their L, finger width and ratio.} -600 -200 0 0 0.3 0.3 {}
N -600 200 -400 200 {lab=g}
N -400 200 100 200 {lab=g}
N 100 200 180 200 {lab=g}
N -400 260 -400 290 {lab=vb}
N -400 290 -600 290 {lab=vb}
N -420 230 -440 230 {lab=vss}
N -600 40 180 40 {lab=vcas}
N 220 200 220 230 {lab=vss}
N 220 40 230 40 {lab=vss}
N 230 40 230 80 {lab=vss}
N 220 70 220 140 {lab=s1}
N 220 140 220 170 {lab=s1}
N 220 140 600 140 {lab=s1}
N 600 140 750 140 {lab=s1}
N 600 70 600 140 {lab=s1}
N 220 10 220 -60 {lab=d}
N 220 -60 600 -60 {lab=d}
N 600 -60 900 -60 {lab=d}
N 900 -60 1300 -60 {lab=d}
N 600 -60 600 10 {lab=d}
N -600 380 -520 380 {lab=vss}
C {devices/iopin.sym} -600 200 0 1 {name=p1 lab=g}
C {devices/iopin.sym} -600 290 0 1 {name=p2 lab=vb}
C {devices/iopin.sym} 1300 -60 0 0 {name=p3 lab=d}
C {devices/iopin.sym} -600 40 0 1 {name=p4 lab=vcas}
C {devices/iopin.sym} -600 380 0 1 {name=p5 lab=vss}
C {devices/gnd.sym} -520 380 0 0 {name=l1 lab=vss global=false}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 40 0 0 {name=M2 L=0.5 W=1280 nf=128 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/gnd.sym} 230 80 0 0 {name=l2 lab=vss global=false}
T {M2: 5 V cascode, it takes the whole drain swing (d up to ~5.6 V at ff);
L 0.5 (the kit's least), W 1280 in 128 fingers of 10 um, ~28 uA/um: Vgs ~1.3 V,
s1 pole above 8 GHz; its Vgs against the replica MRC sets s1 = vcas - Vgs, and M1 leaving
saturation at s1 at the current's crest, not the knee at d, sets OP1dB (design notes NA4, ND2);
gate on vcas (Ccas in the mimnet)} 250 -30 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 750 140 0 0 {name=l3 lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=576 nf=288 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/gnd.sym} 220 230 0 0 {name=l4 lab=vss global=false}
T {M1: thin gain device (fT ~56 GHz at L 0.15 against ~16 GHz for the 5 V one),
L 0.15, W 576 in 288 fingers of 2 um, gate contacted at both ends;
36 mA from the bias (62 uA/um); s1 held near 0.66 V by vcas keeps it below 1.95 V} 250 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 230 0 0 {name=Rq W=5.73 L=1 model=res_high_po spiceprefix=X mult=2}
C {devices/gnd.sym} -440 230 0 0 {name=l5 lab=vss global=false}
T {Rq about 65 ohm (two 5.73 x 1 in parallel, about 130 ohm each with the kit's
model, design review HV9): it sets
the parallel R at g near 50 ohm, so the stage's gain: S21 18.5 dB
at tt, 19.4 dB at ff_cold, the ceiling 20 dB (design review HV2);
150 ohm gave 21.4 dB at ff_cold.
No DC current (M1's gate draws none)} -360 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 230 0 0 {name=Cwg m=1 value=60f}
C {devices/gnd.sym} 100 260 0 0 {name=l6 lab=vss global=false}
T {wire load estimate (until drawn): g strap along
both ends of M1's 288 fingers, the run to Cin and Lg} -20 280 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 40 0 0 {name=Cds1 m=1 value=61.5f}
T {wire load, extracted (design review HV6): M2's d-s1 coupling
61.45 fF, M2's array drawn alone (layout/slodrive_hv_core.tcl,
make hv-m2-coupling, C only; was the 125 fF estimate of HV2)} 620 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 170 0 0 {name=Cws1 m=1 value=60f}
C {devices/gnd.sym} 750 200 0 0 {name=l7 lab=vss global=false}
T {wire load estimate: s1 strap
between M1 and M2 (wide)} 780 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -30 0 0 {name=Cwd m=1 value=100f}
C {devices/gnd.sym} 900 0 0 0 {name=l8 lab=vss global=false}
T {wire load estimate: d strap over M2's 128 fingers,
wide for 36 mA, and the run to Cout and Ld} 930 -40 0 0 0.2 0.2 {}
