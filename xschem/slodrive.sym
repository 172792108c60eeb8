v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path slodrive.sym]]/../build/netlist/slodrive.spice])"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rfin dir=inout}
T {rfin} -75 -6 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=rfout dir=inout}
T {rfout} 75 -6 0 1 0.15 0.15 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} -8 -55 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=inout}
T {iref} -75 34 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} -8 45 0 0 0.15 0.15 {}
T {@symname} -80 -80 0 0 0.2 0.2 {}
T {@name} -80 85 0 0 0.2 0.2 {}
L 4 -30 -30 30 0 {}
L 4 30 0 -30 30 {}
L 4 -30 30 -30 -30 {}
T {2.4 GHz driver, 1.8 V; iref 80-120 uA in} -80 100 0 0 0.12 0.12 {}
