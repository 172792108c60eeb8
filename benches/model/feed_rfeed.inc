* The resistive gate-bias feed of the follower A/B (design review R16), never a product configuration:
* Lg's cold end vl fed from vb through Rfeed, 2 kohm, and held by Cfeed, about 30 pF, as the bench
* variant spice/slodrive_rfeed.spice wires it (the sizes and their reasons are there). The model's
* block decks include this file as feed.inc when run with SIGNOFF_RFEED = 1.
XRfeed vb vl 0 sky130_fd_pr__res_high_po W=1.41 L=7.47 mult=1 m=1
XCfeed vl 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
