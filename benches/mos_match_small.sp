* mos_match_small: systematic error of the small lv MOS mirrors and pairs
* ------------------------------------------------------------------
* mos_match_small.sp        small mirrors and pairs at their currents
* ------------------------------------------------------------------

* ----------------------- operating points -------------------------
.param in_mirror = 20u
.param tail_pair = 40u
.param cm_npair  = 0.6
.param cm_ppair  = {vdd - 0.6}

Vdd vdd 0 {vdd}

* ---------------------------- mirrors -----------------------------
* Each output is held at its input's voltage and read through a 0 V source.
Iin_n 0 in_ns {in_mirror}
Vin_n in_ns in_n 0
Xnmirror in_n on1 0 nmos_mirror_small
En1 on1s 0 in_n 0 1
Vn1 on1s on1 0

Iin_p in_ps 0 {in_mirror}
Vin_p in_p in_ps 0
Xpmirror in_p op1 vdd pmos_mirror_small
Ep1 op1s 0 in_p 0 1
Vp1 op1 op1s 0

* ---------------------------- pairs -------------------------------
Vsweep sweep 0 0
Vgn1 gn1 0 {cm_npair}
Egn2 gn2 gn1 sweep 0 1
Itn sn 0 {tail_pair}
Vdn1 vdn dn1 0
Vdn2 vdn dn2 0
Vdn vdn 0 {vdd - 0.3}
Xnpair dn1 dn2 gn1 gn2 sn 0 nmos_pair_small

Vgp1 gp1 0 {cm_ppair}
Egp2 gp2 gp1 sweep 0 1
Itp vdd sp {tail_pair}
Vdp1 dp1 vdp 0
Vdp2 dp2 vdp 0
Vdp vdp 0 0.3
Xppair dp1 dp2 gp1 gp2 sp vdd pmos_pair_small

Bdiffn diffn 0 V = 1e3 * (i(Vdn1) - i(Vdn2))
Bdiffp diffp 0 V = 1e3 * (i(Vdp1) - i(Vdp2))

.dc Vsweep -30m 30m 20u

* ---------------------------- figures -----------------------------
.meas dc i_in_n   find i(Vin_n) at=0
.meas dc i_out_n1 find i(Vn1) at=0
.meas dc i_in_p   find i(Vin_p) at=0
.meas dc i_out_p1 find i(Vp1) at=0
.meas dc nmos_mirror_pct param='100 * (i_out_n1 / i_in_n - 1)'
.meas dc pmos_mirror_pct param='100 * (i_out_p1 / i_in_p - 1)'

* Offset is g2 less g1 where the drain currents are equal.
.meas dc nmos_offset when v(diffn)=0
.meas dc pmos_offset when v(diffp)=0
.meas dc nmos_pair_mv param='1e3 * nmos_offset'
.meas dc pmos_pair_mv param='1e3 * pmos_offset'
.end
