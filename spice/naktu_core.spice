* naktu_core: push-push detector, matched dummy, reference diode, cascodes, loads, limiter stage 1
.subckt naktu_core vcc vss bp bn idet itl1 vh1 colp coln detp detn o1p o1n

* reference diode
* Sixteen separate units, so that one unit's area draw moves I_0 by 2.5%, not 10%. The units of
* the diode, the pair, the dummy and the cascodes run without self-heating (selft=0), because
* each dissipates under 80 uW, alike on both sides, and the carrier moves it by a few percent.
XQref1 idet idet vss vss npn13G2 Nx=1 selft=0   ; idet/16 = 10.5 uA a unit, as in the pairs
XQref2 idet idet vss vss npn13G2 Nx=1 selft=0
XQref3 idet idet vss vss npn13G2 Nx=1 selft=0
XQref4 idet idet vss vss npn13G2 Nx=1 selft=0
XQref5 idet idet vss vss npn13G2 Nx=1 selft=0
XQref6 idet idet vss vss npn13G2 Nx=1 selft=0
XQref7 idet idet vss vss npn13G2 Nx=1 selft=0
XQref8 idet idet vss vss npn13G2 Nx=1 selft=0
XQref9 idet idet vss vss npn13G2 Nx=1 selft=0
XQref10 idet idet vss vss npn13G2 Nx=1 selft=0
XQref11 idet idet vss vss npn13G2 Nx=1 selft=0
XQref12 idet idet vss vss npn13G2 Nx=1 selft=0
XQref13 idet idet vss vss npn13G2 Nx=1 selft=0
XQref14 idet idet vss vss npn13G2 Nx=1 selft=0
XQref15 idet idet vss vss npn13G2 Nx=1 selft=0
XQref16 idet idet vss vss npn13G2 Nx=1 selft=0

* main pair, collectors summed on colp
* The emitters go straight to vss, because a shared tail would hold the sum constant and cancel
* the envelope.
XQma1 colp bp vss vss npn13G2 Nx=1 selft=0   ; 10.5 uA a unit puts the square law at its 10% bar
XQma2 colp bp vss vss npn13G2 Nx=1 selft=0
XQma3 colp bp vss vss npn13G2 Nx=1 selft=0
XQma4 colp bp vss vss npn13G2 Nx=1 selft=0
XQma5 colp bp vss vss npn13G2 Nx=1 selft=0
XQma6 colp bp vss vss npn13G2 Nx=1 selft=0
XQma7 colp bp vss vss npn13G2 Nx=1 selft=0
XQma8 colp bp vss vss npn13G2 Nx=1 selft=0
XQma9 colp bp vss vss npn13G2 Nx=1 selft=0
XQma10 colp bp vss vss npn13G2 Nx=1 selft=0
XQma11 colp bp vss vss npn13G2 Nx=1 selft=0
XQma12 colp bp vss vss npn13G2 Nx=1 selft=0
XQmb1 colp bn vss vss npn13G2 Nx=1 selft=0   ; twelve a side, about 72 fF that the input match absorbs
XQmb2 colp bn vss vss npn13G2 Nx=1 selft=0
XQmb3 colp bn vss vss npn13G2 Nx=1 selft=0
XQmb4 colp bn vss vss npn13G2 Nx=1 selft=0
XQmb5 colp bn vss vss npn13G2 Nx=1 selft=0
XQmb6 colp bn vss vss npn13G2 Nx=1 selft=0
XQmb7 colp bn vss vss npn13G2 Nx=1 selft=0
XQmb8 colp bn vss vss npn13G2 Nx=1 selft=0
XQmb9 colp bn vss vss npn13G2 Nx=1 selft=0
XQmb10 colp bn vss vss npn13G2 Nx=1 selft=0
XQmb11 colp bn vss vss npn13G2 Nx=1 selft=0
XQmb12 colp bn vss vss npn13G2 Nx=1 selft=0

