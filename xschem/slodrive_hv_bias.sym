v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 130 -60 130 70 {}
L 4 130 70 -130 70 {}
L 4 -130 70 -130 -60 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -10 -130 -10 {}
L 4 130 -40 150 -40 {}
L 4 -150 20 -130 20 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 70 -20 90 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=iref dir=inout}
B 5 147.5 -42.5 152.5 -37.5 {name=vb dir=inout}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vbf dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=vcas dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 87.5 -17.5 92.5 {name=vss dir=inout}
T {@symname} -90 25 0 0 0.2 0.2 {}
T {@name} 135 -75 0 0 0.2 0.2 {}
T {iref} -125 -47.5 0 0 0.15 0.15 {}
T {vb} 105 -47.5 0 0 0.15 0.15 {}
T {vbf} -125 -17.5 0 0 0.15 0.15 {}
T {vcas} -125 12.5 0 0 0.15 0.15 {}
T {vdd} -30 -55 0 0 0.15 0.15 {}
T {vss} -30 50 0 0 0.15 0.15 {}
