* naktu_tank: lumped model of the kit's inductor3 at its default geometry (not a drawn device)
.subckt naktu_tank ta tb ct vss

* halves of 221.5 pH differential, coupling folded into each half
Lhalfa ta mida 110.75p
Rhalfa mida ct 2.9            ; 50 GHz series loss, Q near 12 (1.386 ohm at dc)
Lhalfb tb midb 110.75p
Rhalfb midb ct 2.9

* substrate capacitance under the spiral
Csuba ta suba 6f
Rsuba suba vss 200
Csubb tb subb 6f
Rsubb subb vss 200
.ends naktu_tank
