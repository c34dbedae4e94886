* unit: one SCPA unit switching at 2.4 GHz into its share of the load
* ------------------------------------------------------------------
* unit.sp                   one unit switching into its load share
* ------------------------------------------------------------------

* ---------------------------- supplies ----------------------------
Vpa  vdd_pa  0 {vdd}
Vdrv vdd_drv 0 {vdd}

* ------------------------------ drive -----------------------------
.param period = {1/2.4e9}
.param edge   = 20p
Vlo lo 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Vd  d  0 PULSE(0 {vdd} {3.75*period} {edge} {edge} {40*period} {80*period})

* ------------------------------ load ------------------------------
* One unit of 31 sees 31 times the array load, in series with a coil
* that resonates its own capacitor.
.param rshare = {31*10}
.param lshare = {1/((2*3.14159265*2.4e9)**2*194e-15)}
Lshare out mid {lshare}
Rshare mid 0 {rshare}

Xdut lo d out vdd_pa vdd_drv 0 scpa_unit

.tran 0.5p {16*period}

* ---------------------------- figures -----------------------------
* Crossings are taken after td; where the second one of a pair comes
* first, its next occurrence is used.
.param td = {12*period}
.param lo10 = {0.1*vdd}
.param hi90 = {0.9*vdd}
.param mid  = {0.5*vdd}
.meas tran g10r  when v(xdut.drv2)={lo10} td={td} rise=1
.meas tran g90r1 when v(xdut.drv2)={hi90} td={td} rise=1
.meas tran g90r2 when v(xdut.drv2)={hi90} td={td} rise=2
.meas tran g90f  when v(xdut.drv2)={hi90} td={td} fall=1
.meas tran g10f1 when v(xdut.drv2)={lo10} td={td} fall=1
.meas tran g10f2 when v(xdut.drv2)={lo10} td={td} fall=2
.meas tran lor   when v(lo)={mid} td={td} rise=1
.meas tran br1   when v(xdut.bottom)={mid} td={td} rise=1
.meas tran bf1   when v(xdut.bottom)={mid} td={td} fall=1
.meas tran bf2   when v(xdut.bottom)={mid} td={td} fall=2
.meas tran i_pa  avg i(Vpa) from={td} to={16*period}
.meas tran gate_rise_ps param='1e12*(g90r1 > g10r ? g90r1 - g10r : g90r2 - g10r)'
.meas tran gate_fall_ps param='1e12*(g10f1 > g90f ? g10f1 - g90f : g10f2 - g90f)'
.meas tran gate_edge_ps param='max(gate_rise_ps, gate_fall_ps)'
.meas tran delay_ps     param='1e12*(br1 - lor)'
.meas tran duty_pct     param='100*(bf1 > br1 ? bf1 - br1 : bf2 - br1)/period'
.meas tran ipa_ma       param='-i_pa*1e3'
.end
