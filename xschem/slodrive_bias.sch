v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_bias: replica-mirror bias of M1 buffered by a flipped voltage follower (FVF), and vcas.
iref (100 uA in) -> MN0 -> MN1 -> MP0 -> PMOS mirrors: Ir 0.72 mA (MP1), FVF top (MP2), vcas (MP3), vfc (MP4).
Replica MR+MRC = M1+M2 / 20; MR's gate on vb through Rf-Cf. Replica drain r drives the follower MF (native);
MF's source is the port vbf (the level above joins it to vb). MF+MFC (native cascode) drive node X; X divided by Rls:Rg
drives the shunt device MS on vb. Loops: FVF (vbf, MF, MFC, X, xg, MS, vb) and replica (vb, Rf, MR, r, MF, vbf).
Headroom measured (tt / ss -40 C): nfet_01v8_lvt body-tied W=160-400 at 0.8 mA has Vgs 0.59-0.64 / 0.69-0.72 V,
so r = vb + Vgs reaches 1.53-1.58 / 1.68-1.71 V (fails 1.55 V); the native nfet_03v3_nvt gives r = 1.02 / 1.19 V.
Without iref: q rises (Rpd), Mpd empties r, X and xg rise (RX), MS pulls vb to about 0.14 V: M1 off (R11).} -300 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 700 0 1 {name=p1 lab=iref}
C {devices/iopin.sym} 5000 330 0 0 {name=p2 lab=vb}
C {devices/iopin.sym} 5000 560 0 0 {name=p3 lab=vbf}
C {devices/iopin.sym} 1300 150 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -300 -150 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 920 0 1 {name=p6 lab=vss}
N -300 -150 -200 -150 {lab=vdd}
C {devices/vdd.sym} -200 -150 0 0 {name=l1 lab=vdd global=false}
N -300 920 -200 920 {lab=vss}
C {devices/gnd.sym} -200 920 0 0 {name=l2 lab=vss global=false}
T {the level above joins vbf to vb} 4830 575 0 0 0.15 0.15 {}
N 330 -80 680 -80 {lab=pg}
N 680 -80 1980 -80 {lab=pg}
N 1980 -80 2760 -80 {lab=pg}
N 2760 -80 3480 -80 {lab=pg}
C {devices/lab_wire.sym} 560 -80 0 0 {name=l3 lab=pg}
N 330 -80 330 0 {lab=pg}
N 680 -80 680 0 {lab=pg}
N 1980 -80 1980 0 {lab=pg}
N 2760 -80 2760 0 {lab=pg}
N 3480 -80 3480 0 {lab=pg}
N 370 0 370 -30 {lab=vdd}
N 720 0 720 -30 {lab=vdd}
N 2020 0 2020 -30 {lab=vdd}
N 2800 0 2800 -30 {lab=vdd}
N 3520 0 3520 -30 {lab=vdd}
C {devices/vdd.sym} 370 -30 0 0 {name=l4 lab=vdd global=false}
C {devices/vdd.sym} 720 -30 0 0 {name=l5 lab=vdd global=false}
C {devices/vdd.sym} 2020 -30 0 0 {name=l6 lab=vdd global=false}
C {devices/vdd.sym} 2800 -30 0 0 {name=l7 lab=vdd global=false}
C {devices/vdd.sym} 3520 -30 0 0 {name=l8 lab=vdd global=false}
N -20 840 330 840 {lab=iref}
N 330 840 680 840 {lab=iref}
N 680 840 1380 840 {lab=iref}
C {devices/lab_wire.sym} 200 840 0 0 {name=l9 lab=iref}
N -20 760 -20 840 {lab=iref}
N 330 760 330 840 {lab=iref}
N 680 760 680 840 {lab=iref}
N 1380 760 1380 840 {lab=iref}
N 20 760 20 790 {lab=vss}
N 370 760 370 790 {lab=vss}
N 720 760 720 790 {lab=vss}
N 1420 760 1420 790 {lab=vss}
C {devices/gnd.sym} 20 790 0 0 {name=l10 lab=vss global=false}
C {devices/gnd.sym} 370 790 0 0 {name=l11 lab=vss global=false}
C {devices/gnd.sym} 720 790 0 0 {name=l12 lab=vss global=false}
C {devices/gnd.sym} 1420 790 0 0 {name=l13 lab=vss global=false}
C {devices/gnd.sym} 4100 790 0 0 {name=l14 lab=vss global=false}
N -300 700 -20 700 {lab=iref}
N -20 700 20 700 {lab=iref}
N 20 700 20 730 {lab=iref}
N -20 700 -20 760 {lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MN0 L=2 W=20 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {iref diode: 100 uA, L=2 for
matching, 25 uA a finger} 135 745 0 0 0.15 0.15 {}
N 370 30 370 60 {lab=pg}
N 370 60 330 60 {lab=pg}
N 330 60 330 0 {lab=pg}
N 370 60 370 730 {lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 350 0 0 0 {name=MP0 L=1 W=50 nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS diode, 100 uA, 20 uA a
finger, L=1, Vdsat about 0.2 V} 485 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 760 0 0 {name=MN1 L=2 W=20 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {1:1, 100 uA into the PMOS
diode MP0} 485 745 0 0 0.15 0.15 {}
N 720 30 720 150 {lab=vcas}
N 720 150 720 240 {lab=vcas}
N 720 240 720 270 {lab=vcas}
N 720 240 680 240 {lab=vcas}
N 680 240 680 300 {lab=vcas}
N 720 150 1170 150 {lab=vcas}
N 1170 150 1250 150 {lab=vcas}
N 1250 150 1300 150 {lab=vcas}
N 1250 150 1250 300 {lab=vcas}
N 1250 300 1980 300 {lab=vcas}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP3 L=1 W=240 nf=24 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.48 mA into MC: M2 density, 30 uA/um;
twice 0.24 mA, so that Ccas charges
at about 22 V/us at switch-on} 835 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MC L=0.15 W=16 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 300 730 300 {lab=vss}
N 730 300 730 340 {lab=vss}
C {devices/gnd.sym} 730 340 0 0 {name=l15 lab=vss global=false}
T {M2 replica diode at M2 density
(480 uA, 30 uA/um)} 835 285 0 0 0.15 0.15 {}
N 720 330 720 480 {lab=vs}
N 720 480 720 730 {lab=vs}
N 720 480 1050 480 {lab=vs}
N 1050 430 1050 480 {lab=vs}
N 1050 480 1050 530 {lab=vs}
C {devices/lab_wire.sym} 900 480 0 0 {name=l16 lab=vs}
N 1170 120 1170 150 {lab=vcas}
N 1170 40 1170 50 {lab=vdd}
N 1170 50 1170 60 {lab=vdd}
N 1130 50 1170 50 {lab=vdd}
N 1130 50 1130 90 {lab=vdd}
C {devices/vdd.sym} 1170 40 0 0 {name=l50 lab=vdd global=false}
N 1170 90 1190 90 {lab=vss}
N 1190 90 1190 110 {lab=vss}
C {devices/gnd.sym} 1190 110 0 0 {name=l51 lab=vss global=false}
C {sky130_fd_pr/nfet_01v8.sym} 1150 90 0 0 {name=MNU L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch-on pull-up: vcas follows
vdd - Vgs while it lags (M2's s1
up before vb brings the current);
off at rest (Vgs = vdd - vcas,
0.1-0.2 V); L=0.5 for low leakage} 845 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1050 400 0 0 {name=Rt W=1.41 L=20.38 model=res_high_po spiceprefix=X mult=1}
C {devices/vdd.sym} 1050 370 0 0 {name=l17 lab=vdd global=false}
N 1030 400 1010 400 {lab=vss}
C {devices/gnd.sym} 1010 400 0 0 {name=l18 lab=vss global=false}
T {about 5.0 kohm (W=1.41, a
drawable width, as Rb): half of
W=0.69 L=20 (9.96 kohm), so that
vcas settles with half the time
constant, Ccas (1/gm(MC) + Rt||Rb),
at switch-on (about 70 ns); L 25.62
at W=0.69 before: s1 0.11 V higher,
so that M2's device voltage at
the 1 dB step holds 1.95 V at
ff_cold with iref 120 uA (vs
falls 74 mV per +20 uA)} 1165 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1050 560 0 0 {name=Rb W=1.41 L=34.87 model=res_high_po spiceprefix=X mult=1}
C {devices/gnd.sym} 1050 590 0 0 {name=l19 lab=vss global=false}
N 1030 560 1010 560 {lab=vss}
C {devices/gnd.sym} 1010 560 0 0 {name=l20 lab=vss global=false}
T {about 8.3 kohm (W=1.41), half of
W=0.69 L=34.17; vs = 0.63 vdd
- 3.1 kohm x 1.2 iref (as before):
s1 0.52 V at ss_hot, 0.65 at
tt, 0.78 at ff_cold (100 uA,
schematic)} 1165 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=MN2 L=2 W=120 nf=24 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {24 fingers: 600 uA sink at vs,
the negative offset of the
vcas divider (twice, with MC)} 835 745 0 0 0.15 0.15 {}
N 1420 90 1420 180 {lab=q}
N 1420 180 1420 730 {lab=q}
N 1420 180 1630 180 {lab=q}
C {devices/lab_wire.sym} 1560 180 0 0 {name=l21 lab=q}
C {sky130_fd_pr/res_high_po.sym} 1420 60 0 0 {name=Rpd W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/vdd.sym} 1420 30 0 0 {name=l22 lab=vdd global=false}
N 1400 60 1380 60 {lab=vss}
C {devices/gnd.sym} 1380 60 0 0 {name=l23 lab=vss global=false}
T {about 100 kohm: q goes to vdd
when iref stops} 1535 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=MN5 L=2 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {25 uA pulls q low while iref
flows} 1535 745 0 0 0.15 0.15 {}
N 1670 150 1670 120 {lab=r}
N 1670 120 2020 120 {lab=r}
N 1670 180 1670 210 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 180 0 0 {name=Mpd L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 1670 210 0 0 {name=l24 lab=vss global=false}
T {empties r (Cr) when q is high:
MF off, so X rises and MS turns
vb off} 1785 165 0 0 0.15 0.15 {}
N 2020 30 2020 120 {lab=r}
N 2020 120 2020 150 {lab=r}
N 2020 150 2020 270 {lab=r}
N 2020 150 2200 150 {lab=r}
N 2200 150 2400 150 {lab=r}
N 2400 150 2680 150 {lab=r}
N 2680 150 2680 640 {lab=r}
C {devices/lab_wire.sym} 2320 150 0 0 {name=l25 lab=r}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP1 L=1 W=370 nf=37 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {Ir = 37/5 x 100 uA = 0.71-0.73 mA
= I(M1)/20; Vsd 0.50 V at ss -40 C} 2135 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 180 0 0 {name=Cr1 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/gnd.sym} 2200 210 0 0 {name=l26 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2400 180 2 1 {name=Cr2 model=cap_mim_m3_2 W=29.6 L=30 MF=25 spiceprefix=X}
C {devices/gnd.sym} 2400 210 0 0 {name=l27 lab=vss global=false}
T {Cr: 25 m3_1 units under 25 m3_2
units (stacked, half the
footprint), about 91 pF: replica
loop crosses about 6 MHz, far
below the FVF} 2520 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MRC L=0.15 W=24 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2020 300 2030 300 {lab=vss}
N 2030 300 2030 340 {lab=vss}
C {devices/gnd.sym} 2030 340 0 0 {name=l28 lab=vss global=false}
T {1:20 copy of M2, gate on vcas:
rs sits where s1 does} 2135 285 0 0 0.15 0.15 {}
N 2020 330 2020 400 {lab=rs}
N 2020 400 2020 430 {lab=rs}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l29 lab=rs}
C {sky130_fd_pr/nfet_01v8.sym} 2000 460 0 0 {name=MR L=0.15 W=12 nf=6 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2020 460 2020 490 {lab=vss}
C {devices/gnd.sym} 2020 490 0 0 {name=l30 lab=vss global=false}
T {1:20 copy of M1 (2 um fingers,
L=0.15), 0.71 mA} 2135 445 0 0 0.15 0.15 {}
N 1650 400 1650 370 {lab=vb}
C {devices/lab_pin.sym} 1650 370 0 0 {name=l31 lab=vb}
C {sky130_fd_pr/res_high_po.sym} 1650 430 0 0 {name=Rf W=1.41 L=3.26 model=res_high_po spiceprefix=X mult=1}
N 1630 430 1610 430 {lab=vss}
C {devices/gnd.sym} 1610 430 0 0 {name=l32 lab=vss global=false}
T {about 1.0 kohm (W=1.41, a
drawable width); with Cf a
86 MHz pole keeps RF on vb
off MR (R8)} 1765 400 0 0 0.15 0.15 {}
N 1650 460 1980 460 {lab=vbr}
N 1650 460 1650 510 {lab=vbr}
C {devices/lab_wire.sym} 1880 460 0 0 {name=l33 lab=vbr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 540 0 0 {name=Cf model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/gnd.sym} 1650 570 0 0 {name=l34 lab=vss global=false}
T {about 1.8 pF MIM to vss} 1765 525 0 0 0.15 0.15 {}
N 2800 30 2800 260 {lab=vfc}
N 2800 260 3200 260 {lab=vfc}
N 3200 260 3440 260 {lab=vfc}
N 3440 260 3480 260 {lab=vfc}
C {devices/lab_wire.sym} 3000 260 0 0 {name=l35 lab=vfc}
C {sky130_fd_pr/pfet_01v8.sym} 2780 0 0 0 {name=MP4 L=1 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {20 uA through MD and Rc: sets vfc} 2915 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 290 0 0 {name=Rc W=0.69 L=15.55 model=res_high_po spiceprefix=X mult=1}
N 2780 290 2760 290 {lab=vss}
C {devices/gnd.sym} 2760 290 0 0 {name=l36 lab=vss global=false}
T {about 7.9 kohm (W=0.69,
a drawable width)} 2915 275 0 0 0.15 0.15 {}
N 2800 320 2800 360 {lab=vd}
N 2800 360 2800 390 {lab=vd}
N 2800 360 2760 360 {lab=vd}
N 2760 360 2760 420 {lab=vd}
C {devices/lab_pin.sym} 2800 360 0 1 {name=l37 lab=vd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2780 420 0 0 {name=MD L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
N 2800 420 2810 420 {lab=vss}
N 2810 420 2810 460 {lab=vss}
C {devices/gnd.sym} 2810 460 0 0 {name=l38 lab=vss global=false}
T {native diode at the density of
MFC: vfc = vbf + Vgs(MD) + 20 uA
x Rc, so Vds(MF) = 20 uA x Rc,
about 0.18 V, tracking the
native Vth} 2935 405 0 0 0.15 0.15 {}
N 2800 450 2800 560 {lab=vbf}
N 3200 260 3200 380 {lab=vfc}
N 3200 440 3200 560 {lab=vbf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 410 0 0 {name=Cc model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {0.3 pF (12 x 12): vfc follows vbf at high frequency too;
12 x 12 gave the best least phase margin over the cold crossings} 3100 575 0 0 0.15 0.15 {}
N 3520 30 3520 130 {lab=x}
N 3520 130 3720 130 {lab=x}
N 3520 130 3520 230 {lab=x}
N 3720 130 3720 230 {lab=x}
C {devices/lab_wire.sym} 3640 130 0 0 {name=l39 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MP2 L=0.5 W=336 nf=48 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {about 1.6 mA into X (MF, MS): more
gm in MF and MS for the FVF's gain
at ss_hot (zbias); twice 0.8 mA so
that vb slews at about 9 V/us, above
r's 8 V/us: no wind-up at switch-on;
L=0.5 halves its drain capacitance
on X (X pole)} 3635 -15 0 0 0.15 0.15 {}
N 3440 260 3440 330 {lab=vfc}
N 3440 330 3660 330 {lab=vfc}
N 3660 330 3660 260 {lab=vfc}
N 3660 260 3680 260 {lab=vfc}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3500 260 0 0 {name=MFC L=0.5 W=200 nf=20 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
N 3520 260 3530 260 {lab=vss}
N 3530 260 3530 300 {lab=vss}
C {devices/gnd.sym} 3530 300 0 0 {name=l40 lab=vss global=false}
T {native cascode of MF: native
gm/gds is only about 7, the
cascode lifts the X-node
resistance 3x; W=200 as MF} 3290 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3700 260 0 0 {name=MFCb L=0.5 W=200 nf=20 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
N 3720 260 3730 260 {lab=vss}
N 3730 260 3730 300 {lab=vss}
C {devices/gnd.sym} 3730 300 0 0 {name=l41 lab=vss global=false}
T {a second draw of MFC, in parallel} 3835 245 0 0 0.15 0.15 {}
N 3520 290 3520 360 {lab=m}
N 3520 360 3520 430 {lab=m}
N 3520 360 3720 360 {lab=m}
N 3720 290 3720 360 {lab=m}
N 3720 360 3720 430 {lab=m}
C {devices/lab_wire.sym} 3640 360 0 0 {name=l42 lab=m}
N 2680 640 3440 640 {lab=r}
N 3440 640 3440 530 {lab=r}
N 3440 530 3440 460 {lab=r}
N 3440 460 3480 460 {lab=r}
N 3440 530 3660 530 {lab=r}
N 3660 530 3660 460 {lab=r}
N 3660 460 3680 460 {lab=r}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3500 460 0 0 {name=MF L=0.5 W=200 nf=20 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
N 3520 460 3530 460 {lab=vss}
N 3530 460 3530 500 {lab=vss}
C {devices/gnd.sym} 3530 500 0 0 {name=l43 lab=vss global=false}
T {follower, native: Vgs
-0.05..0.2 V so r = 0.85-1.2 V;
two draws of W=200 (10 um
fingers) for gm, twice the
width with MP2's current} 3290 475 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3700 460 0 0 {name=MFb L=0.5 W=200 nf=20 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
N 3720 460 3730 460 {lab=vss}
N 3730 460 3730 500 {lab=vss}
C {devices/gnd.sym} 3730 500 0 0 {name=l44 lab=vss global=false}
T {a second draw of MF, in parallel} 3835 445 0 0 0.15 0.15 {}
N 2800 560 3200 560 {lab=vbf}
N 3200 560 3520 560 {lab=vbf}
N 3520 490 3520 560 {lab=vbf}
N 3520 560 3720 560 {lab=vbf}
N 3720 490 3720 560 {lab=vbf}
N 3720 560 5000 560 {lab=vbf}
N 3720 130 3900 130 {lab=x}
N 3900 110 3900 130 {lab=x}
N 3900 130 4100 130 {lab=x}
N 4100 130 4100 170 {lab=x}
N 4100 130 4480 130 {lab=x}
N 4480 130 4480 170 {lab=x}
C {sky130_fd_pr/res_high_po.sym} 3900 80 0 0 {name=RX W=0.35 L=65 model=res_high_po spiceprefix=X mult=1}
C {devices/vdd.sym} 3900 50 0 0 {name=l45 lab=vdd global=false}
N 3880 80 3860 80 {lab=vss}
C {devices/gnd.sym} 3860 80 0 0 {name=l46 lab=vss global=false}
T {about 65 kohm: lifts X to vdd
without iref (R11); large so it
does not lower the loop gain} 4015 65 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 4100 200 0 0 {name=Rls W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
N 4080 200 4060 200 {lab=vss}
C {devices/gnd.sym} 4060 200 0 0 {name=l47 lab=vss global=false}
T {about 25 kohm, with Rg a divider of two
matched resistors: xg = X Rg/(Rls + Rg), so X's
headroom tracks no resistor's absolute value} 4215 185 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4480 200 0 0 {name=Cls model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF bypass (30 x 30): xg follows X
above a few MHz, the gain the divider
takes below 10 MHz} 4600 185 0 0 0.15 0.15 {}
N 4100 230 4100 270 {lab=xg}
N 4100 270 4480 270 {lab=xg}
N 4480 230 4480 270 {lab=xg}
N 4100 270 4100 420 {lab=xg}
N 4100 420 4660 420 {lab=xg}
N 4100 420 4100 730 {lab=xg}
C {devices/lab_wire.sym} 4300 420 0 0 {name=l48 lab=xg}
C {sky130_fd_pr/res_high_po.sym} 4100 760 0 0 {name=Rg W=0.35 L=29 model=res_high_po spiceprefix=X mult=1}
N 4080 760 4060 760 {lab=vss}
C {devices/gnd.sym} 4060 760 0 0 {name=l14b lab=vss global=false}
T {about 29 kohm (0.35 x 29, Rls's width): the
lower arm of the X to xg divider} 4215 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 420 0 0 {name=MS L=0.15 W=120 nf=60 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4700 420 4700 450 {lab=vss}
C {devices/gnd.sym} 4700 450 0 0 {name=l49 lab=vss global=false}
T {shunt device, same type and L as
M1 (tracks it), W=120 at about
7 uA/um:
low density for gm per current
(zbias at ss_hot); PM at ff_cold
about 60 deg} 4815 405 0 0 0.15 0.15 {}
N 4700 390 4700 330 {lab=vb}
N 4700 330 5000 330 {lab=vb}
