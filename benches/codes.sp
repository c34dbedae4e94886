* codes: SCPA core stepped through codes 0 to 31 with the supply feed and the Q = 15 network
* ------------------------------------------------------------------
* codes.sp                  code sweep of the SCPA core at 2.4 GHz
* ------------------------------------------------------------------

* -------------------------- supply feed ---------------------------
* One bond wire on each supply and two on VSS. The network and the load
* return to the bench ground.
Vpa   pa_src   0        {vdd}
Lpa   pa_src   pa_mid   0.5n
Rpa   pa_mid   pa_core  0.1
Vdrv  drv_src  0        {vdd}
Ldrv  drv_src  drv_mid  0.5n
Rdrv  drv_mid  drv_core 0.1
Lvss  vss_core vss_mid  0.25n
Rvss  vss_mid  0        0.05

* ------------------------------ drive -----------------------------
.param f      = 2.4e9
.param period = {1/f}
.param edge   = 20p
Vlop  lo_p 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Vlon  lo_n 0 PULSE({vdd} 0 0 {edge} {edge} {period/2 - edge} {period})
Vsign sign 0 0

* Code n starts at 3 + 4n periods. Bit k rises a quarter period after
* lo_p falls, 2.25 periods before code k + 1 starts: the core registers it
* on the next lo_p edge, and its first bottom-plate pulse follows 1.7
* (ff_cold) to 2.5 (ss_hot) periods later. The post script therefore takes
* each code's DFT from 2.5 to 3.5 periods into its hold, which ends 0.2
* period before the next code's first pulse at ff_cold.
.param lead = 2.25
Vd0  d0  0 PULSE(0 {vdd} {(7 - lead)*period} {edge} {edge} 1 2)
Vd1  d1  0 PULSE(0 {vdd} {(11 - lead)*period} {edge} {edge} 1 2)
Vd2  d2  0 PULSE(0 {vdd} {(15 - lead)*period} {edge} {edge} 1 2)
Vd3  d3  0 PULSE(0 {vdd} {(19 - lead)*period} {edge} {edge} 1 2)
Vd4  d4  0 PULSE(0 {vdd} {(23 - lead)*period} {edge} {edge} 1 2)
Vd5  d5  0 PULSE(0 {vdd} {(27 - lead)*period} {edge} {edge} 1 2)
Vd6  d6  0 PULSE(0 {vdd} {(31 - lead)*period} {edge} {edge} 1 2)
Vd7  d7  0 PULSE(0 {vdd} {(35 - lead)*period} {edge} {edge} 1 2)
Vd8  d8  0 PULSE(0 {vdd} {(39 - lead)*period} {edge} {edge} 1 2)
Vd9  d9  0 PULSE(0 {vdd} {(43 - lead)*period} {edge} {edge} 1 2)
Vd10 d10 0 PULSE(0 {vdd} {(47 - lead)*period} {edge} {edge} 1 2)
Vd11 d11 0 PULSE(0 {vdd} {(51 - lead)*period} {edge} {edge} 1 2)
Vd12 d12 0 PULSE(0 {vdd} {(55 - lead)*period} {edge} {edge} 1 2)
Vd13 d13 0 PULSE(0 {vdd} {(59 - lead)*period} {edge} {edge} 1 2)
Vd14 d14 0 PULSE(0 {vdd} {(63 - lead)*period} {edge} {edge} 1 2)
Vd15 d15 0 PULSE(0 {vdd} {(67 - lead)*period} {edge} {edge} 1 2)
Vd16 d16 0 PULSE(0 {vdd} {(71 - lead)*period} {edge} {edge} 1 2)
Vd17 d17 0 PULSE(0 {vdd} {(75 - lead)*period} {edge} {edge} 1 2)
Vd18 d18 0 PULSE(0 {vdd} {(79 - lead)*period} {edge} {edge} 1 2)
Vd19 d19 0 PULSE(0 {vdd} {(83 - lead)*period} {edge} {edge} 1 2)
Vd20 d20 0 PULSE(0 {vdd} {(87 - lead)*period} {edge} {edge} 1 2)
Vd21 d21 0 PULSE(0 {vdd} {(91 - lead)*period} {edge} {edge} 1 2)
Vd22 d22 0 PULSE(0 {vdd} {(95 - lead)*period} {edge} {edge} 1 2)
Vd23 d23 0 PULSE(0 {vdd} {(99 - lead)*period} {edge} {edge} 1 2)
Vd24 d24 0 PULSE(0 {vdd} {(103 - lead)*period} {edge} {edge} 1 2)
Vd25 d25 0 PULSE(0 {vdd} {(107 - lead)*period} {edge} {edge} 1 2)
Vd26 d26 0 PULSE(0 {vdd} {(111 - lead)*period} {edge} {edge} 1 2)
Vd27 d27 0 PULSE(0 {vdd} {(115 - lead)*period} {edge} {edge} 1 2)
Vd28 d28 0 PULSE(0 {vdd} {(119 - lead)*period} {edge} {edge} 1 2)
Vd29 d29 0 PULSE(0 {vdd} {(123 - lead)*period} {edge} {edge} 1 2)
Vd30 d30 0 PULSE(0 {vdd} {(127 - lead)*period} {edge} {edge} 1 2)

