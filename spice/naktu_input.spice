* naktu_input: coupling capacitors, tank, centre-tap decoupling and base feed of the drawn array
.subckt naktu_input inp inn bp bn idet vss

* series coupling, with the tank the L-match of the source onto the array
* The ten units a side look like 310 ohm in parallel with 60 fF at 50 GHz, and their base
* wiring adds 12 fF. A 74 fF series arm with the tank's shunt inductance lifts the bases to about
* the EMF, where a large coupling capacitor left them at 0.8 of it.
XCcp inp tp cap_cmim w=7u l=7u   ; 74 fF, 43 ohm at 50 GHz
XCcn inn tn cap_cmim w=7u l=7u
Xcwtp tp vss cparasitic c=3f     ; plate and wire to the tank
Xcwtn tn vss cparasitic c=3f

* tank across the feed points
Xtank tp tn idet vss naktu_tank

* base feed over the array
* Magic extracts no inductance, so the wiring that spreads each phase's bases over the
* common-centroid array is held here as a lumped estimate.
Lfeedp tp bp 6p   ; half a Metal5 spine 1 um wide, 27 um long, tapped along its length
Lfeedn tn bn 6p

* centre-tap decoupling
XCvb idet vss cap_cmim w=20u l=20u   ; keeps the centre tap quiet at 50 GHz
Xcwvb idet vss cparasitic c=10f
.ends naktu_input
