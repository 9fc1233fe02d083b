* naktu_det: push-push detector, matched dummy and their loads
.subckt naktu_det vcc vss bp bn vb detp detn

* main pair, collectors summed on detp
* The emitters go straight to vss, because a shared tail would hold the sum constant and cancel the envelope.
XQma1 detp bp vss vss npn13G2 Nx=1   ; 10.5 uA a unit keeps the square law within 9%
XQma2 detp bp vss vss npn13G2 Nx=1
XQma3 detp bp vss vss npn13G2 Nx=1
XQma4 detp bp vss vss npn13G2 Nx=1
XQma5 detp bp vss vss npn13G2 Nx=1
XQma6 detp bp vss vss npn13G2 Nx=1
XQma7 detp bp vss vss npn13G2 Nx=1
XQma8 detp bp vss vss npn13G2 Nx=1
XQma9 detp bp vss vss npn13G2 Nx=1
XQma10 detp bp vss vss npn13G2 Nx=1
XQma11 detp bp vss vss npn13G2 Nx=1
XQma12 detp bp vss vss npn13G2 Nx=1
XQma13 detp bp vss vss npn13G2 Nx=1
XQma14 detp bp vss vss npn13G2 Nx=1
XQma15 detp bp vss vss npn13G2 Nx=1
XQma16 detp bp vss vss npn13G2 Nx=1
XQmb1 detp bn vss vss npn13G2 Nx=1   ; 16 units a side, near 90 fF that the tank resonates
XQmb2 detp bn vss vss npn13G2 Nx=1
XQmb3 detp bn vss vss npn13G2 Nx=1
XQmb4 detp bn vss vss npn13G2 Nx=1
XQmb5 detp bn vss vss npn13G2 Nx=1
XQmb6 detp bn vss vss npn13G2 Nx=1
XQmb7 detp bn vss vss npn13G2 Nx=1
XQmb8 detp bn vss vss npn13G2 Nx=1
XQmb9 detp bn vss vss npn13G2 Nx=1
XQmb10 detp bn vss vss npn13G2 Nx=1
XQmb11 detp bn vss vss npn13G2 Nx=1
XQmb12 detp bn vss vss npn13G2 Nx=1
XQmb13 detp bn vss vss npn13G2 Nx=1
XQmb14 detp bn vss vss npn13G2 Nx=1
XQmb15 detp bn vss vss npn13G2 Nx=1
XQmb16 detp bn vss vss npn13G2 Nx=1

* dummy pair, no input
XQd1 detn vb vss vss npn13G2 Nx=1   ; carries the main pair's quiescent 2*I_0
XQd2 detn vb vss vss npn13G2 Nx=1
XQd3 detn vb vss vss npn13G2 Nx=1
XQd4 detn vb vss vss npn13G2 Nx=1
XQd5 detn vb vss vss npn13G2 Nx=1
XQd6 detn vb vss vss npn13G2 Nx=1
XQd7 detn vb vss vss npn13G2 Nx=1
XQd8 detn vb vss vss npn13G2 Nx=1
XQd9 detn vb vss vss npn13G2 Nx=1
XQd10 detn vb vss vss npn13G2 Nx=1
XQd11 detn vb vss vss npn13G2 Nx=1
XQd12 detn vb vss vss npn13G2 Nx=1
XQd13 detn vb vss vss npn13G2 Nx=1
XQd14 detn vb vss vss npn13G2 Nx=1
XQd15 detn vb vss vss npn13G2 Nx=1
XQd16 detn vb vss vss npn13G2 Nx=1
XQd17 detn vb vss vss npn13G2 Nx=1
XQd18 detn vb vss vss npn13G2 Nx=1
XQd19 detn vb vss vss npn13G2 Nx=1
XQd20 detn vb vss vss npn13G2 Nx=1
XQd21 detn vb vss vss npn13G2 Nx=1
XQd22 detn vb vss vss npn13G2 Nx=1
XQd23 detn vb vss vss npn13G2 Nx=1
XQd24 detn vb vss vss npn13G2 Nx=1
XQd25 detn vb vss vss npn13G2 Nx=1
XQd26 detn vb vss vss npn13G2 Nx=1
XQd27 detn vb vss vss npn13G2 Nx=1
XQd28 detn vb vss vss npn13G2 Nx=1
XQd29 detn vb vss vss npn13G2 Nx=1
XQd30 detn vb vss vss npn13G2 Nx=1
XQd31 detn vb vss vss npn13G2 Nx=1
XQd32 detn vb vss vss npn13G2 Nx=1

* loads
XRLp vcc detp vss rppd w=2u l=2.52u   ; 360 ohm, R_L*I_0 = 60 mV puts the 30 mV one level near 6 mV
XRLn vcc detn vss rppd w=2u l=2.52u
Xcwdp detp vss cparasitic c=12f   ; array collector wiring
Xcwdn detn vss cparasitic c=12f
.ends naktu_det
