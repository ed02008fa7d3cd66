Characterisation of the gated cells
===================================

``python3 -m anquo.characterise`` writes lib/anquo_tt_1p20V_25C.lib and
lib/anquo_ss_1p08V_125C.lib from the netlists that ``signoff extract`` writes, together with the
SLEEP timing table doc/sleep_timing.csv. ``python3 -m anquo.verilog`` then writes each cell's
Verilog model from the typical Liberty.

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
     - bisection to 1 ps
   * - the three SLEEP constraints of ANQ_GDFF_1
     - 3 SLEEP slews by 3 CLK slews
     - bisection to 1 ps, the worse of a stored 0 and a stored 1
   * - minimum pulse width of CLK high and low
     - 3 CLK slews
     - bisection to 1 ps, the worse of a stored 0 and a stored 1
   * - pin capacitance
     - one point
     - charge over swing, the mean of a rise and a fall, at a 96.6 ps slew
   * - internal power of every input, by state (see below)
     - 5 input slews
     - supply energy of a rise and a fall, less leakage
   * - leakage
     - every state of the inputs and the stored bit
     - mean supply current of the held state

The inputs are straight ramps, and delays and slews use 50 % and 20 to 80 % of VDD, as in the
kit's Liberty. A constraint is measured between the 50 % points of the two pins. Every search
runs all points of its grid in one ngspice process for each bisection step, at most 14 steps
after the two ends of its start bracket. The build stops with the cell, corner, constraint and
point named where the upper end of the bracket fails, the lower end passes, or the bracket does
not close. The constraint decks use the integration options of signoff's own decks (Gear, a
truncation tolerance of 0.15) at a 100 ps maximum step. On the 18 reference trials of the hold of
SLEEP rising at tt, these options stayed within 0.6 ps of ngspice's default options at a 10 ps
step and took 40 % of the time. That comparison was a one-off ngspice run whose decks are not
kept.

Criteria
--------

A capture holds where the cell stores the right bit and its clock-to-Q is at most 0.5 % longer
than far from the limit. This leaves room under the 1 % push-out at which signoff's arcs check
requires the cell to work, 5 % past the table's value. The hold of D takes 1 %, signoff's own
bound, because its push-out is not monotonic. On ANQ_TGFF_1 at tt, with a CLK slew of 516 ps and
D falling after the edge, Q is 0.32 % late at a hold of 80 ps, 0.93 % at 160 ps and 0.5 % at
205 ps (benches/characterise/hold_push_out.py, whose output is hold_push_out.txt beside it), so a
search at 0.5 % stopped at 205 ps where signoff found the cell working at 117 ps. A held bit
holds where Q stays within 10 % of VDD of its level before the edges. A hold table's
rise_constraint is D rising after the CLK edge, as in the kit's Liberty.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Liberty group
     - The cell works where
   * - setup of D
     - setup_falling of D
     - D is captured
   * - hold of D
     - hold_falling of D
     - D is captured
   * - SLEEP rising before CLK falls
     - setup_falling, rise_constraint of SLEEP
     - the held bit is kept while D is opposite to it
   * - SLEEP rising after CLK falls
     - hold_falling, rise_constraint of SLEEP
     - D is captured
   * - SLEEP falling after CLK rises
     - hold_rising, fall_constraint of SLEEP
     - the held bit is kept while D is opposite to it
   * - CLK high and low
     - min_pulse_width of CLK
     - D is captured at the end of a high pulse, or by the fall that starts a low pulse

The Verilog model takes the middle point of each constraint table into ``$setup``, ``$hold``,
``$setuphold(negedge CLK, posedge SLEEP, ...)`` and ``$hold(posedge CLK, negedge SLEEP, ...)``.
The pulse widths stay in Liberty alone, because Yosys does not read a ``$width`` check.

The bound on S of case S2
-------------------------

