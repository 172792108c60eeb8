* The product's gate-bias feed, as spice/slodrive.spice wires it: Lg's cold end vl on vb, which the
* follower holds (the block decks join vbf to vb in the core's instance, as the top level does).
* The model's block decks include this file as feed.inc (python3 -m slodrive.model copies it there).
* Vfeed is a 0 V ammeter in the Lg-vb wire.
Vfeed vl vb dc 0
