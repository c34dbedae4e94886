=========================
scpa_unit, SCPA unit cell
=========================

1 Design
========

``scpa_unit`` is one of the 31 thermometer units of the SCPA core. While its
data bit is high, it switches the bottom plate of its cap_cmim unit between
``vdd_pa`` and ``vss`` at the LO frequency. While the bit is low, the bottom
plate is held at ``vss``. The top plate is the common output ``out``
(Analysis and Design of a Transmitter for Wireless Communications in CMOS
Technology, sections 3.1.3 and 3.2.1).

The data bit passes a latch that is transparent while ``lo`` is low, built
from three NAND2 gates and the inverted LO. A NAND2 combines the latched bit
with ``lo`` delayed by two inverters, so that the latch output settles before
the NAND2 can pass a pulse. The first of the two is the latch's own LO
inverter. Two tapered inverters drive the output inverter,
whose drain is the bottom plate. Everything but the output inverter sits on
``vdd_drv``, so that the drain efficiency of the core counts only the output
stage. The output PMOS has an nwell of its own, tied to ``vdd_pa``.

2 Ports
=======

The ports are listed below in the order of the subcircuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - ``lo``
     - in
     - Metal3
     - LO clock, CMOS levels, 2.4 GHz
   * - ``d``
     - in
     - Metal3
     - thermometer bit of this unit
   * - ``out``
     - inout
     - TopMetal1
     - top plate of the unit capacitor
   * - ``vdd_pa``
     - supply
     - Metal1
     - output inverter and its nwell
   * - ``vdd_drv``
     - supply
     - Metal1
     - latch, NAND2, drivers and their nwell
   * - ``vss``
     - supply
     - Metal1
     - ground and substrate taps

3 Devices
=========

Every MOS is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um, placed from the
kit's Magic generator. The sizes below are the defaults of ``ScpaUnit`` in
``sailet/scpa/unit.py``.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS W / fingers
     - PMOS W / fingers
   * - LO inverter of the latch and the LO delay
     - 4.0 um / 1
     - 8.0 um / 1
   * - latch NAND2 gates a and b, each input
     - 2.0 um / 1
     - 2.0 um / 1
   * - latch NAND2 gate q, each input
     - 4.0 um / 1
     - 4.0 um / 1
   * - LO delay, second inverter
     - 4.0 um / 1
     - 8.0 um / 1
   * - NAND2, each input
     - 4.0 um / 1
     - 4.0 um / 1
   * - first driver
     - 4.0 um / 1
     - 8.0 um / 1
   * - second driver
     - 11.0 um / 1
     - 28.0 um / 2
   * - output inverter
     - 15.0 um / 1
     - 45.0 um / 4

The unit capacitor is a cap_cmim of 11.2 um by 11.2 um, drawn over the
output stage. The kit's ngspice model gives it 190 fF (1.5 fF/um2 and
0.04 fF/um of perimeter). Magic's generator assumes 0.19 fF/um of
perimeter and labels it 197 fF. The drawn cell is
26.65 um by 17.3 um (461 um2).

The unit extracts as 30 MOS. Magic keeps every finger as its own device,
and every device costs simulation time in the 31-unit core, so the stages
use few, wide fingers. The kit's PMOS model loses drive on fingers wider
than about 15 um (with W fixed at 45 um, the output PMOS was about 48 ohm
with 3 or more fingers, 61 ohm with 2 and 89 ohm with 1), so no finger is
wider than 15 um. Fingers over 8 um wide have their gates contacted at both
ends. The output stage and the second driver stand as NMOS and PMOS
columns from the ``vss`` rail to the top rail, and the output drains join
on a Metal3 band stacked up to the capacitor's Metal5 plate.

In the first layout the output current left the drain straps through a
single 0.26 um Metal2 riser with one via at each level, and the extracted
unit drew 5 % less ``vdd_pa`` current than its schematic in the ``unit``
bench at tt (0.722 mA against 0.760 mA). Every layout since joins the
drains on wide metal with via arrays.

