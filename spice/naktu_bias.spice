* naktu_bias: PTAT, PTAT-squared and flat currents, enable level shift, header drive and bias_ok

.subckt naktu_bias vcc vddl vss iref en idet itl1 itl idac ic2c hdrb bias_ok

* en level shift
xinv_en_p enb_l en vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinv_en_n enb_l en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xls_en_n1 ls_en1 en vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; wide, so a 1.14 V gate overcomes the cold slow pMOS
xls_en_n2 ls_en2 enb_l vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls_en_p1 ls_en1 ls_en2 vcc vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls_en_p2 ls_en2 ls_en1 vcc vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf_enb_p enb ls_en2 vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf_enb_n enb ls_en2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_enh_p enh enb vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbuf_enh_n enh enb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* header drive, low while en is high
* The headers follow en, not run: with the tails up and the headers off, stage 1 would draw its
* tail current through the detector loads, and the c2c's hv input pair needs no protection.
xhdr_p hdrb enh vcc vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; drives the three limiter headers
xhdr_n hdrb enh vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc_hdrb hdrb vss cparasitic c=10f

* PTAT core, 16 units at 4 I against 32 units at I, so dVBE = VT ln 8
* Every npn of the block runs without self-heating (selft=0), because none dissipates more than
* 20 uW and a cold unit's thermal node stalled the operating point at slow.
xq1_1 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_2 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_3 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_4 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_5 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_6 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_7 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_8 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_9 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_10 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_11 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_12 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_13 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_14 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_15 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_16 vb vb vss vss npn13G2 Nx=1 selft=0

xq2_1 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_2 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_3 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_4 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_5 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_6 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_7 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_8 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_9 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_10 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_11 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_12 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_13 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_14 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_15 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_16 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_17 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_18 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_19 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_20 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_21 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_22 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_23 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_24 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_25 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_26 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_27 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_28 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_29 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_30 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_31 pg vb e2 vss npn13G2 Nx=1 selft=0
xq2_32 pg vb e2 vss npn13G2 Nx=1 selft=0
xr_ptat e2 vss vss rppd w=2u l=19.6u b=0   ; 53.8 mV / 21 uA
xm1 pg pg vcc vcc sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; 21 uA, 4x the area of the first cut for matching, which slows pg
xm2 vb pg vcc vcc sg13_hv_pmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u   ; 4 x M1, with the unit counts a density ratio of 8
xc_pg pg vss cparasitic c=5f
xc_vb vb vss cparasitic c=10f

* core start-up, pulls pg down until a vb copy outruns a weak sink
* The unit feeds a pMOS diode rather than a pull-up, so it never saturates, because a saturated
* unit stalled the transient of the whole receiver.
xup_q upd vb vss vss npn13G2 Nx=1 selft=0   ; 5.3 uA once the core is up
xup_pd upd upd vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xup_pm dd upd vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xup_weak dd vcc vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; about 1 uA, so the kick ends near 20% of the final unit current
xup_reset dd enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; rearms the kick within a short en low pulse
xnor_p1 nor_mid enb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor_p2 kick dd nor_mid vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor_n1 kick dd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor_n2 kick enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick pg kick vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* core power-down
xoff_pg pg enh vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_vb vb enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PTAT relay to the gate lines po and pf
xrelay nd pg vcc vcc sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; 21 uA, M1's size for matching
xnd nd nd vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; long, for matching
xnm po nd vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; 42 uA into the po diode
xpd po po vcc vcc sg13_hv_pmos w=52u l=0.5u ng=4 as=13.78p ad=9.88p ps=80.12u pd=53.52u   ; 0.15 V overdrive leaves itl headroom at slow
xnf pf nd vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; 42 uA into the pf diode
xpf pf pf vcc vcc sg13_hv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u   ; 1 um at about 0.37 V overdrive, so the flat copies match to about 1%
xoff_nd nd enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_po po enh vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_pf pf enh vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc_po po vss cparasitic c=10f
xc_pf pf vss cparasitic c=5f

