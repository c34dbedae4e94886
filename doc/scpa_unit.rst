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
from three NAND2 gates and an inverter. A NAND2 combines the latched bit
with ``lo`` delayed by two inverters, so that the latch output settles before
the NAND2 can pass a pulse. Two tapered inverters drive the output inverter,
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
   * - LO inverter of the latch
     - 2.0 um / 1
     - 4.0 um / 1
   * - latch NAND2 gates a and b, each input
     - 2.0 um / 1
     - 2.0 um / 1
   * - latch NAND2 gate q, each input
     - 4.0 um / 1
     - 4.0 um / 1
   * - LO delay, first inverter
     - 2.0 um / 1
     - 4.0 um / 1
   * - LO delay, second inverter
     - 4.0 um / 2
     - 8.0 um / 2
   * - NAND2, each input
     - 4.0 um / 2
     - 4.0 um / 2
   * - first driver
     - 4.0 um / 2
     - 8.0 um / 2
   * - second driver
     - 10.0 um / 4
     - 28.0 um / 7
   * - output inverter
     - 15.0 um / 6
     - 45.0 um / 10

The unit capacitor is a cap_cmim of 11.2 um by 11.2 um, drawn over the
output stage. The kit's ngspice model gives it 190 fF (1.5 fF/um2 and
0.04 fF/um of perimeter). Magic's generator assumes 0.19 fF/um of
perimeter and labels it 197 fF. The drawn cell is
30.7 um by 13.9 um (427 um2).

The output current leaves the drain straps through a Metal2 riser that covers
every NMOS drain strip of the output inverter, and reaches the bottom plate
on Metal5 through via arrays. With a single 0.26 um riser and one via at each
level, the extracted unit drew 5 % less ``vdd_pa`` current than its schematic
in the ``unit`` bench at tt (0.722 mA against 0.760 mA). As drawn now it draws
0.768 mA, from ``signoff sim signoff/scpa.toml unit --corner tt`` on the
extracted netlist.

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

The figures below are from ``signoff run signoff/scpa.toml`` on the unit
extracted with resistance and capacitance, at the three corners of the
specification. Each run drives ``lo`` at 2.4 GHz with 20 ps edges and loads
``out`` with 310 ohm in series with the inductance that resonates the unit
capacitor, which is the unit's share of the 10 ohm array load.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - bottom-plate duty cycle (``unit_duty``)
     - 45 to 55 %
     - 51.0 %
     - 51.8 %
     - 50.0 %
   * - first pulse after a data rise midway through LO high (``unit_retime_first``)
     - at least 40 %
     - 50.3 %
     - 47.7 %
     - 49.9 %
   * - last pulse before a data fall midway through LO high (``unit_retime_last``)
     - at least 40 %
     - 49.5 %
     - 49.5 %
     - 49.2 %
   * - pulses for six periods of data high (``unit_retime_count``)
     - exactly 6
     - 6
     - 6
     - 6
   * - slower 10 to 90 % edge at the output gate (``unit_gate_edge``, stretch)
     - at most 80 ps
     - 53.9 ps
     - 79.4 ps
     - 39.7 ps
   * - LO rising to the bottom plate rising (``unit_delay``, stretch)
     - none
     - 175 ps
     - 264 ps
     - 121 ps

The output-gate edge at ss_hot is close to its stretch limit. Its effect on
the switching resistance of the output stage (Sailet architecture,
section 5.4) is measured by the beta study, which is not built yet.
