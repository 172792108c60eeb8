v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slodrive_hv_mimnet: Slodrive HV's MIM DC blocks and decoupling. Cin, Cout (series arms of the L-sections; Cout a series pair),
the output damping at d, Cvb, Ccas, Cvdd with its damping branch. Stacked pairs: m3_1 c0 (top, met4) and m3_2 c1 (bottom, met4)
on the node, m3_1 c1 (met3) and m3_2 c0 (met5) on vss. Series caps: top plate on the device side. Every MIM is rated 5 V.} -700 -680 0 0 0.3 0.3 {}
N -700 -400 -580 -400 {lab=rfin}
N -520 -400 -400 -400 {lab=g}
N 100 -400 160 -400 {lab=d}
N 160 -400 220 -400 {lab=d}
N 280 -400 325 -400 {lab=dco}
N 325 -400 370 -400 {lab=dco}
N 430 -400 560 -400 {lab=rfout}
N 325 -430 325 -400 {lab=dco}
N 325 -400 325 -370 {lab=dco}
N 325 -490 325 -520 {lab=vdd}
N 305 -460 285 -460 {lab=vss}
N 305 -340 285 -340 {lab=vss}
N 325 -310 325 -290 {lab=vss}
N 160 -400 160 -370 {lab=d}
N 160 -310 160 -295 {lab=dsn}
N 160 -295 160 -280 {lab=dsn}
N 160 -295 240 -295 {lab=dsn}
N 240 -295 240 -310 {lab=dsn}
N 240 -370 325 -370 {lab=dco}
N 220 -340 200 -340 {lab=vss}
N 160 -220 160 -190 {lab=dsm}
N 140 -250 120 -250 {lab=vss}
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
C {devices/iopin.sym} 560 -400 0 0 {name=p4 lab=rfout}
C {devices/iopin.sym} -700 -240 0 1 {name=p5 lab=vb}
C {devices/iopin.sym} -700 20 0 1 {name=p6 lab=vcas}
C {devices/iopin.sym} -700 280 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -700 600 0 1 {name=p8 lab=vss}
N -700 600 -640 600 {lab=vss}
C {devices/gnd.sym} -640 600 0 0 {name=l1 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} -550 -400 1 0 {name=Cin model=cap_mim_m3_1 W=26 L=26 MF=2 spiceprefix=X}
T {Cin ~2.7 pF (2 x 26 x 26): input series arm, X ~24 ohm; the parallel R at g
is near 50 ohm (Rq 60 ohm), so Cin mainly blocks DC and trims the match
with Lg: S11 -24 dB at tt} -340 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -400 3 0 {name=Cout1 model=cap_mim_m3_1 W=28 L=28 MF=3 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 3 0 {name=Cout2 model=cap_mim_m3_1 W=28 L=28 MF=3 spiceprefix=X}
T {Cout: Cout1 and Cout2 in series; d swings to ~5.6 V peak at ff and rfout about 0,
so one MIM (rated 5 V) would see up to ~4.7 V: the pair halves it.
2 x (3 x 28 x 28) in series: 2.38 pF at tt (2.67 ss_hot, 2.11 ff_cold), X 27.3 ohm,
R_L = 50 (1 + (X/50)^2) = 64.8 ohm at d (61.7 at ss_hot, 69.0 at ff_cold); 55 ohm at d
with Ld's 497 ohm and the damping's 1.4 kohm: output match loss 0.70 dB at tt} 600 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 325 -460 0 0 {name=Rco1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 325 -340 0 0 {name=Rco2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 325 -520 3 0 {name=l10 lab=vdd}
C {devices/gnd.sym} 285 -460 0 0 {name=l11 lab=vss global=false}
C {devices/gnd.sym} 285 -340 0 0 {name=l12 lab=vss global=false}
C {devices/gnd.sym} 325 -290 0 0 {name=l13 lab=vss global=false}
C {devices/lab_wire.sym} 350 -400 0 0 {name=l14 lab=dco}
T {Rco1, Rco2 (~50 kohm each, 0.35 x 50): hold
the pair's middle dco at vdd/2, so that each
MIM takes half of the DC; 33 uA from vdd} 390 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 -170 0 0 {name=Cvb1 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} -380 -170 2 1 {name=Cvb2 model=cap_mim_m3_2 W=29.6 L=30 MF=50 spiceprefix=X}
T {Cvb 181.8 pF: m3_1 30 x 30 m=50 under m3_2 29.6 x 30 m=50,
as the product's; below the follower's crossover (80-160 MHz) it holds vb} -340 -75 0 0 0.2 0.2 {}
C {devices/gnd.sym} -640 -100 0 0 {name=l2 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 90 0 0 {name=Ccas1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} -380 90 2 1 {name=Ccas2 model=cap_mim_m3_2 W=29.6 L=30 MF=6 spiceprefix=X}
T {Ccas 21.8 pF: m3_1 m=6 under m3_2 m=6. M2's gate must be a good
RF ground to 10 GHz with the bias's output impedance on vcas} -240 65 0 0 0.2 0.2 {}
C {devices/gnd.sym} -640 160 0 0 {name=l3 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 350 0 0 {name=Cvdd1 model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} -380 350 2 1 {name=Cvdd2 model=cap_mim_m3_2 W=29.6 L=30 MF=9 spiceprefix=X}
T {Cvdd 32.7 pF: m3_1 m=9 under m3_2 m=9; Ld's cold end.
With the 1 nH supply lead it resonates near 0.9 GHz:
the Rd-Cd branch damps it} -240 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 330 0 0 {name=Rd W=5.73 L=1 model=res_high_po spiceprefix=X mult=20}
C {devices/gnd.sym} 220 330 0 0 {name=l4 lab=vss global=false}
T {Rd 6.5 ohm: 20 parallel res_high_po 5.73 x 1 (~130 ohm each),
~1.2 x sqrt(1 nH / 33 pF); no DC current} 380 305 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 400 380 0 0 {name=l5 lab=vdamp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 430 0 0 {name=Cd1 model=cap_mim_m3_1 W=30 L=30 MF=18 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 430 2 1 {name=Cd2 model=cap_mim_m3_2 W=29.6 L=30 MF=18 spiceprefix=X}
T {Cd 65.4 pF = 2 x Cvdd: m3_1 m=18 under m3_2 m=18;
blocks DC in the damping branch} 630 415 0 0 0.2 0.2 {}
C {devices/gnd.sym} -640 520 0 0 {name=l6 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -340 0 0 {name=Csn1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 200 -295 0 0 {name=l7 lab=dsn}
C {sky130_fd_pr/res_high_po.sym} 160 -250 0 0 {name=Rsn W=5.73 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/gnd.sym} 120 -250 0 0 {name=l8 lab=vss global=false}
C {devices/lab_wire.sym} 160 -205 0 0 {name=l9 lab=dsm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -160 0 0 {name=Csn2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/gnd.sym} 160 -130 0 0 {name=l15 lab=vss global=false}
C {sky130_fd_pr/res_high_po.sym} 240 -340 0 0 {name=Rbs W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/gnd.sym} 200 -340 0 0 {name=l16 lab=vss global=false}
T {output damping at d: Csn1 - Rsn - Csn2 to vss, Rsn ~150 ohm (5.73 x 1.5),
Csn 0.15 pF as a series pair of 12 x 12 (d's DC and swing split over two MIMs;
Rbs ~100 kohm holds their middle at dco, vdd/2). Sized at ff_cold for M2's
125 fF d-s1 coupling: undamped K 0.23 (10 GHz); with it K 1.93. In band a
~1.4 kohm shunt (0.17 dB of the 0.70 dB output match loss at tt)} 380 -280 0 0 0.2 0.2 {}
