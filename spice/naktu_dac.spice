* naktu_dac: 6-bit trim DAC, three unary and three binary bits, pMOS steering into detp and detn

.subckt naktu_dac vcc vddl vss detp detn idac t0 t1 t2 t3 t4 t5 search

* reference
XREF idac idac vss vss sg13_hv_nmos w=4.17u l=4u ng=8 as=0.89p ad=0.8p ps=6.4u pd=5.7u ; 1.05 uA a unit, a 0.76 mV step on the 360 ohm loads at tt

* thermometer decoder, top three bits
XD1 t5 t4 t3 s1b vddl vss naktu_dac_nor3
XD2 t5 t4 s2b vddl vss naktu_dac_nor2
XD3 t4 t3 t5 s3b vddl vss naktu_dac_aoi21
XD4 t5 s4b vddl vss naktu_dac_inv
XD5 t4 t3 t5 s5b vddl vss naktu_dac_oai21
XD6 t5 t4 s6b vddl vss naktu_dac_nand2
XD7 t5 t4 t3 s7b vddl vss naktu_dac_nand3
XI1 s1b s1 vddl vss naktu_dac_inv
XI2 s2b s2 vddl vss naktu_dac_inv
XI3 s3b s3 vddl vss naktu_dac_inv
XI4 s4b s4 vddl vss naktu_dac_inv
XI5 s5b s5 vddl vss naktu_dac_inv
XI6 s6b s6 vddl vss naktu_dac_inv
XI7 s7b s7 vddl vss naktu_dac_inv

* binary and search drivers
XB0A t0 t0b vddl vss naktu_dac_inv
XB0B t0b t0d vddl vss naktu_dac_inv
XB1A t1 t1b vddl vss naktu_dac_inv
XB1B t1b t1d vddl vss naktu_dac_inv
XB2A t2 t2b vddl vss naktu_dac_inv
XB2B t2b t2d vddl vss naktu_dac_inv
XHA search searchb vddl vss naktu_dac_inv
XHB searchb searchd vddl vss naktu_dac_inv

* steering switches
* A low gate turns a pMOS fully on from detp or detn (vsg near 1.3 V), while vddl on the gate leaves
* vsg at 0.2 to 0.3 V, which is below the hv threshold. The sinks below then keep about 1 V of headroom.
XP1 seg1 s1b detp vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u ; one 0.15/0.45 finger a unit, 0.1 V drop at slow, so every sink sees the same drain voltage
XN1 seg1 s1 detn vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XP2 seg2 s2b detp vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XN2 seg2 s2 detn vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XP3 seg3 s3b detp vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XN3 seg3 s3 detn vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XP4 seg4 s4b detp vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XN4 seg4 s4 detn vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XP5 seg5 s5b detp vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XN5 seg5 s5 detn vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XP6 seg6 s6b detp vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XN6 seg6 s6 detn vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XP7 seg7 s7b detp vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XN7 seg7 s7 detn vcc sg13_hv_pmos w=1.2u l=0.45u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u
XPB0 bit0 t0b detp vcc sg13_hv_pmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNB0 bit0 t0d detn vcc sg13_hv_pmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPB1 bit1 t1b detp vcc sg13_hv_pmos w=0.3u l=0.45u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
XNB1 bit1 t1d detn vcc sg13_hv_pmos w=0.3u l=0.45u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
XPB2 bit2 t2b detp vcc sg13_hv_pmos w=0.6u l=0.45u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u
XNB2 bit2 t2d detn vcc sg13_hv_pmos w=0.6u l=0.45u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u
XPH half searchb detn vcc sg13_hv_pmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPZ fixed vss detn vcc sg13_hv_pmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; always on, matches the drain voltage of the switched units
XNH half searchd vcc vcc sg13_hv_pmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dumped while search is low

* unit sinks
* Every unit is its own instance because copies made with m share one mismatch draw.
XU10 seg1 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; WL 1.6 um2 gives 2.3% a unit, so the 31-32 carry is 0.07 mV rms
XU11 seg1 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU12 seg1 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU13 seg1 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU14 seg1 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU15 seg1 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU16 seg1 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU17 seg1 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU20 seg2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU21 seg2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU22 seg2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU23 seg2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU24 seg2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU25 seg2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU26 seg2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU27 seg2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU30 seg3 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU31 seg3 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU32 seg3 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU33 seg3 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU34 seg3 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU35 seg3 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU36 seg3 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU37 seg3 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU40 seg4 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU41 seg4 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU42 seg4 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU43 seg4 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU44 seg4 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU45 seg4 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU46 seg4 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU47 seg4 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU50 seg5 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU51 seg5 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU52 seg5 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU53 seg5 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU54 seg5 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU55 seg5 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU56 seg5 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU57 seg5 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU60 seg6 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU61 seg6 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU62 seg6 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU63 seg6 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU64 seg6 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU65 seg6 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU66 seg6 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU67 seg6 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU70 seg7 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU71 seg7 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU72 seg7 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU73 seg7 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU74 seg7 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU75 seg7 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU76 seg7 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XU77 seg7 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XUB20 bit2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XUB21 bit2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XUB22 bit2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XUB23 bit2 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XUB10 bit1 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XUB11 bit1 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XUB00 bit0 idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XUH half idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XUZ fixed idac vss vss sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; permanent unit, balances code 32

* wire loads
XCG idac vss cparasitic c=10f
XCP detp vss cparasitic c=3f
XCN detn vss cparasitic c=3f

.ends naktu_dac

* driver gates
.subckt naktu_dac_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends naktu_dac_inv

.subckt naktu_dac_nand2 a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA y a x vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB x b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends naktu_dac_nand2

.subckt naktu_dac_nand3 a b c y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPC y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA y a x1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB x1 b x2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC x2 c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends naktu_dac_nand3

.subckt naktu_dac_nor2 a b y vdd vss
XMPA x a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB y b x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends naktu_dac_nor2

.subckt naktu_dac_nor3 a b c y vdd vss
XMPA x1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB x2 b x1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPC y c x2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC y c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends naktu_dac_nor3

* y = !(a1 & a2 | b)
.subckt naktu_dac_aoi21 a1 a2 b y vdd vss
XMPA1 x a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA2 x a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB y b x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA1 y a1 z vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNA2 z a2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends naktu_dac_aoi21

* y = !((a1 | a2) & b)
.subckt naktu_dac_oai21 a1 a2 b y vdd vss
XMPA1 z a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA2 y a2 z vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA1 y a1 x vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNA2 y a2 x vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB x b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends naktu_dac_oai21
