* cmim_match: capacitance ratio of the two capacitors of the cap_cmim arrays
* ------------------------------------------------------------------
* cmim_match.sp             plate current under a top-plate ramp
* ------------------------------------------------------------------

* ------------------------------ drive -----------------------------
* Each top plate ramps by {vdd} over 1 us while the other stays put, and
* its bottom plate is read through a 0 V source, so the current is C times
* the slope. A's ramp ends before B's starts.
.param ramp = 1u
Vatop a_top 0 PWL(0 0 0.5u 0 1.5u {vdd})
Vbtop b_top 0 PWL(0 0 2.5u 0 3.5u {vdd})
Vabot a_bot 0 0
Vbbot b_bot 0 0
Xlarge a_top a_bot b_top b_bot 0 cmim_array_large

Vastop sa_top 0 PWL(0 0 0.5u 0 1.5u {vdd})
Vbstop sb_top 0 PWL(0 0 2.5u 0 3.5u {vdd})
Vasbot sa_bot 0 0
Vbsbot sb_bot 0 0
Xsmall sa_top sa_bot sb_top sb_bot 0 cmim_array_small

.tran 5n 4u

* ---------------------------- figures -----------------------------
* The plate current flows into each bottom source's positive node.
.meas tran i_a avg i(Vabot) from=0.7u to=1.3u
.meas tran i_b avg i(Vbbot) from=2.7u to=3.3u
.meas tran i_sa avg i(Vasbot) from=0.7u to=1.3u
.meas tran i_sb avg i(Vbsbot) from=2.7u to=3.3u
.meas tran c_a_ff param='1e15 * i_a * ramp / vdd'
.meas tran c_b_ff param='1e15 * i_b * ramp / vdd'
.meas tran c_sa_ff param='1e15 * i_sa * ramp / vdd'
.meas tran c_sb_ff param='1e15 * i_sb * ramp / vdd'
.meas tran ratio_error_pct param='100 * (c_a_ff / c_b_ff - 1)'
.meas tran ratio_error_small_pct param='100 * (c_sa_ff / c_sb_ff - 1)'
.end
