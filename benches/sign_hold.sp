* sign_hold: SCPA core stepped from code 1 to 31 and held in each sign state
* ------------------------------------------------------------------
* sign_hold.sp              settled sign states of the SCPA core
* ------------------------------------------------------------------

* -------------------------- supply feed ---------------------------
Vpa   pa_src   0        {vdd}
Lpa   pa_src   pa_mid   0.5n
Rpa   pa_mid   pa_core  0.1
Vdrv  drv_src  0        {vdd}
Ldrv  drv_src  drv_mid  0.5n
Rdrv  drv_mid  drv_core 0.1
Lvss  vss_core vss_mid  0.25n
Rvss  vss_mid  0        0.05

* ------------------------------ drive -----------------------------
.param f      = 2.4e9
.param period = {1/f}
.param edge   = 20p
Vlop  lo_p 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Vlon  lo_n 0 PULSE({vdd} 0 0 {edge} {edge} {period/2 - edge} {period})

* Each sign state holds code 1 for 30 periods and then code 31 for 36,
* sign low from the start and sign high from period 66. Every change comes
* a quarter period after lo_p falls, so it is registered on the lo_p edge
* that starts period 30, 66 or 96.
Vone  one 0 {vdd}
Vcode code 0 PWL(
+ 0 0
+ {(29 + 3/4)*period} 0
+ {(29 + 3/4)*period + edge} {vdd}
+ {(65 + 3/4)*period} {vdd}
+ {(65 + 3/4)*period + edge} 0
+ {(95 + 3/4)*period} 0
+ {(95 + 3/4)*period + edge} {vdd}
+ )
Vsign sign 0 PWL(
+ 0 0
+ {(65 + 3/4)*period} 0
+ {(65 + 3/4)*period + edge} {vdd}
+ )

* ----------------------------- core -------------------------------
Xdut lo_p lo_n sign
+ one code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code
+ out pa_core drv_core vss_core scpa_core

* ---------------------------- network -----------------------------
* The codes bench's network (benches/codes.sp).
.param lcoil = 1.8231n
Xcoil out load inductor_q15 l={lcoil}
Xshunt1 load 0 cap_cmim w=20.97u l=20.97u
Xshunt2 load 0 cap_cmim w=20.97u l=20.97u
Xshunt3 load 0 cap_cmim w=20.97u l=20.97u
Xshunt4 load 0 cap_cmim w=20.97u l=20.97u
Rload load 0 50

* ---------------------------- analysis ----------------------------
.options klu
.tran 5p {132*period} 0 5p
.save v(load) v(pa_core) v(drv_core) v(vss_core)

.control
run
set numdgt=12
wrdata sign_hold.txt v(load) v(pa_core) v(drv_core) v(vss_core)
echo v(load) > sign_hold.txt.names
echo v(pa_core) >> sign_hold.txt.names
echo v(drv_core) >> sign_hold.txt.names
echo v(vss_core) >> sign_hold.txt.names
.endc

.end
