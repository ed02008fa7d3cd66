# Demo block

The demo block shows the library's cells in a real block. It holds a 16-bit binary counter made of
ANQ_GDFF_1 cells and a register bank of every cell that the library draws, among kit cells that
Yosys synthesises around them. OpenROAD-flow-scripts places and routes it on the ihp-sg13g2
platform, OpenSTA times it, and signoff's routed check runs the kit's DRC and an LVS on its GDS.

## Design

Every register of the block captures on the CLK fall. Each counter bit is an ANQ_GDFF_1 whose D is
the inverse of its own Q, so an awake bit toggles. A bit is asleep unless EN is high and all lower
bits are one, or CLEAR is high, which wakes every bit and loads zero. Each bit's SLEEP comes from
its own sg13g2_dlhq_1 latch with GATE on CLK, so SLEEP changes only while CLK is high.

The register bank has eight ANQ_GDFF_1 that store BANK_D while BANK_WE is high, with one latch
for their shared SLEEP, and eight ANQ_TGFF_1 that sample BANK_D on every CLK fall.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, 400 MHz |
| CLEAR | input | loads zero into the counter at the next CLK fall |
| EN | input | counts at each CLK fall while high |
| BANK_D[7:0] | input | data of both banks |
| BANK_WE | input | writes the gated bank at the next CLK fall while high |
| COUNT[15:0] | output | counter |
| BANK_Q[7:0] | output | gated bank |
| SAMPLE_Q[7:0] | output | plain bank |

The ports are timed against the CLK fall, with 0.5 ns of input and output delay each.

## Running it

| Command | What it does |
|---|---|
| `make block` | synthesises the block, runs anquo.sleepcheck on the synthesised netlist, places, routes and writes the GDS, then times it at ss and tt and searches its highest frequency at tt |
| `make block-sim` | runs blocks/demo/demo_tb.v in Icarus Verilog with the cells' models |
| `bash blocks/demo/sta_means.sh` | runs OpenSTA's own means for the SLEEP rule on the routed block |

`make block` writes build/block/6_final.odb and 6_final.gds, which signoff's routed check reads,
with the netlist, the parasitics and the timing reports beside them. The flow's own `make lvs` is
not used.

The testbench counts for 70 000 cycles with EN low in stretches, clears the counter in between and
passes the wrap at 65 536. After every CLK fall it checks the count, that each sleeping bit kept its
value, and both banks. It fails on any SLEEP change while CLK is low.

## Results

These figures come from `make block` on commit 36a570c, on this machine with 8 cores.

| Figure | Value |
|---|---|
| instances, fillers aside | 161 |
| their area | 3581.6 um2 |
| core area | 7224.9 um2, 49.6 % used |
| library cells | 24 ANQ_GDFF_1 and 8 ANQ_TGFF_1 |
| SLEEP latches | 17 sg13g2_dlhq_1 |
| detailed router violations, by iteration | 59, 6, 4, 0 |
| signoff's routed check | passed, DRC clean, LVS matched 2300 devices |
| flow from synthesis to GDS, 8 cores | 73 s |
| the same with `taskset -c 0,1` | 173 s |

`python3 -m anquo.timing --corner ss` times the routed block at 400 MHz with the ss Liberty of the
kit and of the library and the parasitics of the flow's extraction.

| Check at ss, 400 MHz | Worst slack |
|---|---|
| setup, all paths | 0.0154 ns |
| hold, all paths | 0.1118 ns |
| setup of SLEEP rising, from the Liberty | 0.9746 ns |
| hold of SLEEP, from the Liberty | 0.4329 ns |
| SLEEP falling before CLK falls | 0.7411 ns |

`python3 -m anquo.timing --corner tt --search` finds the highest frequency at tt by ten bisection
steps on the period, with the port delays held at their 400 MHz values. It gives 890.4 MHz. The
SLEEP fall of counter bit 15 sets it, through its latch while the latch is open. OpenSTA's own
checks still pass at 1.094 ns, where that SLEEP falls 28 ps after the CLK fall.

## The SLEEP fall check

A SLEEP that falls after the CLK fall moves the capture to the SLEEP edge, and the Liberty cannot
hold a check for it (doc/characterisation.rst). anquo.timing therefore takes each gated instance's
latest SLEEP fall from `report_checks -unconstrained -fall_to` and its CLK fall from
`report_arrival`, and requires the SLEEP fall to come first by the setup of a late wake in
doc/sleep_timing.csv, or by zero where that setup is negative. A fall that lands in a later cycle
is judged against the CLK fall of that cycle.

tests/second_method/test_block_arrivals.py compares these margins with OpenSTA data checks on
every gated instance. They agree within 0.1 ps, on the block as built and with EN and CLEAR timed
against the CLK rise, where 12 of the 24 SLEEP falls come through an open latch too late.

## OpenSTA's own means

blocks/demo/sta_means.txt holds the output of `bash blocks/demo/sta_means.sh` at ss. This is what
OpenSTA 3.1.0 does on this block.

| Means | What happens |
|---|---|
| `set_data_check -fall_from CLK -fall_to SLEEP -setup 0` | It pairs the SLEEP fall launched at one CLK rise with the CLK fall before that rise, a false violation of one period (slack -1.6058 ns on counter bit 0 against 0.8942 ns). With `set_multicycle_path 1 -setup -fall_to SLEEP` added it pairs the right fall, which the second method uses. |
| `set_max_delay` to SLEEP | It constrains only the SLEEP rise, which has a Liberty check anyway. With `-fall_to` nothing is constrained. |
| `get_property` of a pin's arrival | As the first timing query of a run it crashes OpenSTA with a segmentation fault. After a timing update it returns the arrivals. |
| `check_setup` | It reports the 24 SLEEP pins as unclocked register pins, because the SLEEP to Q arc makes SLEEP a register clock pin. |
| `report_arrival` on SLEEP | Before a full timing update it gives only the latch's GATE to Q fall and misses a later fall through the open latch (0.6369 ns against 1.2264 ns on counter bit 0, with EN and CLEAR timed against the CLK rise). After `report_checks` it gives both. |

For that last reason the timing step takes the SLEEP fall from `report_checks` and not from
`report_arrival`.

## Limits

The flow extracts one set of parasitics with the platform's rules, and the timing step uses it at
both corners. The flow is given lib/anquo_tt_1p20V_25C.lib at its fast corner, so that it can
read the cells there. The library has no fast Liberty yet, and the typical one's SLEEP and D
constraints failed at 1.32 V, so hold and SLEEP timing at the fast corner are not signed off with
it. The testbench runs the RTL with the cells' models, which carry no delays in Icarus Verilog.
