* naktu_input: coupling capacitors, tank, centre-tap decoupling and base feed of the drawn array
.subckt naktu_input inp inn bp bn idet vss

* series coupling
* The twelve units a side and their base wiring come to about 85 fF, within a few fF of the
* tank's resonance, so the tank alone no longer leaves an inductive arm for an L-match. The
* feed line below steps the bases up from the tank instead, and the coupling capacitor is
* only large enough to stay out of the way.
XCcp inp tp cap_cmim w=14u l=14u   ; 296 fF, 11 ohm at 50 GHz
XCcn inn tn cap_cmim w=14u l=14u
Xcwtp tp vss cparasitic c=7f       ; bottom plate, wire to the tank and feed line
Xcwtn tn vss cparasitic c=7f

* tank across the feed points
Xtank tp tn idet vss naktu_tank

* base feed
* Magic extracts no inductance, so the wiring from each tank terminal to its bases is held here
* as a lumped estimate. The line up to the middle of the spine is part of the match and must be
* drawn at the length given, because its inductance with the bases' capacitance lifts them above
* the tank's swing.
Lfeedp tp bp 22p   ; 16 pH of line (Metal5 1 um wide, 21 um long) and 6 pH of spine
Lfeedn tn bn 22p

* centre-tap decoupling
XCvb idet vss cap_cmim w=20u l=20u   ; keeps the centre tap quiet at 50 GHz
Xcwvb idet vss cparasitic c=10f
.ends naktu_input
