* naktu_core: coupling, tank, push-push detector with matched dummy, loads, limiter stage 1
.subckt naktu_core vcc vss inp inn idet itl1 vh1 detp detn o1p o1n

* input coupling
XCcpa inp bp cap_cmim w=18u l=18u   ; 0.5 pF, 6 ohm at 50 GHz against the 50 ohm source
XCcpb inn bn cap_cmim w=18u l=18u
Xcwbp bp vss cparasitic c=6f        ; plate and wire to the array
Xcwbn bn vss cparasitic c=6f

* tank across the bases
Xtank bp bn idet vss naktu_tank

* reference diode
* Sixteen separate units so that one unit's area draw moves I_0 by 2.5%, not 10%.
XQref1 idet idet vss vss npn13G2 Nx=1   ; idet/16 = 10.5 uA a unit, as in the pairs
XQref2 idet idet vss vss npn13G2 Nx=1
XQref3 idet idet vss vss npn13G2 Nx=1
XQref4 idet idet vss vss npn13G2 Nx=1
XQref5 idet idet vss vss npn13G2 Nx=1
XQref6 idet idet vss vss npn13G2 Nx=1
XQref7 idet idet vss vss npn13G2 Nx=1
XQref8 idet idet vss vss npn13G2 Nx=1
XQref9 idet idet vss vss npn13G2 Nx=1
XQref10 idet idet vss vss npn13G2 Nx=1
XQref11 idet idet vss vss npn13G2 Nx=1
XQref12 idet idet vss vss npn13G2 Nx=1
XQref13 idet idet vss vss npn13G2 Nx=1
XQref14 idet idet vss vss npn13G2 Nx=1
XQref15 idet idet vss vss npn13G2 Nx=1
XQref16 idet idet vss vss npn13G2 Nx=1
XCvb idet vss cap_cmim w=20u l=20u   ; keeps the centre tap quiet at 50 GHz
Xcwvb idet vss cparasitic c=10f

* detector and dummy
Xdet vcc vss bp bn idet detp detn naktu_det

* limiter stage 1, four units a side
XQs1a1 o1p detp e1 vss npn13G2 Nx=1   ; 37.5 uA a unit, sigma 1.8 mV at the input
XQs1a2 o1p detp e1 vss npn13G2 Nx=1
XQs1a3 o1p detp e1 vss npn13G2 Nx=1
XQs1a4 o1p detp e1 vss npn13G2 Nx=1
XQs1b1 o1n detn e1 vss npn13G2 Nx=1
XQs1b2 o1n detn e1 vss npn13G2 Nx=1
XQs1b3 o1n detn e1 vss npn13G2 Nx=1
XQs1b4 o1n detn e1 vss npn13G2 Nx=1
XR1p vh1 o1p vss rppd w=1u l=3.61u   ; 1 kohm, 300 mV swing at 300 uA
XR1n vh1 o1n vss rppd w=1u l=3.61u
Xcw1p o1p vss cparasitic c=5f
Xcw1n o1n vss cparasitic c=5f

* stage-1 tail, mirrored from itl1
XMt1ref itl1 itl1 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 50 uA PTAT reference
XMt1 e1 itl1 vss vss sg13_hv_nmos w=4u l=1u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 300 uA, V_DS 0.38 V left at slow
.ends naktu_core
