# Anquo

Anquo is a library of clock-gated flip-flop cells for the IHP SG13G2 process. The cells abut the
kit's own sg13g2_stdcell cells: they sit on its CoreSite, share its Metal1 rails, and draw the same
n-well, implant and tap edges. The central cell, ANQ_GDFF_1, rebuilds the semi-static,
negative-edge, clock-gated flip-flop of the paper "Clock Gated Single-Edge-Triggered Flip-Flop
Design with Improved Power" with sg13_lv_nmos and sg13_lv_pmos devices at 1.2 V. ANQ_TGFF_1 is the
paper's transmission-gate baseline.

## Cells

| Cell | Function | Devices | Width |
|---|---|---|---|
| ANQ_GDFF_1 | gated flip-flop, captures D when CLK falls while SLEEP is low, holds its state while SLEEP is high | 30 | 38 sites |
| ANQ_TGFF_1 | transmission-gate flip-flop, captures D when CLK falls | 26 | 32 sites |
| ANQ_GDFF2_1 | two gated flip-flops sharing one clock and sleep stage, each bit captures its own D when CLK falls while SLEEP is low | 52 | 95 sites |
| ANQ_GDFF4_1 | four gated flip-flops sharing one clock and sleep stage, drawn and checked but not characterised yet | 100 | 170 sites |

Until ANQ_GDFF4_1 has its Liberty and Verilog model, you can place it and check its layout, but
you cannot time or simulate it, and signoff/pending says why.

The setup and hold of each bit of a bank in the Liberty hold with the other bits' D at rest. When
several bits' D arrive near the CLK fall at once, their masters slow the shared gated clock. At ss
with a 516 ps CLK slew, a characteriser run with every D moving together gave 287.9 ps for the
setup of D0 falling, against the 171 ps that the Liberty gives, so leave margin in a register whose bits switch
together (doc/characterisation.rst, section Banks).

### Pins

| Pin | Cells | Direction | Meaning |
|---|---|---|---|
| CLK | all | input | clock, D is captured when it falls |
| D | ANQ_GDFF_1, ANQ_TGFF_1 | input | data |
| D0 to D3 | ANQ_GDFF2_1 (D0, D1), ANQ_GDFF4_1 | input | data of bits 0 to 3 |
| SLEEP | ANQ_GDFF_1 and the banks | input | asserted high, the clock is gated and every Q holds its state |
| Q | ANQ_GDFF_1, ANQ_TGFF_1 | output | stored bit |
| Q0 to Q3 | ANQ_GDFF2_1 (Q0, Q1), ANQ_GDFF4_1 | output | stored bits 0 to 3 |
| VDD, VSS | all | supply | rails on Metal1 |

SLEEP follows its name, so the paper's SLEEP and SLEEPB are exchanged here. SLEEP may change only
while CLK is high, and it must fall before CLK falls. While SLEEP is low, CLK must not stay low for
more than 100 ns, the specification's clock_stop_gdff_1, because the master has no keeper. A clock
of 50 % duty must therefore run at 5 MHz or faster, and CLK may stay low for longer only while
SLEEP is high. A counter of ANQ_GDFF_1 clocked at 100 kHz failed at 1.32 V and 125 C. Using the
library in a block, below, says how to launch SLEEP and how to check both of its rules.

The widths are those that `make` draws from the floorplans that `make floorplans` found;
anquo.layout prints them, and signoff reports the areas as CELL.area_um2. ANQ_GDFF_1 and
ANQ_TGFF_1 are wider than planned (22 and 21 sites) and than the 27 and 24 sites that the dense
layout aims at, and their width rows stay open in signoff/pending. The floorplans of the banks
have not been through `make floorplans`, and benches/banks/gdff4_floorplan.py writes that of
ANQ_GDFF4_1. ANQ_GDFF2_1 is 95 sites wide against the 54 of two sg13g2_dfrbpq_1, and ANQ_GDFF4_1
is 170 sites wide against the 108 of four. The wide pass gates
are drawn as two fingers each.
While SLEEP is high, an nmos footer on SLEEPB stops the clock input inverter of ANQ_GDFF_1, so
that only its CLK pin still switches. doc/clock_path.rst describes the clock path and its sizes.

## How a cell is made

Every view is made by the project's own Python from two hand-written files a cell:

| File | What it holds |
|---|---|
| cells/CELL/CELL.topology | devices, nets, widths and lengths |
| cells/CELL/CELL.floorplan | the order of the device columns, and optional track hints |

