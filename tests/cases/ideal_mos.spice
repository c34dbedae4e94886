* ------------------------------------------------------------------
* ideal_mos.spice           known currents in place of the MOS cells
* ------------------------------------------------------------------
* Test input for the mos_match bench. Each mirror output copies the
* input current at its ratio times (1 + err_k/100), and each pair
* balances where g2 less g1 equals its offset, all set by .params in
* the test, so the printed figures follow in closed form.
.subckt nmos_mirror_large in out1 out2 out3 out4 vss
Vsense in x 0
Rin x vss 2k
F1 out1 vss Vsense {6 * (1 + err_n1 / 100)}
F2 out2 vss Vsense {6 * (1 + err_n2 / 100)}
F3 out3 vss Vsense {6 * (1 + err_n3 / 100)}
F4 out4 vss Vsense {6 * (1 + err_n4 / 100)}
.ends nmos_mirror_large

.subckt pmos_mirror_large in out1 out2 vdd
Vsense vdd x 0
Rin x in 2k
F1 vdd out1 Vsense {1 + err_p1 / 100}
F2 vdd out2 Vsense {1 + err_p2 / 100}
.ends pmos_mirror_large

.subckt nmos_pair_large d1 d2 g1 g2 s vss
Vs s vss 0.3
B1 d1 vss I = 100u * (1 + tanh((v(g1) - v(g2) + os_n) / 0.05))
B2 d2 vss I = 100u * (1 - tanh((v(g1) - v(g2) + os_n) / 0.05))
.ends nmos_pair_large

.subckt pmos_pair_large d1 d2 g1 g2 s vdd
Vs vdd s 0.2
B1 s d1 I = 100u * (1 + tanh((v(g2) - v(g1) - os_p) / 0.05))
B2 s d2 I = 100u * (1 - tanh((v(g2) - v(g1) - os_p) / 0.05))
.ends pmos_pair_large
