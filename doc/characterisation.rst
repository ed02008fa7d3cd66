Characterisation of the gated cells
===================================

``python3 -m anquo.characterise`` writes lib/anquo_tt_1p20V_25C.lib and
lib/anquo_ss_1p08V_125C.lib from the netlists that ``signoff extract`` writes, and
``python3 -m anquo.verilog`` writes each cell's Verilog model from the typical Liberty. The
characteriser covers part of the plan so far. The rest of this page states the rules that the
remaining parts and the studies must follow for SLEEP, each from a case of the second review in
doc/design_review.rst, and each stays on signoff/pending until the part that keeps it is built.

What the Liberty holds
----------------------

.. list-table::
   :header-rows: 1

   * - Table
     - Index
     - Method
   * - CLK to Q, and SLEEP to Q of ANQ_GDFF_1, delay and transition of both edges
     - 5 input slews (18.6 ps to 2.51 ns) by 5 loads (1 to 300 fF)
     - one transient a point, all points of a table in one ngspice process
   * - setup and hold of D against the falling CLK, D rising and falling
     - 3 D slews by 3 CLK slews (18.6 ps to 2.51 ns)
     - bisection to 1 ps, every point in each run of one ngspice process, at most 14 runs
   * - pin capacitance
     - one point
     - charge over swing, the mean of a rise and a fall, at a 96.6 ps slew

The inputs are straight ramps, and delays and slews use 50 % and 20 to 80 % of VDD, as in the
kit's Liberty. A setup or hold holds where the cell stores the right bit and its clock-to-Q is at
most 0.5 % longer than with D 1.5 ns from the edge, which leaves room under the 1 % push-out that
signoff's arcs check allows at the limit. The hold of ANQ_TGFF_1 with D falling grows slowly with
push-out: at 0.5 % its limit came 43 % above where signoff finds the cell still working with
under 1 % (169.8 against 118.9 ps at tt, at slews of 516 ps on CLK and 18.6 ps on D), which that
check refuses as too much, and 0.8 % moved it only to 163.1 ps. That item stays on
signoff/pending. Each search starts from a bracket of -0.5 to 1.0 ns for a
setup and -1.0 to 1.0 ns for a hold, widened by half the D ramp, and the build stops with the cell,
corner, kind and point named where the upper end does not hold, the lower end holds, or the
bracket does not close.

The SLEEP constraints, the minimum pulse widths, internal power and leakage are not characterised
yet. The DC points of a cell holding a 0 on S, or a closed master with D reversed, do not hold
their states by themselves, so leakage needs the clamp release of the retention testbench.

SLEEP constraints
-----------------

You search each constraint by bisection, take the worse of a stored 0 and a stored 1, and write it
to Liberty and to the Verilog model as the table shows.

.. list-table::
   :header-rows: 1

   * - Edge of SLEEP
     - Against
     - Liberty group
     - Verilog
     - Criterion
   * - rising
     - falling CLK
     - setup_falling, rise_constraint
     - ``$setuphold(negedge CLK, posedge SLEEP, ...)``
     - D opposite to Q is not captured, and S and Q stay within 10 % of VDD of their held levels
   * - rising
     - falling CLK
     - hold_falling, rise_constraint
     - ``$setuphold(negedge CLK, posedge SLEEP, ...)``
     - D is captured within a 10 % clock-to-Q push-out
   * - falling
     - rising CLK
     - hold_rising, fall_constraint
     - ``$hold(posedge CLK, negedge SLEEP, ...)``
     - D opposite to Q is not captured, and S and Q stay within 10 % of VDD of their held levels
   * - falling
     - falling CLK
     - setup_falling, fall_constraint
     - ``$setup(negedge SLEEP, negedge CLK, ...)``
     - D is captured by the CLK edge within a 10 % clock-to-Q push-out

The last row is case S1. A wake after the CLK fall moves the capture to the SLEEP edge, so D that
changes after its hold time against CLK is stored, and Q comes late. The late-wake mode of
benches/sizing/run.py shows this on the schematic at tt. The plan's section The gated flip-flop
calls this order no race, so the plan and its Verilog limits change with this row.

The 10 % bound on S and Q in the first and third rows is case S2. Without it a limit can sit where
S nearly reaches the trip point.

Studies
-------

The Monte Carlo study also runs capture and retention at the SLEEP limits of the first and third
rows (case S2).

The clock-stop study stores a 0 and a 1, lets D arrive at the setup limit of that corner and
reverse at its hold limit, then holds CLK low and reports the shorter time before Q is lost
(case S3). A run with D held steady never discharges M and would overstate the time.

The rising-edge race
--------------------

At the CLK rise the master opens while the slave closes. A D reversed in the low phase waits in
DB, so it reaches N through the master as soon as GCKB falls, and the slave's pmos passes it on to
S until GCK has risen. ``python3 -m anquo.race`` reverses D from 1 ns to 0 ns before the CLK rise,
for a stored 0 and a stored 1, and compares S with that of a cell holding the same bit with D
held, until the next CLK fall. A stored 0 rises on S after the slave closes in both cells, to
where the feedback pmos holds it, so only the difference between them is the race.

These are the largest departures of S on the extracted cell, from
``python3 -m anquo.race --extracted build/extracted/ANQ_GDFF_1.spice`` at all four corners. Q
moved by at most 0.2 mV in every case, so no bit was lost. A stored 0 still departs by more than
the 10 % of VDD that the SLEEP limits keep (case S2), by 13 to 19 mV, and the study stays open on
signoff/pending. On the schematic the largest departure is 12.6 mV, and tests/test_race.py keeps
the schematic within the bound at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stored 0 (mV)
     - Stored 1 (mV)
     - 10 % of VDD (mV)
     - Stored 0, first drawing (mV)
     - Stored 1, first drawing (mV)
   * - tt
     - 135.5
     - 96.1
     - 120
     - 161.6
     - 113.9
   * - ss
     - 121.2
     - 86.4
     - 108
     - 144.1
     - 102.4
   * - fs_hot
     - 121.3
     - 87.6
     - 108
     - 144.5
     - 105.1
   * - ff_hot
     - 150.6
     - 108.4
     - 132
     - 178.4
     - 137.8

The departure does not depend on when D reversed within the low phase, since DB has settled in
every case. GCK rises 62.7 ps behind GCKB at tt on the extracted cell (doc/clock_path.rst), and a
faster GCK or a slower master output would shorten the race, at a cost in clock-to-Q, which has
0.7 % of margin at ss.
