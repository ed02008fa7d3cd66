Characterisation of the gated cells
===================================

``python3 -m anquo.characterise`` writes lib/anquo_tt_1p20V_25C.lib and
lib/anquo_ss_1p08V_125C.lib from the netlists that ``signoff extract`` writes, together with the
SLEEP timing table doc/sleep_timing.csv. ``python3 -m anquo.verilog`` then writes each cell's
Verilog model from the typical Liberty.

By default it characterises the cells that CHARACTERISED in anquo/library.py names. While you
work on one cell, give ``--cell`` (repeated) and ``--corner``, and with ``--no-extract`` and
``--netlists DIR`` it takes the netlists in DIR as they are. ``--lef-root DIR`` reads each cell's
area from DIR/cells/CELL/CELL.lef instead of the project's own LEF.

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
     - root finding to 1 ps on the clock-to-Q push-out
   * - the three SLEEP constraints of ANQ_GDFF_1
     - 3 SLEEP slews by 3 CLK slews
     - root finding to 1 ps on the push-out or on the peak distance of Q from its held level, the
       worse of a stored 0 and a stored 1
   * - minimum pulse width of CLK high and low
     - 3 CLK slews
     - root finding to 1 ps on the push-out, the worse of a stored 0 and a stored 1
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
kit's Liberty. A constraint is measured between the 50 % points of the two pins. A bank has these
tables for each bit, as the section Banks describes.

How a constraint is searched
----------------------------

A trial starts from the DC point with CLK low, where the open slave stores the level of D, so
that no capture is spent on setting the stored bit. The master of ANQ_TGFF_1 has a keeper, which
would hold either level at that point, so each deck sets the node M to where D drives it. The
trial then raises CLK and plays the edges of its constraint. The trials of the pulse widths start
with CLK high instead and store their bit on a first fall, as signoff's arcs check does. From the
DC point ANQ_GDFF_1 at ss captured after a high pulse of 374 ps with a push-out of 0.47 %, where
after a first capture it failed at 374 and 392 ps and needed 524 ps for a push-out under 0.5 %
(benches/characterise/pulse_start.txt).

Each point of a table is a search of its own. It judges a trial by a figure, not by pass or fail
alone. A capture gives its clock-to-Q push-out against a reference run of the same point with
the same window and step, far from the limit. A held bit gives the peak distance of Q, and for
the bound of case S2 also of S, from its level before the edges, over the whole window. The
search keeps a bracket of a failing and a working offset and closes it to 1 ps by inverse
quadratic interpolation on that figure, with the secant and bisection as fallbacks, as in
Brent's method, and bisects wherever interpolation has not halved the bracket in two trials. A
failed capture has no push-out, so the search bisects wherever one end of its bracket is such a
failure. On Q alone a held bit gives no useful figure, since Q barely moves until S crosses the
trip point and then flips, so that search steers by how far S has moved towards VDD/2, while Q
alone still decides whether the bit is kept. A probe stays a tenth of the bracket's width from
either end until the bracket is narrower than 8 ps, so that a figure which turns late cannot hold
the search at one end.

A bracket starts from what is already known. The first point of a table starts around the delay
from D to the master node, taken from the reference run of the setup of D, or around zero for
SLEEP, or around the reference clock-to-Q for a pulse width. Every other point starts around the
answer of its neighbour at the next smaller slew, moved as the neighbours one row up moved where
both are known. A bracket that holds no crossing moves outward by its width, which doubles each
time.

The push-out is not always monotonic, so two rules choose the crossing. The hold of D starts from
the failing side and steps upward by its start width without doubling, so that it finds the
crossing of 1 % nearest the failure and passes over the bump of its push-out. At ss that bump
even rises past 1 %, to 1.048 % at a hold of 205 ps on ANQ_TGFF_1 with a CLK slew of 516 ps,
while the crossing nearest the failure lies near 2 ps
(benches/characterise/hold_push_out_ss.txt). Every other capture must hold above its limit, so a
failure above a working offset moves its search upward, and its limit is tried once more a
twentieth above itself, where signoff's arcs check wants the cell working. Where that trial
fails, the search goes on upward from it.

The two SLEEP criteria of a held bit, on Q alone and on Q and S, judge the same trials, and each
trial that one of them runs also moves the bracket of the other. Where S has left its bound at the
end of a trial without reaching VDD/2, and still moves towards VDD/2 by more than 1 % of VDD over
the last 0.5 ns, the trial runs again with a window longer by 2, 4 and then 8 ns. A stored 0 that
creeps up for milliseconds to where the feedback pmos holds it moves far slower than that and
counts as kept.

All points of all constraints of one cell and corner step together, and each step runs its trials
in ngspice processes of at most 12 trials. The build stops with the cell, corner, constraint and
point named where a bracket has not closed after 100 steps, where S stays undecided after its
longer windows, or where a cell holds at one offset and fails above it.