* PTAT outputs
xp_itl1 itl1_m po vcc vcc sg13_hv_pmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u   ; 50 uA at 0.4 V VDS
xp_itl itl_m po vcc vcc sg13_hv_pmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u   ; 50 uA at 0.4 V VDS

* flat currents, V_BE/R plus a PTAT share over rppd
* A V_BE across a resistor needs a follower that does not fit under 1.43 V when cold, so the
* resistor current is taken by difference. vbe gets a PTAT current, and a copy of what its own
* diode keeps is subtracted from a larger PTAT current at the flat and idac nodes.
* The subtraction magnifies the threshold errors of the PTAT copies, so they hang on pf, a 1 um
* diode at a higher overdrive than po can afford.
xp_vbe vbe pf vcc vcc sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; 21 uA, 1.4 V_BE/R at 27 C so the diode keeps current when cold
xq_vbe1 vbe vbe vss vss npn13G2 Nx=1 selft=0   ; six units a side, more would slow vbe past the settling budget
xq_vbe2 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq_vbe3 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq_vbe4 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq_vbe5 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq_vbe6 vbe vbe vss vss npn13G2 Nx=1 selft=0
xr_vbe vbe vss vss rppd w=0.5u l=86u b=0   ; 15 uA of V_BE/R at 27 C
xp_flat flat pf vcc vcc sg13_hv_pmos w=21.5u l=1u ng=3 as=5.16p ad=5.16p ps=30.11u pd=30.11u   ; a larger PTAT share than xp_idac, so the flat node rises with T
xq_sub1 flat vbe vss vss npn13G2 Nx=1 selft=0   ; copies of the vbe diode, as many units
xq_sub2 flat vbe vss vss npn13G2 Nx=1 selft=0
xq_sub3 flat vbe vss vss npn13G2 Nx=1 selft=0
xq_sub4 flat vbe vss vss npn13G2 Nx=1 selft=0
xq_sub5 flat vbe vss vss npn13G2 Nx=1 selft=0
xq_sub6 flat vbe vss vss npn13G2 Nx=1 selft=0
xq_flat1 flat flat vss vss npn13G2 Nx=1 selft=0   ; 31 uA at 27 C, 2 uA a unit
xq_flat2 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat3 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat4 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat5 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat6 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat7 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat8 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat9 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat10 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat11 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat12 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat13 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat14 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat15 flat flat vss vss npn13G2 Nx=1 selft=0
xq_flat16 flat flat vss vss npn13G2 Nx=1 selft=0
xp_idac idac_m pf vcc vcc sg13_hv_pmos w=15.8u l=1u ng=2 as=5.372p ad=3.002p ps=32.96u pd=16.56u   ; the PTAT share that keeps idac R_L flat
xq_dac1 idac_m vbe vss vss npn13G2 Nx=1 selft=0
xq_dac2 idac_m vbe vss vss npn13G2 Nx=1 selft=0
xq_dac3 idac_m vbe vss vss npn13G2 Nx=1 selft=0
xq_dac4 idac_m vbe vss vss npn13G2 Nx=1 selft=0
xq_dac5 idac_m vbe vss vss npn13G2 Nx=1 selft=0
xq_dac6 idac_m vbe vss vss npn13G2 Nx=1 selft=0
xoff_idac idac_m enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; the DAC's sinks would otherwise leak while their gate line decays