4 Data timing
=============

The data bit may change at any time from the LO rising edge until the set-up
time before the next LO rising edge. A change at the rising edge or after it
is ignored until the next LO low phase. The set-up times below are the
latest data edge, sampled every 0.05 of a period, whose first pulse is
less than 1 % of a period shorter than its full length. They come from runs
of the ``unit_retime`` deck on the extracted unit with the data edge moved
across the LO low phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set-up time before LO rises
     - Data window in each 417 ps period
   * - tt
     - 104 ps
     - 313 ps
   * - ss_hot
     - 188 ps
     - 229 ps
   * - ff_cold
     - 63 ps
     - 354 ps

A data edge inside the set-up time can give one short pulse (30 % of a
period at ss_hot for an edge 125 ps before LO rises) or move the change to
the next period.

5 Figures
=========

The figures below are from ``signoff sim signoff/scpa.toml unit
unit_retime beta_study -j 2`` on the unit of commit 313b0e7 (the 30-MOS
layout), extracted with resistance and capacitance, at the three corners
of the specification. Each run drives ``lo`` at 2.4 GHz with 20 ps edges
and loads ``out`` with 310 ohm in series with the inductance that resonates
the unit capacitor, which is the unit's share of the 10 ohm array load.
The figures of the 59-MOS layout of commit 04a547b follow each one in
parentheses.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - bottom-plate duty cycle (``unit_duty``)
     - 45 to 55 %
     - 51.8 (51.0) %
     - 53.9 (51.8) %
     - 50.6 (50.0) %
   * - first pulse after a data rise midway through LO high (``unit_retime_first``)
     - at least 40 %
     - 51.0 (50.3) %
     - 48.4 (47.7) %
     - 50.4 (49.9) %
   * - last pulse before a data fall midway through LO high (``unit_retime_last``)
     - at least 40 %
     - 50.7 (49.5) %
     - 52.2 (49.5) %
     - 49.9 (49.2) %
   * - pulses for six periods of data high (``unit_retime_count``)
     - exactly 6
     - 6 (6)
     - 6 (6)
     - 6 (6)
   * - slower 10 to 90 % edge at the output gate (``unit_gate_edge``, stretch)
     - at most 80 ps
     - 54.7 (53.9) ps
     - 77.6 (79.4) ps
     - 41.0 (39.7) ps
   * - switching over static resistance (``study_ron_ratio``, stretch)
     - at most 1.1
     - 1.058 (1.017)
     - 1.245 (1.161)
     - 0.891 (0.867)
   * - beta of the output stage (``study_beta``, stretch)
     - none
     - 0.0388 (0.0350)
     - 0.0628 (0.0577)
     - 0.0289 (0.0252)
   * - drain efficiency into 10 ohm through the Q = 15 coil (``study_q15_eff``, stretch)
     - none
     - 59.9 (61.1) %
     - 59.0 (60.4) %
     - 59.0 (60.4) %

The second driver's NMOS went from 10 to 11 um with the fewer fingers,
because at 10 um the output-gate edge at ss_hot was 80.5 ps. The fewer
fingers cost the output stage some of its strength: beta rose by 9 to 15 %
and the efficiency of the Q = 15 sweep fell by 1.2 to 1.4 points. The
single output NMOS finger has its drain on the outer edge of its diffusion,
which adds about 2.25 um2 of drain junction, so C_p0 rose from 57.8 to
61.3 fF at tt, and the switching R_on0 rose from 51.1 to 53.5 ohm. The
resistance ratio is missed at ss_hot, as it was before. A 10-period
transient of the extracted unit (``python -m sailet.scpa.cost scpa_unit``
before it read the process's CPU time) took 2.1 s of ngspice's analysis
time against 3.5 s for the 59-MOS unit. The data timing of
section 4 was measured on an earlier layout and was not measured again.
