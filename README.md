# nimble-swing

Reduced-swing bus drivers and receivers for IHP SG13G2 at 1.2 V. A bus
built from these cells swings its long wire by a few hundred millivolts, so
it puts far less charge into the supplies and the substrate than a
full-swing `sg13g2_buf` line. The cells sit in the 3.78 um rows of
`sg13g2_stdcell` and abut its cells.

Each cell is generated from a width vector: `nimbleswing.netlist` writes the
CDL schematic and the lclayout netlist, lclayout 0.0.18 places and routes
the transistors at the kit's 0.51 um gate pitch with `tech/sg13g2_lclayout.py`,
and `nimbleswing.finish` adds the row template with klayout.db. The LEF is
written from the finished GDS. The widths themselves are chosen by the sizing
loop, which lays out, checks, extracts and benchmarks every candidate
(`doc/loop.rst`):

    make loop CELL=lsrx_slc_1 N=32 JOBS=8   # 32 candidates, 8 at once

It writes the Pareto set, the dropped candidates and a plot into
`runs/loop/`, and the chosen sizes into `cells/CELL/sizes.toml`. A run that
is started again reuses a candidate only while the loop's code, its inputs
and the kit's simulation files are unchanged, and only when the candidate's
result was its own verdict and not a failure of the machine.

## Cells

| cell | circuit | ports | state |
|---|---|---|---|
| lsdrv_ssd_2 | symmetric source-follower driver, Y follows A | A, Y | drawn, clean in the drawn checks, pins reached, rated with lsrx_slc_1 (`doc/ssdlc.rst`), Liberty with four arcs open in signoff |
| lsrx_slc_1 | level converter of the SSDLC pair without its feedback pair, X follows A | A, X | drawn, clean in the drawn checks, pins reached, rated with lsdrv_ssd_2, Liberty passed |
| lsdrv_lv_2 | push-pull driver on VDDL, Y follows A | A, Y, VDDL (Metal2) | drawn, clean in the drawn checks at VDDL = 0.30 V and 0.80 V, pins reached, Liberty passed at both |
| lsrx_pdiff_1 | pseudodifferential sense amplifier and SR latch, Q takes D on the rising edge of CLK | CLK, D, Q, REF (Metal2) | drawn, clean in the drawn checks, pins reached, Liberty with setup and hold passed |

"Pins reached" means that OpenROAD's detailed router finds an access point
on every signal pin with the cell between two kit cells, at each of the
seven offsets of the platform's Metal2 tracks and in four orientations
(`make pinaccess`, `doc/layout.rst`). The LEF puts every shape of a pin's
own net into its PORT and carries the kit's antenna figures.

Every other cell of the plan stands in `signoff/pending` until it is built.

## Set-up

The project needs the chip tools of this machine (KLayout, Magic, Netgen,
ngspice 45, OpenROAD and OpenSTA), the IHP SG13G2 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3.12 and the sign-off command
`signoff`. On a fresh machine:

    make loop CELL=... N=... JOBS=...   # the sizing loop for one cell (see above)
    make yield CELL=... N=32 JOBS=... LABEL=after   # lay out N points of the cell's ranges once each, into runs/loop/yield.md
    make cells     # builds the Python environment in .venv and every cell into build/
    make lib       # Liberty of every cell at tt and ss in both configurations, and the specify blocks
    make pinaccess # OpenROAD's pin access on every rebuilt cell (JOBS=2)
    make block     # the bus block placed and routed by the flow in FLOW_HOME into build/block (JOBS=2)
    make timing    # OpenSTA at tt and ss on the routed block's SPEF, and ngspice against it at one bit of each pair
    make check     # the test command: pytest, make cells, make lib, make pinaccess, make block, make timing, make signoff, then signoff/pending
    make bench     # the review's benchmark at tt, ss and ss_cold into runs/bench/ (JOBS=8 on 8 cores)
    make study     # the SSDLC pair's DC levels, thresholds and slow-corner bit times into runs/ssdlc/

`bash .ci/run` runs the same test command after installing what it needs.

## Sign-off

`signoff` judges the library: `make signoff` runs `signoff run` on
`signoff/lowswing.toml` (VDDL = REF = 0.30 V) and `signoff/lowswing_clc.toml`
(VDDL = 0.80 V). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, with its
reason, and `make check` prints that list at the end of every run.

## Benchmark

`make bench` runs the review's benchmark line on the extracted cells, with
`sg13g2_buf_4` on the same wire beside every pair, and writes one table and
one plot per pair and corner into `runs/bench/`. `doc/bench.rst` describes the
line, the pattern, the clock bisection of the pseudodifferential receiver and
how every figure is taken. The same decks run in signoff as the `ssdlc`,
`pdiff` and `ssdlc_rated` benches of `signoff/lowswing.toml`.

In the run recorded in `runs/bench/` (`make bench JOBS=8` at c29b07d),
lsdrv_lv_2 with lsrx_pdiff_1 receives every bit at every load from 0.5 pF
to 3.0 pF at tt, ss and ss_cold, with CLK rising once every bit at one
bisected offset for the lone bits and the periodic part alike. At 1.0 pF and
tt the pair draws 0.152 of sg13g2_buf_4's energy of one rise and one fall,
inside the plan's budget of 1/6, with a delay of 1.58 ns against buf_4's
1.53 ns.

