* slodrive_hv: the whole Slodrive HV amplifier (hand-written SPICE, the top level), the 3.3 V variant.
* The core and the two coils of the L-matches, each the product's lumped coil model (Q 10), not drawn.
* vbf is joined to vb here, closing both bias loops (the FVF's own and the replica loop).
*
* Ports: rfin rfout vdd iref vss
.include slodrive_hv_core.spice
.subckt slodrive_hv rfin rfout vdd iref vss
xcore rfin g vb vb d rfout vdd iref vss slodrive_hv_core
* input L-section's shunt arm Lg, also the gate-bias feed from vb to g
xlin g vb slodrive_hv_lmatch_in
* output L-section's shunt arm Ld, the drain choke from vdd
xlout d vdd slodrive_hv_lmatch_out
.ends slodrive_hv
