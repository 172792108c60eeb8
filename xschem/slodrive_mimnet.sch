v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_mimnet: MIM DC blocks and decoupling. Cin, Cout (series arms of the L-sections),
Cvb, Ccas, Cvdd with its damping branch. Stacked pairs: m3_1 c0 (top, met4) and m3_2 c1 (bottom, met4)
on the node, m3_1 c1 (met3) and m3_2 c0 (met5) on vss. Series caps: top plate on the device side.} -700 -640 0 0 0.3 0.3 {}
N -700 -400 -580 -400 {lab=rfin}
N -520 -400 -400 -400 {lab=g}
N 100 -400 220 -400 {lab=d}
N 280 -400 400 -400 {lab=rfout}
N 160 -400 160 -370 {lab=d}
N 160 -310 160 -300 {lab=dsn}
N 140 -340 120 -340 {lab=vss}
N -700 -240 -580 -240 {lab=vb}
N -580 -240 -380 -240 {lab=vb}
N -580 -240 -580 -200 {lab=vb}
N -380 -240 -380 -200 {lab=vb}
N -580 -140 -580 -100 {lab=vss}
N -380 -140 -380 -100 {lab=vss}
N -640 -100 -580 -100 {lab=vss}
N -580 -100 -380 -100 {lab=vss}
N -700 20 -580 20 {lab=vcas}
N -580 20 -380 20 {lab=vcas}
N -580 20 -580 60 {lab=vcas}
N -380 20 -380 60 {lab=vcas}
N -580 120 -580 160 {lab=vss}
N -380 120 -380 160 {lab=vss}
N -640 160 -580 160 {lab=vss}
N -580 160 -380 160 {lab=vss}
N -700 280 -580 280 {lab=vdd}
N -580 280 -380 280 {lab=vdd}
N -380 280 260 280 {lab=vdd}
N -580 280 -580 320 {lab=vdd}
N -380 280 -380 320 {lab=vdd}
N 260 280 260 300 {lab=vdd}
N 240 330 220 330 {lab=vss}
N 260 360 260 380 {lab=vdamp}
N 260 380 260 400 {lab=vdamp}
N 260 380 500 380 {lab=vdamp}
N 500 380 500 400 {lab=vdamp}
N -580 380 -580 520 {lab=vss}
N -380 380 -380 520 {lab=vss}
N 260 460 260 520 {lab=vss}
N 500 460 500 520 {lab=vss}
N -640 520 -580 520 {lab=vss}
N -580 520 -380 520 {lab=vss}
N -380 520 260 520 {lab=vss}
N 260 520 500 520 {lab=vss}
C {devices/iopin.sym} -700 -400 0 1 {name=p1 lab=rfin}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=g}
C {devices/iopin.sym} 100 -400 0 1 {name=p3 lab=d}
C {devices/iopin.sym} 400 -400 0 0 {name=p4 lab=rfout}
C {devices/iopin.sym} -700 -240 0 1 {name=p5 lab=vb}
C {devices/iopin.sym} -700 20 0 1 {name=p6 lab=vcas}
C {devices/iopin.sym} -700 280 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -700 600 0 1 {name=p8 lab=vss}
N -700 600 -640 600 {lab=vss}
C {devices/gnd.sym} -640 600 0 0 {name=l1 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} -550 -400 1 0 {name=Cin model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {Cin 0.81 pF (20 x 20): input series arm, X 80 ohm; with Lg it matches
the ~180 ohm at g to 50 ohm; DC block} -340 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -400 3 0 {name=Cout model=cap_mim_m3_1 W=27.9 L=27.9 MF=2 spiceprefix=X}
T {Cout 3.15 pF (2 x 27.9 x 27.9, 30 um is the kit's largest side): X 20.6 ohm,
R_L = 50 (1 + (X/50)^2) = 58.5 ohm (R3: 55-64); the low end of
the window keeps d - s1 <= 1.95 V at ff at the 1 dB step; DC block} 500 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 -170 0 0 {name=Cvb1 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} -380 -170 2 1 {name=Cvb2 model=cap_mim_m3_2 W=29.6 L=30 MF=50 spiceprefix=X}
T {Cvb 181.8 pF: m3_1 30 x 30 m=50 under m3_2 29.6 x 30 m=50
(29.6: the drawn stack keeps cap2m 1.34 um from the m3_1 unit's
bottom-plate strip); below the follower's crossover it holds vb (R1)} -340 -75 0 0 0.2 0.2 {}
C {devices/gnd.sym} -640 -100 0 0 {name=l2 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 90 0 0 {name=Ccas1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} -380 90 2 1 {name=Ccas2 model=cap_mim_m3_2 W=29.6 L=30 MF=3 spiceprefix=X}
T {Ccas 10.9 pF: m3_1 m=3 under m3_2 m=3. M2's gate must be a good
RF ground to 10 GHz: 5.5 pF left K at 1.16 (ff_cold, 6.3 GHz) with the
bias's output impedance on vcas; 10.9 pF keeps K 1.43 at ff_cold (21.8 pF:
1.48, merged extraction); not more, so that vcas settles before vb brings
the current at switch-on (M2 within 1.95 V at ff_cold, 120 uA: NH2)} -240 65 0 0 0.2 0.2 {}
C {devices/gnd.sym} -640 160 0 0 {name=l3 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 350 0 0 {name=Cvdd1 model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} -380 350 2 1 {name=Cvdd2 model=cap_mim_m3_2 W=29.6 L=30 MF=9 spiceprefix=X}
T {Cvdd 32.7 pF: m3_1 m=9 under m3_2 m=9; Ld's cold end.
With the 1 nH supply lead it resonates at ~0.9 GHz (|Z| ~47 ohm
undamped): the Rd-Cd branch damps it} -240 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 330 0 0 {name=Rd W=5.73 L=1 model=res_high_po spiceprefix=X mult=20}
C {devices/gnd.sym} 220 330 0 0 {name=l4 lab=vss global=false}
T {Rd 6.5 ohm: 20 parallel res_high_po 5.73 x 1 (~130 ohm each),
~1.2 x sqrt(1 nH / 33 pF); with Cd it holds |Z(vdd)| <= ~7.5 ohm
from 10 MHz to 5 GHz at every corner (peak ~0.65 GHz); no DC current} 380 305 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 400 380 0 0 {name=l5 lab=vdamp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 430 0 0 {name=Cd1 model=cap_mim_m3_1 W=30 L=30 MF=18 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 430 2 1 {name=Cd2 model=cap_mim_m3_2 W=29.6 L=30 MF=18 spiceprefix=X}
T {Cd 65.4 pF = 2 x Cvdd: m3_1 m=18 under m3_2 m=18;
blocks DC in the damping branch} 630 415 0 0 0.2 0.2 {}
C {devices/gnd.sym} -640 520 0 0 {name=l6 lab=vss global=false}
C {sky130_fd_pr/res_high_po.sym} 160 -340 0 0 {name=Rsn W=5.73 L=0.67 model=res_high_po spiceprefix=X mult=1}
C {devices/gnd.sym} 120 -340 0 0 {name=l7 lab=vss global=false}
C {devices/lab_wire.sym} 160 -305 0 0 {name=l8 lab=dsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -270 0 0 {name=Csn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/gnd.sym} 160 -240 0 0 {name=l9 lab=vss global=false}
T {Rsn ~100 ohm (5.73 x 0.67) and Csn 0.21 pF (10 x 10): output damping
above the band. The drawn M2's drain-source coupling (~125 fF, extracted)
with the cascode node's capacitance gives the stage a negative output
conductance above ~5 GHz (K -0.38 at 10 GHz, tt); at 2.45 GHz the branch
costs ~0.6 dB of S21} 200 -355 0 0 0.2 0.2 {}