lsdrv_ssd_2 with lsrx_slc_1 was redesigned from a DC study of the driver's
levels and the receiver's thresholds (`doc/ssdlc.rst`, `runs/ssdlc/`). It
is rated at 0.5, 1.0 and 3.0 pF with 10, 20 and 60 ns bits, where it
receives every bit at tt and ss (`cells/lsrx_slc_1/rating.md`), drawing
383 fJ for one rise and one fall at 1.0 pF and tt. The rating holds at ss
only for a hot die: at mos_ss and 25 C the pair needs 40 ns bits at
1.0 pF. At 1.08 V it also fails at mos_tt and -40 C, and at mos_sf and
mos_fs at 25 C and -40 C. At the benchmark's own 5 ns bits it loses bits
at 1.0 pF, so its energy budget there is not judged.

## Timing views

`make lib` characterises every cell on the netlist that `signoff extract`
writes, at tt and ss, into `lib/lowswing_{tt,ss}.lib` (VDDL = REF = 0.30 V)
and `lib/lowswing_clc_{tt,ss}.lib` (VDDL = 0.80 V), then writes the specify
blocks of each `cells/CELL/CELL.v` from those tables. Each library states the
kit's thresholds, and each pin's crossings are fractions of its own swing:
0 to VDDL on the lv driver's output and the pdiff receiver's D, and the
follower levels on the SSDLC wire. Every cell is `dont_use`, so a block
instantiates it by name. Time a bus wire in OpenSTA with the arnoldi delay
calculator (`set_delay_calculator arnoldi`): on the PDIFF line at 1.0 pF the
default calculator puts D's rising arrival 13.5% early. `doc/characterise.rst`
has the tables, the setup and hold criterion and what signoff passes.

## The bus block

`block/` holds an 8-bit bus of the four cells across a 3.4 mm Metal3 run:
bits 0 to 3 are SSDLC pairs into kit capture flops, bits 4 to 7 PDIFF pairs,
each launched by `sg13g2_dfrbp_1`, with a grounded shield between bit 3 and
bit 4. `make block` places and routes it with the flow in `FLOW_HOME` on the
kit's own platform, and signoff's routed check passes it in DRC and LVS.
`doc/block.rst` describes the floorplan, the supplies, the block's own
checks and its timing; `runs/block/` holds the flow summary, every bit's
length and capacitance, OpenSTA's tables at tt and ss, and the comparison
with ngspice. `make timing` runs OpenSTA (`block/timing.tcl`) on the block
that `make block` leaves, with the arnoldi delay calculator and the SPEF
that OpenRCX extracts from it, then ngspice on one bit of each pair. The design configuration `block/config.mk` adds our views
through the flow's own variables and copies no platform file:

| variable | value | why |
|---|---|---|
| SYNTH_NETLIST_FILES | block/nimble_bus.v | a structural netlist, so no synthesis |
| ADDITIONAL_LEFS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS, ADDITIONAL_GDS | lef/, lib/lowswing_{tt,ss}.lib, build/gds/ | our cells' views beside the kit's |
| DIE_AREA, CORE_AREA | 3556.8 by 132.3 um, core 3520.3 by 90.7 um | a core long enough for a 3.4 mm run |
| PRE_FLOORPLAN_TCL | block/dont_touch.tcl | our cells and the bus nets dont_touch from the start |
| POST_FLOORPLAN_TCL | block/floorplan.tcl | rows cut over the run, drivers and receivers FIRM at the ends, the run's layers obstructed but for the bus band |
| PDN_TCL | block/pdn.tcl | the platform's grid, the shield, and the VDDL and REF straps and instance grids |
| PRE_IO_PLACEMENT_TCL | block/io.tcl | inputs at the drivers' end, outputs at the receivers' end |
| PRE_CTS_TCL, POST_CTS_TCL, SKIP_CTS_REPAIR_TIMING | block/cts_release.tcl, block/cts_hold.tcl, 1 | CTS may join the pdiff receivers' CLK pins, and nothing else touches them |
| SKIP_INCREMENTAL_REPAIR | 1 | the flow's repair after global routing stops on a dont_touch load (RSZ-3009) |
| FASTROUTE_TCL | block/fastroute.tcl | the platform's settings with no reserve on Metal3, whose band has exactly the bus's tracks |
| DETAILED_ROUTE_ARGS | the flow's defaults and -min_access_points 4 | the router reaches lsrx_pdiff_1's D from Metal3 only when it looks past its Metal1 |
| FILL_CELLS | sg13g2_decap_8, sg13g2_decap_4, sg13g2_fill_8 to _1 | decap and fill |
| PLACE_DENSITY, OR_SEED | 0.60, 1 | a fixed seed |

## Layout

| path | holds |
|---|---|
| nimbleswing/ | netlist writer, layout driver, finishing in the row template, placement in groups, LEF and Verilog writers, the characteriser and its Liberty writer, the OpenSTA comparison, pin-access check, the bus block's flow driver, its own checks and its timing, a SPEF reader, kit rule comparison, DRC runner, extraction, tool runs in process groups of their own, the benchmark's definition (line, loads, pattern, pairs, bit time, clock edges), its decks, measurements and tables, the SSDLC pair's DC study, the sizing loop and its Pareto filter |
| tech/ | lclayout technology file, kit rule values, row template and its measuring script, gate pitch search |
| cells/CELL/ | ranges.toml of the sizing loop, sizes.toml with the lclayout settings, placement.json, CDL, lclayout netlist, Verilog, the SSDLC pair's rated region |
| benches/ | the benchmark decks that nimbleswing/bench.py generates, and study decks |
| block/ | the bus block's netlist, SDC, flow configuration, geometry, hook scripts and OpenSTA script |
| lef/ | committed LEF, equal to the rebuilt one |
| lib/ | committed Liberty, one file per configuration and corner, equal to the rebuilt ones |
| signoff/ | configurations, locked limits files, pending list |
| doc/ | design review table, finishing fixes, layout notes, the benchmark, the SSDLC pair's study and rating, characterisation, the bus block |
| runs/ | short reports with the commands that made them |
