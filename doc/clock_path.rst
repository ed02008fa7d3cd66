The clock path of ANQ_GDFF_1
============================

This page describes how ANQ_GDFF_1 stops its clock while asleep and how its clock path is sized.
It gives the figures of the change against the first drawing. The power and delay figures of the
signoff benches are on the power page (doc/power.rst).

The clock input stage
---------------------

The first drawing kept the clock input inverter (MN1, MP1) switching CKB on every CLK edge while
the cell was asleep. Of the 0.73 uW that the asleep cell drew from VDD at 100 MHz, C V^2 f puts
0.72 uW in CKB. The cell now has an nmos footer, MN14, between the source of MN1 and VSS, with its
gate on SLEEPB. While SLEEP is asserted the footer is off, MP1 charges CKB high at the first CLK
low, and CKB then stays high, so that only the CLK pin still switches. The footer costs nothing on
the capturing edge, where CKB rises through MP1. A pmos header on SLEEP would sit in that pull-up
and cost clock-to-Q (design review, finding R15).

At a wake the footer and the gating network open together while CKB floats high, so CKB shares its
charge with GCKB. The wake and sleep testbench bounds this glitch.

Sizes
-----

The cell has 30 devices, one more than the first drawing. The sizes come from the clock mode of
benches/sizing/run.py, which ran every variant of benches/sizing/clock_variants.txt on the
schematic with the wire capacitance of the first drawing. Its summary is
benches/sizing/clock_variants_report.txt, and the topology table gives the reason for each size.

.. list-table::
   :header-rows: 1

   * - Device
     - First drawing (um)
     - Now (um)
     - Reason
   * - MN1
     - 0.74
     - 0.42
     - makes only the non-capturing edge, and loads the CLK pin
   * - MP1
     - 1.00
     - 1.12
     - makes the capturing edge of CKB
   * - MN14
     - none
     - 0.74
     - footer, in series with MN1
   * - MN3A, MN3B
     - 0.37
     - 0.22
     - pass the falling GCKB, off the capture path
   * - MP5
     - 0.42
     - 0.90
     - keeps GCK from rising later behind GCKB than before
   * - MP9A, MP9B
     - 0.50
     - 0.42
     - less load on GCK
   * - MP13
     - 1.00
     - 1.20
     - faster output for clock-to-Q
   * - MN2, MP2, MN4, MP4, MN6, MP6, MN7, MP7, MN11, MP11
     - 0.42
     - 0.30
     - cut to what their timing needs, which lowers the energy of D and SLEEP edges

ANQ_TGFF_1, the paper's baseline, has its clock input inverter sized in the same way (MN1 0.42 um,
MP1 1.12 um), so that the comparison stays fair. The footer and the other changes widened
ANQ_GDFF_1 from 39 to 42 sites.

Wake and sleep
--------------

``python3 -m anquo.wake`` simulates ANQ_GDFF_1 storing a 0 and a 1, with D reversed, and moves
SLEEP once: a wake in the high phase after a sleep, or a sleep in the high phase before a CLK fall
that it must gate. The edges start at five places across the part of the high phase that leaves
the SLEEP ramp clear of both CLK ramps. GCK must stay above 0.9 VDD, and S and Q within 10 % of
VDD of their levels just before the edge, until the next capture. A wake and a sleep in the
middle of the low phase are planted past the rule, and each must break the bounds.

These are the worst legal edges on the extracted cell, from
``python3 -m anquo.wake --extracted build/extracted/ANQ_GDFF_1.spice`` at all four corners, on the
first drawing and now. Every legal case keeps the bounds and every planted case breaks them, in
both runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest GCK, first drawing (V)
     - Lowest GCK, now (V)
     - Largest S change, first drawing (mV)
     - Largest S change, now (mV)
     - GCK bound (V)
     - S bound (mV)
   * - tt
     - 1.198
     - 1.193
     - 10.3
     - 25.6
     - 1.080
     - 120
   * - ss
     - 1.076
     - 1.067
     - 38.7
     - 69.3
     - 0.972
     - 108
   * - fs_hot
     - 1.077
     - 1.074
     - 24.2
     - 51.5
     - 0.972
     - 108
   * - ff_hot
     - 1.318
     - 1.314
     - 12.6
     - 18.3
     - 1.188
     - 132

Q moved by at most 0.1 mV in every legal case. On the schematic the same testbench passes at all
four corners, and CI runs it at tt and ss (tests/test_wake.py). That test also simulates one wake
from a separate deck, tests/cases/wake/single_wake.cir, and requires the same GCK, S and overlap
figures within 2 mV and 2 %.

Retention and the rising edge
-----------------------------

The stored-0 margin of the slave at fs_hot, from the DC operating point of the sizing testbenches
(``python3 benches/sizing/run.py verify``), is 249.6 mV now against 242.7 mV in the first drawing.
MN10 stays at 0.60 um for it, since 0.74 um lowered the threshold of the inverter that reads S and
the margin to 237.3 mV.

At the CLK rise the master's pmos opens as GCKB falls, and the slave's pmos closes only once GCK has
risen. The wake testbench measures that interval from GCKB falling through half VDD to GCK rising
through half VDD. It is shorter now at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, first drawing (ps)
     - Schematic, now (ps)
     - Extracted, first drawing (ps)
     - Extracted, now (ps)
   * - tt
     - 42.5
     - 39.2
     - 69.2
     - 62.7
   * - ss
     - 68.7
     - 66.1
     - 114.2
     - 107.6
   * - fs_hot
     - 57.7
     - 53.5
     - 94.5
     - 85.3
   * - ff_hot
     - 31.0
     - 23.7
     - 48.4
     - 38.2

How far a D reversed before the rise moves S is in doc/characterisation.rst, section The
rising-edge race. A stored 0 still departs by more than 10 % of VDD there, and signoff/pending
keeps that study open.