From these, `anquo.netlist` writes the CDL netlist, and `anquo.layout` places the devices, wires
them on poly and Metal1 with a negotiated-congestion router, and writes a Magic script (CELL.tcl).
Both write under build/cells, never over the committed views in cells/.
A floorplan lists device columns from left to right, pmos over nmos; `gap` adds two free routing
columns and `space` one, where wires must cross an inverter. Magic draws the cell from that
script, checks it against its own rules, and writes GDS and LEF. A KLayout step then adds the
implant boxes of the row template (tech/row_template.toml), which `anquo.template` reads from the
kit's cells. The NWell edge and the pSD split that meet at a cell's side come from the kit's
fillers, since a filler can stand between any two cells.

`make views` builds the GDS (build/gds/CELL.gds) and the LEF of every cell without characterising
them, which is all that placement and routing need. anquo.layout checks the kit's files and Magic
before it routes, so a wrong PDK_ROOT stops it with the earlier views intact. Each view replaces
the earlier one only when it is complete. If the rebuild of a cell fails after that, anquo.layout
removes that cell's earlier GDS, LEF and script and names them, because they no longer match the
sources.

`make floorplans` searches, for each cell, the narrowest floorplan that routes from the committed
one, and writes it over the committed file. It takes a fixed seed, a count of tries and a cap on
the router's passes for each try, and CI never runs it. anquo.layout prints each cell's track
budget, the channel tracks of each device column on which the rule values allow a gate contact.
`python3 -m anquo.pins` counts the Metal2 track crossings of every pin in the committed LEF at
every placement on the rows, against the tracks of the ihp-sg13g2 platform of
OpenROAD-flow-scripts.

`anquo.characterise` simulates the netlists that `signoff extract` writes from the layouts and
writes the Liberty of both cells at tt and ss, lib/anquo_tt_1p20V_25C.lib and
lib/anquo_ss_1p08V_125C.lib. It prints the transients, ngspice processes and processor time of
each cell and corner, and it stops with the cell, corner and search named where a cell and corner
would need more transients than its budget, or at the first error that ngspice reports.
`anquo.verilog` then writes the model CELL.v of each cell, whose specify delays and limits come
from the typical Liberty. Like the Liberty's `clocked_on : "!CLK & !SLEEP"`, the model captures D
when CLK or SLEEP falls and leaves both low. Where CLK or SLEEP is X at a possible capture, Q
becomes X unless D equals Q, and Q stays X from time zero until the first capture.
doc/characterisation.rst says what the Liberty holds and how each table is measured. The setup of a late wake, which has no Liberty table, and
both criteria of the SLEEP limits go to doc/sleep_timing.csv.

## Power and delay

Three signoff benches compare the cells with the kit's sg13g2_dfrbp_1 on the extracted netlists.
`anquo.benches` writes them to benches/power/ from the plan in its code and the paper's data
patterns in benches/power/activity.patterns, and `anquo.power` reads each run's measures and prints
the figures.

| Bench | What it measures | Rows it binds |
|---|---|---|
| tcq | clock-to-Q of both edges, 100 ps clock slew, 10 fF | tcq_gdff_1 |
| idle_gdff_1 | power at 100 MHz asleep, awake and for sg13g2_dfrbp_1, D held and D toggling | idle_ratio_gdff_1, idle_to_kit_gdff_1 |
| activity | power of the paper's five patterns at 100 MHz, 400 MHz and 1 GHz | activity_low_gdff_1, activity_full_gdff_1 |

In the power benches every input is driven by sg13g2_buf_2 on its own supply, and a figure with
pins adds to the cell's VDD power what each buffer draws beyond the same buffer unloaded.
`python3 -m anquo.wake` simulates SLEEP edges of ANQ_GDFF_1 against the bounds of a wake and a
sleep, and `python3 -m anquo.race` a D reversed before the CLK rise, each on the schematic or,
with `--extracted`, on an extracted netlist.
doc/power.rst gives the tables of the last run, and `make powerdoc` writes it again from that run.

## Using the library in a block

You add the library to an OpenROAD-flow-scripts design on the ihp-sg13g2 platform through the
platform's ADDITIONAL variables in the design's config.mk. The platform builds its Liberty lists
from its own files and these variables only, so a Liberty given any other way is not read by
Yosys or OpenROAD.

| Variable | What you give it |
|---|---|
| ADDITIONAL_LEFS | cells/CELL/CELL.lef of each cell, read after the kit's sg13g2_stdcell.lef, which defines CoreSite |
| ADDITIONAL_GDS | build/gds/CELL.gds of each cell, made by `make views` |
| ADDITIONAL_TYP_LIBS | lib/anquo_tt_1p20V_25C.lib |
| ADDITIONAL_SLOW_LIBS | lib/anquo_ss_1p08V_125C.lib |
| ADDITIONAL_FAST_LIBS | lib/anquo_tt_1p20V_25C.lib, so that the flow can read the cells at its fast corner. The library has no fast Liberty yet, and the typical one's SLEEP and D constraints failed at 1.32 V, so hold and SLEEP timing at the fast corner are not signed off with it. |

