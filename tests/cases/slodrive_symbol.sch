v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test sheet: one instance of the whole amplifier's symbol, each pin wired to a net named after it
(tests/test_symbol.py netlists this sheet and checks the instance's pins).} -260 -220 0 0 0.2 0.2 {}
N -260 0 -100 0 {lab=n_rfin}
N 100 0 260 0 {lab=n_rfout}
N 0 -160 0 -80 {lab=n_vdd}
N -260 40 -100 40 {lab=n_iref}
N 0 80 0 160 {lab=n_vss}
C {slodrive.sym} 0 0 0 0 {name=xpa}
C {devices/lab_pin.sym} -260 0 0 0 {name=l1 sig_type=std_logic lab=n_rfin}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=n_rfout}
C {devices/lab_pin.sym} 0 -160 3 0 {name=l3 sig_type=std_logic lab=n_vdd}
C {devices/lab_pin.sym} -260 40 0 0 {name=l4 sig_type=std_logic lab=n_iref}
C {devices/lab_pin.sym} 0 160 1 0 {name=l5 sig_type=std_logic lab=n_vss}
