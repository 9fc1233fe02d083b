* naktu_afe: every analog block of the receiver, with the wires between them
.subckt naktu_afe vcc vddl vss inp inn iref en run search t0 t1 t2 t3 t4 t5 bias_ok data decision detp detn colp coln

Xbias vcc vddl vss iref en idet itl1 itl idac ic2c hdrb bias_ok naktu_bias
Xinput inp inn bp bn idet vss naktu_input
Xcore vcc vss bp bn idet itl1 vh1 colp coln detp detn o1p o1n naktu_core
Xlim vcc vss o1p o1n itl hdrb vh1 o3p o3n naktu_lim
Xdac vcc vddl vss colp coln idac t0 t1 t2 t3 t4 t5 search naktu_dac
Xc2c vcc vddl vss o3p o3n ic2c en run search data decision naktu_c2c

* wire loads between blocks
Xwcolp colp vss cparasitic c=6f   ; DAC outputs to the array
Xwcoln coln vss cparasitic c=6f
Xwhdrb hdrb vss cparasitic c=20f   ; header gates along the limiter
Xwidet idet vss cparasitic c=10f
Xwitl1 itl1 vss cparasitic c=10f
Xwitl itl vss cparasitic c=15f
Xwidac idac vss cparasitic c=10f
Xwic2c ic2c vss cparasitic c=10f
Xwt0 t0 vss cparasitic c=5f
Xwt1 t1 vss cparasitic c=5f
Xwt2 t2 vss cparasitic c=5f
Xwt3 t3 vss cparasitic c=5f
Xwt4 t4 vss cparasitic c=5f
Xwt5 t5 vss cparasitic c=5f
Xwsearch search vss cparasitic c=5f
Xwrun run vss cparasitic c=10f
Xwdecision decision vss cparasitic c=5f
.ends naktu_afe
