* rppd_match: middle tap error of the rppd strings
* ------------------------------------------------------------------
* rppd_match.sp             rppd strings across the supply
* ------------------------------------------------------------------

Vtop top 0 {vdd}

* A three-point sweep of an unconnected source gives .meas its operating point.
Vstep step 0 0

* ---------------------------- strings -----------------------------
* Each string spans the supply from t0 to its last tap; the other taps
* are left open.
Xlarge top l1 l2 l3 l4 l5 l6 l7 0 0 rppd_string_large
Xsmall top s1 s2 s3 0 0 rppd_string_small

.dc Vstep -1 1 1

* ---------------------------- figures -----------------------------
* Error of the middle tap against half the string voltage, signed.
.meas dc v_top find v(top) at=0
.meas dc v_mid find v(l4) at=0
.meas dc v_mid_small find v(s2) at=0
.meas dc i_string find i(Vtop) at=0
.meas dc tap_error_pct param='100 * (v_mid / (v_top / 2) - 1)'
.meas dc tap_error_small_pct param='100 * (v_mid_small / (v_top / 2) - 1)'
.end
