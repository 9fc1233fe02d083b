* naktu_c2c: CML-to-CMOS output stage on vddl

.subckt naktu_c2c vcc vddl vss o3p o3n ic2c en run search data decision

* bias from ic2c
XREF ic2c ic2c vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTAIL1 tail ic2c vss vss sg13_hv_nmos w=30u l=1u ng=15 as=5.4p ad=5.1p ps=60.7u pd=56u ; x15, 300 uA
XTAIL2 tail2 ic2c vss vss sg13_hv_nmos w=15u l=1u ng=8 as=2.8p ad=2.6p ps=30.9u pd=27.4u ; x7.5, 150 uA a comparator
XTAIL3 tail3 ic2c vss vss sg13_hv_nmos w=15u l=1u ng=8 as=2.8p ad=2.6p ps=30.9u pd=27.4u

* level shift
* The pair's bases sit 0.2 V under stage 3, which leaves its collectors room on vddl. The sinks
* draw only 20 uA, so stage 3 loses 10 mV of V_CE, and the caps carry the edges past the 10 kohm.
XRSP o3p inp vss rppd w=0.5u l=19.3u ; 10 kohm, 0.2 V at 20 uA
XRSN o3n inn vss rppd w=0.5u l=19.3u
XCSP o3p inp cap_cmim w=12u l=12u ; 216 fF, large beside the pair's base
XCSN o3n inn cap_cmim w=12u l=12u
XSINKP inp ic2c vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA, a copy of the reference
XSINKN inn ic2c vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input clamp, on in power-down only
* A pass gate between inp and inn, so the clamp has no path to vss. Clamping to vss drew about
* 1 uA at fast from vcc through the detector loads and the neutralising units of all three stages.
XCLN inp enb inn vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low levels
XCLP inp en inn vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; high levels, 1 nA at fast with en high and 0.3 V across
XEN en enb vddl vss naktu_c2c_inv wn=0.15u wp=0.3u ; small beside the clamp gates, so en's edge does not kick enb past vddl
XRUN run runb vddl vss naktu_c2c_inv wn=2u wp=4u ; holds runb against the kick from cmpxb

* preamplifier, an HBT pair on vddl
* An hv nMOS pair at these levels gives a gain near 1 at slow and at ss, 85 C, and the comparators
* then add most of the rise-fall skew at the worst residual. The pair gives 3 to 4.2.
* The pair runs without self-heating (selft=0): each unit dissipates under 0.2 mW, and the one that
* a trip ramp turns fully off stalled the solver at fast on its thermal node.
XQPA outn inp tail vss npn13G2 Nx=1 selft=0 ; one unit a side, two would cost a quarter of the bandwidth for 12% more gain
XQPB outp inn tail vss npn13G2 Nx=1 selft=0
XRLP vddl outp vss rppd w=1u l=3.61u ; 1 kohm, 0.3 V swing at 300 uA, which keeps V_CE near 0.4 V at fast
XRLN vddl outn vss rppd w=1u l=3.61u
XCPRE outp outn cap_cmim w=3u l=3u ; 14 fF, holds the decision noise at tt to the hv pair's 0.39 mV rms

* second stage, two mirror-load comparators of opposite sense
* The two single-ended paths are cross-coupled down to the gating, so that each data edge is the
* crossing of one rising and one falling path and the mirror's slow edge does not skew rise against fall.
XM3 dio outp tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.68p ps=5.52u pd=4.34u
XM4 cmp outn tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.68p ps=5.52u pd=4.34u
XM5 dio dio vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.68p ps=5.52u pd=4.34u
XM6 cmp dio vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.68p ps=5.52u pd=4.34u
XM3X diox outn tail3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.68p ps=5.52u pd=4.34u
XM4X cmpx outp tail3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.68p ps=5.52u pd=4.34u
XM5X diox diox vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.68p ps=5.52u pd=4.34u
XM6X cmpx diox vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.68p ps=5.52u pd=4.34u