* -------------------------- quiet start-up ------------------------
* The flip-flops float while their clocks rest, so the operating point
* alone may leave the registers at any code, and the units then fire
* before the first edge clears them. Hold code 0 with sign low: both
* banks, the sign register, the request flops and the idle enable latch.
.ic v(xdut.q0)=0 v(xdut.q1)=0 v(xdut.q2)=0 v(xdut.q3)=0 v(xdut.q4)=0 v(xdut.q5)=0 v(xdut.q6)=0 v(xdut.q7)=0
+ v(xdut.q8)=0 v(xdut.q9)=0 v(xdut.q10)=0 v(xdut.q11)=0 v(xdut.q12)=0 v(xdut.q13)=0 v(xdut.q14)=0 v(xdut.q15)=0
+ v(xdut.q16)=0 v(xdut.q17)=0 v(xdut.q18)=0 v(xdut.q19)=0 v(xdut.q20)=0 v(xdut.q21)=0 v(xdut.q22)=0 v(xdut.q23)=0
+ v(xdut.q24)=0 v(xdut.q25)=0 v(xdut.q26)=0 v(xdut.q27)=0 v(xdut.q28)=0 v(xdut.q29)=0 v(xdut.q30)=0
.ic v(xdut.xscpa_registers.rb0)={vdd} v(xdut.xscpa_registers.rb1)={vdd} v(xdut.xscpa_registers.rb2)={vdd}
+ v(xdut.xscpa_registers.rb3)={vdd} v(xdut.xscpa_registers.rb4)={vdd} v(xdut.xscpa_registers.rb5)={vdd}
+ v(xdut.xscpa_registers.rb6)={vdd} v(xdut.xscpa_registers.rb7)={vdd} v(xdut.xscpa_registers.rb8)={vdd}
+ v(xdut.xscpa_registers.rb9)={vdd} v(xdut.xscpa_registers.rb10)={vdd} v(xdut.xscpa_registers.rb11)={vdd}
+ v(xdut.xscpa_registers.rb12)={vdd} v(xdut.xscpa_registers.rb13)={vdd} v(xdut.xscpa_registers.rb14)={vdd}
+ v(xdut.xscpa_registers.rb15)={vdd} v(xdut.xscpa_registers.rb16)={vdd} v(xdut.xscpa_registers.rb17)={vdd}
+ v(xdut.xscpa_registers.rb18)={vdd} v(xdut.xscpa_registers.rb19)={vdd} v(xdut.xscpa_registers.rb20)={vdd}
+ v(xdut.xscpa_registers.rb21)={vdd} v(xdut.xscpa_registers.rb22)={vdd} v(xdut.xscpa_registers.rb23)={vdd}
+ v(xdut.xscpa_registers.rb24)={vdd} v(xdut.xscpa_registers.rb25)={vdd} v(xdut.xscpa_registers.rb26)={vdd}
+ v(xdut.xscpa_registers.rb27)={vdd} v(xdut.xscpa_registers.rb28)={vdd} v(xdut.xscpa_registers.rb29)={vdd}
+ v(xdut.xscpa_registers.rb30)={vdd}
.ic v(xdut.xscpa_registers.xsign.s1)={vdd} v(xdut.xscpa_registers.xsign.s2)=0
+ v(xdut.xscpa_registers.xsign.s3)={vdd}
.ic v(xdut.xscpa_registers.req_a)={vdd} v(xdut.xscpa_registers.req_b)=0
+ v(xdut.xscpa_registers.xreq_b.y)={vdd}
+ v(xdut.xscpa_registers.enb)=0 v(xdut.xscpa_registers.enb_x)={vdd}

* The registers and the LO tree draw 20.0, 23.2 and 26.6 mA of VDD_DRV at
* code 0 at ss_hot, tt and ff_cold once the LO runs. Ipre draws that
* current through the bond wires at the operating point, so the feed does
* not step at t = 0 and ring for tens of periods. The clock chains reach
* their full current at once at ff_cold, but only after about a quarter of
* a period at tt and 0.38 period at ss_hot, so Ipre stays on that long.
* VDD tells the corners apart, so the level and the length of Ipre are
* lines in VDD through the three corners (0.12 period at ff_cold).
.param ipre = {23.15m + 27.6m*(vdd - 1.2)}
.param tpre = {(0.25 + 1.06*(1.2 - vdd))*period}
Ipre  drv_core vss_core PULSE({ipre} 0 {tpre} {edge} {edge} 1 2)

* ----------------------------- core -------------------------------
Xdut lo_p lo_n sign
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ out pa_core drv_core vss_core scpa_core

* ---------------------------- network -----------------------------
* L match from 50 ohm down to R_l = 10 ohm for C_total = 31 x 189.95 fF,
* from sailet.scpa.network.match with the 0.25 nH VSS bond taken from
* the series coil. The shunt capacitor is four cap_cmim of 2.65 pF in all.
.param lcoil = 1.8231n
Xcoil out load inductor_q15 l={lcoil}
Xshunt1 load 0 cap_cmim w=20.97u l=20.97u
Xshunt2 load 0 cap_cmim w=20.97u l=20.97u
Xshunt3 load 0 cap_cmim w=20.97u l=20.97u
Xshunt4 load 0 cap_cmim w=20.97u l=20.97u
Rload load 0 50

* ---------------------------- analysis ----------------------------
.options klu
.tran 5p {131*period} 0 5p

.control
run
set numdgt=12
wrdata codes.txt v(load) i(vpa) i(vdrv) v(pa_core) v(drv_core) v(vss_core)
echo v(load) > codes.txt.names
echo i(vpa) >> codes.txt.names
echo i(vdrv) >> codes.txt.names
echo v(pa_core) >> codes.txt.names
echo v(drv_core) >> codes.txt.names
echo v(vss_core) >> codes.txt.names
.endc

.end
