* registers: boundary registers and LO tree, code and sign steps and staggered data changes
* ------------------------------------------------------------------
* registers.sp              set-up, hold and clock selection of the registers
* ------------------------------------------------------------------

* -------------------------- supply feed ---------------------------
* Ideal capacitors stand in for the core's VDD_DRV decoupling: 150 pF,
* and 300 pF behind 3.2 ohm as in scpa_decap_drv.
Vdrv  drv_src  0        {vdd}
Ldrv  drv_src  drv_mid  0.5n
Rdrv  drv_mid  drv_core 0.1
Lvss  vss_core vss_mid  0.25n
Rvss  vss_mid  0        0.05
Cdrv  drv_core vss_core 150p
Rdamp drv_core damp     3.2
Cdamp damp     vss_core 300p

* ------------------------------ clock -----------------------------
.param f      = 2.4e9
.param period = {1/f}
.param edge   = 20p
Vlop  lo_p 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Vlon  lo_n 0 PULSE({vdd} 0 0 {edge} {edge} {period/2 - edge} {period})

* ---------------------------- figures -----------------------------
* An offset is the half-VDD crossing of d or sign less the half-VDD
* rising crossing of lo_p that it follows by at most three quarters of
* a period or leads by at most a quarter (-104 to 312 ps). The codes
* bench changes its data at -104 ps, so these bounds hold its margins.
*   set-up     least lead (minus the offset) at which the new value is
*              captured on that edge
*   hold       least lag (the offset) at which the old value is still
*              captured on it
*   pulse_pct  shortest high or low time at the root (the tree's input)
*              over the eight phase steps, as a share of the period
*   tree_skew  largest spread of the eight quad outputs' half-VDD
*              crossings of one edge, periods 2 to 8
*   unit_lead  least time from a q answer to the next rising crossing
*              of any quad output, the set-up that the units get
*   unit_lag   least time from the rising quad crossing before a q
*              answer to it, the hold that the units get
* Set-up and hold may be negative. Each is the worst over rising and
* falling data, for d also over both sign states, and errs on the long
* side by up to one step of offset (11 ps for d, 25 ps for the sign
* from -100 to 150 ps). The units' lead and lag are read only on answers
* to d changes 0.06 of a period (25 ps) or more outside their step's
* set-up and hold, and on q at the block's port, before the core's
* wiring to the units. A change is captured on its edge when its
* register answers a whole period earlier than it answers the changes
* of the same sense that missed, and an answer between the two counts as
* neither. The answer is the first half-VDD crossing towards the new
* level that is then held for half a period: at q for a d bit, which
* dips for about a tenth of a period at its bank's clock edge, and at
* the sign register's own output (sign_rq, inverted) for the sign. The
* eight phase steps must each give one hand-over gap at the root.

* ----------------------- second simulation ------------------------
* The table below is the record of a check on the registers as first
* drawn, whose sign register then ran on the boundary bank's clock; it
* gives no figure of today's registers. Scratch decks built from the
* first version of this deck, whose sign
* steps all stood 7 periods apart and were read at the root, stepped, on
* the schematic, d0 alone, with the other bits held, and the sign alone,
* with the code held, at offsets near each boundary found there. The
* table gives, in ps, the last offset captured (new) and the first
* missed (old).
*   corner  step                 there: new, old     alone: new, old
*   tt      d falling, sign low  63, 74              74, 78
*   tt      d rising, sign low   129, 140            129, 140
*   tt      d falling, sign high 74, 85              74, 85
*   tt      d rising, sign high  129, 140            129, 140
*   tt      sign rising          130.2, 150          130.2, 150
*   tt      sign falling         100, 125            100, 125
*   ss_hot  d falling, sign low  107, 118            107, 118
*   ss_hot  d rising, sign low   195, 217            195, 217
*   ss_hot  d falling, sign high 107, 118            107, 118
*   ss_hot  d rising, sign high  206, 217            203, 209
*   ss_hot  sign rising          200, 225            200, 225
*   ss_hot  sign falling         182.3, 200          172, 178
* At ss_hot a bit rising at 206 ps was read at half level there with
* the sign low, and alone with the sign high. Where the two runs differ,
* the boundary lies at most 15 ps (d) and 28 ps (sign) apart. The runs
* differ only in the other bits switching nearby and the code falling
* with the sign.
* The root's high and low times from the post script matched ngspice's
* meas of the same 16 stretches, at tt and ss_hot, within 0.001 ps.
* The units' lead and lag at tt, 270.2 and 96.3 ps from the 119-period
* version of this deck on the registers of commit 1a4f799, were read a
* second time from a 16-period scratch deck of the same extracted
* registers and tree with every d bit toggling each period and the sign
* stepped twice: at q0 against quad0 and quad7, 280.0 and 97.8 ps.

* ------------------------- data and sign --------------------------
* Code 31 and sign low for 8 periods, then:
*   periods 8 and 10     every d bit falls, then rises, bit k at offset
*                        -80 ps + k stagger (-80 to 250 ps)
*   periods 12 to 68     the eight phase steps, 7 periods apart, at phase
*                        k/8 + 1/16. The code falls to 1 with the sign
*                        and returns to 31 three periods later.
*   periods 69 to 111    21 sign steps about 2 periods apart, at -100 ps
*                        (against the block's second edge) and at -75
*                        to 125 ps in 25 ps steps, each once rising and
*                        once falling, and at 150 ps rising. The code falls
*                        with the sign and returns a period later.
*   periods 119 and 121  the d steps again, with the sign high; the run
*                        ends at 125 periods, so that the last answers
*                        have a rising quad crossing after them
* Every sign step alternates its sense. In the registers as first drawn,
* a sign change that missed its edge at ss_hot ended its hand-over gap
* about 6.2 periods after the step, hence the 7-period spacing of the
* phase steps. The offset steps
* are read at the sign register, which settles within a period, and the
* clock selection is left 8 periods after them before the d steps.
.param stagger   = 11p
.param fall_low  = {8*period - 80p}
.param rise_low  = {10*period - 80p}
.param fall_high = {119*period - 80p}
.param rise_high = {121*period - 80p}
Vone  one  0 {vdd}
Vcode code 0 PWL(0 {vdd}
+ {(12 + 0/8 + 1/16)*period} {vdd} {(12 + 0/8 + 1/16)*period + edge} 0 {(15 + 0/8 + 1/16)*period} 0 {(15 + 0/8 + 1/16)*period + edge} {vdd}
+ {(19 + 1/8 + 1/16)*period} {vdd} {(19 + 1/8 + 1/16)*period + edge} 0 {(22 + 1/8 + 1/16)*period} 0 {(22 + 1/8 + 1/16)*period + edge} {vdd}
+ {(26 + 2/8 + 1/16)*period} {vdd} {(26 + 2/8 + 1/16)*period + edge} 0 {(29 + 2/8 + 1/16)*period} 0 {(29 + 2/8 + 1/16)*period + edge} {vdd}
+ {(33 + 3/8 + 1/16)*period} {vdd} {(33 + 3/8 + 1/16)*period + edge} 0 {(36 + 3/8 + 1/16)*period} 0 {(36 + 3/8 + 1/16)*period + edge} {vdd}
+ {(40 + 4/8 + 1/16)*period} {vdd} {(40 + 4/8 + 1/16)*period + edge} 0 {(43 + 4/8 + 1/16)*period} 0 {(43 + 4/8 + 1/16)*period + edge} {vdd}
+ {(47 + 5/8 + 1/16)*period} {vdd} {(47 + 5/8 + 1/16)*period + edge} 0 {(50 + 5/8 + 1/16)*period} 0 {(50 + 5/8 + 1/16)*period + edge} {vdd}
+ {(54 + 6/8 + 1/16)*period} {vdd} {(54 + 6/8 + 1/16)*period + edge} 0 {(57 + 6/8 + 1/16)*period} 0 {(57 + 6/8 + 1/16)*period + edge} {vdd}
+ {(61 + 7/8 + 1/16)*period} {vdd} {(61 + 7/8 + 1/16)*period + edge} 0 {(64 + 7/8 + 1/16)*period} 0 {(64 + 7/8 + 1/16)*period + edge} {vdd}
+ {70*period - 100p} {vdd} {70*period - 100p + edge} 0 {71*period - 100p} 0 {71*period - 100p + edge} {vdd}
+ {72*period - 100p} {vdd} {72*period - 100p + edge} 0 {73*period - 100p} 0 {73*period - 100p + edge} {vdd}
+ {74*period - 75p} {vdd} {74*period - 75p + edge} 0 {75*period - 75p} 0 {75*period - 75p + edge} {vdd}
+ {76*period - 75p} {vdd} {76*period - 75p + edge} 0 {77*period - 75p} 0 {77*period - 75p + edge} {vdd}
+ {78*period - 50p} {vdd} {78*period - 50p + edge} 0 {79*period - 50p} 0 {79*period - 50p + edge} {vdd}
+ {80*period - 50p} {vdd} {80*period - 50p + edge} 0 {81*period - 50p} 0 {81*period - 50p + edge} {vdd}
+ {82*period - 25p} {vdd} {82*period - 25p + edge} 0 {83*period - 25p} 0 {83*period - 25p + edge} {vdd}
+ {84*period - 25p} {vdd} {84*period - 25p + edge} 0 {85*period - 25p} 0 {85*period - 25p + edge} {vdd}
+ {86*period + 0p} {vdd} {86*period + 0p + edge} 0 {87*period + 0p} 0 {87*period + 0p + edge} {vdd}
+ {88*period + 0p} {vdd} {88*period + 0p + edge} 0 {89*period + 0p} 0 {89*period + 0p + edge} {vdd}
+ {90*period + 25p} {vdd} {90*period + 25p + edge} 0 {91*period + 25p} 0 {91*period + 25p + edge} {vdd}
+ {92*period + 25p} {vdd} {92*period + 25p + edge} 0 {93*period + 25p} 0 {93*period + 25p + edge} {vdd}
+ {94*period + 50p} {vdd} {94*period + 50p + edge} 0 {95*period + 50p} 0 {95*period + 50p + edge} {vdd}
+ {96*period + 50p} {vdd} {96*period + 50p + edge} 0 {97*period + 50p} 0 {97*period + 50p + edge} {vdd}
+ {98*period + 75p} {vdd} {98*period + 75p + edge} 0 {99*period + 75p} 0 {99*period + 75p + edge} {vdd}
+ {100*period + 75p} {vdd} {100*period + 75p + edge} 0 {101*period + 75p} 0 {101*period + 75p + edge} {vdd}
+ {102*period + 100p} {vdd} {102*period + 100p + edge} 0 {103*period + 100p} 0 {103*period + 100p + edge} {vdd}
+ {104*period + 100p} {vdd} {104*period + 100p + edge} 0 {105*period + 100p} 0 {105*period + 100p + edge} {vdd}
+ {106*period + 125p} {vdd} {106*period + 125p + edge} 0 {107*period + 125p} 0 {107*period + 125p + edge} {vdd}
+ {108*period + 125p} {vdd} {108*period + 125p + edge} 0 {109*period + 125p} 0 {109*period + 125p + edge} {vdd}
+ {110*period + 150p} {vdd} {110*period + 150p + edge} 0 {111*period + 150p} 0 {111*period + 150p + edge} {vdd}
+ )
Vsign sign 0 PWL(0 0
+ {(12 + 0/8 + 1/16)*period} 0 {(12 + 0/8 + 1/16)*period + edge} {vdd}
+ {(19 + 1/8 + 1/16)*period} {vdd} {(19 + 1/8 + 1/16)*period + edge} 0
+ {(26 + 2/8 + 1/16)*period} 0 {(26 + 2/8 + 1/16)*period + edge} {vdd}
+ {(33 + 3/8 + 1/16)*period} {vdd} {(33 + 3/8 + 1/16)*period + edge} 0
+ {(40 + 4/8 + 1/16)*period} 0 {(40 + 4/8 + 1/16)*period + edge} {vdd}
+ {(47 + 5/8 + 1/16)*period} {vdd} {(47 + 5/8 + 1/16)*period + edge} 0
+ {(54 + 6/8 + 1/16)*period} 0 {(54 + 6/8 + 1/16)*period + edge} {vdd}
+ {(61 + 7/8 + 1/16)*period} {vdd} {(61 + 7/8 + 1/16)*period + edge} 0
+ {70*period - 100p} 0 {70*period - 100p + edge} {vdd}
+ {72*period - 100p} {vdd} {72*period - 100p + edge} 0
+ {74*period - 75p} 0 {74*period - 75p + edge} {vdd}
+ {76*period - 75p} {vdd} {76*period - 75p + edge} 0
+ {78*period - 50p} 0 {78*period - 50p + edge} {vdd}
+ {80*period - 50p} {vdd} {80*period - 50p + edge} 0
+ {82*period - 25p} 0 {82*period - 25p + edge} {vdd}
+ {84*period - 25p} {vdd} {84*period - 25p + edge} 0
+ {86*period + 0p} 0 {86*period + 0p + edge} {vdd}
+ {88*period + 0p} {vdd} {88*period + 0p + edge} 0
+ {90*period + 25p} 0 {90*period + 25p + edge} {vdd}
+ {92*period + 25p} {vdd} {92*period + 25p + edge} 0
+ {94*period + 50p} 0 {94*period + 50p + edge} {vdd}
+ {96*period + 50p} {vdd} {96*period + 50p + edge} 0
+ {98*period + 75p} 0 {98*period + 75p + edge} {vdd}
+ {100*period + 75p} {vdd} {100*period + 75p + edge} 0
+ {102*period + 100p} 0 {102*period + 100p + edge} {vdd}
+ {104*period + 100p} {vdd} {104*period + 100p + edge} 0
+ {106*period + 125p} 0 {106*period + 125p + edge} {vdd}
+ {108*period + 125p} {vdd} {108*period + 125p + edge} 0
+ {110*period + 150p} 0 {110*period + 150p + edge} {vdd}
+ )

* Each bit's own steps, added to the code; bit 0 stays high at code 1.
* Every bit has its own source to ground, because a step source in series
* with the shared code source leaves a chain of voltage sources that the
* operating point's homotopy could not start on the extracted registers.
Vs0   s0   0 PWL(0 0
+ {fall_low + 0*stagger} 0 {fall_low + 0*stagger + edge} {-vdd} {rise_low + 0*stagger} {-vdd} {rise_low + 0*stagger + edge} 0
+ {fall_high + 0*stagger} 0 {fall_high + 0*stagger + edge} {-vdd} {rise_high + 0*stagger} {-vdd} {rise_high + 0*stagger + edge} 0
+ )
Vs1   s1   0 PWL(0 0
+ {fall_low + 1*stagger} 0 {fall_low + 1*stagger + edge} {-vdd} {rise_low + 1*stagger} {-vdd} {rise_low + 1*stagger + edge} 0
+ {fall_high + 1*stagger} 0 {fall_high + 1*stagger + edge} {-vdd} {rise_high + 1*stagger} {-vdd} {rise_high + 1*stagger + edge} 0
+ )
Vs2   s2   0 PWL(0 0
+ {fall_low + 2*stagger} 0 {fall_low + 2*stagger + edge} {-vdd} {rise_low + 2*stagger} {-vdd} {rise_low + 2*stagger + edge} 0
+ {fall_high + 2*stagger} 0 {fall_high + 2*stagger + edge} {-vdd} {rise_high + 2*stagger} {-vdd} {rise_high + 2*stagger + edge} 0
+ )
Vs3   s3   0 PWL(0 0
+ {fall_low + 3*stagger} 0 {fall_low + 3*stagger + edge} {-vdd} {rise_low + 3*stagger} {-vdd} {rise_low + 3*stagger + edge} 0
+ {fall_high + 3*stagger} 0 {fall_high + 3*stagger + edge} {-vdd} {rise_high + 3*stagger} {-vdd} {rise_high + 3*stagger + edge} 0
+ )
Vs4   s4   0 PWL(0 0
+ {fall_low + 4*stagger} 0 {fall_low + 4*stagger + edge} {-vdd} {rise_low + 4*stagger} {-vdd} {rise_low + 4*stagger + edge} 0
+ {fall_high + 4*stagger} 0 {fall_high + 4*stagger + edge} {-vdd} {rise_high + 4*stagger} {-vdd} {rise_high + 4*stagger + edge} 0
+ )
Vs5   s5   0 PWL(0 0
+ {fall_low + 5*stagger} 0 {fall_low + 5*stagger + edge} {-vdd} {rise_low + 5*stagger} {-vdd} {rise_low + 5*stagger + edge} 0
+ {fall_high + 5*stagger} 0 {fall_high + 5*stagger + edge} {-vdd} {rise_high + 5*stagger} {-vdd} {rise_high + 5*stagger + edge} 0
+ )
Vs6   s6   0 PWL(0 0
+ {fall_low + 6*stagger} 0 {fall_low + 6*stagger + edge} {-vdd} {rise_low + 6*stagger} {-vdd} {rise_low + 6*stagger + edge} 0
+ {fall_high + 6*stagger} 0 {fall_high + 6*stagger + edge} {-vdd} {rise_high + 6*stagger} {-vdd} {rise_high + 6*stagger + edge} 0
+ )
Vs7   s7   0 PWL(0 0
+ {fall_low + 7*stagger} 0 {fall_low + 7*stagger + edge} {-vdd} {rise_low + 7*stagger} {-vdd} {rise_low + 7*stagger + edge} 0
+ {fall_high + 7*stagger} 0 {fall_high + 7*stagger + edge} {-vdd} {rise_high + 7*stagger} {-vdd} {rise_high + 7*stagger + edge} 0
+ )
Vs8   s8   0 PWL(0 0
+ {fall_low + 8*stagger} 0 {fall_low + 8*stagger + edge} {-vdd} {rise_low + 8*stagger} {-vdd} {rise_low + 8*stagger + edge} 0
+ {fall_high + 8*stagger} 0 {fall_high + 8*stagger + edge} {-vdd} {rise_high + 8*stagger} {-vdd} {rise_high + 8*stagger + edge} 0
+ )
Vs9   s9   0 PWL(0 0
+ {fall_low + 9*stagger} 0 {fall_low + 9*stagger + edge} {-vdd} {rise_low + 9*stagger} {-vdd} {rise_low + 9*stagger + edge} 0
+ {fall_high + 9*stagger} 0 {fall_high + 9*stagger + edge} {-vdd} {rise_high + 9*stagger} {-vdd} {rise_high + 9*stagger + edge} 0
+ )
Vs10  s10  0 PWL(0 0
+ {fall_low + 10*stagger} 0 {fall_low + 10*stagger + edge} {-vdd} {rise_low + 10*stagger} {-vdd} {rise_low + 10*stagger + edge} 0
+ {fall_high + 10*stagger} 0 {fall_high + 10*stagger + edge} {-vdd} {rise_high + 10*stagger} {-vdd} {rise_high + 10*stagger + edge} 0
+ )
Vs11  s11  0 PWL(0 0
+ {fall_low + 11*stagger} 0 {fall_low + 11*stagger + edge} {-vdd} {rise_low + 11*stagger} {-vdd} {rise_low + 11*stagger + edge} 0
+ {fall_high + 11*stagger} 0 {fall_high + 11*stagger + edge} {-vdd} {rise_high + 11*stagger} {-vdd} {rise_high + 11*stagger + edge} 0
+ )
Vs12  s12  0 PWL(0 0
+ {fall_low + 12*stagger} 0 {fall_low + 12*stagger + edge} {-vdd} {rise_low + 12*stagger} {-vdd} {rise_low + 12*stagger + edge} 0
+ {fall_high + 12*stagger} 0 {fall_high + 12*stagger + edge} {-vdd} {rise_high + 12*stagger} {-vdd} {rise_high + 12*stagger + edge} 0
+ )
Vs13  s13  0 PWL(0 0
+ {fall_low + 13*stagger} 0 {fall_low + 13*stagger + edge} {-vdd} {rise_low + 13*stagger} {-vdd} {rise_low + 13*stagger + edge} 0
+ {fall_high + 13*stagger} 0 {fall_high + 13*stagger + edge} {-vdd} {rise_high + 13*stagger} {-vdd} {rise_high + 13*stagger + edge} 0
+ )
Vs14  s14  0 PWL(0 0
+ {fall_low + 14*stagger} 0 {fall_low + 14*stagger + edge} {-vdd} {rise_low + 14*stagger} {-vdd} {rise_low + 14*stagger + edge} 0
+ {fall_high + 14*stagger} 0 {fall_high + 14*stagger + edge} {-vdd} {rise_high + 14*stagger} {-vdd} {rise_high + 14*stagger + edge} 0
+ )
Vs15  s15  0 PWL(0 0
+ {fall_low + 15*stagger} 0 {fall_low + 15*stagger + edge} {-vdd} {rise_low + 15*stagger} {-vdd} {rise_low + 15*stagger + edge} 0
+ {fall_high + 15*stagger} 0 {fall_high + 15*stagger + edge} {-vdd} {rise_high + 15*stagger} {-vdd} {rise_high + 15*stagger + edge} 0
+ )
Vs16  s16  0 PWL(0 0
+ {fall_low + 16*stagger} 0 {fall_low + 16*stagger + edge} {-vdd} {rise_low + 16*stagger} {-vdd} {rise_low + 16*stagger + edge} 0
+ {fall_high + 16*stagger} 0 {fall_high + 16*stagger + edge} {-vdd} {rise_high + 16*stagger} {-vdd} {rise_high + 16*stagger + edge} 0
+ )
Vs17  s17  0 PWL(0 0
+ {fall_low + 17*stagger} 0 {fall_low + 17*stagger + edge} {-vdd} {rise_low + 17*stagger} {-vdd} {rise_low + 17*stagger + edge} 0
+ {fall_high + 17*stagger} 0 {fall_high + 17*stagger + edge} {-vdd} {rise_high + 17*stagger} {-vdd} {rise_high + 17*stagger + edge} 0
+ )
Vs18  s18  0 PWL(0 0
+ {fall_low + 18*stagger} 0 {fall_low + 18*stagger + edge} {-vdd} {rise_low + 18*stagger} {-vdd} {rise_low + 18*stagger + edge} 0
+ {fall_high + 18*stagger} 0 {fall_high + 18*stagger + edge} {-vdd} {rise_high + 18*stagger} {-vdd} {rise_high + 18*stagger + edge} 0
+ )
Vs19  s19  0 PWL(0 0
+ {fall_low + 19*stagger} 0 {fall_low + 19*stagger + edge} {-vdd} {rise_low + 19*stagger} {-vdd} {rise_low + 19*stagger + edge} 0
+ {fall_high + 19*stagger} 0 {fall_high + 19*stagger + edge} {-vdd} {rise_high + 19*stagger} {-vdd} {rise_high + 19*stagger + edge} 0
+ )
Vs20  s20  0 PWL(0 0
+ {fall_low + 20*stagger} 0 {fall_low + 20*stagger + edge} {-vdd} {rise_low + 20*stagger} {-vdd} {rise_low + 20*stagger + edge} 0
+ {fall_high + 20*stagger} 0 {fall_high + 20*stagger + edge} {-vdd} {rise_high + 20*stagger} {-vdd} {rise_high + 20*stagger + edge} 0
+ )
Vs21  s21  0 PWL(0 0
+ {fall_low + 21*stagger} 0 {fall_low + 21*stagger + edge} {-vdd} {rise_low + 21*stagger} {-vdd} {rise_low + 21*stagger + edge} 0
+ {fall_high + 21*stagger} 0 {fall_high + 21*stagger + edge} {-vdd} {rise_high + 21*stagger} {-vdd} {rise_high + 21*stagger + edge} 0
+ )
Vs22  s22  0 PWL(0 0
+ {fall_low + 22*stagger} 0 {fall_low + 22*stagger + edge} {-vdd} {rise_low + 22*stagger} {-vdd} {rise_low + 22*stagger + edge} 0
+ {fall_high + 22*stagger} 0 {fall_high + 22*stagger + edge} {-vdd} {rise_high + 22*stagger} {-vdd} {rise_high + 22*stagger + edge} 0
+ )
Vs23  s23  0 PWL(0 0
+ {fall_low + 23*stagger} 0 {fall_low + 23*stagger + edge} {-vdd} {rise_low + 23*stagger} {-vdd} {rise_low + 23*stagger + edge} 0
+ {fall_high + 23*stagger} 0 {fall_high + 23*stagger + edge} {-vdd} {rise_high + 23*stagger} {-vdd} {rise_high + 23*stagger + edge} 0
+ )
Vs24  s24  0 PWL(0 0
+ {fall_low + 24*stagger} 0 {fall_low + 24*stagger + edge} {-vdd} {rise_low + 24*stagger} {-vdd} {rise_low + 24*stagger + edge} 0
+ {fall_high + 24*stagger} 0 {fall_high + 24*stagger + edge} {-vdd} {rise_high + 24*stagger} {-vdd} {rise_high + 24*stagger + edge} 0
+ )
Vs25  s25  0 PWL(0 0
+ {fall_low + 25*stagger} 0 {fall_low + 25*stagger + edge} {-vdd} {rise_low + 25*stagger} {-vdd} {rise_low + 25*stagger + edge} 0
+ {fall_high + 25*stagger} 0 {fall_high + 25*stagger + edge} {-vdd} {rise_high + 25*stagger} {-vdd} {rise_high + 25*stagger + edge} 0
+ )
Vs26  s26  0 PWL(0 0
+ {fall_low + 26*stagger} 0 {fall_low + 26*stagger + edge} {-vdd} {rise_low + 26*stagger} {-vdd} {rise_low + 26*stagger + edge} 0
+ {fall_high + 26*stagger} 0 {fall_high + 26*stagger + edge} {-vdd} {rise_high + 26*stagger} {-vdd} {rise_high + 26*stagger + edge} 0
+ )
Vs27  s27  0 PWL(0 0
+ {fall_low + 27*stagger} 0 {fall_low + 27*stagger + edge} {-vdd} {rise_low + 27*stagger} {-vdd} {rise_low + 27*stagger + edge} 0
+ {fall_high + 27*stagger} 0 {fall_high + 27*stagger + edge} {-vdd} {rise_high + 27*stagger} {-vdd} {rise_high + 27*stagger + edge} 0
+ )
Vs28  s28  0 PWL(0 0
+ {fall_low + 28*stagger} 0 {fall_low + 28*stagger + edge} {-vdd} {rise_low + 28*stagger} {-vdd} {rise_low + 28*stagger + edge} 0
+ {fall_high + 28*stagger} 0 {fall_high + 28*stagger + edge} {-vdd} {rise_high + 28*stagger} {-vdd} {rise_high + 28*stagger + edge} 0
+ )
Vs29  s29  0 PWL(0 0
+ {fall_low + 29*stagger} 0 {fall_low + 29*stagger + edge} {-vdd} {rise_low + 29*stagger} {-vdd} {rise_low + 29*stagger + edge} 0
+ {fall_high + 29*stagger} 0 {fall_high + 29*stagger + edge} {-vdd} {rise_high + 29*stagger} {-vdd} {rise_high + 29*stagger + edge} 0
+ )
Vs30  s30  0 PWL(0 0
+ {fall_low + 30*stagger} 0 {fall_low + 30*stagger + edge} {-vdd} {rise_low + 30*stagger} {-vdd} {rise_low + 30*stagger + edge} 0
+ {fall_high + 30*stagger} 0 {fall_high + 30*stagger + edge} {-vdd} {rise_high + 30*stagger} {-vdd} {rise_high + 30*stagger + edge} 0
+ )

Bd0   d0   0 V = v(one) + v(s0)
Bd1   d1   0 V = v(code) + v(s1)
Bd2   d2   0 V = v(code) + v(s2)
Bd3   d3   0 V = v(code) + v(s3)
Bd4   d4   0 V = v(code) + v(s4)
Bd5   d5   0 V = v(code) + v(s5)
Bd6   d6   0 V = v(code) + v(s6)
Bd7   d7   0 V = v(code) + v(s7)
Bd8   d8   0 V = v(code) + v(s8)
Bd9   d9   0 V = v(code) + v(s9)
Bd10  d10  0 V = v(code) + v(s10)
Bd11  d11  0 V = v(code) + v(s11)
Bd12  d12  0 V = v(code) + v(s12)
Bd13  d13  0 V = v(code) + v(s13)
Bd14  d14  0 V = v(code) + v(s14)
Bd15  d15  0 V = v(code) + v(s15)
Bd16  d16  0 V = v(code) + v(s16)
Bd17  d17  0 V = v(code) + v(s17)
Bd18  d18  0 V = v(code) + v(s18)
Bd19  d19  0 V = v(code) + v(s19)
Bd20  d20  0 V = v(code) + v(s20)
Bd21  d21  0 V = v(code) + v(s21)
Bd22  d22  0 V = v(code) + v(s22)
Bd23  d23  0 V = v(code) + v(s23)
Bd24  d24  0 V = v(code) + v(s24)
Bd25  d25  0 V = v(code) + v(s25)
Bd26  d26  0 V = v(code) + v(s26)
Bd27  d27  0 V = v(code) + v(s27)
Bd28  d28  0 V = v(code) + v(s28)
Bd29  d29  0 V = v(code) + v(s29)
Bd30  d30  0 V = v(code) + v(s30)

* ---------------------------- registers ---------------------------
* wired as in scpa_core
Xregisters lo_p lo_n sign
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ tap root
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ drv_core vss_core scpa_registers
Xtree root tap quad0 quad1 quad2 quad3 quad4 quad5 quad6 quad7 drv_core vss_core scpa_lo_tree

* ------------------------------ loads -----------------------------
* LO input of one unit: the gates of lob, lod1 and the latch's b_lo. The
* b_lo NMOS sources at vss here, in place of its series node.
.subckt lo_input lo vdd vss
XMN_lob  lob lo vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMP_lob  lob lo vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XMN_lod1 lo1 lo vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMP_lod1 lo1 lo vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XMN_b_lo b   lo vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMP_b_lo b   lo vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
.ends lo_input

* four units a quad, and three on quad2, the free slot's quad, whose
* fourth load is the tree's own dummy
Xload00 quad0 drv_core vss_core lo_input
Xload01 quad0 drv_core vss_core lo_input
Xload02 quad0 drv_core vss_core lo_input
Xload03 quad0 drv_core vss_core lo_input
Xload10 quad1 drv_core vss_core lo_input
Xload11 quad1 drv_core vss_core lo_input
Xload12 quad1 drv_core vss_core lo_input
Xload13 quad1 drv_core vss_core lo_input
Xload20 quad2 drv_core vss_core lo_input
Xload21 quad2 drv_core vss_core lo_input
Xload22 quad2 drv_core vss_core lo_input
Xload30 quad3 drv_core vss_core lo_input
Xload31 quad3 drv_core vss_core lo_input
Xload32 quad3 drv_core vss_core lo_input
Xload33 quad3 drv_core vss_core lo_input
Xload40 quad4 drv_core vss_core lo_input
Xload41 quad4 drv_core vss_core lo_input
Xload42 quad4 drv_core vss_core lo_input
Xload43 quad4 drv_core vss_core lo_input
Xload50 quad5 drv_core vss_core lo_input
Xload51 quad5 drv_core vss_core lo_input
Xload52 quad5 drv_core vss_core lo_input
Xload53 quad5 drv_core vss_core lo_input
Xload60 quad6 drv_core vss_core lo_input
Xload61 quad6 drv_core vss_core lo_input
Xload62 quad6 drv_core vss_core lo_input
Xload63 quad6 drv_core vss_core lo_input
Xload70 quad7 drv_core vss_core lo_input
Xload71 quad7 drv_core vss_core lo_input
Xload72 quad7 drv_core vss_core lo_input
Xload73 quad7 drv_core vss_core lo_input

* ---------------------------- analysis ----------------------------
* Only the vectors that the post script reads are kept: the extracted
* blocks hold about 7000 nodes, which over the run's time points would
* take several gigabytes a corner.
.save v(lo_p) v(sign) v(root) v(vss_core) v(xregisters.sign_rq)
+ v(quad0) v(quad1) v(quad2) v(quad3) v(quad4) v(quad5) v(quad6) v(quad7)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30)
* The true single-phase flip-flops leave floating nodes at the operating
* point, where gmin stepping ran for minutes on the extracted registers.
* rshunt ties every node to ground through 1 Tohm, which found the point
* in under a minute and takes 1.2 pA from a node held at VDD.
.options klu rshunt=1e12
.tran 5p {125*period} 0 5p

.control
run
set numdgt=12
set vectors = ( v(sign) v(xregisters.sign_rq) v(root) v(vss_core) )
let quad = 0
while quad < 8
  set vectors = ( $vectors v(quad$&quad) )
  let quad = quad + 1
end
let bit = 0
while bit < 31
  set vectors = ( $vectors v(d$&bit) )
  let bit = bit + 1
end
let bit = 0
while bit < 31
  set vectors = ( $vectors v(q$&bit) )
  let bit = bit + 1
end
wrdata registers.txt v(lo_p) $vectors
echo v(lo_p) > registers.txt.names
foreach name $vectors
  echo $name >> registers.txt.names
end
.endc

.end
