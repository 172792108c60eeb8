v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_hv_bias: replica-mirror bias of M1 buffered by a flipped voltage follower (FVF), vcas and the power-down, on 3.3 V.
iref (100 uA in) -> MN0 -> MN1 -> MP0 -> PMOS mirrors: Ir 1.125 mA (MP1), FVF top (MP2), vcas (MP3), vfc (MP4).
Replica MR (nfet_01v8) + MRC (nfet_g5v0d10v5) = M1 + M2 / 32; MR's gate on vb through Rf-Cf. Replica drain r drives the
follower MF (a 5 V device: at 3.3 V r = vb + Vgs(MF) has the headroom that the 1.8 V product needed a native for);
MF's source is the port vbf (the level above joins it to vb). MF+MFC drive node X; X divided by Rls:Rg drives the
shunt device MS on vb. Switch-on (class AB, off at rest): while vb lags r, MF runs in triode and X falls to vb;
MAS then lets MP5 lift y, and MAB pulls vb up (MAC vcas) until MF's stack is back. Loops: FVF (vbf, MF, MFC, X, xg, MS, vb) and replica (vb, Rf, MR, r, MF, vbf).
Voltage: every device that can see more than 1.95 V (in power-down, over a supply ramp) is a 5 V device; the thin
ones are MR (drain rs, gate vbr, at most s1's level), MS (gate xg = X Rg/(Rls + Rg) <= 1.2 V, drain vb) only.
Without iref: q rises (Rpd), Mpd empties r, MF turns off, X rises (RX), MS pulls vb to vss: M1 off (R11);
MP3 stops and vcas decays towards vs (about 0.06 vdd) through MC: 0.79-1.07 V 2.8 us after iref stops,
s1 0.53-0.70 V (the startup deck, signoff sim at the five corners).} -300 -420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 700 0 1 {name=p1 lab=iref}
C {devices/iopin.sym} 6200 330 0 0 {name=p2 lab=vb}
C {devices/iopin.sym} 6200 560 0 0 {name=p3 lab=vbf}
C {devices/iopin.sym} 1300 150 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -300 -150 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 920 0 1 {name=p6 lab=vss}
N -300 -150 -200 -150 {lab=vdd}
C {devices/vdd.sym} -200 -150 0 0 {name=l1 lab=vdd global=false}
N -300 920 -200 920 {lab=vss}
C {devices/gnd.sym} -200 920 0 0 {name=l2 lab=vss global=false}
T {the level above joins vbf to vb} 6030 575 0 0 0.15 0.15 {}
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
N 330 840 1380 840 {lab=iref}
C {devices/lab_wire.sym} 200 840 0 0 {name=l9 lab=iref}
N -20 760 -20 840 {lab=iref}
N 330 760 330 840 {lab=iref}
N 1380 760 1380 840 {lab=iref}
N 20 760 20 790 {lab=vss}
N 370 760 370 790 {lab=vss}
N 1420 760 1420 790 {lab=vss}
C {devices/gnd.sym} 20 790 0 0 {name=l10 lab=vss global=false}
C {devices/gnd.sym} 370 790 0 0 {name=l11 lab=vss global=false}
C {devices/gnd.sym} 1420 790 0 0 {name=l13 lab=vss global=false}
N -300 700 -20 700 {lab=iref}
N -20 700 20 700 {lab=iref}
N 20 700 20 730 {lab=iref}
N -20 700 -20 760 {lab=iref}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 760 0 0 {name=MN0 L=1 W=20 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {iref diode: 100 uA, 25 uA a finger, L=1 for
matching; 5 V, the type of MN1 and MN5,
whose drains reach vdd} 135 745 0 0 0.15 0.15 {}
N 370 30 370 60 {lab=pg}
N 370 60 330 60 {lab=pg}
N 330 60 330 0 {lab=pg}
N 370 60 370 730 {lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 350 0 0 0 {name=MP0 L=1 W=20 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {PMOS diode, 100 uA, 5 um fingers
(the mirrors' unit), L=1; 5 V as
every PMOS here: their drains fall
to vss in power-down} 485 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 760 0 0 {name=MN1 L=1 W=20 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {1:1, 100 uA into MP0; 5 V:
its drain pg sits near 2.2 V} 485 745 0 0 0.15 0.15 {}
N 720 30 720 150 {lab=vcas}
N 720 150 720 240 {lab=vcas}
N 720 240 720 270 {lab=vcas}
N 720 240 680 240 {lab=vcas}
N 680 240 680 300 {lab=vcas}
N 720 150 1120 150 {lab=vcas}
N 1120 150 1250 150 {lab=vcas}
N 1250 150 1300 150 {lab=vcas}
N 1250 150 1250 300 {lab=vcas}
N 1250 300 1980 300 {lab=vcas}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MP3 L=1 W=55 nf=11 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {11/4 x 100 uA = 275 uA into MC:
M2's density (36 mA / 1280 um)} 835 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=MC L=0.5 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 720 300 730 300 {lab=vss}
N 730 300 730 340 {lab=vss}
C {devices/gnd.sym} 730 340 0 0 {name=l15 lab=vss global=false}
T {M2 replica diode: one of M2's 10 um
fingers at L 0.5, body at vss as M2's:
vcas = vs + Vgs(M2) with its body effect} 835 285 0 0 0.15 0.15 {}
N 720 330 720 480 {lab=vs}
N 720 480 1050 480 {lab=vs}
N 1050 430 1050 480 {lab=vs}
N 1050 480 1050 530 {lab=vs}
C {devices/lab_wire.sym} 900 480 0 0 {name=l16 lab=vs}
C {sky130_fd_pr/res_high_po.sym} 1050 400 0 0 {name=Rt W=0.69 L=53.5 model=res_high_po spiceprefix=X mult=1}
C {devices/vdd.sym} 1050 370 0 0 {name=l17 lab=vdd global=false}
N 1030 400 1010 400 {lab=vss}
C {devices/gnd.sym} 1010 400 0 0 {name=l18 lab=vss global=false}
T {about 26 kohm: the vdd-tracking
part of vs (about 0.06 vdd), and
vs's level in power-down} 1165 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1050 560 0 0 {name=Rb W=1.41 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {devices/gnd.sym} 1050 590 0 0 {name=l19 lab=vss global=false}
N 1030 560 1010 560 {lab=vss}
C {devices/gnd.sym} 1010 560 0 0 {name=l20 lab=vss global=false}
T {about 1.7 kohm: MC's 275 uA and
Rt's current set vs, and s1 with
it, near 0.66 V; a higher s1 keeps
M1 saturated at the 1 dB step
(design note ND2)} 1165 545 0 0 0.15 0.15 {}
N 1420 90 1420 180 {lab=q}
N 1420 180 1420 730 {lab=q}
N 1420 180 1630 180 {lab=q}
C {devices/lab_wire.sym} 1560 180 0 0 {name=l21 lab=q}
C {sky130_fd_pr/res_high_po.sym} 1420 60 0 0 {name=Rpd W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/vdd.sym} 1420 30 0 0 {name=l22 lab=vdd global=false}
N 1400 60 1380 60 {lab=vss}
C {devices/gnd.sym} 1380 60 0 0 {name=l23 lab=vss global=false}
T {about 200 kohm: q goes to vdd
when iref stops; 17 uA at 3.3 V,
below MN5's 25 uA} 1535 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 760 0 0 {name=MN5 L=1 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {25 uA pulls q low while iref
flows; 5 V: q reaches vdd (HV1)} 1535 745 0 0 0.15 0.15 {}
N 1670 150 1670 120 {lab=r}
N 1670 120 2020 120 {lab=r}
N 1670 180 1670 210 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1650 180 0 0 {name=Mpd L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/gnd.sym} 1670 210 0 0 {name=l24 lab=vss global=false}
T {empties r (Cr) when q is high:
MF off, so X rises and MS turns
vb off; 5 V: its gate q is at vdd
(HV1), its drain r near 2.2 V} 1785 165 0 0 0.15 0.15 {}
N 2020 30 2020 120 {lab=r}
N 2020 120 2020 150 {lab=r}
N 2020 150 2020 270 {lab=r}
N 2020 150 2200 150 {lab=r}
N 2200 150 2400 150 {lab=r}
N 2400 150 2680 150 {lab=r}
N 2680 150 2680 640 {lab=r}
C {devices/lab_wire.sym} 2320 150 0 0 {name=l25 lab=r}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MP1 L=1 W=225 nf=45 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {Ir = 45/4 x 100 uA = 1.125 mA
= I(M1)/32} 2135 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 180 0 0 {name=Cr1 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/gnd.sym} 2200 210 0 0 {name=l26 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2400 180 2 1 {name=Cr2 model=cap_mim_m3_2 W=29.6 L=30 MF=25 spiceprefix=X}
C {devices/gnd.sym} 2400 210 0 0 {name=l27 lab=vss global=false}
T {Cr: 25 m3_1 units under 25 m3_2
units (stacked), about 91 pF: the
replica loop crosses far below
the FVF} 2520 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 300 0 0 {name=MRC L=0.5 W=40 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2020 300 2030 300 {lab=vss}
N 2030 300 2030 340 {lab=vss}
C {devices/gnd.sym} 2030 340 0 0 {name=l28 lab=vss global=false}
T {1:32 copy of M2 (4 of its 10 um
fingers), gate on vcas: rs sits
where s1 does} 2135 285 0 0 0.15 0.15 {}
N 2020 330 2020 400 {lab=rs}
N 2020 400 2020 430 {lab=rs}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l29 lab=rs}
C {sky130_fd_pr/nfet_01v8.sym} 2000 460 0 0 {name=MR L=0.15 W=18 nf=9 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2020 460 2020 490 {lab=vss}
C {devices/gnd.sym} 2020 490 0 0 {name=l30 lab=vss global=false}
T {1:32 copy of M1 (9 of its 2 um
fingers, L=0.15), 1.125 mA; thin
as M1: MRC holds rs near s1} 2135 445 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 0 0 0 {name=MP4 L=1 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {one 5 um finger, 25 uA through
MD and Rc: sets vfc} 2915 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 290 0 0 {name=Rc W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
N 2780 290 2760 290 {lab=vss}
C {devices/gnd.sym} 2760 290 0 0 {name=l36 lab=vss global=false}
T {about 19 kohm (W=0.69, a drawable width):
Vds(MF) = 25 uA x Rc less MFC's extra Vgs,
0.32 V at tt (0.15 V at ff_hot with 12 kohm
took MF to the edge of triode: zbias 18 ohm)} 2915 275 0 0 0.15 0.15 {}
N 2800 320 2800 360 {lab=vd}
N 2800 360 2800 390 {lab=vd}
N 2800 360 2760 360 {lab=vd}
N 2760 360 2760 420 {lab=vd}
C {devices/lab_pin.sym} 2800 360 0 1 {name=l37 lab=vd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2780 420 0 0 {name=MD L=0.5 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2800 420 2810 420 {lab=vss}
N 2810 420 2810 460 {lab=vss}
C {devices/gnd.sym} 2810 460 0 0 {name=l38 lab=vss global=false}
T {diode at MF's density (5 uA/um),
source on vbf and body at vss as
MF's: vfc = vbf + Vgs(MD) + 25 uA
x Rc, so Vds(MF) = 25 uA x Rc,
tracking MF's threshold} 2935 405 0 0 0.15 0.15 {}
N 2800 450 2800 560 {lab=vbf}
N 3200 260 3200 380 {lab=vfc}
N 3200 440 3200 560 {lab=vbf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 410 0 0 {name=Cc model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {0.3 pF (12 x 12): vfc follows
vbf at high frequency too} 3100 575 0 0 0.15 0.15 {}
N 3520 30 3520 130 {lab=x}
N 3520 130 3720 130 {lab=x}
N 3520 130 3520 230 {lab=x}
C {devices/lab_wire.sym} 3640 130 0 0 {name=l39 lab=x}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 0 0 0 {name=MP2 L=0.5 W=40 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {about 0.55 mA into X (MF, MS): MS's gm
for the FVF's gain at 20 MHz (zbias);
L=0.5 (not the mirror's L=1, so its
ratio is not exact) for a third of the
drain capacitance on X: W=120 at L=1
gave 41 deg of phase margin at tt} 3635 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 260 0 0 {name=MFC L=0.5 W=60 nf=6 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3520 260 3530 260 {lab=vss}
N 3530 260 3530 300 {lab=vss}
C {devices/gnd.sym} 3530 300 0 0 {name=l40 lab=vss global=false}
T {cascode of MF: lifts the X-node
resistance (the FVF's gain); half
MF's width, for less capacitance on
m (the second pole); 5 V, X reaches vdd} 3290 275 0 0 0.15 0.15 {}
N 3520 290 3520 360 {lab=m}
N 3520 360 3520 430 {lab=m}
C {devices/lab_wire.sym} 3520 360 3 0 {name=l42 lab=m}
N 2680 640 3440 640 {lab=r}
N 3440 640 3440 460 {lab=r}
N 3440 460 3480 460 {lab=r}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 460 0 0 {name=MF L=0.5 W=120 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3520 460 3530 460 {lab=vss}
N 3530 460 3530 500 {lab=vss}
C {devices/gnd.sym} 3530 500 0 0 {name=l43 lab=vss global=false}
T {follower, 5 V (gate r near
2.2 V): 12 fingers of 10 um at
5 uA/um for gm per current} 3290 475 0 0 0.15 0.15 {}
N 2800 560 3200 560 {lab=vbf}
N 3200 560 3520 560 {lab=vbf}
N 3520 490 3520 560 {lab=vbf}
N 3520 560 6200 560 {lab=vbf}
N 3720 130 3900 130 {lab=x}
N 3900 110 3900 130 {lab=x}
N 3900 130 4000 130 {lab=x}
N 4000 130 4100 130 {lab=x}
N 4100 130 4100 170 {lab=x}
N 4100 130 4480 130 {lab=x}
N 4480 130 4480 170 {lab=x}
C {devices/capa.sym} 4000 160 0 0 {name=Cwx m=1 value=30f}
C {devices/gnd.sym} 4000 190 0 0 {name=l50 lab=vss global=false}
T {estimated wire load
of X, until drawn} 4015 215 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3900 80 0 0 {name=RX W=0.35 L=65 model=res_high_po spiceprefix=X mult=1}
C {devices/vdd.sym} 3900 50 0 0 {name=l45 lab=vdd global=false}
N 3880 80 3860 80 {lab=vss}
C {devices/gnd.sym} 3860 80 0 0 {name=l46 lab=vss global=false}
T {about 65 kohm: lifts X without iref
(R11), to about 0.53 vdd against Rls + Rg;
large so it does not lower the loop gain} 4015 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 4100 200 0 0 {name=Rls W=0.35 L=48.6 model=res_high_po spiceprefix=X mult=1}
N 4080 200 4060 200 {lab=vss}
C {devices/gnd.sym} 4060 200 0 0 {name=l47 lab=vss global=false}
T {about 50 kohm, with Rg a divider of
matched resistors: xg = X / 3 sets X near
2.1 V; xg is at most vdd / 3 (1.16 V),
so MS (thin) stays below 1.95 V} 4215 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4480 200 0 0 {name=Cls model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {about 0.15 pF bypass (8 x 8): xg follows
X above about 60 MHz; sets the FVF's
crossover: 30 x 30 gave 50 deg at ff_cold,
8 x 8 58 deg with zbias 15 ohm at ss_hot} 4600 185 0 0 0.15 0.15 {}
N 4100 230 4100 270 {lab=xg}
N 4100 270 4480 270 {lab=xg}
N 4480 230 4480 270 {lab=xg}
N 4100 270 4100 420 {lab=xg}
N 4100 420 4660 420 {lab=xg}
N 4100 420 4100 730 {lab=xg}
C {devices/lab_wire.sym} 4300 420 0 0 {name=l48 lab=xg}
C {sky130_fd_pr/res_high_po.sym} 4100 760 0 0 {name=Rg W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
N 4080 760 4060 760 {lab=vss}
C {devices/gnd.sym} 4060 760 0 0 {name=l14b lab=vss global=false}
C {devices/gnd.sym} 4100 790 0 0 {name=l14 lab=vss global=false}
T {about 25 kohm (0.35 x 24.3, Rls's width): the
lower arm of the X to xg divider} 4215 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 420 0 0 {name=MS L=0.15 W=120 nf=60 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4700 420 4700 450 {lab=vss}
C {devices/gnd.sym} 4700 450 0 0 {name=l49 lab=vss global=false}
T {shunt device, thin as M1 (its
drain vb, its gate xg <= vdd / 3),
W=120 at 5 uA/um: low density
for gm per current (zbias)} 4815 405 0 0 0.15 0.15 {}
N 4700 390 4700 330 {lab=vb}
N 4700 330 4900 330 {lab=vb}
N 4900 330 5220 330 {lab=vb}
N 5220 330 5820 330 {lab=vb}
N 5820 330 6200 330 {lab=vb}
C {devices/capa.sym} 4900 360 0 0 {name=Cwvb m=1 value=200f}
C {devices/gnd.sym} 4900 390 0 0 {name=l51 lab=vss global=false}
T {estimated wire load of vb and
vbf (to Cvb, Rq, Lg), until drawn} 4915 255 0 0 0.15 0.15 {}
N 3480 -80 5180 -80 {lab=pg}
N 5180 -80 5180 0 {lab=pg}
N 5220 0 5220 -30 {lab=vdd}
C {devices/vdd.sym} 5220 -30 0 0 {name=l52 lab=vdd global=false}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 0 0 0 {name=MP5 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {about 3 uA (1 um at L=2 against the
5 um unit): lifts y while MAS is off;
small, so MAS at rest holds y at vb} 5335 -15 0 0 0.15 0.15 {}
N 5220 30 5220 160 {lab=y}
N 5220 160 5220 230 {lab=y}
N 5220 160 5780 160 {lab=y}
C {devices/lab_wire.sym} 5500 160 0 0 {name=l53 lab=y}
N 4480 130 5100 130 {lab=x}
N 5100 130 5100 260 {lab=x}
N 5100 260 5180 260 {lab=x}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 260 0 0 {name=MAS L=0.5 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 5220 260 5230 260 {lab=vss}
N 5230 260 5230 300 {lab=vss}
C {devices/gnd.sym} 5230 300 0 0 {name=l54 lab=vss global=false}
N 5220 290 5220 330 {lab=vb}
T {senses X - vb, MF's Vds plus MFC's Vgs:
1.0-1.3 V at rest, 0.1 V while MF is in
triode; 0.6 uA/um at rest, below MFC's
9 uA/um, so y sits within 0.06 V of vb;
5 um: its gate on X costs 1.2 deg (W=10: 2.3)} 5335 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 160 0 0 {name=MAB L=0.5 W=10 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 5820 130 5820 100 {lab=vdd}
C {devices/vdd.sym} 5820 100 0 0 {name=l55 lab=vdd global=false}
N 5820 160 5830 160 {lab=vss}
N 5830 160 5830 200 {lab=vss}
C {devices/gnd.sym} 5830 200 0 0 {name=l56 lab=vss global=false}
N 5820 190 5820 330 {lab=vb}
T {switch-on pull-up into vb: Vgs = y - vb,
pA at rest; with y at vdd 2.7 mA at its
peak (tt, ss_cold), above Cvb x Ir / Cr
(about 2.2 mA), so vb keeps up with r
and r does not wind up} 5935 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 60 0 0 {name=MAC L=0.5 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l57 lab=y}
N 1120 30 1120 0 {lab=vdd}
C {devices/vdd.sym} 1120 0 0 0 {name=l58 lab=vdd global=false}
N 1120 60 1130 60 {lab=vss}
N 1130 60 1130 100 {lab=vss}
C {devices/gnd.sym} 1130 100 0 0 {name=l59 lab=vss global=false}
N 1120 90 1120 150 {lab=vcas}
T {y from MAS (right): lifts vcas with
vb at switch-on, so s1 is up when d
swings; off at rest (y near vb); W=5:
W=10 took vcas 5 % past its value at
ff and M2's Vds 30 mV past settled} 1150 85 0 0 0.15 0.15 {}