The constraint decks and the CLK to Q decks use the integration options of signoff's own decks,
Gear with a truncation tolerance of 0.15, the constraint decks at a 100 ps maximum step. A
tolerance of 1 took 30 % less processor time, but it moved the setup of D by up to 42 ps where the
push-out grows slowly, as benches/characterise/transient_cost.txt shows. The trials of the hold of
D also take a breakpoint every 2 ps from 0.5 to 1.2 times the reference clock-to-Q after the CLK
edge, where the slave switches. Without them the bump of the push-out read 0.926 % against 0.944 %
at a 2 ps maximum step, a difference of a quarter of the 0.07 % that separates the bump from
signoff's 1 %. With them the two agree within 0.004 % over the bump
(benches/characterise/hold_push_out.txt).

The CLK to Q decks step at most one output edge that the load allows, and no more than a fifth
of the input ramp, at least 30 ps. Against a run at a thirtieth of that step they stayed within
0.63 %, where ngspice's default options at the step of the last release, ten times finer, were
1.13 % off and took 1.6 to 2 times the processor time (benches/characterise/edge_step.txt). The
internal energy decks keep their 5 ps maximum step. At 10 ps the main deck saved a third of its
time but moved the awake CLK fall by 0.13 fJ, and the asleep CLK deck failed its check below zero
(benches/characterise/energy_step.txt).

Criteria
--------

A capture holds where the cell stores the right bit and its clock-to-Q is at most 0.5 % longer
than far from the limit. This leaves room under the 1 % push-out at which signoff's arcs check
requires the cell to work, 5 % past the table's value. The hold of D takes 1 %, signoff's own
bound, because its push-out is not monotonic. On ANQ_TGFF_1 at tt, with a CLK slew of 516 ps and
D falling after the edge, Q is 0.32 % late at a hold of 80 ps, 0.95 % at 160 ps and 0.53 % at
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

Banks
-----

ANQ_GDFF2_1 and ANQ_GDFF4_1 share one clock and sleep stage among their bits. The characteriser
takes each bit's data input and output from CELLS in anquo/library.py and checks them against the
cell's topology table. Every input but CLK and SLEEP must be one bit's D, every output one bit's Q,
and bit i must have its own master and storage nets Mi and Si. A table that lacks a bit, a bit
named twice or a port in no bit stops the build with the table named.

.. list-table::
   :header-rows: 1

   * - Entry
     - Written for
     - How
   * - ``ff`` group IQi, IQNi with ``clocked_on : "!CLK & !SLEEP"`` and ``next_state : "Di"``
     - each bit
     -
   * - Qi with ``function : "IQi"``, CLK to Qi and SLEEP to Qi
     - each bit
     - one transient a point captures on every bit, each Qi with the table's load
   * - setup and hold of Di against the falling CLK
     - each bit
     - Di moves in transients of its own, with the other bits' D at rest, judged by its own Qi
   * - the three SLEEP constraints, the pulse widths of CLK and the rows of the SLEEP table
     - the bank, the worst bit
     - every bit stores the case's bit, and a trial holds only where every bit holds
   * - internal power of CLK by mode, of SLEEP
     - the bank
     - every bit stores the same bit, with its D at it
   * - internal power of Di
     - each bit
     - Di alone toggles
   * - pin capacitance
     - each input
     - charge over swing
   * - leakage
     - the four states of CLK and SLEEP
     - see below

A search of SLEEP or of a CLK pulse runs every bit in the same transients and judges every bit,
and its margin is the least of any bit's, so the limit found is the worst bit's. A search of the
setup or hold of Di moves Di alone and holds every other bit's D at the level its trial starts
from, as signoff's arcs check does. The bits are not independent. A bit whose D arrives near its
own limit has its master still switching at the CLK fall, which slows the shared GCK. On the
extracted ANQ_GDFF2_1 at tt it pushed the other bit's clock-to-Q out by about 0.7 % however
early that bit's D came, against the 0.5 % that decides a setup. An earlier characteriser moved
each bit's Di by its own search's offset in shared transients, and its search of D1's falling
setup at a CLK slew of 516 ps climbed to 2.13 ns, where D0's was 0.15 ns. A variant of the
characteriser that moved every D together, not kept, gave 287.9 ps for the setup of D0 falling at
ss and that slew, where signoff's arcs check found the cell working at 201.5 ps with D1 at rest.
Searching each bit on its own costs the bank about as many transients again for D, but gives the
limit that Liberty means. The late wake reverses each bit's D at that bit's own hold time.

The internal power of CLK and SLEEP is that of the whole bank, since the shared stage switches once
for all bits. Every bit stores the same bit in each state, and the states of the two stored levels
give the largest. The bits share no node that D or a stored bit moves, so Di's energy does not
depend on the other bits.

