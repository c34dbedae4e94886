==================================
SCPA output stage, the beta study
==================================

1 Design
========

The output stage of the SCPA core is sized by the linear model of switching
output stage efficiency of the thesis "Analysis and Design of a
Transmitter for Wireless Communications in CMOS Technology", section
3.2.1. The model reduces the stage to one technology figure, beta, which
sets the best load over on-resistance (alpha_max) and the best drain
efficiency (eta_max). ``sailet/scpa/efficiency.py`` codes its equations
(3.17), (3.23), (3.24), (3.28), (3.30) and (3.31). Its tests hold the
thesis's own points: beta of 0.0359 and 0.0841 from the 2.4 GHz and 5 GHz
stages of its Figure 3.10, alpha_max of 5.44 at beta = 0.035 and 3.63 at
beta = 0.082 (the thesis prints 5.43 and 3.6), and eta_max of 72.8 % by
(3.31) at beta = 0.035.

This study measures beta for SG13G2 on the extracted ``scpa_unit`` and
checks the model against ngspice load sweeps of the same unit. At code 31
every unit is identical, so one unit with its 1/31 share of the load stands
for the 31-unit stage, as in the ``unit`` bench.

2 Measurements
==============

The ``beta_study`` bench of ``signoff/scpa.toml`` holds fifteen instances of
the extracted unit in one transient of ten LO periods, each with its own
``vdd_pa`` source. Its post script ``sailet/scpa/study.py`` turns the
printed figures into the study's figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Instance and method
   * - R_on0
     - unit switching into 310 ohm behind a lossless coil that resonates the
       190 fF unit capacitor. The one-period DFT of the bottom-plate voltage
       gives V_b1, and R_on0 = R (V_f / V_b1 - 1) with V_f = (2/pi) VDD.
   * - C_p0
     - unit switching with its top plate open. C_p0 is the ``vdd_pa`` power
       over f VDD^2, so it holds the short-circuit loss too, as the
       thesis's P_switch does.
   * - static resistance
     - unit with its bit low. A 200 uA sine at 2.4 GHz flows into the top
       plate, and the in-phase part of the top-plate voltage over the
       current is the resistance.
   * - lossless sweep
     - nine units with shares of 100 to 900 ohm behind lossless resonating
       coils. Drain efficiency is the load power over the ``vdd_pa`` power.
       The peak is the greatest point refined by a parabola through its
       neighbours.
   * - Q = 15 sweep
     - three units with the share of R_l = 7, 10 and 14 ohm, each behind
       the coil of the array's L match with Q = 15 and 31 times its
       series resistance.

The measurement code was checked against an ideal stage
(``tests/cases/ideal_stage.spice``): ideal switches with a known 51 ohm in
series and a known 58 fF on the bottom plate. R_on0, C_p0 and the static
resistance come back within 1 %, and the sweep lies within 3 % of
efficiency of (3.24) at every point.

The bench sets ngspice's KLU solver and a largest step of 2 ps. At tt it
was run once outside sign-off on the same extracted netlist with Sparse
1.3 and with a 1 ps step. Sparse gave the same figures to six digits and
took 218 s against 97 s. The 1 ps step moved R_on0 by 0.01 % and C_p0 by
0.04 %.

3 Figures
=========

The tables below are written by ``make study``. R_on0 is the switching
resistance of one unit, so the array's is R_on0 / 31 (1.65 ohm at tt, not
the 2.3 ohm of the plan's estimate).

.. include:: scpa_study_figures.rst

The plots give eta(alpha) by (3.24) as a line and the lossless sweep as
dots, one a corner.

.. image:: scpa_study_eta_tt.svg
.. image:: scpa_study_eta_ss_hot.svg
.. image:: scpa_study_eta_ff_cold.svg

4 Model against sweep
=====================

