* naktu_lim: limiter stages 2 and 3, load headers of all three stages
.subckt naktu_lim vcc vss o1p o1n itl hdrb vh1 o3p o3n

* load headers, off in power-down
XMh1 vh1 hdrb vcc vcc sg13_hv_pmos w=300u l=0.45u ng=60 as=54p ad=51p ps=182u pd=170u ; 45 ohm on at slow, 27 mV at 600 uA
XMh2 vh2 hdrb vcc vcc sg13_hv_pmos w=300u l=0.45u ng=60 as=54p ad=51p ps=182u pd=170u
XMh3 vh3 hdrb vcc vcc sg13_hv_pmos w=300u l=0.45u ng=60 as=54p ad=51p ps=182u pd=170u
* Each stage has its own header and decoupling, so no stage feeds back through a shared supply.
XCh1 vh1 vss cap_cmim w=20u l=20u
XCh2 vh2 vss cap_cmim w=20u l=20u
XCh3 vh3 vss cap_cmim w=20u l=20u

* tail reference
XMtref itl itl vss vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 50 uA PTAT, wide so the tails keep saturating at 0.3 V

* stage 2
XQs2a1 o2p o1p e2 vss npn13G2 Nx=1   ; 150 uA a unit, two a side to halve r_E's loss of gain
XQs2a2 o2p o1p e2 vss npn13G2 Nx=1
XQs2b1 o2n o1n e2 vss npn13G2 Nx=1
XQs2b2 o2n o1n e2 vss npn13G2 Nx=1
XQn2a1 o2n o1p o1p vss npn13G2 Nx=1 selft=0   ; neutralises C_bc, as in stage 1
XQn2a2 o2n o1p o1p vss npn13G2 Nx=1 selft=0
XQn2b1 o2p o1n o1n vss npn13G2 Nx=1 selft=0
XQn2b2 o2p o1n o1n vss npn13G2 Nx=1 selft=0
XR2p vh2 o2p vss rppd w=2u l=4.9u   ; 667 ohm, 400 mV swing at 600 uA for a gain near 6
XR2n vh2 o2n vss rppd w=2u l=4.9u
XMt2 e2 itl vss vss sg13_hv_nmos w=8u l=1u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 600 uA
Xcw2p o2p vss cparasitic c=5f
Xcw2n o2n vss cparasitic c=5f

* stage 3
* Its units run without self-heating (selft=0). Each dissipates about 0.1 mW, alike on both
* sides, so the thermal shift of V_BE is a millivolt or two against an input of tens of mV, and a
* unit that a trip ramp turned fully off stalled the solver at fast on its thermal node.
XQs3a1 o3p o2p e3 vss npn13G2 Nx=1 selft=0
XQs3a2 o3p o2p e3 vss npn13G2 Nx=1 selft=0
XQs3b1 o3n o2n e3 vss npn13G2 Nx=1 selft=0
XQs3b2 o3n o2n e3 vss npn13G2 Nx=1 selft=0
XQn3a1 o3n o2p o2p vss npn13G2 Nx=1 selft=0
XQn3a2 o3n o2p o2p vss npn13G2 Nx=1 selft=0
XQn3b1 o3p o2n o2n vss npn13G2 Nx=1 selft=0
XQn3b2 o3p o2n o2n vss npn13G2 Nx=1 selft=0
XR3p vh3 o3p vss rppd w=2u l=3.61u   ; 500 ohm, the 300 mV swing that the c2c takes
XR3n vh3 o3n vss rppd w=2u l=3.61u
XMt3 e3 itl vss vss sg13_hv_nmos w=8u l=1u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xcw3p o3p vss cparasitic c=8f   ; run to the c2c
Xcw3n o3n vss cparasitic c=8f
.ends naktu_lim
