Design review findings
======================

This table lists the findings of the plan's design review, R1 to R10, three cases raised by a
second review, S1 to S3, the review of the density change, R11 to R14, the review of the power
change, R15 to R18, and the third review, of the cost of characterisation, R19 to R23. For each
one you find the case that fails, the fix the project made or plans, and the test or run that
covers it. Where nothing covers a finding yet, the table says so
and names the part that will bring the check.

.. list-table::
   :header-rows: 1
   :widths: 7 10 30 30 23

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - On ANQ_GDFF_1 at tt, a hold search of SLEEP rising against rising CLK never finds a wrong
       capture, because SLEEP rising while CLK is low only ends the low phase early. The search
       ends without a crossing, which stopped the build before any Liberty was written.
     - Constraint tables exist only where the order of SLEEP and CLK changes the stored bit, each
       with its own criterion. The two edges without a race get no table, and the datasheet gives
       the reason (the plan, section The gated flip-flop).
     - The characteriser writes the three SLEEP tables with a race, each with its own
       criterion (doc/characterisation.rst), and no table for the two edges without one.
       Signoff's liberty check found no arc missing and none against the function at tt and ss,
       and its arcs check passed all three at both corners. Every search stops with the point
       named where its start bracket has no crossing, and tests/test_constraints.py plants both
       ends for the SLEEP searches and the search of D.
   * - R2
     - high
     - Characterisation alone came to about 37 minutes on 2 cores against 25 minutes planned, and
       the 2-core aims of the plan added up to 63 minutes before the installs.
     - Bisection starts from the neighbouring point's answer, each trial's window follows its
       slews, SLEEP tables exist only for races, the bits of a bank are searched together and the
       studies run once inside signoff. Each step has an aim, 45 minutes in all on 2 cores
       (the plan, section Build and CI).
     - The steps built so far were timed on this machine from a fresh clone. ``make views``
       (row template, CDL, routing, Magic DRC, GDS and LEF of both cells) took 14.5 s on 8 cores
       and 15.0 s with ``taskset -c 0,1``, against the aims of 1 and 2 minutes. With the power
       benches, the wake testbench and the second methods, the whole of .ci/run took 227 s on 8
       cores and 305 s with ``taskset -c 0,1``, of which signoff's spec check, which runs the
       three benches, took 163 s and 222 s; the activity bench is one ngspice process, and a plain
       run of it took 195 s on this machine. With the first part of the characteriser (delay
       tables, setup and hold of D, about 2,460 ngspice trials), .ci/run took 649 s on 8 cores and
       1573 s with ``taskset -c 0,1``. With the whole characteriser (5,772 ngspice transients in
       434 processes, the SLEEP constraints, pulse widths, internal power and leakage among them),
       .ci/run took 868 s on 8 cores and 1973 s on 2 cores (``taskset -c 2,3``), and with the
       38-site ANQ_GDFF_1 and the hold of D at 1 % push-out 964 s and 2153 s (``taskset -c
       0,1``). The characteriser
       alone took 7 min 43 s on 8 cores, 56 minutes of processor time, and 25 min 45 s with
       ``taskset -c 0,1``, against the aim of 8 minutes on 2 cores. Its searches then started every
       point from the wide bracket. The cost issue brought brackets from the neighbouring point's
       answer, a root finder and a budget of transients (finding R21). The demo block's flow from synthesis to GDS took
       73 s on 8 cores and 173 s with ``taskset -c 0,1``, against the aims of 3 and 6 minutes.
       With the block, .ci/run took 855 s on 8 cores and 2071 s with ``taskset -c 0,1``. With the
       characteriser of the cost issue it took 1241 s on 8 cores (commit 250d877) and 3040 s with
       ``taskset -c 0,1`` (commit 250f665), in which the characteriser took 620 s and 2257 s.
   * - R3
     - high
     - A floorplan names no connections, so a patch there that cuts the keeper's gate either stops
       the generator or is rewired to VSS. A topology fault built with the full flow stops the
       characteriser, and a failed Magic run leaves the clean layout to be judged. Signoff then
       sees a crash instead of a catch.
     - The gate cut patches the committed ANQ_GDFF_1.tcl and is built with Magic and the implant
       step alone. A fault's build remakes only the CDL, layout and extraction. The generator
       deletes each output first and checks that it is newer than its source (the plan, section
       Faults).
     - The gate cut is planted: tests/faults/keeper_gate_cut.patch removes the VSS poly contact
       from the committed ANQ_GDFF_1.tcl, its build runs ``python3 -m anquo.layout --from-script
       ANQ_GDFF_1`` (Magic and the implant step only), and the fault entry expects lvs to fail.
       Signoff's faults check caught it in every run of this issue. The generator now runs Magic
       in a scratch folder and puts each view in place only when all are complete. Once a cell's
       rebuild fails, it removes that cell's earlier GDS, LEF and script, so none is left to be
       judged (tests/test_layout.py, test_a_failed_rebuild_leaves_no_earlier_layout_to_judge).
       tests/test_faults.py checks that the patch applies to the committed script and matches
       its generator. The second fault, tests/faults/sleep_d_swap.patch, exchanges D and SLEEP on
       every device of the topology table, its build remakes only the CDL and the layout, and
       the fault entry expects signoff's logic check to fail. tests/test_faults.py checks that the
       patch applies to the committed table. The fault of ANQ_GDFF4_1 is written as
       tests/faults/gdff4_gck_bit2.patch and tested to apply, but it is not a [[fault]] while the
       bank does not route. It and the fault of the Monte Carlo header are on the pending list.
   * - R4
     - high
     - On the ihp-sg13g2 platform, LIB_FILES holds only the platform's own Liberty and
       ADDITIONAL_TYP_LIBS. A library passed as ADDITIONAL_LIBS never reaches Yosys, and synthesis
       stops at the first ANQ_GDFF_1.
     - The library's Liberty goes in ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and
       ADDITIONAL_FAST_LIBS, and its LEF follows the kit's sg13g2_stdcell.lef, which defines
       CoreSite (the plan, section Block).
     - blocks/demo/config.mk gives the library's Liberty in all three variables, the typical one
       at the fast corner, where its SLEEP and D limits are not signed off, and its LEF in
       ADDITIONAL_LEFS. ``make block`` synthesises, places and routes the demo block with 24
       ANQ_GDFF_1 and 8 ANQ_TGFF_1 in CI, and signoff's routed check passes on it.
   * - R5
     - medium
     - A SLEEP launched by a falling CLK edge can fall inside the same low phase and still pass
       both SLEEP checks. The gated clock then falls in mid-phase and captures D, so a counter bit
       can toggle twice in one cycle.
     - Every SLEEP is launched while CLK is high, from a latch that is transparent while CLK is
       high or from a rising-edge register. anquo.sleepcheck checks the rule on the block's
       netlist, and the datasheet states it (the plan, section The gated flip-flop).
     - anquo.sleepcheck runs in ``make block`` on the synthesised netlist and passes on the demo
       block's 24 gated instances. tests/test_sleepcheck.py fails it on a SLEEP from a falling-edge
       flip-flop, from a primary input, from a latch on the inverted clock, and from two launch
       points of which one is illegal, in both orders, and on a launching register whose
       asynchronous clear comes from a primary input. The datasheet is not written yet.
       block whose SLEEP comes from a falling-edge flip-flop and must fail the check.
   * - R6
     - medium
     - Asleep with D high, the master drives VDD into S through the closed slave gate, and the
       keeper pulls S low only down to about its threshold. At fs_hot the nmos leakage lifts S
       while the keeper stays slow, and the reading inverter's threshold drops. Mismatch takes
       more margin, yet the plan ran retention only at ss and Monte Carlo only at tt.
     - The corners fs_hot and ff_hot are added, retention runs at every corner, and Monte Carlo
       runs at ss and fs_hot with their mismatch sections. The margin is compared with a DC
       operating point of the slave holding a 0 (the plan, sections Corners and Studies).
     - In part. The sizing testbenches give the stored-0 margin of the ANQ_GDFF_1 schematic from
       a DC operating point, without mismatch (``python3 benches/sizing/run.py verify``). With the
       clock path of doc/clock_path.rst it is 249.6 mV at fs_hot, 280.9 mV at ss, 339.0 mV at tt and
       364.9 mV at ff_hot, against 242.7 mV at fs_hot before. Nothing runs on the extracted netlist
       yet. The retention bench will
       bring the 10 ms hold at every corner, and the Monte Carlo bench the mismatch at ss and
       fs_hot.
   * - R7
     - medium
     - Signoff supplies the models to its benches and drops a deck's own, so removing the
       statistical section from the project's header would leave the spread row passing. A tool
       that stops on a zero spread would crash instead of failing the row.
     - The Monte Carlo study is a command bench for each central cell. It includes the extracted
       netlist and the project's own statistical header, and it prints a zero sigma as a figure
       (the plan, sections Studies and Faults).
     - No run covers it yet. The Monte Carlo bench and its fault under tests/faults/ will bring
       it. That fault must turn the clock-to-Q spread row of ANQ_GDFF_1 from pass to fail.
   * - R8
     - medium
     - A change on D moves DB, M and N while the master is open, but only DB while it is closed,
       which is about a third of the energy. One figure for D cannot stay within signoff's factor
       of 1.35 in both states, and the idle figure would count D's energy as sleep power.
     - The internal power of D and SLEEP is split by ``when : "SLEEP | CLK"`` and
       ``when : "!SLEEP & !CLK"``, and the idle study adds a run with D held (the plan, sections
       Characterisation and Studies).
     - The idle bench (idle_gdff_1 in signoff/anquo.toml) runs ANQ_GDFF_1 asleep with D
       held at 0 and at 1, so the sleep figures idle_ratio_gdff_1 and idle_to_kit_gdff_1 carry no
       energy of D, and a separate run with D toggling gives D's share for the datasheet (at tt,
       1.16 uW asleep with D held against 1.67 uW with D toggling, both with pins). The
       characteriser splits the internal power of D by ``when : "SLEEP | CLK"`` and
       ``when : "!SLEEP & !CLK"``, and signoff's arcs check simulated D under each and agreed
       within 1 % (16.4 against 16.41 fJ with the master open at tt, 2.926 against 2.915 fJ with
       it closed at ss, rise plus fall at an 18.6 ps slew).
   * - R9
     - medium
     - ANQ_GDFF_1 was planned at 25 devices in 20 sites, 1.25 devices a site, where
       sg13g2_dfrbp_1 reaches 1.17. A contacted gate needs 0.51 um, more than the 0.48 um site.
     - The widths are planned at 1.17 devices a site, 22 sites for ANQ_GDFF_1, and planned again
       once ANQ_GDFF_1 is drawn (Design review of the first plan, finding R9).
     - ANQ_GDFF_1 is drawn at 38 sites with 30 devices and ANQ_TGFF_1 at 32, against the
       22 and 21 planned. The floorplan search (``make floorplans``) took ANQ_GDFF_1 from 42
       sites; it found nothing narrower for ANQ_TGFF_1. The wide pass gates are drawn as two
       fingers each. The area row of ANQ_GDFF_1 fails and stays on the pending list.
   * - R10
     - medium
     - At ss the counter's SLEEP path, a falling-edge clock-to-Q, two and4 levels and the latch,
       takes about 1.4 ns, which misses the 1.0 ns period of 1 GHz.
     - The block is timed at 400 MHz at ss and reports its highest frequency at tt (the plan,
       section Block).
     - ``make block`` times the routed demo block with OpenSTA at ss at 400 MHz (worst setup
       slack 0.0154 ns, hold 0.1118 ns) and searches its highest frequency at tt, 890.4 MHz, which
       the SLEEP fall of counter bit 15 sets (blocks/demo/README.md).
   * - S1
     - from a second review
     - No check requires SLEEP to fall before CLK falls. A wake late in the low phase captures D
       as it is then, even when D changed after its hold time against the CLK fall, and Q comes
       later than the CLK to Q arc states. The plan, section The gated flip-flop, treats this
       order as no race.
     - A setup_falling fall_constraint of SLEEP falling against falling CLK, searched on the
       capture of D within a 10 % clock-to-Q push-out, and ``$setup(negedge SLEEP, negedge CLK)``
       in the Verilog model.
     - ``python3 -m anquo.characterise`` measures how early SLEEP must fall before the CLK
       fall so that a D reversed at its hold time is never stored, and writes it to
       doc/sleep_timing.csv, not to Liberty (finding R11). It is -44.9 ps at tt and -84.0 ps at
       ss, so SLEEP may fall that much after the CLK fall at the fastest slews.
       tests/second_method/test_sleep_timing.py moves the limit by its own size each way on the
       extracted cell and requires the new D kept on one side and lost on the other. The
       Verilog model reports a late wake, and tests/test_verilog.py shows the model storing the
       late D (finding R12). The block's arrival check that uses the limit is not built yet, and
       plan:constraint:sleep_fall_setup stays on the pending list for it.
   * - S2
     - from a second review
     - The setup limit of SLEEP rising and the hold limit of SLEEP falling only require that D
       opposite to Q is not captured. At those limits S may rise almost to the trip point and Q
       may pulse, so the bit barely survives and mismatch then overwrites it.
     - Both searches also require S and Q to stay within 10 % of VDD of their held levels, and
       the Monte Carlo samples are run at both limits.
     - In part. The characteriser searches both SLEEP constraints that keep a held bit
       with the bound on S as well, and writes both limits to doc/sleep_timing.csv. Signoff's
       arcs check refused the limits with the bound on S as too much at three of its four points,
       so Liberty takes the limits on Q alone and plan:constraint:sleep_disturb stays on the
       pending list with both figures (doc/characterisation.rst). tests/test_constraints.py
       checks the bound one step inside and one step past 10 %, and
       tests/second_method/test_sleep_timing.py checks both limits on the extracted cell. The
       Monte Carlo samples at both limits wait for the Monte Carlo bench.
   * - S3
     - from a second review
     - The clock-stop study holds D steady, so M never leaks and the bench can pass. Data that
       arrives at the setup limit or reverses at the hold limit can leave M partly charged, and
       the bit is then lost sooner.
     - For a stored 0 and a stored 1, D arrives at the setup limit and reverses at the hold limit
       of the corner. The low phase is then timed, and the bench reports the shorter result.
     - Not built yet. The rule is written in doc/characterisation.rst and the case is on the
       pending list. The clock-stop bench will bring it, with its limits taken from the
       characteriser.
   * - R11
     - high
     - A setup of SLEEP falling against falling CLK has no race by the function, since both orders
       store the same bit, so signoff's liberty and arcs checks would refuse such a table.
     - No such table. The block's timing step checks the latest SLEEP fall, anquo.sleepcheck checks
       where SLEEP is launched, and the Verilog model reports a late wake (the plan, section The
       gated flip-flop).
     - lib/ holds no SLEEP falling setup against falling CLK, and signoff's liberty
       check passes on it at tt and ss. The characteriser writes that setup to
       doc/sleep_timing.csv (case S1), and the Verilog model reports a late wake (finding R12).
       anquo.timing checks the latest SLEEP fall of every gated instance in ``make block``, and
       anquo.sleepcheck where each SLEEP is launched.
   * - R12
     - medium
     - A Verilog ``$setup(negedge SLEEP, negedge CLK)`` checks a late wake against the next CLK
       fall, so it never flags one.
     - The model flags any SLEEP change while CLK is low.
     - cells/ANQ_GDFF_1/ANQ_GDFF_1.v, which anquo.verilog writes, reports every SLEEP change
       while CLK is low. tests/test_verilog.py runs tests/cases/verilog/late_wake_tb.v in Icarus
       Verilog, where a wake 0.2 ns after the CLK fall stores the D that rose 0.1 ns after it, and
       fails when the report is missing, which it shows on a copy of the model without it.
   * - R13
     - medium
     - Tracks over the diffusion strips cannot cross the wide columns of ANQ_GDFF_1, so free
       routing columns widen the cell.
     - The generator counts each column's track budget from the rule values, sizes devices no wider
       than their timing needs and bends poly in the channel.
     - In part. anquo.layout counts each device column's track budget from the rule
       values, the channel tracks on which a gate contact keeps its spacing from both strips, and
       prints it: in ANQ_GDFF_1 7 of 16 device columns take a gate contact on all five channel
       tracks and the others on as few as one. tests/test_layout.py checks the budget at the
       widest nmos whose column still takes one on the lowest track and a grid step wider, and
       that Metal1 over a wide diffusion keeps the contact spacing. The router bends poly in the
       channel (83 horizontal poly steps in ANQ_GDFF_1) and runs channel tracks 1 and 5 over the
       strips of wide devices, but it has no rail-side track over a pass gate, and it still needs
       free columns where nets cross inverters. benches/layout/free_columns.py takes every free
       column out of the committed floorplans. ANQ_GDFF_1 then takes 34 sites and ANQ_TGFF_1 31,
       both above their rows, and neither routes in 1000 passes. Most of the width is diffusion
       breaks (59 slots for 16 gate columns in ANQ_GDFF_1, where shared diffusion needs 33), so
       the area rows need a device order with fewer breaks, which the search has not found.
   * - R14
     - medium
     - A floorplan search inside CI would spend most of the 2-minute aim of the layout step.
     - The search runs by ``make floorplans`` outside CI and its result is committed.
     - ``make floorplans`` runs ``python3 -m anquo.floorplans`` outside CI with a fixed seed,
       a count of tries and a cap of 1000 router passes a try, and writes the floorplan it found
       with a first line that gives its command. Both committed floorplans come from it, and CI
       only rebuilds from them. On this machine it took ANQ_GDFF_1 from 42 to 38 sites in 71
       tries (19.6 minutes on 8 cores) and found nothing narrower for ANQ_TGFF_1 in 20 tries (7.8
       minutes). tests/test_floorplans.py covers its choices and its failures.
   * - R15
     - high
     - A pmos header on SLEEP in the clock input inverter raises the clock-to-Q of ANQ_GDFF_1 past
       the specification's 1.25 times that of sg13g2_dfrbp_1, and an nmos footer on SLEEPB lifts
       GCKB at a wake.
     - The wake glitch becomes a bound (GCK above 0.9 VDD, S within 10 % of VDD), and the device
       that meets it is used (the plan, section The gated flip-flop).
     - ANQ_GDFF_1 now has the nmos footer MN14 on SLEEPB (doc/clock_path.rst). The wake and
       sleep testbench (``python3 -m anquo.wake``) holds GCK above 0.9 VDD and S and Q within
       10 % of VDD at SLEEP edges across the high phase, and fails a wake and a sleep planted in
       the low phase. tests/test_wake.py runs it in CI on the schematic at tt and ss, and a run
       on the extracted cell passed at all four corners, with GCK no lower than 1.067 V at ss.
       The tcq bench (tcq in signoff/anquo.toml) gave 1.209 at tt and 1.241 at ss, and 1.179
       and 1.208 on the 38-site drawing, against the specification's 1.25, and
       tests/second_method/test_power_benches.py compares its delays with a plain ngspice run of
       the same deck.
   * - R16
     - high
     - Counted with its pins, pattern 0100000000000000 at 100 MHz has a floor of about 0.37 of
       sg13g2_dfrbp_1 even with the input stage stopped, against the specification's 0.35.
     - The awake cycle is made cheaper as well, and the row stays listed with its calculation where
       that fails.
     - The activity bench (activity in signoff/anquo.toml) counts the pins as the finding does,
       every input driven by sg13g2_buf_2 on its own supply. With the footer and the clock path
       sized for power, it gave 0.342 at tt, and 0.331 on the 38-site drawing, against the
       specification's 0.35, where the first drawing gave 0.580. The CLK pin fell from 3.03 fF to
       2.60 fF (0.436 and 0.374 uW at 100 MHz in the idle bench) and the awake cell from 3.03 uW
       to 2.96 uW with its pins, so the row was met although neither of the finding's two
       estimates was reached. tests/second_method/test_power_benches.py checks the awake VDD power
       and the CLK pin power against C V^2 f from the extracted netlist.
   * - R17
     - medium
     - The simulators here ignore specify timing checks, so a ``$nochange`` in the model reports
       nothing.
     - The model reports a SLEEP change while CLK is low from procedural code.
     - The report is an ``always @(SLEEP)`` block that leaves Q alone, and
       tests/test_verilog.py requires it in the late-wake testbench (finding R12). The model's
       specify block carries ``$setuphold(negedge CLK, posedge SLEEP, ...)`` and ``$hold(posedge
       CLK, negedge SLEEP, ...)`` from the typical Liberty, and tests/test_verilog.py compares
       them with their Liberty entries.
   * - R18
     - medium
     - A late-wake allowance taken from a clock-to-Q push-out lets a D reversed at its hold time be
       stored while every check passes.
     - The block's timing step makes SLEEP fall before CLK falls, by the characterised setup or
       zero, tested just inside and just outside the limit.
     - anquo.timing requires each gated instance's latest SLEEP fall to come before its CLK fall
       by the S1 setup, or by zero where that is negative. It takes the fall from ``report_checks
       -unconstrained``, since ``report_arrival`` can miss a fall through an open latch.
       tests/test_timing.py checks a fall 1 ps inside and 1 ps outside the limit, both orders of
       two instances and reports that do not parse, and
       tests/second_method/test_block_arrivals.py finds the same margins within 0.1 ps with
       OpenSTA data checks.
   * - R19
     - high
     - The final level of a held bit is one rail up to the trip point and the other past it, so a
       root finder on it settles where half the mismatch samples flip, and a wake that lifts S
       from 0.3 V to 0.5 V and recovers still reads as held.
     - A held bit is judged by the peak distance of Q, and for case S2 of S, from its held level
       over the window, and a trial whose S ends between its bound and VDD/2 runs longer.
     - The characteriser judges every held trial by the peak distance over its whole window
       (doc/characterisation.rst, section How a constraint is searched). tests/test_constraints.py
       fails a dip of Q or S of 12 % of VDD that recovers, from tests/cases/constraints/dip_recovers.out,
       and a search whose trials dip 12 % at every offset. A trial whose S ends between the bound
       and VDD/2 and still moves towards VDD/2 runs again with windows longer by 2, 4 and 8 ns,
       and the tests fail a search where S stays there and pass one where it settles in the
       second window. A stored 0 creeps up past the bound for milliseconds after the master
       drives VDD into the slave, which the plan's rule would call undecided for ever, so S counts
       as undecided only while it moves towards VDD/2 by more than 1 % of VDD in the last 0.5 ns,
       and a test checks that rule 10 % either side of the drift. On Q alone the finder steers by
       S, because Q does not move until the bit flips.
   * - R20
     - high
     - The bump of 0.93 % in the push-out of the hold of D on ANQ_TGFF_1 lies under 1 ps from
       signoff's 1 %, so a bracket can hold three crossings or none, and a failed capture gives no
       push-out to interpolate on.
     - A failed capture is a sign, and the finder bisects there. The hold is bracketed from the
       failing side, and the step near the judged edge resolves a tenth of the gap.
     - The search of the hold of D starts below its estimate and steps upward from the failure.
       tests/test_constraints.py runs it on the synthetic curve of
       tests/cases/constraints/hold_push_out.txt, with no capture below 70 ps and a bump of
       0.93 % at 160 ps, from four starts on both sides of the bump, and requires the crossing
       nearest the failure within 1 ps. benches/characterise/hold_push_out.txt shows that at the
       characteriser's 100 ps maximum step the bump read 0.926 % against 0.944 % at a 2 ps step,
       a quarter of the gap, so the hold's trials take a breakpoint every 2 ps from 0.5 to 1.2
       times clock-to-Q after the edge. With them the bump agrees with the 2 ps step within
       0.004 %, under the tenth of the gap, 0.007 %.
   * - R21
     - high
     - ANQ_GDFF_1 at one corner needed about 550 transients even after the planned savings, and
       the ten cells came to about 80 processor-minutes, with no bound that stops the build.
     - A budget of transients for each cell and corner, weighted by device count, stops the
       build where it is exceeded, and a cheaper transient is sought.
     - In part, and the budget does not close. ``python3 -m anquo.characterise`` counts the
       transients of every run, prints them with the processes and processor time for each cell
       and corner, and stops before a run that would take a cell and corner past 50 transients a
       device, naming the cell, corner and search. tests/test_ngspice.py stops a deck and a search
       one transient past the budget, and checks that an ngspice error stops every run at once. On this machine the last release's characteriser took 86.0
       processor-minutes for both cells at both corners (5,772 transients), not the 56 that the
       plan quotes, and this one 62.1 (3,926 transients; 52.9 in a second run of the same code),
       so the aim of a quarter, 14 minutes, is missed by about four times. Brackets from the
       neighbouring answers and the shared trials of the two held-bit criteria cut the trials a
       point from fifteen to about ten. The root finder itself saves little: on the setup of D and
       of SLEEP rising of ANQ_GDFF_1 at tt it took 490 transients where bisection from the same
       brackets took 553 (benches/characterise/transient_cost.txt), because the push-out stays
       flat far from the limit and then rises steeply. A cheaper transient was found only for the
       CLK to Q decks (benches/characterise/edge_step.txt). A truncation tolerance of 1 saved 30 %
       of the processor time but moved setups by up to 42 ps, a coarser energy step failed its
       asleep CLK cycle, and the hold of D needs breakpoints near its judged edge, which add steps
       to each of its trials. By device count the ten cells would take about 424
       processor-minutes against the plan's 40 (doc/characterisation.rst, section Cost and
       budget), so plan:budget:characterisation stays on the pending list and the plan must
       change before the remaining cells are characterised. .ci/run took 3040 s with ``taskset
       -c 0,1`` against the aim of 20 minutes, 2257 s of it in the characteriser, whose
       64.4 processor-minutes there set the time on two cores. On 8 cores it took 1241 s, longer
       than the 855 s before, because the searches of ANQ_GDFF_1 run in 61 rounds one after
       another, where the bisection ran about 30, and each round waits for its slowest process.
   * - R22
     - medium
     - Monte Carlo samples as instances of one deck still evaluate every device at every step,
       so they save little, and the global statistical section needs a run a sample.
     - Each sample runs capture, SLEEP limits and hold in one transient, and the study is costed
       on ANQ_GDFF4_1 at ss before its sample count in CI is fixed.
     - No run covers it yet. The Monte Carlo bench is not built, and plan:study:montecarlo stays
       on the pending list.
   * - R23
     - medium
     - A steady-state asleep CLK energy alone leaves out the recharge of CKB at each sleep entry,
       which is about 19 % of a counter bit's sleep power for short sleeps and about 3 % of the
       block's, too little for the block's 20 % comparison to see.
     - The recharge is SLEEP's rising internal energy, measured over the following CLK fall, and
       a one-cell bench that alternates awake and asleep cycles is compared with OpenSTA's
       ``report_power`` within 10 %.
     - In part. The characteriser gives CLK under ``SLEEP`` the energy of the fifth asleep cycle
       and SLEEP's rise the sleep entry (doc/characterisation.rst, section Internal power and
       leakage). tests/second_method/test_energy.py simulates the extracted cell at tt for ten
       cycles asleep and for ten cycles alternating awake and asleep, and agreed within 6.1 % and
       6.2 % of the characteriser, where its bounds of 30 % and 20 % fail a factor of 2, which
       tests/test_energy.py checks one step inside and outside each bound. Signoff's arcs check
       simulates the first cycle from a DC point, so its items for these two energies are on the
       pending list with reasons that start with 'tool:'. The bench compared with
       ``report_power`` is not built, and plan:study:sleep_entry_power stays on the pending list.

Limits of the checks
--------------------

Signoff's abutment check judges cells in pairs, so a row that puts a kit filler between two of the
library's cells is judged only by the DRC of a routed block. The issue on the dense layout reports
a block whose row held ANQ_TGFF_1, sg13g2_fill_2 and ANQ_TGFF_1 and left an NWell notch (NW.b,
0.48 by 0.01 um). The row template had taken the NWell edge (1.74 um) and the pSD split (1.66 um)
from sg13g2_dfrbp_1, where the fillers have 1.75 and 1.76 um. The template now takes both edges
from sg13g2_fill_1 and sg13g2_fill_2, and tests/test_template.py compares them with both fillers.
The demo block's routed DRC is the only check of such rows.
