v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_bias: replica-mirror bias of M1 buffered by a flipped voltage follower (FVF), and vcas.
iref (100 uA in) -> MN0 -> MN1 -> MP0 -> PMOS mirrors: Ir 0.72 mA (MP1), FVF top (MP2), vcas (MP3), vfc (MP4).
Replica MR+MRC = M1+M2 / 20; MR's gate on vb through Rf-Cf. Replica drain r drives the follower MF (native);
MF's source is the port vbf (the level above joins it to vb). MF+MFC (native cascode) drive node X; X - 0.6 V (Rls, MN3)
drives the shunt device MS on vb. Loops: FVF (vbf, MF, MFC, X, xg, MS, vb) and replica (vb, Rf, MR, r, MF, vbf).
Headroom measured (tt / ss -40 C): nfet_01v8_lvt body-tied W=160-400 at 0.8 mA has Vgs 0.59-0.64 / 0.69-0.72 V,
so r = vb + Vgs reaches 1.53-1.58 / 1.68-1.71 V (fails 1.55 V); the native nfet_03v3_nvt gives r = 1.02 / 1.19 V.
Without iref: q rises (Rpd), Mpd empties r, X and xg rise (RX), MS pulls vb to about 0.14 V: M1 off (R11).} -400 -1150 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=vb}
C {devices/iopin.sym} -400 -620 0 0 {name=p3 lab=vbf}
C {devices/iopin.sym} -400 -580 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -400 -540 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MN0 L=2 W=20 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l4 lab=vss}
T {iref diode: 100 uA, L=2 for matching, 25 uA a finger} 60 -740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=MN1 L=2 W=20 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 1020 -670 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1020 -700 0 0 {name=l8 lab=vss}
T {1:1, 100 uA into the PMOS diode MP0} 1060 -740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -700 0 0 {name=MN2 L=2 W=60 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 0 0 {name=l9 lab=vs}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 2020 -670 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 2020 -700 0 0 {name=l12 lab=vss}
T {12 fingers: 300 uA sink at vs, the negative offset of the vcas divider} 2060 -740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MN3 L=2 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l13 lab=xg}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l16 lab=vss}
T {25 uA through Rls: the X to xg level shift} 60 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=MP0 L=1 W=50 nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l17 lab=pg}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l20 lab=vdd}
T {PMOS diode, 100 uA, 20 uA a finger, L=1, Vdsat about 0.2 V} 1060 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -450 0 0 {name=MP1 L=1 W=370 nf=37 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -420 0 0 {name=l21 lab=r}
C {devices/lab_pin.sym} 1980 -450 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 2020 -480 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2020 -450 0 0 {name=l24 lab=vdd}
T {Ir = 37/5 x 100 uA = 0.71-0.73 mA = I(M1)/20; Vsd 0.50 V at ss -40 C} 2060 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP2 L=0.5 W=168 nf=24 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l28 lab=vdd}
T {about 0.8 mA into X (MF, MS): more gm in MF and MS for the FVF's gain at ss_hot (zbias);
L=0.5 halves its drain capacitance on X (X pole)} 60 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP3 L=1 W=120 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l29 lab=vcas}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l30 lab=pg}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l32 lab=vdd}
T {0.24 mA into MC: M2 density, 30 uA/um} 1060 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MP4 L=1 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l33 lab=vfc}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l36 lab=vdd}
T {20 uA through MD and Rc: sets vfc} 2060 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MR L=0.15 W=12 nf=6 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l37 lab=rs}
C {devices/lab_pin.sym} -20 50 0 0 {name=l38 lab=vbr}
C {devices/lab_pin.sym} 20 80 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 50 0 0 {name=l40 lab=vss}
T {1:20 copy of M1 (2 um fingers, L=0.15), 0.71 mA} 60 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=MRC L=0.15 W=24 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l41 lab=r}
C {devices/lab_pin.sym} 980 50 0 0 {name=l42 lab=vcas}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l43 lab=rs}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l44 lab=vss}
T {1:20 copy of M2, gate on vcas: rs sits where s1 does} 1060 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 50 0 0 {name=Rf W=1.41 L=3.26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 20 0 0 {name=l45 lab=vb}
C {devices/lab_pin.sym} 2000 80 0 0 {name=l46 lab=vbr}
C {devices/lab_pin.sym} 1980 50 0 0 {name=l47 lab=vss}
T {about 1.0 kohm (W=1.41, a drawable width); with Cf a 86 MHz pole keeps RF on vb off MR (R8)} 2060 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cf model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l48 lab=vbr}
C {devices/lab_pin.sym} 0 330 0 0 {name=l49 lab=vss}
T {about 1.8 pF MIM to vss} 60 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=Cr1 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l50 lab=r}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l51 lab=vss}
T {Cr: 25 m3_1 units under 25 m3_2 units (stacked, half the footprint), about 91 pF: replica loop crosses about 6 MHz, far below the FVF} 1060 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 300 0 0 {name=Cr2 model=cap_mim_m3_2 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l50b lab=vss}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l51b lab=r}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 300 0 0 {name=MF L=0.5 W=100 nf=10 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l52 lab=m}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l53 lab=r}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l54 lab=vbf}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l55 lab=vss}
T {follower, native: Vgs -0.05..0.2 V so r = 0.85-1.2 V; two draws of W=100 (model max) for gm} 2060 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 550 0 0 {name=MFC L=0.5 W=100 nf=10 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l56 lab=x}
C {devices/lab_pin.sym} -20 550 0 0 {name=l57 lab=vfc}
C {devices/lab_pin.sym} 20 580 0 0 {name=l58 lab=m}
C {devices/lab_pin.sym} 20 550 0 0 {name=l59 lab=vss}
T {native cascode of MF: native gm/gds is only about 7, the cascode lifts the X-node resistance 3x} 60 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 550 0 0 {name=MFb L=0.5 W=100 nf=10 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l60 lab=m}
C {devices/lab_pin.sym} 980 550 0 0 {name=l61 lab=r}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l62 lab=vbf}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l63 lab=vss}
T {a second draw of MF, in parallel} 1060 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 550 0 0 {name=MFCb L=0.5 W=100 nf=10 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l64 lab=x}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l65 lab=vfc}
C {devices/lab_pin.sym} 2020 580 0 0 {name=l66 lab=m}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l67 lab=vss}
T {a second draw of MFC, in parallel} 2060 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=Rc W=0.69 L=15.55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l68 lab=vfc}
C {devices/lab_pin.sym} 0 830 0 0 {name=l69 lab=vd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l70 lab=vss}
T {about 7.9 kohm (W=0.69, a drawable width)} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 800 0 0 {name=MD L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l71 lab=vd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l72 lab=vd}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l73 lab=vbf}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l74 lab=vss}
T {native diode at the density of MFC: vfc = vbf + Vgs(MD) + 20 uA x Rc, so Vds(MF) = 20 uA x Rc, about 0.18 V, tracking the native Vth} 1060 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=Cc model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l75 lab=vfc}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l76 lab=vbf}
T {0.8 pF: vfc follows vbf at high frequency too} 2060 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MS L=0.15 W=120 nf=60 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l77 lab=vb}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l78 lab=xg}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l80 lab=vss}
T {shunt device, same type and L as M1 (tracks it), W=120 at about 7 uA/um:
low density for gm per current (zbias at ss_hot); PM at ff_cold about 60 deg} 60 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1050 0 0 {name=RX W=0.35 L=65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1020 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1000 1080 0 0 {name=l82 lab=x}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l83 lab=vss}
T {about 65 kohm: lifts X to vdd without iref (R11); large so it does not lower the loop gain} 1060 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1050 0 0 {name=Rls W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1020 0 0 {name=l84 lab=x}
C {devices/lab_pin.sym} 2000 1080 0 0 {name=l85 lab=xg}
C {devices/lab_pin.sym} 1980 1050 0 0 {name=l86 lab=vss}
T {about 25 kohm x 25 uA = 0.6 V: X sits 0.33-0.42 V above vb, room for MF and MFC} 2060 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=Cls model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l87 lab=x}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l88 lab=xg}
T {0.8 pF bypass: xg follows X above 8 MHz} 60 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MN5 L=2 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l90 lab=iref}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l92 lab=vss}
T {25 uA pulls q low while iref flows} 1060 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1300 0 0 {name=Rpd W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l95 lab=vss}
T {about 100 kohm: q goes to vdd when iref stops} 2060 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=Mpd L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l96 lab=r}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l99 lab=vss}
T {empties r (Cr) when q is high: MF off, so X rises and MS turns vb off} 60 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1550 0 0 {name=MC L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1520 0 0 {name=l100 lab=vcas}
C {devices/lab_pin.sym} 980 1550 0 0 {name=l101 lab=vcas}
C {devices/lab_pin.sym} 1020 1580 0 0 {name=l102 lab=vs}
C {devices/lab_pin.sym} 1020 1550 0 0 {name=l103 lab=vss}
T {M2 replica diode at M2 density (240 uA, 30 uA/um)} 1060 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1550 0 0 {name=Rt W=0.69 L=25.62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1520 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 2000 1580 0 0 {name=l105 lab=vs}
C {devices/lab_pin.sym} 1980 1550 0 0 {name=l106 lab=vss}
T {about 12.6 kohm (W=0.69, a drawable width, as Rb)} 2060 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=Rb W=0.69 L=34.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l107 lab=vs}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l109 lab=vss}
T {about 16.6 kohm (W=0.69); vs = 0.57 vdd - 7.2 kohm x 60 uA: s1 0.47 V at 1.71 V, 0.55 at 1.8, 0.61 at 1.89} 60 1760 0 0 0.15 0.15 {}