* dummy, no input
XQd1 coln idet vss vss npn13G2 Nx=1 selft=0   ; carries the main pair's quiescent 2*I_0
XQd2 coln idet vss vss npn13G2 Nx=1 selft=0
XQd3 coln idet vss vss npn13G2 Nx=1 selft=0
XQd4 coln idet vss vss npn13G2 Nx=1 selft=0
XQd5 coln idet vss vss npn13G2 Nx=1 selft=0
XQd6 coln idet vss vss npn13G2 Nx=1 selft=0
XQd7 coln idet vss vss npn13G2 Nx=1 selft=0
XQd8 coln idet vss vss npn13G2 Nx=1 selft=0
XQd9 coln idet vss vss npn13G2 Nx=1 selft=0
XQd10 coln idet vss vss npn13G2 Nx=1 selft=0
XQd11 coln idet vss vss npn13G2 Nx=1 selft=0
XQd12 coln idet vss vss npn13G2 Nx=1 selft=0
XQd13 coln idet vss vss npn13G2 Nx=1 selft=0
XQd14 coln idet vss vss npn13G2 Nx=1 selft=0
XQd15 coln idet vss vss npn13G2 Nx=1 selft=0
XQd16 coln idet vss vss npn13G2 Nx=1 selft=0
XQd17 coln idet vss vss npn13G2 Nx=1 selft=0
XQd18 coln idet vss vss npn13G2 Nx=1 selft=0
XQd19 coln idet vss vss npn13G2 Nx=1 selft=0
XQd20 coln idet vss vss npn13G2 Nx=1 selft=0
XQd21 coln idet vss vss npn13G2 Nx=1 selft=0
XQd22 coln idet vss vss npn13G2 Nx=1 selft=0
XQd23 coln idet vss vss npn13G2 Nx=1 selft=0
XQd24 coln idet vss vss npn13G2 Nx=1 selft=0

* common-base cascodes
* They keep the 24 unit collectors and the DAC off the load node. The bases sit on vcc, which
* leaves the detector units 0.59 V of V_CE at slow and the cascodes' own V_BC under 0.2 V.
XQcp1 detp vcc colp vss npn13G2 Nx=1 selft=0   ; I_0 a unit, 6 fF on the load node for the pair
XQcp2 detp vcc colp vss npn13G2 Nx=1 selft=0
XQcn1 detn vcc coln vss npn13G2 Nx=1 selft=0
XQcn2 detn vcc coln vss npn13G2 Nx=1 selft=0

* loads
XRLp vcc detp vss rppd w=2u l=2.82u   ; 399 ohm, R_L*I_0 = 50 mV puts the 30 mV one level near 6 mV
XRLn vcc detn vss rppd w=2u l=2.82u

* limiter stage 1, two units a side
XQs1a1 o1p detp e1 vss npn13G2 Nx=1   ; 150 uA a unit
XQs1a2 o1p detp e1 vss npn13G2 Nx=1
XQs1b1 o1n detn e1 vss npn13G2 Nx=1
XQs1b2 o1n detn e1 vss npn13G2 Nx=1

* neutralisation
* A unit from each load node to the opposite stage-1 output, emitter on its base, cancels the
* gain-multiplied C_bc of the pair with the same junction at the same bias. They carry no
* current, so they run without self-heating.
XQn1 o1n detp detp vss npn13G2 Nx=1 selft=0
XQn2 o1n detp detp vss npn13G2 Nx=1 selft=0
XQn3 o1p detn detn vss npn13G2 Nx=1 selft=0
XQn4 o1p detn detn vss npn13G2 Nx=1 selft=0

XR1p vh1 o1p vss rppd w=2u l=4.9u   ; 667 ohm, gain near 6 at 600 uA
XR1n vh1 o1n vss rppd w=2u l=4.9u

* stage-1 tail, mirrored from itl1
XMt1ref itl1 itl1 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 50 uA PTAT reference
XMt1 e1 itl1 vss vss sg13_hv_nmos w=4u l=1u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 600 uA
.ends naktu_core
