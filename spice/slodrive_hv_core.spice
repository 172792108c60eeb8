* slodrive_hv_core: the core of Slodrive HV, the 3.3 V variant on the kit's 5 V devices (hand-written
* SPICE, the level above the leaf schematics; to be drawn in the variant's second step). It holds the
* kit devices: the cascode gain stage (M1 an nfet_01v8, M2 an nfet_g5v0d10v5), the replica bias with
* its flipped voltage follower and power-down, and the MIM network. The coils are outside it
* (slodrive_hv.spice). vb and vbf are two pins, as in the product: the loop bench breaks the vbf-vb
* wire, which both bias loops cross; the level above joins them.
*
* Ports: rfin g vb vbf d rfout vdd iref vss
*   rfin   RF input, 50 ohm side of Cin        rfout  RF output, 50 ohm side of Cout
*   g      M1's gate (Lg's hot end)            d      M2's drain (Ld's hot end)
*   vb     gate-bias node, held by the FVF     vbf    the FVF's output
*   vdd    supply, 3.3 V (3.135-3.465 V)       iref   reference current, flowing in: 100 uA,
*                                                     80-120 uA accepted; none is power-down
*   vss    ground
.subckt slodrive_hv_core rfin g vb vbf d rfout vdd iref vss
* the gain stage: M1 (gate g, source vss), M2 (gate vcas, drain d), Rq from g to vb
xcas g vb d vcas vss slodrive_hv_cascode
* the replica-mirror bias with its flipped voltage follower, vcas and the power-down
xbias iref vb vbf vcas vdd vss slodrive_hv_bias
* DC blocks Cin and Cout, the output damping, decoupling Cvb, Ccas and Cvdd with its damping
xmim rfin g d rfout vb vcas vdd vss slodrive_hv_mimnet
.ends slodrive_hv_core
