* ------------------------------------------------------------------
* ideal_registers.spice     known waveforms in place of the registers
* ------------------------------------------------------------------
* Test input for the registers bench. Each q follows its d at once,
* the tap and every quad output are clocks that rise a quarter of
* quad_delay and quad_delay after lo_p, and the test writes the points
* of the root and of the registered sign (sign_rq, inverted) into their
* PWL sources, so the figures follow in closed form.
.subckt scpa_registers lo_p lo_n sign
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ tap root
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ vdd_drv vss
Vroot root vss PWL(@ROOT_PWL@)
Vsign_rq sign_rq vss PWL(@SIGN_PWL@)

E0 q0 vss d0 vss 1
E1 q1 vss d1 vss 1
E2 q2 vss d2 vss 1
E3 q3 vss d3 vss 1
E4 q4 vss d4 vss 1
E5 q5 vss d5 vss 1
E6 q6 vss d6 vss 1
E7 q7 vss d7 vss 1
E8 q8 vss d8 vss 1
E9 q9 vss d9 vss 1
E10 q10 vss d10 vss 1
E11 q11 vss d11 vss 1
E12 q12 vss d12 vss 1
E13 q13 vss d13 vss 1
E14 q14 vss d14 vss 1
E15 q15 vss d15 vss 1
E16 q16 vss d16 vss 1
E17 q17 vss d17 vss 1
E18 q18 vss d18 vss 1
E19 q19 vss d19 vss 1
E20 q20 vss d20 vss 1
E21 q21 vss d21 vss 1
E22 q22 vss d22 vss 1
E23 q23 vss d23 vss 1
E24 q24 vss d24 vss 1
E25 q25 vss d25 vss 1
E26 q26 vss d26 vss 1
E27 q27 vss d27 vss 1
E28 q28 vss d28 vss 1
E29 q29 vss d29 vss 1
E30 q30 vss d30 vss 1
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