Every state of the inputs and the stored bits is 64 states for ANQ_GDFF2_1 and 1024 for
ANQ_GDFF4_1, too many to hold for 20 ms each and more ``when`` groups than a power tool can use. A
power tool weights each ``leakage_power`` group by the probability of its ``when`` and gives the
rest of the time ``cell_leakage_power``, so the groups must not overlap. A bank's Liberty has
therefore one group for each state of CLK and SLEEP, which set the shared stage and whether a
master may float, and its value is the mean over the data and stored bits of every bit.
``cell_leakage_power`` is the mean over all states. The bits share no node but the clock nets, which
CLK and SLEEP set, so a bank leaks what its shared stage leaks plus what each bit leaks in its own
state. The mean over every bit's states is therefore the mean of the four states in which every
bit holds the same D and stored bit, and these sixteen states are the ones simulated.
tests/test_energy.py checks the sum on the schematic of ANQ_GDFF2_1 at tt, where a bank whose bits
differ leaked within 0.01 % of the mean of the two states in which every bit holds what one of
them does. Signoff's arcs check judges a ``when`` at up to 16 states that it allows, against the
range of their leakage, and a mean over those states lies within that range.

The block's arrival check and tests/second_method/test_sleep_timing.py read doc/sleep_timing.csv
as the table of ANQ_GDFF_1, so each bank's SLEEP timing goes to a table of its own,
sleep_timing_ANQ_GDFF2_1.csv and sleep_timing_ANQ_GDFF4_1.csv, with the same columns.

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

While ANQ_GDFF_1 sleeps, the footer leaves CKB floating high, so the energy of a CLK cycle
depends on how long the cell has slept. The first CLK fall after SLEEP rises recharges CKB. The
first asleep rise shares that charge with the footer's node, and the second fall refills it. After
that, a cycle draws only what the footer's node still takes through the CLK nmos in subthreshold,
which falls roughly as one over the number of the cycle.

The tables split these energies between the two pins. CLK's energy under ``SLEEP`` is that of
the fifth asleep cycle, after four asleep cycles at the trial's own slew, which lies at the mean of
cycles 3 to 10. SLEEP's rise carries the sleep entry. It is the supply energy over the SLEEP rise
and over the following CLK fall, less leakage and less CLK's own asleep fall, with CLK at a fixed
slew of 96.6 ps in every trial, so that the table varies with SLEEP's slew alone. SLEEP's fall
comes after that asleep cycle, and so includes the charge that CKB shares with GCKB at the wake.
A sleep entry and the asleep cycles after it then add up to what VDD delivers. At fast CLK slews
an asleep cycle may take slightly less than nothing, because each rise kicks CKB above VDD and
the pmos returns that charge, so that one cycle may fall below zero by up to 2 % of its larger
edge. The refill at the second asleep fall (0.47 fJ at tt and 100 MHz) is in no table, since a
cell that sleeps for a single cycle never draws it.

These are the figures at a 96.6 ps slew, from ``python3 -m anquo.energy --cell ANQ_GDFF_1
--corner tt --corner ss``. The last column is the first asleep cycle, which the earlier Liberty
gave to every asleep CLK cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK rise and fall under ``SLEEP`` (fJ)
     - SLEEP rise (fJ)
     - SLEEP fall (fJ)
     - First asleep CLK cycle (fJ)
   * - tt
     - 0.005
     - 4.890
     - 9.587
     - 5.909
   * - ss
     - 0.013
     - 4.032
     - 7.785
     - 4.730

An asleep cycle draws more the longer CLK stays high, 0.008 fJ at tt and 100 MHz against 0.005 fJ
at the characteriser's spacing of about 5.4 ns. tests/second_method/test_energy.py checks both
energies on the extracted cell at tt, with a cell storing a 1 and CLK at a 5.4 ns period. A cell
asleep for ten cycles, less a twin with CLK held high, draws 0.0052 fJ a cycle over cycles 3 to
10, 1.061 times the characteriser's asleep cycle, where the test allows 30 %. A cell alternating
one awake and one asleep cycle draws 38.78 fJ a pair of cycles over the same cycles. Less the CLK
cycles awake and asleep and SLEEP's fall, 5.19 fJ remain for the sleep entry, 1.062 times SLEEP's
rise, where the test allows 20 %. Both bounds fail a factor of 2 in either energy.

Signoff's arcs check starts each energy run from a DC point and simulates the first cycle, so it
judges these two energies against the earlier definition. Their items stay on signoff/pending with
a reason that starts with 'tool:'.

