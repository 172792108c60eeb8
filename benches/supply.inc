* Slodrive bench environment, shared by the benches that run with the supply up:
* the supply {vdd} through the package lead (1 nH, 0.2 ohm), and the reference current iref (100 uA;
* the IP accepts 80-120 uA, an untrimmed on-chip reference, so a row may set it with
* at = {iref = [...]}) from a source whose output impedance is 1 Mohm and 1 pF. The reference current
* is drawn from the same supply, so I(Vsup) is the whole DC current, reference included.
.param iref=100u
Vsup vsup 0 dc {vdd}
Lsup vsup vlead 1n
Rsup vlead vdd 0.2
Iref vsup iref dc {iref}
Riref iref 0 1meg
Ciref iref 0 1p