Your RTL instantiates the library's cells by name, and Yosys synthesises kit cells around them.
A small block needs three settings that the platform's defaults do not give it.

| Setting | Why |
|---|---|
| a core of at least about 54 um | the platform's power grid, with its ring and TopMetal stripes, needs it |
| PLACE_DENSITY above CORE_UTILIZATION, such as 0.60 with 40 | global placement fails where the density is below the utilisation |
| the flow's make run serially (`make -j1`) | its stages write several files a recipe, which race under -j |

### SLEEP rules

Launch every SLEEP while CLK is high, from a latch such as sg13g2_dlhq_1 with its GATE on CLK or
from a rising-edge register, and make it fall before CLK falls. anquo.sleepcheck checks the first
rule on a synthesised or routed netlist. anquo.timing checks the second with OpenSTA, together
with the Liberty's SLEEP setup and hold and the block's own slacks. Run both, since a SLEEP launched
in the low phase can still fall in time.

The SLEEP setup and hold of each Liberty are valid at its own corner only. The slow limits failed
at fs, 1.08 V, 125 C, so keep every SLEEP change inside the CLK high phase.

You give each tool your netlist, its top module and the Liberty files of one corner. anquo.timing
also takes your SDC and, after routing, the parasitics.

```
python3 -m anquo.sleepcheck path/to/1_2_yosys.v --top my_top \
    --liberty lib/anquo_tt_1p20V_25C.lib \
    --liberty $FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

python3 -m anquo.timing --corner ss --netlist path/to/6_final.v --top my_top \
    --sdc path/to/constraint.sdc --spef path/to/6_final.spef \
    --liberty $FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    --liberty lib/anquo_ss_1p08V_125C.lib --out path/to/timing
```

anquo.timing writes timing_CORNER.rpt and timing_CORNER.txt into the `--out` folder, or beside the
netlist, and exits 1 on any violation. A run that cannot finish leaves no files. Without `--spef`
the block is timed without parasitics, and the tool says so. With `--search` it bisects the clock
period for the highest frequency that passes, which needs an SDC that takes its period from the
variable `search_period` where that is set, as blocks/demo/constraint.sdc does. Without block
arguments, both tools check the demo block.

### OpenSTA and the Liberty

OpenSTA keeps the last of two cells of one name, so one session must read the Liberty of one corner
only. With the tt and ss files read together, ANQ_GDFF_1's delays were the ss ones under the tt
library's name. anquo.timing and anquo.sleepcheck refuse two files that define the same cell, or
files of two voltages.

`check_setup` reports each SLEEP pin as an unclocked register pin. The Liberty clocks the cell on
`!CLK & !SLEEP`, as the cell does, so SLEEP is a clock pin of the register to OpenSTA, and no clock
reaches it because a latch drives it. The warning is expected. The Liberty's setup and hold of
SLEEP against CLK, and the arrival check of anquo.timing, time that pin instead.

### The demo block

blocks/demo is such a block, a 16-bit gated counter and a register bank among kit cells.
`make block` synthesises, places and routes it into build/block, checks its SLEEP launches and
times it, and `make block-sim` runs its count testbench in Icarus Verilog. signoff's routed check
runs the kit's DRC and an LVS on the routed block. blocks/demo/README.md gives its results.

## What you need

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Magic, KLayout,
ngspice and Python 3.11 with the packages in requirements.txt. The demo block also needs
OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with Yosys, OpenROAD and
OpenSTA on your `PATH`, and Icarus Verilog for its testbench. The sign-off tool `signoff` must be
on your `PATH`. It is the project's sign-off, configured in signoff/anquo.toml. Only a run whose
last line is `SIGNOFF PASS` is signed off.

## Building and testing

On a fresh machine, run these two commands from the project's root.

| Command | What it does |
|---|---|
| `make` | builds every view of every cell that exists into build/, the Liberty and the Verilog models among them, and the demo block |
| `make test` | runs the pytest suite, the demo block's testbench among it, builds the demo block, then runs `signoff run signoff/anquo.toml` and the second methods of tests/second_method, which read that run's bench logs |

`make update` copies the views built under build/cells over the committed ones in cells/, the
benches built under build/benches over benches/power/, the Liberty built under build/lib over
lib/, and the SLEEP timing table over doc/sleep_timing.csv. Commit them with their sources;
signoff's rebuilt check fails when the two differ.

## Open items

signoff/pending lists every item of the plan that is not built or not met yet, one row each with
its reason. The last line of `signoff run` stays `SIGNOFF OPEN` while the list holds a row, and no
release is cut until it is empty.

## Specification

The files under signoff/ named in ../shared/lock are the specification. They are copies, and you
never edit them. `make lock` copies them again for developers; CI compares them through
`signoff run`.
