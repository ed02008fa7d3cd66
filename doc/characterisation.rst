Characterisation of the gated cells
===================================

The characteriser is not built yet. This page states the rules that it and the studies must
follow for SLEEP, beyond the plan's section Characterisation, so that the next issue starts from
them. Each rule comes from a case of the second review in doc/design_review.rst, and each stays on
signoff/pending until the part that keeps it is built.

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
