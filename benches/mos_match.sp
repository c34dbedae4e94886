* mos_match: systematic error of the large lv MOS mirrors and pairs
* ------------------------------------------------------------------
* mos_match.sp              large mirrors and pairs at their currents
* ------------------------------------------------------------------

* ----------------------- operating points -------------------------
* Each cell runs at its design current: the NMOS mirror is the tail bank
* (1 mA an output at a ratio of 6), the PMOS mirror the reference mirror.
.param in_nmirror = 166.667u
.param ratio_n    = 6
.param in_pmirror = 20u
.param ratio_p    = 1
.param tail_npair = 200u
.param tail_ppair = 200u
.param cm_npair   = 0.7
.param cm_ppair   = {vdd - 0.7}

Vdd vdd 0 {vdd}

* --------------------------- NMOS mirror --------------------------
* Every output is held at the input's voltage and read through a 0 V source.
Iin_n 0 in_ns {in_nmirror}
Vin_n in_ns in_n 0
Xnmirror in_n on1 on2 on3 on4 0 nmos_mirror_large
En1 on1s 0 in_n 0 1
En2 on2s 0 in_n 0 1
En3 on3s 0 in_n 0 1
En4 on4s 0 in_n 0 1
Vn1 on1s on1 0
Vn2 on2s on2 0
Vn3 on3s on3 0
Vn4 on4s on4 0

* --------------------------- PMOS mirror --------------------------
Iin_p in_ps 0 {in_pmirror}
Vin_p in_p in_ps 0
Xpmirror in_p op1 op2 vdd pmos_mirror_large
Ep1 op1s 0 in_p 0 1
Ep2 op2s 0 in_p 0 1
Vp1 op1 op1s 0
Vp2 op2 op2s 0

* ---------------------------- pairs -------------------------------
* The sweep source sets g2 less g1 of both pairs; the drains sit at fixed
* voltages and are read through their supplies.
Vsweep sweep 0 0
Vgn1 gn1 0 {cm_npair}
Egn2 gn2 gn1 sweep 0 1
Itn sn 0 {tail_npair}
Vdn1 vdn dn1 0
Vdn2 vdn dn2 0
Vdn vdn 0 {vdd - 0.3}
Xnpair dn1 dn2 gn1 gn2 sn 0 nmos_pair_large

Vgp1 gp1 0 {cm_ppair}
Egp2 gp2 gp1 sweep 0 1
Itp vdd sp {tail_ppair}
Vdp1 dp1 vdp 0
Vdp2 dp2 vdp 0
Vdp vdp 0 0.3
Xppair dp1 dp2 gp1 gp2 sp vdd pmos_pair_large

Bdiffn diffn 0 V = 1e3 * (i(Vdn1) - i(Vdn2))
Bdiffp diffp 0 V = 1e3 * (i(Vdp1) - i(Vdp2))

.dc Vsweep -30m 30m 20u

* ---------------------------- figures -----------------------------
.meas dc i_in_n   find i(Vin_n) at=0
.meas dc i_out_n1 find i(Vn1) at=0
.meas dc i_out_n2 find i(Vn2) at=0
.meas dc i_out_n3 find i(Vn3) at=0
.meas dc i_out_n4 find i(Vn4) at=0
.meas dc i_in_p   find i(Vin_p) at=0
.meas dc i_out_p1 find i(Vp1) at=0
.meas dc i_out_p2 find i(Vp2) at=0
.meas dc nmos_out1_pct param='100 * (i_out_n1 / (ratio_n * i_in_n) - 1)'
.meas dc nmos_out2_pct param='100 * (i_out_n2 / (ratio_n * i_in_n) - 1)'
.meas dc nmos_out3_pct param='100 * (i_out_n3 / (ratio_n * i_in_n) - 1)'
.meas dc nmos_out4_pct param='100 * (i_out_n4 / (ratio_n * i_in_n) - 1)'
.meas dc pmos_out1_pct param='100 * (i_out_p1 / (ratio_p * i_in_p) - 1)'
.meas dc pmos_out2_pct param='100 * (i_out_p2 / (ratio_p * i_in_p) - 1)'

* The signed error of the output farthest from its ratio; a tie keeps the lower output.
.meas dc nmos_out12 param='abs(nmos_out2_pct) > abs(nmos_out1_pct) ? nmos_out2_pct : nmos_out1_pct'
.meas dc nmos_out34 param='abs(nmos_out4_pct) > abs(nmos_out3_pct) ? nmos_out4_pct : nmos_out3_pct'
.meas dc nmos_mirror_pct param='abs(nmos_out34) > abs(nmos_out12) ? nmos_out34 : nmos_out12'
.meas dc pmos_mirror_pct param='abs(pmos_out2_pct) > abs(pmos_out1_pct) ? pmos_out2_pct : pmos_out1_pct'

* Offset is g2 less g1 where the drain currents are equal.
.meas dc nmos_offset when v(diffn)=0
.meas dc pmos_offset when v(diffp)=0
.meas dc nmos_pair_mv param='1e3 * nmos_offset'
.meas dc pmos_pair_mv param='1e3 * pmos_offset'
.end
