v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_cascode: the cascode gain stage. M1 (gain device) and M2 (cascode), Rq from g to vb.
M1 and M2 are copied 1:20 by the bias replica: keep their L, finger width and ratio.} -600 -200 0 0 0.3 0.3 {}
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
N 220 10 220 -60 {lab=d}
N 220 -60 900 -60 {lab=d}
N 900 -60 1300 -60 {lab=d}
N -600 380 -520 380 {lab=vss}
C {devices/iopin.sym} -600 200 0 1 {name=p1 lab=g}
C {devices/iopin.sym} -600 290 0 1 {name=p2 lab=vb}
C {devices/iopin.sym} 1300 -60 0 0 {name=p3 lab=d}
C {devices/iopin.sym} -600 40 0 1 {name=p4 lab=vcas}
C {devices/iopin.sym} -600 380 0 1 {name=p5 lab=vss}
C {devices/gnd.sym} -520 380 0 0 {name=l1 lab=vss global=false}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M2 L=0.15 W=480 nf=240 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/gnd.sym} 230 80 0 0 {name=l2 lab=vss global=false}
T {M2: cascode, W 480 = 2x M1 (lower Vov2 widens the s1 window, R4);
2 um fingers, gate on vcas (decoupled by Ccas in the mimnet)} 340 15 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 600 140 0 0 {name=l3 lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=240 nf=120 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/gnd.sym} 220 230 0 0 {name=l4 lab=vss global=false}
T {M1: gain device, L 0.15, W 240 in 120 fingers of 2 um, gate contacted
at both ends (gate R < 1 ohm, R10); 14.5 mA from the bias: gm ~80 mS} 340 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 230 0 0 {name=Rq W=5.73 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/gnd.sym} -440 230 0 0 {name=l5 lab=vss global=false}
T {Rq ~243 ohm (head 59 + body 184 at tt): sets the
parallel R at g to ~180 ohm with Lg's loss, so the input
Q is ~1.6 and S11 <= -14 dB holds with MIM +-11%.
No DC current (M1's gate draws none); 5.73 um wide} -300 215 0 0 0.2 0.2 {}
