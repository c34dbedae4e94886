* beta_study: switching resistance, parasitic capacitance and load sweep of the SCPA unit
* ------------------------------------------------------------------
* beta_study.sp             one unit standing for the 31-unit stage
* ------------------------------------------------------------------

* ---------------------------- supplies ----------------------------
* Each unit has its own vdd_pa source so that its output-stage power is
* read on its own; the drivers share one vdd_drv.
Vdrv vdd_drv 0 {vdd}

* ------------------------------ drive -----------------------------
.param f      = 2.4e9
.param period = {1/f}
.param edge   = 20p
.param units  = 31
.param cu     = 190f
.param omega  = {2*3.14159265358979*f}
.param lres   = {1/(omega*omega*cu)}
Vlo  lo  0 PULSE(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Von  on  0 {vdd}
Voff off 0 0

* --------------------------- open load ----------------------------
* The top plate is left open (1 Gohm to ground for the operating point),
* so the supply charges only the stage's own capacitance.
Vpa_open pa_open 0 {vdd}
Xopen lo on out_open pa_open vdd_drv 0 scpa_unit
Ropen out_open 0 1G

* ---------------------- load sweep, lossless ----------------------
* The unit's share of an array load R_l is units * R_l behind a lossless
* coil that resonates the unit capacitor at the LO frequency.
.param rs1 = 100
.param rs2 = 150
.param rs3 = 200
.param rs4 = 250
.param rs5 = 310
.param rs6 = 400
.param rs7 = 520
.param rs8 = 680
.param rs9 = 900
Vpa1 pa1 0 {vdd}
Xs1 lo on o1 pa1 vdd_drv 0 scpa_unit
L1 o1 n1 {lres}
R1 n1 0 {rs1}
Vpa2 pa2 0 {vdd}
Xs2 lo on o2 pa2 vdd_drv 0 scpa_unit
L2 o2 n2 {lres}
R2 n2 0 {rs2}
Vpa3 pa3 0 {vdd}
Xs3 lo on o3 pa3 vdd_drv 0 scpa_unit
L3 o3 n3 {lres}
R3 n3 0 {rs3}
Vpa4 pa4 0 {vdd}
Xs4 lo on o4 pa4 vdd_drv 0 scpa_unit
L4 o4 n4 {lres}
R4 n4 0 {rs4}
Vpa5 pa5 0 {vdd}
Xs5 lo on o5 pa5 vdd_drv 0 scpa_unit
L5 o5 n5 {lres}
R5 n5 0 {rs5}
Vpa6 pa6 0 {vdd}
Xs6 lo on o6 pa6 vdd_drv 0 scpa_unit
L6 o6 n6 {lres}
R6 n6 0 {rs6}
Vpa7 pa7 0 {vdd}
Xs7 lo on o7 pa7 vdd_drv 0 scpa_unit
L7 o7 n7 {lres}
R7 n7 0 {rs7}
Vpa8 pa8 0 {vdd}
Xs8 lo on o8 pa8 vdd_drv 0 scpa_unit
L8 o8 n8 {lres}
R8 n8 0 {rs8}
Vpa9 pa9 0 {vdd}
Xs9 lo on o9 pa9 vdd_drv 0 scpa_unit
L9 o9 n9 {lres}
R9 n9 0 {rs9}

* ----------------------- load sweep, Q = 15 -----------------------
* The array's L match from 50 ohm down to R_l, its coil of Q = 15 carrying
* the whole series reactance; the unit sees units times its resistance.
.param qm1 = {sqrt(50/7 - 1)}
.param qm2 = {sqrt(50/10 - 1)}
.param qm3 = {sqrt(50/14 - 1)}
.param rc1 = {units*(qm1*7 + 1/(omega*units*cu))/15}
.param rc2 = {units*(qm2*10 + 1/(omega*units*cu))/15}
.param rc3 = {units*(qm3*14 + 1/(omega*units*cu))/15}
Vpaq1 paq1 0 {vdd}
Xq1 lo on oq1 paq1 vdd_drv 0 scpa_unit
Lq1 oq1 mq1 {lres}
Rcq1 mq1 nq1 {rc1}
Rq1 nq1 0 {units*7}
Vpaq2 paq2 0 {vdd}
Xq2 lo on oq2 paq2 vdd_drv 0 scpa_unit
Lq2 oq2 mq2 {lres}
Rcq2 mq2 nq2 {rc2}
Rq2 nq2 0 {units*10}
Vpaq3 paq3 0 {vdd}
Xq3 lo on oq3 paq3 vdd_drv 0 scpa_unit
Lq3 oq3 mq3 {lres}
Rcq3 mq3 nq3 {rc3}
Rq3 nq3 0 {units*14}

* ------------------------- parked unit ----------------------------
* With its bit low the output NMOS holds the bottom plate. A small sine
* current at the LO frequency into the top plate reads the resistance in
* series with the unit capacitor as the in-phase part of the top-plate
* voltage.
.param iprobe = 200u
Vpa_park pa_park 0 {vdd}
Xpark lo off out_park pa_park vdd_drv 0 scpa_unit
Rpark out_park 0 1G
Ipark 0 out_park SIN(0 {iprobe} {f})

* KLU and a 2 ps largest step, measured against Sparse at 0.5 ps (doc/scpa_study.rst)
.options klu
.tran 0.5p {10*period} 0 2p

* DFT weights of the bottom plate at rs5 and of the parked top plate
Bcos bcos 0 V = v(xs5.bottom)*cos(omega*time)
Bsin bsin 0 V = v(xs5.bottom)*sin(omega*time)
Bpark bpark 0 V = v(out_park)*sin(omega*time)

* ---------------------------- figures -----------------------------
* Averages over the last two periods; the fundamental of the bottom plate
* at R_share = rs5 is a one-period DFT.
.param t0 = {8*period}
.param t1 = {10*period}
.meas tran i_open avg i(Vpa_open) from={t0} to={t1}
.meas tran cp0_ff param='-1e15*i_open/(f*vdd)'
.meas tran b_cos integ v(bcos) from={t0} to={t0 + period}
.meas tran b_sin integ v(bsin) from={t0} to={t0 + period}
.meas tran bottom_v1 param='2*f*sqrt(b_cos*b_cos + b_sin*b_sin)'
.meas tran ron0_ohm param='rs5*(2*vdd/3.14159265358979/bottom_v1 - 1)'
.meas tran pdc1 avg par('-vdd*i(Vpa1)') from={t0} to={t1}
.meas tran pdc2 avg par('-vdd*i(Vpa2)') from={t0} to={t1}
.meas tran pdc3 avg par('-vdd*i(Vpa3)') from={t0} to={t1}
.meas tran pdc4 avg par('-vdd*i(Vpa4)') from={t0} to={t1}
.meas tran pdc5 avg par('-vdd*i(Vpa5)') from={t0} to={t1}
.meas tran pdc6 avg par('-vdd*i(Vpa6)') from={t0} to={t1}
.meas tran pdc7 avg par('-vdd*i(Vpa7)') from={t0} to={t1}
.meas tran pdc8 avg par('-vdd*i(Vpa8)') from={t0} to={t1}
.meas tran pdc9 avg par('-vdd*i(Vpa9)') from={t0} to={t1}
.meas tran pout1 avg par('v(n1)*v(n1)/rs1') from={t0} to={t1}
.meas tran pout2 avg par('v(n2)*v(n2)/rs2') from={t0} to={t1}
.meas tran pout3 avg par('v(n3)*v(n3)/rs3') from={t0} to={t1}
.meas tran pout4 avg par('v(n4)*v(n4)/rs4') from={t0} to={t1}
.meas tran pout5 avg par('v(n5)*v(n5)/rs5') from={t0} to={t1}
.meas tran pout6 avg par('v(n6)*v(n6)/rs6') from={t0} to={t1}
.meas tran pout7 avg par('v(n7)*v(n7)/rs7') from={t0} to={t1}
.meas tran pout8 avg par('v(n8)*v(n8)/rs8') from={t0} to={t1}
.meas tran pout9 avg par('v(n9)*v(n9)/rs9') from={t0} to={t1}
.meas tran pdcq1 avg par('-vdd*i(Vpaq1)') from={t0} to={t1}
.meas tran pdcq2 avg par('-vdd*i(Vpaq2)') from={t0} to={t1}
.meas tran pdcq3 avg par('-vdd*i(Vpaq3)') from={t0} to={t1}
.meas tran poutq1 avg par('v(nq1)*v(nq1)/(units*7)') from={t0} to={t1}
.meas tran poutq2 avg par('v(nq2)*v(nq2)/(units*10)') from={t0} to={t1}
.meas tran poutq3 avg par('v(nq3)*v(nq3)/(units*14)') from={t0} to={t1}
.meas tran park_sin integ v(bpark) from={t0} to={t0 + period}
.meas tran rstatic_ohm param='2*f*park_sin/iprobe'
.meas tran rshare1 param='rs1'
.meas tran rshare2 param='rs2'
.meas tran rshare3 param='rs3'
.meas tran rshare4 param='rs4'
.meas tran rshare5 param='rs5'
.meas tran rshare6 param='rs6'
.meas tran rshare7 param='rs7'
.meas tran rshare8 param='rs8'
.meas tran rshare9 param='rs9'
.end
