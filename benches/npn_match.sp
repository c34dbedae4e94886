* npn_match: base-emitter voltage difference of the npn13G2 pairs
* ------------------------------------------------------------------
* npn_match.sp              npn13G2 pairs at equal collector currents
* ------------------------------------------------------------------

* ----------------------- operating points -------------------------
* The large pair runs at the CML stage's balanced current, the small one
* at a reference branch's.
.param ic_large = 500u
.param ic_small = 100u

Vdd vdd 0 {vdd}

* A three-point sweep of an unconnected source gives .meas its operating point.
Vstep step 0 0

* ---------------------------- pairs -------------------------------
* Each collector takes its current from a source, and its base follows the
* collector so that VCB is zero; the emitters, substrate and buried ring
* sit at their rails.
Ic1 0 c1 {ic_large}
Ic2 0 c2 {ic_large}
Eb1 b1 0 c1 0 1
Eb2 b2 0 c2 0 1
Xlarge c1 b1 0 c2 b2 0 0 vdd npn_pair_large

Ic3 0 c3 {ic_small}
Ic4 0 c4 {ic_small}
Eb3 b3 0 c3 0 1
Eb4 b4 0 c4 0 1
Xsmall c3 b3 0 c4 b4 0 0 vdd npn_pair_small

.dc Vstep -1 1 1

* ---------------------------- figures -----------------------------
* Offset is VBE of the first device less that of the second.
.meas dc vbe1 find v(b1) at=0
.meas dc vbe2 find v(b2) at=0
.meas dc vbe3 find v(b3) at=0
.meas dc vbe4 find v(b4) at=0
.meas dc vbe_offset_mv param='1e3 * (vbe1 - vbe2)'
.meas dc vbe_offset_small_mv param='1e3 * (vbe3 - vbe4)'
.end
