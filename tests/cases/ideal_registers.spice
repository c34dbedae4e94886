* ------------------------------------------------------------------
* ideal_registers.spice     known waveforms in place of the registers
* ------------------------------------------------------------------
* Test input for the registers bench. The tap and every quad output are
* clocks that rise a quarter of quad_delay and quad_delay after lo_p, and
* the test writes the points of the root, of every q and of the
* registered sign (sign_rq, inverted) into their PWL sources, so the
* figures follow in closed form.
.subckt scpa_registers lo_p lo_n sign
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ tap root
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ vdd_drv vss
Vroot root vss PWL(@ROOT_PWL@)
Vsign_rq sign_rq vss PWL(@SIGN_PWL@)

Vq0 q0 vss PWL(@Q0_PWL@)
Vq1 q1 vss PWL(@Q1_PWL@)
Vq2 q2 vss PWL(@Q2_PWL@)
Vq3 q3 vss PWL(@Q3_PWL@)
Vq4 q4 vss PWL(@Q4_PWL@)
Vq5 q5 vss PWL(@Q5_PWL@)
Vq6 q6 vss PWL(@Q6_PWL@)
Vq7 q7 vss PWL(@Q7_PWL@)
Vq8 q8 vss PWL(@Q8_PWL@)
Vq9 q9 vss PWL(@Q9_PWL@)
Vq10 q10 vss PWL(@Q10_PWL@)
Vq11 q11 vss PWL(@Q11_PWL@)
Vq12 q12 vss PWL(@Q12_PWL@)
Vq13 q13 vss PWL(@Q13_PWL@)
Vq14 q14 vss PWL(@Q14_PWL@)
Vq15 q15 vss PWL(@Q15_PWL@)
Vq16 q16 vss PWL(@Q16_PWL@)
Vq17 q17 vss PWL(@Q17_PWL@)
Vq18 q18 vss PWL(@Q18_PWL@)
Vq19 q19 vss PWL(@Q19_PWL@)
Vq20 q20 vss PWL(@Q20_PWL@)
Vq21 q21 vss PWL(@Q21_PWL@)
Vq22 q22 vss PWL(@Q22_PWL@)
Vq23 q23 vss PWL(@Q23_PWL@)
Vq24 q24 vss PWL(@Q24_PWL@)
Vq25 q25 vss PWL(@Q25_PWL@)
Vq26 q26 vss PWL(@Q26_PWL@)
Vq27 q27 vss PWL(@Q27_PWL@)
Vq28 q28 vss PWL(@Q28_PWL@)
Vq29 q29 vss PWL(@Q29_PWL@)
Vq30 q30 vss PWL(@Q30_PWL@)
.ends scpa_registers

.subckt scpa_lo_tree root tap quad0 quad1 quad2 quad3 quad4 quad5 quad6 quad7 vdd_drv vss
Vquad0 quad0 vss PULSE(0 {vdd} {quad_delay} {edge} {edge} {period/2 - edge} {period})
Vquad1 quad1 vss PULSE(0 {vdd} {quad_delay} {edge} {edge} {period/2 - edge} {period})
Vquad2 quad2 vss PULSE(0 {vdd} {quad_delay} {edge} {edge} {period/2 - edge} {period})
Vquad3 quad3 vss PULSE(0 {vdd} {quad_delay} {edge} {edge} {period/2 - edge} {period})
Vquad4 quad4 vss PULSE(0 {vdd} {quad_delay} {edge} {edge} {period/2 - edge} {period})
Vquad5 quad5 vss PULSE(0 {vdd} {quad_delay} {edge} {edge} {period/2 - edge} {period})
Vquad6 quad6 vss PULSE(0 {vdd} {quad_delay} {edge} {edge} {period/2 - edge} {period})
Vquad7 quad7 vss PULSE(0 {vdd} {quad_delay} {edge} {edge} {period/2 - edge} {period})
Vtap tap vss PULSE(0 {vdd} {quad_delay/4} {edge} {edge} {period/2 - edge} {period})
.ends scpa_lo_tree

* the loads' MOS gates
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
Cgate g s 1f
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
Cgate g s 1f
.ends sg13_lv_pmos
