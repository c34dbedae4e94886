* ------------------------------------------------------------------
* ideal_passives.spice      known values in place of rppd and cmim cells
* ------------------------------------------------------------------
* Test input for the rppd_match and cmim_match benches. The strings are
* chains of ideal resistors whose lower halves are scaled by low_large or
* low_small, and the arrays ideal capacitors of ca, cb, csa and csb
* farads, all set by .params in the test.
.subckt rppd_string_large t0 t1 t2 t3 t4 t5 t6 t7 t8 sub
R1 t0 t1 1k
R2 t1 t2 1k
R3 t2 t3 1k
R4 t3 t4 1k
R5 t4 t5 {1k * low_large}
R6 t5 t6 {1k * low_large}
R7 t6 t7 {1k * low_large}
R8 t7 t8 {1k * low_large}
.ends rppd_string_large

.subckt rppd_string_small t0 t1 t2 t3 t4 sub
R1 t0 t1 1k
R2 t1 t2 1k
R3 t2 t3 {1k * low_small}
R4 t3 t4 {1k * low_small}
.ends rppd_string_small

.subckt cmim_array_large a_top a_bot b_top b_bot sub
Ca a_top a_bot {ca}
Cb b_top b_bot {cb}
Cpar a_top sub 100f
.ends cmim_array_large

.subckt cmim_array_small a_top a_bot b_top b_bot sub
Ca a_top a_bot {csa}
Cb b_top b_bot {csb}
.ends cmim_array_small
