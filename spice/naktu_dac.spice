* naktu_dac: 6-bit trim DAC, three unary and three binary bits, nMOS steering into colp and coln

.subckt naktu_dac vcc vddl vss colp coln idac t0 t1 t2 t3 t4 t5 search

* reference, behind a replica of the switches so that it sees the sinks' drain voltage
XRS idac vddl ref vss sg13_hv_nmos w=11u l=0.45u ng=5 as=2.42p ad=2.42p ps=15.4u pd=15.4u
XREF ref idac vss vss sg13_hv_nmos w=0.8u l=4u m=23 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; 23 units, 0.93 uA a unit from the bias block's 21.4 uA, 0.74 mV on 399 ohm

* code complements
XIT0 t0 t0b vddl vss naktu_dac_inv
XIT1 t1 t1b vddl vss naktu_dac_inv
XIT2 t2 t2b vddl vss naktu_dac_inv
XIT3 t3 t3b vddl vss naktu_dac_inv
XIT4 t4 t4b vddl vss naktu_dac_inv
XIT5 t5 t5b vddl vss naktu_dac_inv
XISEARCH search searchb vddl vss naktu_dac_inv

* unit sinks, one device a group
* A group that always switches together is one device with m. The kit scales MOS mismatch with
* m W L, so the group keeps its units' spread, and the layout keeps the units.
XS1 seg1 idac vss vss sg13_hv_nmos w=0.8u l=4u m=8 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; 3.2 um2 a unit, 2.5% sigma, in saturation at 0.3 V at slow
XS2 seg2 idac vss vss sg13_hv_nmos w=0.8u l=4u m=8 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS3 seg3 idac vss vss sg13_hv_nmos w=0.8u l=4u m=8 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS4 seg4 idac vss vss sg13_hv_nmos w=0.8u l=4u m=8 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS5 seg5 idac vss vss sg13_hv_nmos w=0.8u l=4u m=8 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS6 seg6 idac vss vss sg13_hv_nmos w=0.8u l=4u m=8 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS7 seg7 idac vss vss sg13_hv_nmos w=0.8u l=4u m=8 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS20 bit2 idac vss vss sg13_hv_nmos w=0.8u l=4u m=4 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS10 bit1 idac vss vss sg13_hv_nmos w=0.8u l=4u m=2 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS00 bit0 idac vss vss sg13_hv_nmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XSH half idac vss vss sg13_hv_nmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XSZ coln idac vss vss sg13_hv_nmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; permanent unit, balances code 32

* thermometer steering, segment k on colp while the top bits t5 t4 t3 count at least k
* The switches are cascodes in saturation with their gates on vddl, so every sink drain sits near
* 0.3 V at slow and the sink drains stay off colp and coln. Series switches realise the AND terms.

* segment 1, t5 or t4 or t3
XP1A colp t5 seg1 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 2 um for 8 units: the drains load colp, and 1 um took the sinks out of saturation at slow
XP1B colp t4 seg1 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1C colp t3 seg1 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1A coln t5b n1a vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1B n1a t4b n1b vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1C n1b t3b seg1 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* segment 2, t5 or t4
XP2A colp t5 seg2 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2B colp t4 seg2 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2A coln t5b n2a vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2B n2a t4b seg2 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* segment 3, t5 or both t4 and t3
XP3A colp t5 seg3 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP3B colp t4 p3b vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP3C p3b t3 seg3 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3A coln t5b n3a vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3B n3a t4b seg3 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3C n3a t3b seg3 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* segment 4, t5
XP4A colp t5 seg4 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4A coln t5b seg4 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* segment 5, t5 and either t4 or t3
XP5A colp t5 p5a vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP5B p5a t4 seg5 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP5C p5a t3 seg5 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN5A coln t5b seg5 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN5B coln t4b n5b vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN5C n5b t3b seg5 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* segment 6, t5 and t4
XP6A colp t5 p6a vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP6B p6a t4 seg6 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN6A coln t5b seg6 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN6B coln t4b seg6 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* segment 7, t5 and t4 and t3
XP7A colp t5 p7a vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP7B p7a t4 p7b vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP7C p7b t3 seg7 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN7A coln t5b seg7 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN7B coln t4b seg7 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN7C coln t3b seg7 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* binary steering
XP20 colp t2 bit2 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN20 coln t2b bit2 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP10 colp t1 bit1 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN10 coln t1b bit1 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP00 colp t0 bit0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN00 coln t0b bit0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* half step, on coln while searching and dumped to vcc otherwise
XNH coln search half vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDH vcc searchb half vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
XCG idac vss cparasitic c=10f
XCP colp vss cparasitic c=3f
XCN coln vss cparasitic c=3f

.ends naktu_dac

* driver gate
.subckt naktu_dac_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends naktu_dac_inv