Leakage is the mean current of all supplies, the inputs among them, in a held state. A stored 0
on S creeps up to where the feedback pmos holds it, and a floating M drifts to where its leakages
balance, for up to 5 ms at tt, so each state is held for 20 ms and measured over the last half.
Awake with CLK low and D opposite to the stored bit, M has no keeper and Q flips after 220 to
470 us at tt and far sooner at 125 C, so those states are held for 1 us instead. The state awake
with CLK low, D and Q at 1 leaks 2.52 uW at tt, because M drifts until its inverter conducts, and
it sets most of ANQ_GDFF_1's cell_leakage_power. This is one more reason to stop the clock by
asserting SLEEP.

Cost and budget
---------------

The characteriser prints, for each cell and corner, its transients, ngspice processes and the
processor time of those processes, with the transients of each search. A cell and corner may run
at most 50 transients for each device of its topology table, 1500 for ANQ_GDFF_1 and 1300 for
ANQ_TGFF_1. The build stops with the cell, corner and search named before the run that would
exceed that budget, and at the first error that ngspice reports, with the cell, corner and deck
named. The budget is a count, so it does not move with the load on the machine.

These are the runs of both cells at both corners on this machine, on 8 cores, by
``python3 -m anquo.characterise``. The first column is the characteriser of the last release,
run from its own tree on the same extracted netlists.

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Transients, processes, processor s, last release
     - Transients, processes, processor s, now
   * - ANQ_GDFF_1 at tt
     - 2134, 153, 2018
     - 1410, 190, 1401
   * - ANQ_GDFF_1 at ss
     - 2134, 153, 2066
     - 1398, 196, 1447
   * - ANQ_TGFF_1 at tt
     - 752, 64, 546
     - 567, 102, 440
   * - ANQ_TGFF_1 at ss
     - 752, 64, 527
     - 551, 99, 438
   * - all
     - 5772, 434, 86.0 minutes
     - 3926, 587, 62.1 minutes

A search of a capture now takes about ten trials a point with its references, where the
bisection took fifteen, and the two criteria of a held bit share about seventeen trials a point,
where the bisection ran twenty-nine. A trial costs a little less, because most trials do not
capture their stored bit first. The energy and delay decks
and the references do not shrink with the searches, and ANQ_GDFF_1 spends about a fifth of its
time in its energy decks. A second run of the same code took 52.9 processor-minutes, so these
figures move by about a sixth with the load of the shared machine.

Weighted by device count from ANQ_GDFF_1 at ss, 48.2 processor-seconds a device, the ten cells of
the plan with their 264 devices would take about 424 processor-minutes at two corners, against the
plan's 40. The plan cannot close at this cost, and plan:budget:characterisation stays on the
pending list with these figures (doc/design_review.rst, finding R21).

The banks may run 2600 transients for ANQ_GDFF2_1 and 5000 for ANQ_GDFF4_1. ANQ_GDFF2_1 is
characterised with the other two cells on its extracted netlist. ANQ_GDFF4_1 is not, since it
would take about twice the processor time of ANQ_GDFF2_1 and .ci/run could not hold it within its
hour, so its Liberty and Verilog model stay on the pending list (plan:view:ANQ_GDFF4_1/liberty).

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Transients
     - Processes
     - Processor s
   * - ANQ_GDFF2_1 at tt
     - 1785
     - 227
     - 3142
   * - ANQ_GDFF2_1 at ss
     - 1778
     - 232
     - 3172

These are the figures of ``python3 -m anquo.characterise`` on the three cells at both corners, on
a machine that also ran a layout of ANQ_GDFF4_1 and two benches on three of its eight cores. The
whole run took 165.8 processor-minutes of ngspice and 1604 s. ANQ_GDFF_1 took 1402 and 1421
processor-seconds in it, 5 % more than in the runs above.

A bank's searches of SLEEP and of the CLK pulses share their transients among the bits, and each
bit's searches of D run transients of their own, so ANQ_GDFF2_1 ran about 370 transients more
than ANQ_GDFF_1 at each corner, each dearer by its device count. The main internal energy deck
grows faster, since it holds one bank for each state of each data input, so the characteriser
gives each of a bank's data inputs a deck of its own. An earlier run of ANQ_GDFF4_1 with one deck for all data inputs ran past
the hour that a deck may take at both corners, after every search had closed in 1401 transients at
tt and 1427 at ss.

signoff extracts every cell with capacitance alone. With ``parasitics = "rc"`` on ANQ_GDFF2_1, a
search deck of twelve transients took 30.1 processor-seconds against 19.6, the clock-to-Q of the
trials moved by up to 2 %, and ANQ_GDFF2_1 took 193 processor-minutes at two corners with the bits'
searches of D still sharing transients, so the banks stay on the capacitance-only extraction. benches/banks/clock_skew.py read a GCK skew of 0.63 ps
between the end bits at tt and 0.62 ps at ss on that RC extraction (its report as committed at
ac48bd2), where the capacitance-only one has GCK on one node.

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