* complementary inverter paths with weak cross-coupling
* First gates take run, so both paths sit at rails in power-down (cmpb high, cmpxb low) while the
* comparators float with no tail current. A plain inverter here would see a mid-level input.
* runb takes the upper pMOS of XI1X, so that cmpxb's data-rate swing does not couple back into
* runb through a gate overlap.
XI1 cmp run cmpb vddl vss naktu_c2c_nand2 wn=2u wp=2u
XI1X runb cmpx cmpxb vddl vss naktu_c2c_nor2 wn=1u wp=4u
XK1 cmpb cmpxb vddl vss naktu_c2c_inv wn=0.3u wp=0.6u
XK1X cmpxb cmpb vddl vss naktu_c2c_inv wn=0.3u wp=0.6u
XI2 cmpb cmpd vddl vss naktu_c2c_inv wn=1.5u wp=3u
XI2X cmpxb cmpxd vddl vss naktu_c2c_inv wn=1.5u wp=3u
XK2 cmpd cmpxd vddl vss naktu_c2c_inv wn=0.5u wp=1u
XK2X cmpxd cmpd vddl vss naktu_c2c_inv wn=0.5u wp=1u

* output gating and driver
* cmpd takes the lower nMOS, so its falling edge couples into the stack node and not into
* datab, which it pushed 60 mV below vss at fast.
XG run cmpd datab vddl vss naktu_c2c_nand2 wn=2u wp=3u
XI3 datab data vddl vss naktu_c2c_inv wn=4.9u wp=3.3u ; skewed down, evens rise and fall between slow and fast

* decision path, the other polarity's copy of the output gating
* XGX loads cmpxd as XG loads cmpd, and XT has the driver's input size. datax needs no speed,
* so its MIM cap keeps the kick from cmpxd small.
XGX run cmpxd datax vddl vss naktu_c2c_nand2 wn=2u wp=3u
XT datax search decb vddl vss naktu_c2c_nand2 wn=4.9u wp=3.3u
XCDX datax vss cap_cmim w=3u l=3u ; 14 fF

* decision average and Schmitt gate
* The search samples the decision once a cycle, so it sees the mean of data over the last few
* ns instead of one instant of the chain's noise. decb is high unless searching, which holds
* decision low.
XAV decb avg vss naktu_c2c_average
XS avg decision vddl vss naktu_c2c_schmitt

* wire loads
XCW1 outp vss cparasitic c=3f
XCW2 outn vss cparasitic c=3f
XCW3 data vss cparasitic c=3f
XCW4 decision vss cparasitic c=3f

.ends naktu_c2c

.subckt naktu_c2c_inv a y vdd vss wn=0.3u wp=0.6u
XMP y a vdd vdd sg13_lv_pmos w=wp l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN y a vss vss sg13_lv_nmos w=wn l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends naktu_c2c_inv

.subckt naktu_c2c_nand2 a b y vdd vss wn=2u wp=3u
XMPA y a vdd vdd sg13_lv_pmos w=wp l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b vdd vdd sg13_lv_pmos w=wp l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMNA y a x vss sg13_lv_nmos w=wn l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB x b vss vss sg13_lv_nmos w=wn l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends naktu_c2c_nand2

.subckt naktu_c2c_nor2 a b y vdd vss wn=1u wp=4u
XMPA x a vdd vdd sg13_lv_pmos w=wp l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b x vdd sg13_lv_pmos w=wp l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMNA y a vss vss sg13_lv_nmos w=wn l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB y b vss vss sg13_lv_nmos w=wn l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends naktu_c2c_nor2

* RC of about 3 ns
.subckt naktu_c2c_average a y vss
XRA a y vss rppd w=0.5u l=58u ; 30 kohm
XCA y vss cap_cmim w=8.2u l=8.2u ; 100 fF, 3.1 ns at tt, 3.7 slow, 2.6 fast
.ends naktu_c2c_average

* Schmitt inverter, narrow hysteresis
* The main stacks are wide and the feedback pair long, so the thresholds stay within 4% of
* vddl/2 at every corner and a mean of data near one half decides by its sign rather than by
* the previous decision.
.subckt naktu_c2c_schmitt a y vdd vss
XMP1 pm a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 y a pm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 y a nm vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMN1 nm a vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMPF pm y vss vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNF nm y vdd vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends naktu_c2c_schmitt
