* sign: SCPA core with code and sign stepped together at eight phases of the LO period
* ------------------------------------------------------------------
* sign.sp                   sign hand-over of the SCPA core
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

* Code 31 with sign low for 9 periods, then eight blocks of 6 periods and
* three spare periods. Block k starts at 9 + 6k periods. At phase
* k/8 + 1/16 of its first period the code falls to 1 and the sign
* toggles. Three periods later, at the same phase, the code returns to 31
* with the new sign. At ss_hot the first pulse of unit 1 with the new sign
* comes 5.1 to 6.5 periods after the change, so each change is followed
* for 7.5 periods, into the next block, whose own gap starts later.
Vone  one 0 {vdd}
Vcode code 0 PWL(
+ 0 {vdd}
+ {(9 + 0/8 + 1/16)*period} {vdd}
+ {(9 + 0/8 + 1/16)*period + edge} 0
+ {(12 + 0/8 + 1/16)*period} 0
+ {(12 + 0/8 + 1/16)*period + edge} {vdd}
+ {(15 + 1/8 + 1/16)*period} {vdd}
+ {(15 + 1/8 + 1/16)*period + edge} 0
+ {(18 + 1/8 + 1/16)*period} 0
+ {(18 + 1/8 + 1/16)*period + edge} {vdd}
+ {(21 + 2/8 + 1/16)*period} {vdd}
+ {(21 + 2/8 + 1/16)*period + edge} 0
+ {(24 + 2/8 + 1/16)*period} 0
+ {(24 + 2/8 + 1/16)*period + edge} {vdd}
+ {(27 + 3/8 + 1/16)*period} {vdd}
+ {(27 + 3/8 + 1/16)*period + edge} 0
+ {(30 + 3/8 + 1/16)*period} 0
+ {(30 + 3/8 + 1/16)*period + edge} {vdd}
+ {(33 + 4/8 + 1/16)*period} {vdd}
+ {(33 + 4/8 + 1/16)*period + edge} 0
+ {(36 + 4/8 + 1/16)*period} 0
+ {(36 + 4/8 + 1/16)*period + edge} {vdd}
+ {(39 + 5/8 + 1/16)*period} {vdd}
+ {(39 + 5/8 + 1/16)*period + edge} 0
+ {(42 + 5/8 + 1/16)*period} 0
+ {(42 + 5/8 + 1/16)*period + edge} {vdd}
+ {(45 + 6/8 + 1/16)*period} {vdd}
+ {(45 + 6/8 + 1/16)*period + edge} 0
+ {(48 + 6/8 + 1/16)*period} 0
+ {(48 + 6/8 + 1/16)*period + edge} {vdd}
+ {(51 + 7/8 + 1/16)*period} {vdd}
+ {(51 + 7/8 + 1/16)*period + edge} 0
+ {(54 + 7/8 + 1/16)*period} 0
+ {(54 + 7/8 + 1/16)*period + edge} {vdd}
+ )
Vsign sign 0 PWL(
+ 0 0
+ {(9 + 0/8 + 1/16)*period} 0
+ {(9 + 0/8 + 1/16)*period + edge} {vdd}
+ {(15 + 1/8 + 1/16)*period} {vdd}
+ {(15 + 1/8 + 1/16)*period + edge} 0
+ {(21 + 2/8 + 1/16)*period} 0
+ {(21 + 2/8 + 1/16)*period + edge} {vdd}
+ {(27 + 3/8 + 1/16)*period} {vdd}
+ {(27 + 3/8 + 1/16)*period + edge} 0
+ {(33 + 4/8 + 1/16)*period} 0
+ {(33 + 4/8 + 1/16)*period + edge} {vdd}
+ {(39 + 5/8 + 1/16)*period} {vdd}
+ {(39 + 5/8 + 1/16)*period + edge} 0
+ {(45 + 6/8 + 1/16)*period} 0
+ {(45 + 6/8 + 1/16)*period + edge} {vdd}
+ {(51 + 7/8 + 1/16)*period} {vdd}
+ {(51 + 7/8 + 1/16)*period + edge} 0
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
.tran 5p {60*period} 0 5p
.save v(xdut.lo_root) v(xdut.xunit01.bottom) v(pa_core) v(drv_core) v(vss_core)

.control
run
set numdgt=12
wrdata sign.txt v(xdut.lo_root) v(xdut.xunit01.bottom) v(pa_core) v(drv_core) v(vss_core)
echo v(root) > sign.txt.names
echo v(bottom1) >> sign.txt.names
echo v(pa_core) >> sign.txt.names
echo v(drv_core) >> sign.txt.names
echo v(vss_core) >> sign.txt.names
.endc

.end
