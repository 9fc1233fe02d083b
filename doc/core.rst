Detector, core and limiter
==========================

The core (``spice/naktu_core.spice``) takes the differential carrier through two 0.5 pF MIM
capacitors onto the bases of the main pair. A centre-tapped tank (``spice/naktu_tank.spice``)
sits across the bases and resonates their capacitance at 50 GHz. The tank is a lumped model of
the kit's inductor3 at its default geometry (221.5 pH, Q near 12, substrate capacitance), not a
drawn device, and it stays a model because Magic extracts no inductance.

Detector
--------

``spice/naktu_det.spice`` holds the square-law push-push pair and its dummy. Each side of the
main pair is 16 separate npn13G2 units (Nx = 1) with their emitters on vss and their collectors
summed on detp, so the carrier's fundamental cancels and the envelope term adds. The dummy is 32
units on detn with their bases on the reference line and no input. Both loads are 360 ohm rppd
resistors. The reference diode in the core is 16 separate units fed with idet (168 uA PTAT at
27 C), so one unit's area draw moves I_0 by 2.5% rather than 10%. The bases are biased through
the tank's centre tap, with no resistor in the base path.

With I_0 per branch and V_in the peak differential voltage at the bases, the envelope term at the
detector output is

    V_out = R_L I_0 V_in^2 / (8 V_T^2)

Because I_0 is PTAT and both R_L and the PTAT resistor are rppd, R_L I_0 (60 mV) does not move
with the resistor corner, and the one level falls only as 1/T. ``tests/test_square_law.py`` drives
the bases at 1 GHz and compares with the formula, taking I_0 and R_L from the same run. At tt the
detector sits 8.5 to 8.8% under the formula from 2 to 20 mV (schematic, pytest run of this
revision). At slow and fast it is 8.9 to 9.3% under, printed for information.

The bases see about 0.8 of the source EMF at 50 GHz (``link.base_ratio``, in the results table).
The loaded Q is set by the units' base resistance, about 107 ohm a unit, rather than by the tank.

Limiter
-------

Stage 1 sits in the core: four units a side on a shared emitter node, an sg13_hv tail mirrored
from itl1 (300 uA), and 1 kohm rppd loads. Stages 2 and 3 (``spice/naktu_lim.spice``) have two
and one unit a side, the same tail and loads, and couple collector to base with no followers.
Each stage has a gain of I_T R / (2 V_T), near 5.8 at 27 C, and a swing of 0.3 V. The tails are
PTAT, so the gain holds over temperature.

Each stage's load supply comes through its own sg13_hv pMOS header (150 um, about 20 mV drop)
with 0.6 pF of MIM decoupling. The headers are off in power-down, which keeps the c2c clamp from
pulling current through the loads.