The sweep's efficiency is higher than the model's, and its best alpha is
higher too. At tt the sweep peaks at 74.1 % at alpha = 6.5, against 69.0 %
at alpha = 5.4 by (3.24). At ss_hot the gap is 10.9 points (73.0 against
62.1 %) and at ff_cold the sweep lies 0.6 points above the model at a
higher alpha. The thesis finds the same sign of error in its own check and
gives the reason: (3.14) charges the whole of C_p at every edge, while under
load part of the bottom-plate swing is carried by the load current. The gap
is largest at ss_hot, where R_on0 is largest (83 ohm). Why it grows with
R_on0 was not studied further. The model's beta is therefore a pessimistic
bound on the stage's loss, and the sweep, not the model, is the figure to
carry into the core's budget.

The Q = 15 sweep gives 11.85 dBm and 61.1 % at tt into R_l = 10 ohm, and
10.27 dBm and 60.4 % at ss_hot. These are above the hand figures of the
plan (11.5 dBm and 54 % at tt, 9.5 dBm and 44 % at ss_hot), because the
unit's R_on0 is lower than the plan's estimate and because the hand figures
rest on the linear model, which section 4 shows to be pessimistic. The
open-load switching power of the 31 units, 31 f C_p0 VDD^2, is 6.2 mW at
tt, close to the plan's 5.9 mW. Neither figure holds the supply bond wires,
the decoupling or the drivers' supply, which the codes bench of the core
will add.

5 Switching and static resistance
=================================

The linearity budget of the plan holds the ratio of switching to static
resistance within 1.1. It is met at tt (1.017) and at ff_cold (0.867) and
missed at ss_hot (1.161), where the row ``study_ron_ratio`` of
``signoff/scpa.toml`` stays a stretch row. By the phasor model
(``sailet/scpa/phasor.py``), with this study's resistances and the Q = 15
network, the ratio at ss_hot gives 0.135 LSB of INL and 2.0 degrees of
AM-PM, against 0.013 LSB and 0.13 degrees at tt. The unit is not resized
here.

6 Phasor model against the transient
====================================

``make study`` also runs 31 extracted units, each its own instance, in one
transient with the Q = 15 L match, at codes 1, 15 and 31 at tt and ss_hot
(``sailet/scpa/phasor_check.py``). The supplies are ideal. The last table of
section 3 gives the amplitude of codes 1 and 15 relative to code 31, scaled
by 31, and their phase from code 31, against the phasor model with the
same corner's R_on0, static resistance and unit capacitor.

The same transient with the ideal stage of section 2 in place of the
extracted unit gives the model's amplitudes within 0.1 % and its phases
within 0.01 degree (``tests/test_study_report.py``), so the method itself
turns no phase.

With the extracted unit, the model predicts the amplitudes within 2 % at
code 1 and 0.5 % at code 15
at tt (4 % and 2 % at ss_hot), but it misses the phase. The transient turns
code 1 by -13.0 degrees from code 31 at tt and by -25.8 degrees at ss_hot,
and code 15 by about half as much, so the AM-PM of the stage grows with the
number of parked units. The model gives -0.13 and -2.0 degrees. A
resistance in series with each unit capacitor cannot turn the phase that
far (omega C_u R_on0 is 0.15 rad at tt), so the on units do not behave as a
fixed source behind a resistance. A likely cause, not checked here, is that
the current at each switching instant changes with the code (mostly the
charging current of the parked units' capacitors at low codes, the load
current at code 31), and with it the instant at which the bottom plate
crosses. The AM-PM row of the core (5 degrees, stretch) is at risk from
this, and the codes bench of the core must measure it. The phasor model
remains a fair tool for the amplitude.

Two more runs of ``python -m sailet.scpa.phasor_check`` at tt, made once
outside ``make study``, used netlists rendered from ``ScpaUnit`` in place of
the extracted unit. The schematic unit turned code 1 by -13.9 degrees from
code 31, so the effect is in the circuit and not in the extraction. With
both drivers doubled in width and fingers it turned code 1 by -12.1
degrees, so faster output-gate edges move it little.

7 Run time
==========

In ``make test`` the study is the ``beta_study`` bench of sign-off, run at
the three corners side by side: 94 s of wall time and 4.5 core-minutes in
``signoff sim signoff/scpa.toml beta_study --samples 0``. One transient of
31 extracted units over ten periods took 162 s on one core at tt.
