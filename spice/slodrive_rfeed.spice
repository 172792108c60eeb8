* slodrive_rfeed: a bench variant of the top level for the follower A/B of design review R16 (hand-written
* SPICE). It is never a product configuration: the product is not switched, and only the A/B benches
* (benches/zbias_rfeed.sp, benches/asymmetry_rfeed.sp) include it.
* The same as slodrive (spice/slodrive.spice) except the gate-bias feed through the coil: Lg's cold end
* vl is fed from vb through Rfeed, 2 kohm, and held by Cfeed, about 30 pF, so that above a few hundred kHz
* g no longer sees the follower through Lg. vbf stays joined to vb: the follower's shunt device MS sinks
* its current at vb inside the core, and the follower's DC current through 2 kohm would pull vb to ground
* (tried in scratch at tt on the extracted core, 2026-12-23: vb 34 mV, the stage off). Rq (243 ohm, g to
* vb) is inside the drawn core and stays, so g sees Rq in parallel with Lg and the feed: 164-217 ohm from
* 1 kHz to 20 MHz, where the follower gives 6.8-11.8 ohm (make follower-ab, tt, extracted core, 2026-12-23;
* doc/runs/follower_ab.txt). The drawn core and both coils are those of slodrive.
*
* Ports: rfin rfout vdd iref vss
.include slodrive_core.spice
.subckt slodrive_rfeed rfin rfout vdd iref vss
xcore rfin g vb vb d rfout vdd iref vss slodrive_core
* Rfeed 2.0 kohm from vb to vl: res_high_po at the kit's nominal values, a body of 325 ohm a square,
* (L + 0.247) / (W - 0.001), plus heads of 346 ohm um / (W + 0.156) for both ends: W = 1.41 (a drawable
* width) gives heads of 221 ohm, and L = 7.47 a body of 1780 ohm
XRfeed vb vl vss sky130_fd_pr__res_high_po W=1.41 L=7.47 mult=1 m=1
* Cfeed 30.9 pF from vl to vss: 17 m3_1 units of 30 x 30 um at 1.82 pF each (2 fF/um2 over
* (30 + 0.15)^2 um2 at the nominal corner); the core's Cvb (182 pF) stays on vb
XCfeed vl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
* input L-section's shunt arm Lg, its cold end on the feed
xlin g vl slodrive_lmatch_in
* output L-section's shunt arm Ld, the drain choke from vdd
xlout d vdd slodrive_lmatch_out
.ends slodrive_rfeed