The second review's case S2 asks the two SLEEP constraints that keep a held bit to hold S within
10 % of VDD as well. The characteriser searches both criteria and writes both to
doc/sleep_timing.csv. Liberty takes the limit on Q alone. At the points that signoff's arcs check
simulates, the bound on S gave these limits, and that check found the cell still working 30 %
short of them and refused them as too much. The limits on Q passed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Constraint
     - Slews of SLEEP and CLK (ps)
     - With the bound on S (ps)
     - On Q alone, in Liberty (ps)
   * - tt
     - setup_falling of SLEEP
     - 18.6 and 516.4
     - -185.0
     - -246.9
   * - tt
     - hold_rising of SLEEP
     - 516.4 and 18.6
     - -129.5
     - -208.4
   * - ss
     - hold_rising of SLEEP
     - 516.4 and 18.6
     - -193.8
     - -301.2

The check that refused them ran on the 42-site drawing of ANQ_GDFF_1, on a Liberty written from
the bound on S by an earlier run of the characteriser. It was not run again on the 38-site
drawing, where the limit on Q still lies beyond 1.3 times each of these three limits, the point
at which the check requires the cell to be disturbed. At ss the setup with the bound on S
(-274.9 ps now) passed that check, but Liberty takes the limit on Q at both corners, so that one
rule makes every table. The limits with the bound on S stay open on signoff/pending until the
Monte Carlo study tries both.

The late wake of case S1
------------------------

A wake after the CLK fall moves the capture to the SLEEP edge. This is no race by the cell's
function, so Liberty has no table for it. The characteriser measures how early SLEEP must fall
before the CLK fall so that a D reversed at its hold time is never stored, at slews of 18.6 ps on
SLEEP, CLK and D, for a stored 0 and a stored 1. doc/sleep_timing.csv holds the result, which is
-44.9 ps at tt and -84.0 ps at ss. Both are negative, so SLEEP may fall that much after the CLK
fall, and the block's arrival check uses zero. tests/second_method/test_sleep_timing.py moves
this limit and the two limits with the bound on S by their own size each way on the extracted
cell at tt, in a deck of its own, and requires the bit to be kept on the safe side and lost for
one stored level on the other.

Internal power and leakage
--------------------------

The internal power of an input is the energy that all supplies deliver over its rise and over its
fall, less the leakage over the same windows, with D at the stored bit so that Q does not move.
Where a ``when`` allows several states of the other inputs and the stored bit, every state is
simulated and the largest energy is written. A single edge may be negative, since a rising input
returns the charge of its gate to VDD, but a rise and fall together must not be.

.. list-table::
   :header-rows: 1

   * - Pin
     - ANQ_GDFF_1
     - ANQ_TGFF_1
   * - CLK
     - ``SLEEP`` and ``!SLEEP``
     - no ``when``
   * - D
     - ``SLEEP | CLK`` (master open) and ``!SLEEP & !CLK`` (master closed)
     - ``CLK`` and ``!CLK``
   * - SLEEP
     - ``CLK``
     -

SLEEP has no table for CLK low, because SLEEP may change only while CLK is high, and a ``when``
that names SLEEP cannot hold over SLEEP's own rise and fall.

The asleep CLK energy of ANQ_GDFF_1 is that of the first CLK cycle after the cell went to sleep,
which recharges CKB once. Later asleep cycles draw almost nothing, so a power tool that reads this
table overstates the power of a sleeping cell's clock pin. Signoff's arcs check simulates that
first cycle and agrees with it.

Leakage is the mean current of all supplies, the inputs among them, in a held state. A stored 0
on S creeps up to where the feedback pmos holds it, and a floating M drifts to where its leakages
balance, for up to 5 ms at tt, so each state is held for 20 ms and measured over the last half.
Awake with CLK low and D opposite to the stored bit, M has no keeper and Q flips after 220 to
470 us at tt, so those states are held for 1 us instead. The state awake with CLK low, D and Q
at 1 leaks 2.52 uW at tt, because M drifts until its inverter conducts, and it sets most of
ANQ_GDFF_1's cell_leakage_power. This is one more reason to stop the clock by asserting SLEEP.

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
