Logic flow notes
================

Design
------

The control logic (dll_ctrl and the modules below it) goes through the stock OpenROAD flow of the ihp-sg13g2
platform, from synthesis in yosys (read_slang) through floorplan, placement, clock tree, global and detailed
routing to the final report. ``scripts/flow.py`` copies flow/ and the RTL files of the Makefile's SV list into
its run folder under build/ (the bench's own folder when signoff runs it), runs the flow there with two threads,
and then times the routed netlist with OpenSTA, one corner loaded at a time, on the flow's extracted
parasitics. It prints the CPU minutes of each flow step from the step logs beside its total. ``make flow`` runs
the same script. Nothing is written into the flow's installation and nothing is kept from an earlier run.

The flow repairs the slow and the fast corner together (CORNERS = slow fast), with the kit's own Liberty files
rather than the platform's copies:

====== =============================== =====================
corner Liberty                         use
====== =============================== =====================
slow   sg13g2_stdcell_slow_1p08V_125C  repair, setup, hold
fast   sg13g2_stdcell_fast_1p32V_m40C  repair, setup, hold
typ    sg13g2_stdcell_typ_1p20V_25C    synthesis, power
====== =============================== =====================

Constraints
-----------

clk_logic comes from div4 at a quarter of the input rate, so it is constrained at its fastest, 150 MHz from a
600 MHz input. The ports face the analog blocks' flip-flops (readout, divider, segment code latches), which are
clocked near the clock port, so port delays count from the edge at the port and not from the tree's mean
arrival.

======================== ======================================= ====================================
constraint               value                                   note
======================== ======================================= ====================================
clock clk_logic          6.667 ns on port clk                    propagated after the tree is built
uncertainty              0.1 ns setup, 0.05 ns hold
input delay              1.333 ns max, 0.1 ns min                every input but rst
output delay             1.333 ns max, 0 ns min                  every output
input drive              sg13g2_buf_4
output load              10 fF
rst                      false path                              released through the two-flop
                                                                 synchroniser in dll_ctrl
derate                   0.95 early, 1.05 late                   cell and net delays
======================== ======================================= ====================================

Flow settings
-------------

====================================== ======================================================================
setting                                reason
====================================== ======================================================================
CORE_UTILIZATION 40,                   room for the hold buffers of two corners and for routing on Metal2
PLACE_DENSITY 0.60                     to Metal5
CELL_PAD_IN_SITES_GLOBAL_PLACEMENT 1,  one free site on each side of every cell, so that pin access finds
CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1   no abutting pair of cells to check (see Run time)
CTS_CLUSTER_SIZE 8,                    the Liberty fanout limit of 8 binds the clock tree too
CTS_BUF_DISTANCE 100
MAKE_TRACKS                            tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the
                                       technology LEF's pitches, which the platform's own file swaps
FASTROUTE_TCL                          layer adjustment of 0.6 on Metal2, 0.45 on Metal3 and 0.3 on Metal4
                                       and Metal5, so that long vertical runs leave Metal2 to the pins' vias
FILL_CELLS                             sg13g2_fill_1 and sg13g2_fill_2 only, no decap cells
HOLD_SLACK_MARGIN 0.05                 repair margin of the hold check at both corners
SETUP_SLACK_MARGIN 0.3                 repair margin of the setup check. Routing and extraction take about
                                       0.25 ns of it (see Critical path)
ABC_AREA 1                             area mapping, to keep the cell count and the router's time down
TNS_END_PERCENT 5,                     runtime, as described under Failures
SKIP_LAST_GASP 1,
MAX_REPAIR_TIMING_ITER 50
SKIP_REPORT_METRICS 1,                 the stage metrics cost about a CPU minute and nothing reads them, so
PRE_FINAL_REPORT_TCL                   flow/final_metrics.tcl turns them back on for the final report alone,
                                       whose area and cell count the script reads
PWR_NETS_VOLTAGES,                     left empty, so the final report makes no power grid analysis
GND_NETS_VOLTAGES
====================================== ======================================================================

Results
-------

The figures below come from one run of scripts/flow.py on 2026-12-21 from a clean clone of commit 5b8037c (flow
settings of that commit, logic of commit d239335), timed on the routed layout with the flow's extracted
parasitics (OpenRCX), with two threads on a machine shared with other runs. Detailed routing converged in
five iterations (1,330, 236, 218, 7 and 0 violations) and found no antenna violation.

==================== ============= ===========================================================================
figure               value         note
==================== ============= ===========================================================================
violations           0             routing DRC 0, antenna 0, unrouted nets 0
setup_slack_slow_ns  0.110
hold_slack_slow_ns   0.208
setup_slack_fast_ns  3.109
hold_slack_fast_ns   0.058
area_um2             105,489       cells from the flow's final report, clock tree and repair buffers included
cells                8,047         from the same report, fillers not counted
power_mw             14.15         typ, 150 MHz, every net 0.1 transitions a cycle
cpu_minutes          17.4          as the script prints it, the steps in the table under Run time
==================== ============= ===========================================================================

The run of commit 5a0acbd on the same logic, with a layer adjustment of 0.3 on every layer, routed 8,046 cells
(105,478 um2) with no violation in 29.9 CPU minutes. Its first routing pass left 2,194 violations. Setup slack was
0.120 ns at slow and 3.108 ns at fast, hold 0.207 ns at slow and 0.057 ns at fast, and power 14.21 mW. The
settings of 5a0acbd on the logic of commit ba20273 (the logic of the verification run) routed 7,825 cells
(102,583 um2) with no violation in 30.3 CPU minutes. Setup slack was 0.057 ns at slow and 3.075 ns at fast, hold
0.236 ns at slow and 0.070 ns at fast, and power 13.25 mW. The flow bench of the verification run of 2026-12-21
(commit a699da4, logic of 859e71b, setup margin of 0.05 ns) had routed 7,712 cells with no violation in 43.5 CPU
minutes, but its setup slack at slow was -0.032 ns.

The RTL of commit 99f24c2 synthesised to 11,874 cells (130,400 um2) and its routed run (commit 5e980f9) failed
setup by 16.1 ns at slow and 3.1 ns at fast, drew 11.47 mW and took 95.1 CPU minutes. The reworked logic (control
logic notes, section Timing) pipelines the reading after the count, decodes the readout's state ahead of its
register and works the trim solver serially. The flow's synthesis gives 7,277 cells (91,100 um2) for the logic
of ba20273 and 7,557 cells (93,000 um2) for that of d239335.

Run time
--------

The flow bench's budget is 10 CPU minutes. The table gives the CPU minutes of each step from the step logs, for
the verification run (logic of 859e71b, 7,712 cells) and for the runs of 5a0acbd and 5b8037c (logic of d239335,
8,046 and 8,047 cells). CPU time on this machine grows with its load by up to a half (the first routing pass of the same
logic took 8.5 CPU minutes in the verification run and 13.1 in a run with only its setup margin changed, under a
load of 13 to 18 on 8 cores), so the settings below were compared between runs made at the same time or by their
count of violations, which the load does not change. The load was about 12 during the run of 5a0acbd and about 3
during that of 5b8037c.

======================== ============== ============== ============== ============================================
step                     a699da4        5a0acbd        5b8037c        note
======================== ============== ============== ============== ============================================
synthesis                0.28           0.30           0.33
floorplan                0.20           0.11           0.14           no stage metrics
placement                2.53           1.00           1.14           no stage metrics
clock tree               0.56           0.30           0.35
global routing           5.01           1.06           1.69           pin access 3.6, then about 0.5
detailed routing         33.34          25.55          12.39          pin access 3.6, then about 0.6
  passes 0, 1 and 2      8.5, 8.6, 9.4  8.5, 7.0, 6.7  4.2, 3.3, 2.7  every worker that holds a violation is
                                                                      rerouted
  violations after 0     2,282          2,194          1,330
  later passes           2.8            2.2            0.9
fill and final report    0.71           0.73           0.46           no power grid analysis
timing and route check   0.9            0.8            0.8            the script's own sessions
total                    43.5           29.9           17.4           as the script prints it
======================== ============== ============== ============== ============================================

Pin access ran twice, once before global routing and again in detailed routing, and took 3.6 CPU minutes each
time. Almost all of it is spent on rows of abutting cells, where every pair of neighbouring access patterns is
checked for spacing. A free site beside every cell leaves no abutting pair, and pin access then takes about half
a minute each time. The spread adds about a seventh to the placed wire length (194 mm to 222 mm of HPWL). The
stage metrics (timing, slew and power reports after each step) cost about a CPU minute and are only read from the
final report.

Detailed routing takes most of the rest. The router always makes three full passes (iterations 0 to 2 rip up and
reroute every worker of 50 by 50 um that holds a violation), and after the first pass 1,300 to 2,300 violations,
mostly Metal2 shorts and spacing, are spread over every worker that holds cells. Each pass over about 8,000 cells
takes 3 to 9 CPU minutes on this kit, with the load and the violations left, and the busiest workers in the middle of the placement take 20 to 50 seconds
each. With the layer adjustment of 0.3 everywhere, global routing put 30% of Metal2's tracks to use and only 5% of
Metal4's. Raising Metal2's adjustment to 0.6 moved long vertical runs to Metal4 (12%), and the first pass then left
1,330 violations instead of 2,194. A route that reaches zero violations ends there, so fewer iterations cannot be
set without leaving violations. The bench therefore stays 1.7 to 2 times over its budget, and only a logic of about
half the cells would bring it within.

Four other settings were tried and dropped:

=========================================== ======================================================================
setting                                     outcome
=========================================== ======================================================================
CORE_UTILIZATION 60, PLACE_DENSITY 0.70     HPWL only 6% shorter (182 mm), pin access 4.4 CPU minutes before
                                            global routing, and the first routing pass no cleaner (458
                                            violations at 40% of the workers against 405); stopped
PLACE_DENSITY 0.45                          first routing pass 11.2 CPU minutes with 2,255 violations, against
                                            7.9 minutes and 1,980 for the padded run beside it, and pin access
                                            2.9 minutes; stopped
detailed_route -no_pin_access               reuses the access points found before global routing, but its first
                                            tenth of the workers took 74 s against 45 s with its own pin access
                                            (one thread each); stopped
one thread                                  12.3 CPU minutes for the first routing pass against 13.1 with two
                                            threads on a similar placement at the same time, within the spread
                                            of the load, at twice the wall time; two threads kept
=========================================== ======================================================================

Critical path
-------------

The setup path at slow starts at the readout input tdc_q (input delay 1.333 ns), runs through the count of ones
and the choice of state and period in tdc_state and ends at ring_state or ring_period in dll_ctrl. In the run
under Results it runs from tdc_q[17] to ring_state[3] (0.110 ns). The worst register-to-register path ends at
block_offset[16] with 0.50 ns.

Hold repair puts sg13g2_dlygate4sd3_1 cells of 0.63 to 0.66 ns each (at slow) on this path, six of them (3.9 ns)
in the run under Results. The input's minimum delay of 0.1 ns counts from the edge at the clock port, while the
flip-flops are clocked through six levels of the tree (0.67 ns at slow and 0.36 ns at fast), so the short paths
from the inputs need delay, and the repair places it on the part that the inputs' long paths share. With a setup
margin of 0.05 ns the verification run had two of these cells on its critical path and missed by 0.032 ns. With
0.3 ns the run of ba20273 had three and met by 0.057 ns, and the runs of d239335 had six and met by 0.120 ns
(5a0acbd) and 0.110 ns (5b8037c). The slack of this path therefore depends on where hold repair puts its delay
rather than on the decode. A register on the readout inputs ahead of the count, whose D pins would be the only
short paths to pad, would take the delay off it, at one more update of latency.

Failures
--------

The paragraphs below describe the run of commit 5e980f9, before the control logic was reworked, unless they say
otherwise. The reworked logic meets setup at both corners, but its routed run still takes about three times its
CPU budget (section Run time) and its power is above that of the old logic, because it holds 674 flip-flops
on the free-running clock. The kit's library has no enable flip-flop, so every held register is a multiplexer and
a flip-flop clocked each cycle, and clock gating (sg13g2_slgcp_1) is not used.

Setup at both corners. The logic does not meet 150 MHz. After synthesis the longest path at the slow corner
is about 21 ns, from the readout register q through the TDC decode, the count and the reading, the sequencer's
block and segment sums and the trim solver, to the rank registers. Without the trim solver the reading path alone
into the sums, the zero and tail registers, the integrator and the lock detector is 10 to 14 ns long. Timing
repair cannot mend a path three times the period, so the fix lies in the RTL: a register after the decoded count
(one more update of latency in the loop), and a trim solver that works one segment a cycle or over several
registered steps, since it runs once a trim pass.

Cell count and CPU time. Synthesis gives about 10,000 cells (116,000 um2 of cells before the tree and the
hold buffers), of which the trim solver is close to half in a synthesis that keeps the hierarchy and the
sequencer about a quarter. Detailed routing of that many cells is most of the run, and pin access alone, which
the flow runs in global routing and again in detailed routing, costs about 7 CPU minutes each time. The run is
far over its budget of 8 CPU minutes, and only a smaller logic can bring it back. The machine was shared
with other runs at the time (load about 18 on 8 cores), which adds to the CPU time of each step.

Repair that never ends. With the paths above, repair_timing at floorplan and after the tree ran for hundreds of
passes (over 4 CPU minutes at floorplan alone) for a gain of a few tenths of a nanosecond. The flow documents
MAX_REPAIR_TIMING_ITER but does not pass it to repair_timing, so flow/repair_limit.tcl, sourced before
floorplan, clock tree and global routing, wraps the flow's repair helper to add -max_iterations 50. A logic
that is close to meeting timing should need far fewer passes, but the cap has not been tried on one.

Tracks. With the platform's track file the pin access of the placed design had to find access points for more
than 3,000 pins, against 458 with the tracks on the LEF pitches, and it was stopped unfinished after five
minutes.

Power. OpenSTA's default activity, propagated from the inputs through the arithmetic, gave 174 mW at typical
on the globally routed design, which no logic of this size draws at 150 MHz. The power figure therefore sets
every net to 0.1 transitions a cycle, with the clock at its own rate. Of its 11.47 mW the clock tree draws
4.76 mW and the 522 flip-flops 4.39 mW, mostly internal power at each clock edge, which no activity setting
changes, and the combinational cells draw 2.31 mW. That is far above the 0.4 mW that the power budget of the
architecture gives the logic, and only fewer flip-flops on the free-running clock (clock gating of the held
registers) would bring it down.