* translinear cell, idet = I_ptat^2 / I_flat
* The loop xq_flat, xq_sense, xq_det, xq1 sets J_flat J_det = J_sense J_q1, and xq1 is the core's
* own diode at 4 I_ptat. xn_emit holds xq_sense at its PTAT collector current, in triode with emit
* at V_T ln 6, because a stacked loop would need two V_BE under 1.43 V.
* I_flat rises with temperature, so idet grows a little slower than T^2 and the one level at fast
* comes down against slow.
xp_sense sense pg vcc vcc sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; half of M1, 10.5 uA PTAT
xq_sense1 sense flat emit vss npn13G2 Nx=1 selft=0   ; 0.33 uA a unit, a sixth of the flat density
xq_sense2 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense3 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense4 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense5 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense6 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense7 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense8 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense9 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense10 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense11 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense12 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense13 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense14 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense15 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense16 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense17 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense18 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense19 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense20 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense21 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense22 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense23 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense24 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense25 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense26 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense27 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense28 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense29 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense30 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense31 sense flat emit vss npn13G2 Nx=1 selft=0
xq_sense32 sense flat emit vss npn13G2 Nx=1 selft=0
xn_emit emit sense vss vss sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; wide, so xp_sense keeps 0.5 V of VDS at slow
xoff_sense sense enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc_sense sense vss cparasitic c=5f
xq_det1 pdet vb emit vss npn13G2 Nx=1 selft=0   ; a quarter of the xq1 density, 20 uA
xq_det2 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det3 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det4 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det5 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det6 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det7 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det8 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det9 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det10 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det11 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det12 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det13 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det14 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det15 pdet vb emit vss npn13G2 Nx=1 selft=0
xq_det16 pdet vb emit vss npn13G2 Nx=1 selft=0
xpdet pdet pdet vcc vcc sg13_hv_pmos w=12.5u l=0.5u as=4.25p ad=4.25p ps=25.68u pd=25.68u
xp_idet idet_m pdet vcc vcc sg13_hv_pmos w=144u l=0.5u ng=8 as=32.76p ad=27.36p ps=183.6u pd=147u   ; 11.5 x pdet, 167 uA
xoff_pdet pdet enh vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc_pdet pdet vss cparasitic c=5f

* reference mirror from iref, for ic2c and bias_ok
xref iref iref vss vss sg13_hv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u   ; stays on in power-down so the pin sits low
xna pr_sw iref vss vss sg13_hv_nmos w=2.1u l=1u as=0.714p ad=0.714p ps=4.88u pd=4.88u   ; 5% over 1/5, for the lower VDS of the pr side
xna_sw pr enh pr_sw vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpr pr pr vcc vcc sg13_hv_pmos w=7u l=0.5u as=2.38p ad=2.38p ps=14.68u pd=14.68u   ; 10 uA at 0.25 V overdrive
xoff_pr pr enh vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_ic2c ic2c_m pr vcc vcc sg13_hv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xc_pr pr vss cparasitic c=5f

* bias_ok, reference copy against a PTAT sink and PTAT copy against a reference sink
xok_pa oka pr vcc vcc sg13_hv_pmos w=7u l=0.5u as=2.38p ad=2.38p ps=14.68u pd=14.68u   ; 10 uA from iref
xok_na oka nd vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1/4 of the relay diode, 5.3 uA PTAT, half the reference copy
xok_pb okb po vcc vcc sg13_hv_pmos w=13u l=0.5u as=4.42p ad=4.42p ps=26.68u pd=26.68u   ; 10.5 uA PTAT, twice the reference sink
xok_nb okb_sw iref vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; about 5 uA from iref
xok_nb_sw okb enh okb_sw vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoff_oka oka enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_okb okb enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias_ok gate on vddl, in hv devices because oka and okb swing to vcc
xok_nand_p1 okn oka vddl vddl sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_nand_p2 okn okb vddl vddl sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_nand_n1 okn oka ok_mid vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_nand_n2 ok_mid okb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_inv_p bias_ok okn vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_inv_n bias_ok okn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output ammeters and wire loads
videt idet_m idet dc 0
vitl1 itl1_m itl1 dc 0
vitl itl_m itl dc 0
vidac idac_m idac dc 0
vic2c ic2c_m ic2c dc 0
xc_idet idet vss cparasitic c=10f
xc_itl1 itl1 vss cparasitic c=10f
xc_itl itl vss cparasitic c=10f
xc_idac idac vss cparasitic c=10f
xc_ic2c ic2c vss cparasitic c=10f
xc_flat flat vss cparasitic c=5f
xc_vbe vbe vss cparasitic c=5f

.ends naktu_bias
