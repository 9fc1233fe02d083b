naktu-ook ac wake: the active receiver from zero, for the ac bench's operating point
.include $ROOT/spice/naktu_afe.spice

* supplies and pins ramp from zero, en and run follow vddl
Vvcc vcc 0 PWL(0 0 10n {vdd})
Vvddl vddl 0 PWL(0 0 10n {vddl})
Iref 0 iref PWL(0 0 10n 50u)
Riref iref 0 100meg
Ven en vddl 0
Vrun run vddl 0
Vsearch search 0 0
Vt5 t5 vddl 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Rsp inp 0 50
Rsn inn 0 50

Xafe vcc vddl 0 inp inn iref en run search t0 t1 t2 t3 t4 t5 bias_ok data decision detp detn colp coln naktu_afe
Cdata data 0 20f

.option method=gear reltol=1e-4 rshunt=1e12
* The bias settles within 50 ns of its supplies; 150 ns leaves every node at rest.
.tran 200p 150n 148n 500p uic

.control
run
set filetype=ascii
write wake.raw
.endc
.end
