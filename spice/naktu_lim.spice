* naktu_lim: limiter stages 2 and 3, load headers of all three stages
.subckt naktu_lim vcc vss o1p o1n itl hdrb vh1 o3p o3n

* load headers, off in power-down
XMh1 vh1 hdrb vcc vcc sg13_hv_pmos w=150u l=0.45u ng=30 as=27p ad=25.5p ps=91u pd=85u ; 90 ohm on at slow, 30 mV at 320 uA
XMh2 vh2 hdrb vcc vcc sg13_hv_pmos w=150u l=0.45u ng=30 as=27p ad=25.5p ps=91u pd=85u
XMh3 vh3 hdrb vcc vcc sg13_hv_pmos w=150u l=0.45u ng=30 as=27p ad=25.5p ps=91u pd=85u
* Each stage has its own header and decoupling, so no stage feeds back through a shared supply.
XCh1 vh1 vss cap_cmim w=20u l=20u
XCh2 vh2 vss cap_cmim w=20u l=20u
XCh3 vh3 vss cap_cmim w=20u l=20u

* tail reference
XMtref itl itl vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 50 uA PTAT

* stage 2
XQs2a1 o2p o1p e2 vss npn13G2 Nx=1   ; two units a side, offset divided by stage 1's gain
XQs2a2 o2p o1p e2 vss npn13G2 Nx=1
XQs2b1 o2n o1n e2 vss npn13G2 Nx=1
XQs2b2 o2n o1n e2 vss npn13G2 Nx=1
XR2p vh2 o2p vss rppd w=1u l=3.61u   ; 1 kohm
XR2n vh2 o2n vss rppd w=1u l=3.61u
XMt2 e2 itl vss vss sg13_hv_nmos w=4u l=1u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 300 uA
Xcw2p o2p vss cparasitic c=5f
Xcw2n o2n vss cparasitic c=5f

* stage 3
XQs3a o3p o2p e3 vss npn13G2 Nx=1
XQs3b o3n o2n e3 vss npn13G2 Nx=1
XR3p vh3 o3p vss rppd w=1u l=3.61u
XR3n vh3 o3n vss rppd w=1u l=3.61u
XMt3 e3 itl vss vss sg13_hv_nmos w=4u l=1u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcw3p o3p vss cparasitic c=8f   ; run to the c2c
Xcw3n o3n vss cparasitic c=8f
.ends naktu_lim
