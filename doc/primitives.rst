=================
Sailet primitives
=================

1 Design
========

The primitive library holds the matched devices from which the bias block
and the SCPA drivers are built. Each primitive is generated at two sizes,
each size its own cell in ``signoff/primitives.toml``: the lv MOS mirrors
and pairs, the npn13G2 pairs, the rppd strings, the cap_cmim arrays and the
two guard rings.

Every MOS primitive is one row of units. A unit is one sg13_lv_nmos or
sg13_lv_pmos of two fingers from the kit's Magic generator, with its drain
in the middle and a source strip at each end. All units of a cell have the
same finger width and length, so that a device is a whole number of units
and the ratios are set by count alone. The row carries a dummy unit at each
end, whose gate, source and drain are tied to the rail, so that every
active finger has a poly neighbour of the same pitch. The order of the units
is common-centroid. The NMOS cells sit in a closed ptap ring, which is the
bulk. The PMOS cells sit in one nwell with a closed ntap ring, which is the
bulk.

The drains (and the pair's source) run along the row on Metal2 straps, one
strap for each net, with one via on every strip of that net. Straps 0.6 um
wide or more are doubled on Metal3. In a mirror the sources drop on Metal1
to a rail over the ring's bottom bar, stacked from Metal1 to Metal4, with
the rail's port on Metal4. The mirror's gates are joined by one Metal1 bar
along the row, and the input's strap is the top one, so that its rise to
the gate crosses no other strap. A pair takes each gate up to its own
Metal3 bus above the row.

2 Cells
=======

The cells below are the sizes that sign-off holds. Finger widths and
lengths are drawn values. The design current is the one at which the
``mos_match`` and ``mos_match_small`` benches run each cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Finger W / L
     - Unit order
     - Devices
     - Design current
     - Size
   * - ``nmos_mirror_small``
     - 2 um / 1 um
     - ``dABBAd``
     - in 8/1, out1 8/1
     - 20 uA
     - 25.3 by 6.9 um
   * - ``nmos_mirror_large``
     - 8 um / 0.5 um
     - ``dCDBEBEEDDCCBABCCDDEEBEBDCd``
     - in 16/0.5, out1 to out4 96/0.5 each
     - 167 uA in, 1 mA an output
     - 69.9 by 14.7 um
   * - ``pmos_mirror_small``
     - 2 um / 1 um
     - ``dABBAd``
     - in 8/1, out1 8/1
     - 20 uA
     - 25.7 by 7.3 um
   * - ``pmos_mirror_large``
     - 4 um / 1 um
     - ``dABCCBAd``
     - in 16/1, out1 and out2 16/1 each
     - 20 uA
     - 32.5 by 9.3 um
   * - ``nmos_pair_small``
     - 2 um / 0.5 um
     - ``dABBAd``
     - 8/0.5 each side
     - 40 uA tail
     - 19.3 by 7.3 um
   * - ``nmos_pair_large``
     - 5 um / 0.5 um
     - ``dABBAABBAd``
     - 40/0.5 each side
     - 200 uA tail
     - 29.0 by 10.3 um
   * - ``pmos_pair_small``
     - 2 um / 0.5 um
     - ``dABBAd``
     - 8/0.5 each side
     - 40 uA tail
     - 19.7 by 7.7 um
   * - ``pmos_pair_large``
     - 5 um / 0.5 um
     - ``dABBAABBAd``
     - 40/0.5 each side
     - 200 uA tail
     - 29.4 by 10.7 um
   * - ``substrate_ring_small``
     - none
     - none
     - ptap ring, 10 by 10 um inside
     - none
     - 11.6 by 11.6 um
   * - ``substrate_ring_large``
     - none
     - none
     - ptap ring, 60 by 20 um inside
     - none
     - 61.6 by 21.6 um

In the unit order, ``d`` is a dummy, ``A`` the mirror's input or the pair's
first side, and ``B`` onwards the outputs or the pair's second side.

The large NMOS mirror is the tail bank of the bias block: one input unit and
four outputs of six units, 1 mA each at a ratio of 6. The input sits in the
middle. Each output holds three mirrored pairs of positions about it, chosen
so that the sums of the squared distances of the four outputs lie within
6 % of each other, because the rail's drop grows with the square of the
distance from the ``vss`` label. The large PMOS mirror is the reference
mirror, with an input and two outputs at 20 uA. The rail of the large NMOS
mirror is 3 um tall, that of the other mirrors 1.2 um, and the straps of the
large NMOS mirror are 0.8 um wide for their 1 mA.

3 Ports
=======

The ports of each cell are listed below in the order of its subcircuit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Layers
   * - mirrors
     - ``in``, ``out1`` to ``outk``, ``vss`` (NMOS) or ``vdd`` (PMOS)
     - drains on Metal2 at the left end of their straps, the rail on Metal4
       in the middle of the rail stack
   * - pairs
     - ``d1``, ``d2``, ``g1``, ``g2``, ``s``, ``vss`` (NMOS) or ``vdd`` (PMOS)
     - ``d1`` and ``g1`` at the left, ``d2`` and ``g2`` at the right, ``s``
       in the middle of its strap, the ring on Metal1 along the bottom bar
   * - rings
     - ``sub``
     - Metal1 along the bottom bar

4 Figures
=========

The binding rows of the specification are the systematic errors of the
large cells after extraction with resistance and capacitance, at the three
corners. The mirror error is the output current over the input current
times the ratio, less one, with every output held at the input's voltage.
Where a mirror has more than one output, the figure is the signed error of
the output farthest from its ratio. The pair offset is the voltage of
``g2`` less that of ``g1`` at which the drain currents are equal, with the
drains held at fixed voltages (NMOS 0.3 V below VDD, PMOS 0.3 V). The
project holds the small cells to the same bars in rows of its own. The sigma
rows are stretch rows over 20 mismatch samples at tt.

The figures below are from ``signoff run signoff/primitives.toml`` on
commit bf9c423, on the cells extracted with resistance and capacitance.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - large NMOS mirror (``nmos_mirror_error``)
     - -1 to 1 %
     - -0.162 %
     - -0.133 %
     - -0.189 %
   * - large PMOS mirror (``pmos_mirror_error``)
     - -1 to 1 %
     - 0.006 %
     - 0.005 %
     - 0.006 %
   * - large NMOS pair (``nmos_pair_error``)
     - -1 to 1 mV
     - 0.024 mV
     - 0.025 mV
     - 0.024 mV
   * - large PMOS pair (``pmos_pair_error``)
     - -1 to 1 mV
     - -0.024 mV
     - -0.025 mV
     - -0.024 mV
   * - small NMOS mirror (``nmos_mirror_small_error``, own)
     - -1 to 1 %
     - 0.002 %
     - 0.002 %
     - 0.003 %
   * - small PMOS mirror (``pmos_mirror_small_error``, own)
     - -1 to 1 %
     - 0.001 %
     - 0.001 %
     - 0.002 %
   * - small NMOS pair (``nmos_pair_small_error``, own)
     - -1 to 1 mV
     - -0.009 mV
     - -0.009 mV
     - -0.009 mV
   * - small PMOS pair (``pmos_pair_small_error``, own)
     - -1 to 1 mV
     - 0.010 mV
     - 0.010 mV
     - 0.010 mV

The sigma rows of the same run, over 20 mismatch samples at tt, are given
below. They are stretch rows and gate nothing.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sigma
   * - ``nmos_mirror_large``
     - 1.66 %
   * - ``pmos_mirror_large``
     - 0.94 %
   * - ``nmos_pair_large``
     - 1.11 mV
   * - ``pmos_pair_large``
     - 0.86 mV
   * - ``nmos_mirror_small``
     - 2.91 %
   * - ``pmos_mirror_small``
     - 0.74 %
   * - ``nmos_pair_small``
     - 3.21 mV
   * - ``pmos_pair_small``
     - 1.72 mV

The large NMOS mirror is the only cell whose systematic error is a visible
share of its limit. At tt its four outputs give -0.147, -0.130, -0.145 and
-0.162 %, all of one sign, while its schematic gives -0.0001 %. The error is
IR drop, in the rail that carries 6.2 mA to the ``vss`` port and in the
drain straps. With the
port on Metal1 at the middle of the ring's bottom bar, ``make test`` on
commit c606e29 gave -0.452, -0.357 and -0.537 % at the three corners. Two
runs of that tt deck outside sign-off, one with every resistance of the
``vss`` net of the extracted netlist set to 1 uohm and one with those of
the drain nets, moved the worst output to -0.089 % and to -0.369 %. So the source drop
carried about 0.36 % and the drain drop (through channel-length modulation)
about 0.08 %. The port now sits on Metal4 at the middle of the rail stack,
which carries the current along the row, and the block that uses the mirror
must feed ``vss`` there. A source connection of equal resistance from every
unit to the port would remove most of the rest, and was not drawn.

The sigma of the large NMOS mirror is set by its single input unit
(16/0.5 um), against six units in each output. The small NMOS mirror and
pair run at 20 uA a device, near weak inversion, which is the likely reason
that their mismatch is larger than that of the PMOS cells of the same area.
It was not studied further.

The mirror figure was checked against a calculation from the currents that
the same run printed. At tt the bench printed 166.667 uA at the input and
998.381 uA at ``out4``, and 998.381 / (6 x 166.667) - 1 is -0.162 %, the
printed figure. ``tests/test_mos_match.py`` runs the deck on ideal cells of
known error, with the worst output in each position and of either sign,
either side of the limits, with an offset outside the sweep (no figure) and
with the cells missing (no figure).

5 Substrate ring
================

``substrate_ring`` is a closed ptap ring 0.8 um wide on Metal1, with the
tap diffusion and a row of contacts under it. The MOS generators draw the
same ring around their rows, ptap for NMOS and ntap in the nwell for PMOS.

The ring holds no device, and signoff's lvs refuses a schematic without
one. The ring-only cells therefore stay open in ``signoff/pending`` as a
tool row, and ``make`` runs ``python -m sailet.checks.taps`` on them in its
place. The check reads the GDS and fails a ring whose Metal1 or tap
diffusion is not one closed loop, a bar without a contact, and a ``sub``
label that is missing or off the ring.

6 HBT pair and buried ring
==========================

``npn_pair`` holds two npn13G2 of equal Nx side by side, the second
mirrored about the line between them, inside one ptap ring (``sub``) and,
outside that, one buried-layer ring (``iso``). The buried ring is an nBuLay
loop 1.6 um wide under an nwell loop of the same shape, with a 1 um ntap
and Metal1 along it. It collects carriers injected into the substrate near
the pair, and the block that uses the pair is meant to tie it to its
highest supply. ``buried_ring`` is the same loop as a cell of its own.

Magic's npn13G2 generator writes GDS that the kit's DRC deck refuses, so
each HBT is placed from the kit's SG13_dev PCell through ``klayout.db``
into ``build/pcells/NAME.gds``, flattened into one cell, and read into
Magic after ``gds readonly true``. The writer takes the pin boxes (C and B
on Metal1, E on Metal2) from that GDS. The collectors leave upwards and the
bases downwards on Metal2 across both rings, and each emitter leaves on
Metal3 towards its own side, so that the two halves are mirror images.
The emitter's Metal2 is wider than 0.39 um, so the Metal2 of each via
strip keeps 0.24 um from it (Mn.e): at Nx = 1 the collector's strip sits
0.01 um above its pin's middle and the base's 0.015 um below, each cut
still over its pin's Metal1, and at Nx = 4 the base's strip sits 0.015 um
below. The writer refuses a pin too short to hold its cut that far off
its middle. The kit's KLayout deck, as run here by signoff and on its own
with every table, finds no break of Mn.e, so ``tests/test_primitives.py``
measures the Metal2 gaps on the GDS of both pairs.
``sailet/pcells.py`` holds the one list of cells built this way, given
below.

.. list-table::
   :header-rows: 1

   * - Entry
     - PCell of SG13_dev
     - Parameters
     - Used by
   * - ``npn13g2_nx1``
     - npn13G2
     - Nx = 1
     - ``npn_pair_small``
   * - ``npn13g2_nx4``
     - npn13G2
     - Nx = 4
     - ``npn_pair_large``

The cells and their sizes are listed below. The ports of ``npn_pair`` are
``c1``, ``b1``, ``e1``, ``c2``, ``b2``, ``e2``, ``sub`` and ``iso``, in that
order. The plan's port list has no ``iso``. It was added because the
buried ring must be tied to a supply from outside the cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Design current
     - Size
   * - ``npn_pair_small``
     - two npn13G2, Nx = 1
     - 100 uA each
     - 21.4 by 15.1 um
   * - ``npn_pair_large``
     - two npn13G2, Nx = 4 (the CML pair of the LO buffer)
     - 500 uA each
     - 32.5 by 15.1 um
   * - ``buried_ring_small``
     - nBuLay ring, 10 by 10 um inside
     - none
     - 13.2 by 13.2 um
   * - ``buried_ring_large``
     - nBuLay ring, 30 by 16 um inside
     - none
     - 33.2 by 19.2 um

The ``npn_match`` bench forces each collector current from a source and
makes each base follow its collector, so that VCB is zero, with the
emitters, ``sub`` and ``iso`` at their rails. The figure is the VBE of the
first device less that of the second. The figures below are from
``signoff run signoff/primitives.toml`` on commit 72c23e3.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - large pair (``npn_pair_error``)
     - -1 to 1 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
   * - small pair (``npn_pair_small_error``, own)
     - -1 to 1 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
   * - large pair, sigma of 20 samples at tt (``npn_pair_sigma``, stretch)
     - none
     - 3.96 mV
     - not run
     - not run
   * - small pair, sigma of 20 samples at tt (own, stretch)
     - none
     - 4.26 mV
     - not run
     - not run

The systematic figures are zero to within 1e-9 mV because signoff's
extraction gives the wires of an npn13G2 no resistance. The row therefore
sees the devices and their connection, but not an IR drop in the emitter
path. At 500 uA, 2 ohm of difference between the two emitter paths would
be 1 mV, so the two emitter routes are drawn as mirror images. Their
resistance has not been extracted or computed.

``make`` runs ``python -m sailet.checks.rings`` on every ``npn_pair`` (and,
once built, every ``cmim_array``) GDS. It fails a cell whose contacted
ptap ring (Activ, pSD, Metal1 and contacts) or, for the pair, whose nBuLay
ring with its ntap is missing, open, or does not hold every device in its
hole. The PCell's own Activ loop, which carries no contact, does not count
as a ring. The fault entry ``npn_ring_deleted_check`` draws
``npn_pair_large`` without its ptap ring, and the check prints
``FAIL npn_pair_large: substrate ring missing``. The same patch fails
lvs (entry ``npn_ring_deleted_lvs``), because ``sub`` then reaches neither
device. Both entries were caught in the run above.

The buried-ring cells hold no device either, so they stay open in
``signoff/pending`` as a tool row, and ``make`` runs
``python -m sailet.checks.taps --tap ntap --port iso --buried`` on them,
which fails an nBuLay or ntap loop that is not closed, a bar without a
contact and an ``iso`` label that is missing or off the ring.

7 rppd string
=============

``rppd_string`` is a row of equal rppd segments joined in series,
alternately at the top and at the bottom, with a tap ``t0`` to ``tN`` at
each end and joint. A dummy segment at each end of the row has both heads
tied to the ring, and the whole row sits in a ptap ring (``sub``). Each
segment is placed from Magic's rppd generator with ``bar 0`` and no guard
ring of its own. The ports are ``t0`` to ``tN`` and ``sub``, all on Metal1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Segments
     - Segment W / L
     - Size
   * - ``rppd_string_small``
     - 4 and 2 dummies
     - 1 um / 4 um
     - 14.6 by 8.9 um
   * - ``rppd_string_large``
     - 8 and 2 dummies
     - 2 um / 8 um
     - 32.6 by 12.9 um

Magic writes rppd without the EXTBlock layer (111/0), without which the
kit's extraction finds no resistor. The Makefile step ``extblock`` runs
``python -m sailet.fixups.extblock`` on every rppd string after Magic has
written it. It draws over each rppd body the box around the body's pSD and
SalBlock, which is the box that the kit's own rppd PCell draws
(``tests/test_primitives.py`` compares the two), and fails when a body is
left uncovered, when a GDS holds no rppd body, and on a missing or garbled
file. The test of the step builds a string with Magic and finds all six
bodies uncovered before the step and none after it.

The ``rppd_match`` bench holds each string across the supply from ``t0`` to
its last tap and takes the error of the middle tap against half the string
voltage, signed. The figures below are from ``signoff run
signoff/primitives.toml`` on the working tree that became commit
726775e.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - large string (``rppd_string_error``)
     - -0.5 to 0.5 %
     - -0.0001 %
     - -0.0001 %
     - -0.0001 %
   * - small string (``rppd_string_small_error``, own)
     - -0.5 to 0.5 %
     - -0.0001 %
     - -0.0001 %
     - -0.0001 %
   * - large string, sigma of 20 samples at tt (stretch)
     - none
     - 0.14 %
     - not run
     - not run
   * - small string, sigma of 20 samples at tt (own, stretch)
     - none
     - 0.38 %
     - not run
     - not run

Both strings together drew 413.1 uA from 1.2 V at tt. The 260 ohm sheet of
Magic's generator gives 1040 ohm a segment, 8.32 kohm and 4.16 kohm for the
two strings, and 432.7 uA. The run is 4.5 % lower. The contact heads and
the model's width offset are the likely causes. They were not separated,
because no figure of the specification rests on the current.

8 cap_cmim array
================

``cmim_array`` holds unit cap_cmim in rows. Each core row belongs to
capacitor A or B, in the common-centroid order ``ABBA``, and a ring of
dummy units surrounds the core. The unit side, the row order and the number
of core columns are parameters of ``CmimArray``. In each core row the
Metal5 bottom plates and the TopMetal1 top plates of its units are joined
across the gaps. The top plates of A and of B are taken up to a TopMetal2
strap each, over the first and the last core column, and the bottom plates
down to a Metal4 strap each, in the first and the last gap between
columns. The dummy ring's plates are joined into one Metal5 loop and one
TopMetal1 loop and tied to the ptap ring at one place, so every dummy
unit is a shorted capacitor on ``sub``. The ports are ``a_top`` and
``b_top`` on TopMetal2 at the top edge, ``a_bot`` and ``b_bot`` on Metal4 at
the bottom edge, and ``sub`` on Metal1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit side
     - Core
     - Units of A, B, dummy
     - Size
   * - ``cmim_array_small``
     - 4 um
     - 4 rows by 2 columns
     - 4, 4, 16
     - 29.2 by 44.8 um
   * - ``cmim_array_large``
     - 6 um
     - 4 rows by 4 columns
     - 8, 8, 20
     - 54.8 by 56.8 um

The ``cmim_match`` bench ramps each top plate by VDD over 1 us in turn,
with the other top plate still, and reads the current out of the bottom
plate, which is the capacitance times the slope. The figure is C(A) over
C(B), less one, in %. The figures below come from the same run as those of
section 7.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - large array (``cmim_array_error``)
     - -1 to 1 %
     - -0.054 %
     - -0.049 %
     - -0.060 %
   * - small array (``cmim_array_small_error``, own)
     - -1 to 1 %
     - -0.083 %
     - -0.076 %
     - -0.092 %
   * - large array, sigma of 20 samples at tt (stretch)
     - none
     - 0.085 %
     - not run
     - not run
   * - small array, sigma of 20 samples at tt (own, stretch)
     - none
     - 0.19 %
     - not run
     - not run

The capacitance that the bench printed was compared with a calculation from
the values of the kit's ngspice model of cap_cmim, 1.5 fF/um2 and 0.04 fF/um
of perimeter. A 6 um unit is 54.96 fF, so the eight units of A in the large
array are 439.7 fF at tt, 483.6 fF at ss_hot and 395.7 fF at ff_cold, where the
corners scale the model by 1.1 and 0.9. The bench printed 446.8, 490.2 and
403.5 fF, 1.6 to 2.0 % more. The extracted wiring between the two plates'
nets would explain the excess, and it was not separated further. The small array's A (four 4 um units, 98.6 fF) printed
100.6 fF at tt. Magic's generator assumes 0.19 fF/um of perimeter, which
would give 469 fF for the large A.

The fault entry ``cmim_top_short`` joins the TopMetal2 straps of A and B in
``cmim_array_large`` with a bar above the array, and lvs fails on it. It was
caught in the run above. ``python -m sailet.checks.rings`` covers both array
sizes in ``make``.
