* unit_retime: one SCPA unit whose data bit changes while LO is high
* ------------------------------------------------------------------
* unit_retime.sp            data bit changing in the LO high phase
* ------------------------------------------------------------------

* ---------------------------- supplies ----------------------------
Vpa  vdd_pa  0 {vdd}
Vdrv vdd_drv 0 {vdd}

* ------------------------------ drive -----------------------------
* d rises midway through the LO high phase of period 4 and falls midway
* through that of period 10.
.param period = {1/2.4e9}
.param edge   = 20p
Vlo lo 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Vd  d  0 PULSE(0 {vdd} {4.25*period} {edge} {edge} {6*period - edge} {40*period})

* ------------------------------ load ------------------------------
.param rshare = {31*10}
.param lshare = {1/((2*3.14159265*2.4e9)**2*194e-15)}
Lshare out mid {lshare}
Rshare mid 0 {rshare}

Xdut lo d out vdd_pa vdd_drv 0 scpa_unit

.tran 0.5p {14*period}

* ---------------------------- figures -----------------------------
.param mid = {0.5*vdd}
.meas tran rise_first when v(xdut.bottom)={mid} rise=1
.meas tran fall_first when v(xdut.bottom)={mid} fall=1
.meas tran rise_last  when v(xdut.bottom)={mid} rise=last
.meas tran fall_last  when v(xdut.bottom)={mid} fall=last
.meas tran first_pulse_pct param='100*(fall_first - rise_first)/period'
.meas tran last_pulse_pct  param='100*(fall_last - rise_last)/period'
.meas tran pulses          param='1 + floor((rise_last - rise_first)/period + 0.5)'
.end
