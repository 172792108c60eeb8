* slodrive_core: the drawn core of Slodrive (hand-written SPICE, the level above the leaf schematics).
* It holds the kit devices: the cascode gain stage, the replica bias with its flipped voltage follower
* and the MIM network. The coils are outside it (slodrive.spice). vb and vbf are two pins: the bias
* brings its follower's output out as vbf so that the loop bench can break the vbf-vb wire, which both
* bias loops cross; the level above joins them.
*
* Ports: rfin g vb vbf d rfout vdd iref vss
*   rfin   RF input, 50 ohm side of Cin        rfout  RF output, 50 ohm side of Cout
*   g      M1's gate (Lg's hot end)            d      M2's drain (Ld's hot end)
*   vb     gate-bias node, held by the FVF     vbf    the FVF's output (MF's source)
*   vdd    supply                              iref   reference current, flowing in: 100 uA,
*                                                     80-120 uA accepted (untrimmed on-chip reference)
*   vss    ground
.subckt slodrive_core rfin g vb vbf d rfout vdd iref vss
* the gain stage: M1 (gate g, source vss), M2 (gate vcas, drain d), Rq from g to vb
xcas g vb d vcas vss slodrive_cascode
* the replica-mirror bias with its flipped voltage follower, and vcas
xbias iref vb vbf vcas vdd vss slodrive_bias
* DC blocks Cin and Cout, decoupling Cvb, Ccas and Cvdd
xmim rfin g d rfout vb vcas vdd vss slodrive_mimnet
.ends slodrive_core
