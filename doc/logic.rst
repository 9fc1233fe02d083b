Calibration logic
=================

The calibration logic (``rtl/naktu_cal.sv``) nulls the receiver's offset at every wake-up while the
transmitter is still silent. It runs a 6-bit successive-approximation search on the trim DAC, with
the receiver's own data output as the comparator, then moves the code by a pin-set threshold step
and raises ready. It is written in SystemVerilog, is mapped to sg13g2_stdcell by Yosys, and runs
against the transistors through ngspice's d_cosim with Verilator.

Design
------

en drives the asynchronous reset of every flop, and its release is synchronised in two flops.
bias_ok, which comes from the bias block without any relation to clk, has its own two-flop
synchroniser. A small sequencer then waits, searches, steps and reports. While en is low, clk is
held high ahead of the synchronisers and the sequencer's clock gate is closed, so no flop toggles
in power-down even though the bench clock keeps running (see Clock gating below).

data is sampled straight into the search register without a synchroniser. The code is applied at
one edge and data is read at the next, so the DAC, detector, limiter and c2c get one full cycle
(10 ns) to settle, and a synchroniser would cost a second cycle per bit. Near the end of a search
data can sit close to its threshold, but the sampling flop then has most of a cycle to resolve
before its output is used, which is many resolution time constants.

The code register is stored with its MSB inverted. Every flop then clears to zero, mid-scale (32)
needs no set flop, and all 22 flops map onto the kit's ``sg13g2_dfrbpq_1``.

Ports
-----

=========  ====  =====  ==============================================================
Port       Dir   Width  Meaning
=========  ====  =====  ==============================================================
clk        in    1      100 MHz bench clock, may run in power-down
en         in    1      High is active, asynchronous to clk, low resets at once
bias_ok    in    1      From the bias block, asynchronous, high once the currents are up
data       in    1      Comparator (c2c output), high for carrier
thr        in    3      Threshold step in DAC steps (4 in every bench, 3 mV)
run        out   1      Releases the limiter headers and the c2c clamp
ready      out   1      Calibration and step done
search     out   1      High during the search, adds the DAC's half step
trim       out   6      Code applied to the DAC, 32 while en is low
=========  ====  =====  ==============================================================

Sequence
--------

Edges are counted from the first rising edge of clk with en high. The numbers below assume that
bias_ok is already high when en rises.

=========  ============================================================================
Edge       Event
=========  ============================================================================
1, 2       en synchroniser (bias_ok goes through its own pair at the same edges)
3 to 5     Settle wait. At edge 5 run and search rise and the trial code 32 is applied.
6 to 11    One decision a cycle from bit 5 to bit 0. Where data reads high the trial bit is
           cleared. The next lower bit is set for the next trial.
12         trim becomes the result less thr, clamped at 0. search falls.
13         ready rises.
=========  ============================================================================

So ready rises 130 ns after the first edge. A later bias_ok delays the settle wait, and ready follows
bias_ok by at most 13 edges. With bias_ok 30 ns after en, the logic bench measured 159.8 ns from en
to ready as the worst over five clock phases, against the specification's 200 ns.

As an example, the d_cosim deck reads data as 1 0 1 1 0 0 at the six decision edges. The search
therefore clears bit 5, keeps bit 4, clears bits 3 and 2 and keeps bits 1 and 0, which gives 19.
With thr = 4 the applied trim is 15. A higher code looks more like carrier, so the step toward the
data-low side is a subtraction, and a search result below thr clamps at 0.

Special cases
-------------

- en falling at any time clears run, ready and search and sets trim to 32 through the asynchronous
  reset, and the next en starts the sequence again.
- If en rises while clk is high, nothing happens until the next rising edge of clk, which is
  edge 1.
- Without bias_ok the sequencer stays in its wait, so run, search and ready stay low and trim
  stays at 32.
- If bias_ok falls after the search has started, the sequencer returns to the wait with trim at 32
  and calibrates again once bias_ok returns. Ready is never high without the reference.

Clock gating
------------

The logic has two clocks, both taken from clk.

==============  ==========================================  ====================================
Net             Made by                                     Clocks
==============  ==========================================  ====================================
``sync_clock``  clk or not en (``sg13g2_inv_1`` and         The en and bias_ok synchronisers (4
                ``sg13g2_or2_1``)                           flops) and the clock gate
``clock``       ``sync_clock`` through ``sg13g2_lgcp_1``,   The sequencer and SAR register (18
                enabled by the en synchroniser's output     flops)
==============  ==========================================  ====================================

While en is low, ``sync_clock`` is parked high and the clock gate's latch stays closed, so the
running bench clock only toggles one input of the OR gate. clk drives the or2's B input, the inner
PMOS of its stack, so the stack's middle node keeps still as well. The clock gate cannot sit on
clk itself, because its latch switches on every clk edge. A worktree trial of ``sg13g2_lgcp_1``
straight on clk with en as its enable (not committed) read 2.198 uA in the sleep bench at fast,
against the specification's 2 uA. With the OR gate in front the bench reads 0.862 uA (vddl
0.837 uA).

The gate opens when the second flop of the en synchroniser rises at edge 2. Its latch is
transparent while ``sync_clock`` is low, so the first pulse on ``clock`` is edge 3, the edge at
which the sequencer used to leave reset, and the sequence table above still holds. The enable is
a flop output on ``sync_clock``, so the flow checks it against the cell's setup and hold like any
register path (see Physical flow). Note that the kit's Liberty and the flow's platform both mark
``sg13g2_lgcp_1`` dont_use. That only keeps the tools from choosing the cell, and the instance is
kept.

en is asynchronous, so its edges can fall anywhere in the clk cycle. The sequencer's reset is
``en & enable_sync[1]``, so en clears every flop directly and its release still comes from the
synchroniser.

================  ================================================================================
en edge           What the flops see
================  ================================================================================
Rises, clk high   ``sync_clock`` stays high, so no edge. The first edge is the next clk edge.
Rises, clk low    ``sync_clock`` falls and rises again with the next clk edge. If en rises just
                  before that edge, the edge meets the synchronisers as their reset releases. The
                  first stages can then settle either way, which moves the sequence by one cycle at
                  most, and the second stages keep their reset value because their D is 0. The
                  gate is closed, and a pulse it might pass from a latch still holding 1 reaches
                  the sequencer while its reset is asserted.
Falls, clk high   ``sync_clock`` is already high and stays so, and the gate's latch is closed. No
                  edge is made, and en clears every flop.
Falls, clk low    ``sync_clock`` rises at once, and the gate may pass that edge if its latch still
                  holds the enable. Both reach flops that en is clearing at that moment, and the
                  reset stays asserted, so they end in reset whatever the edge did.
================  ================================================================================

So an edge made by an en transition reaches only flops that en holds in reset, apart from the
synchronisers' first stages at a rising en, which are there to absorb exactly that.

The two gates are small modules at the end of ``rtl/naktu_cal.sv``. Icarus and Verilator read the
file without ``SYNTHESIS`` defined and see behavioural models: ``clk | ~en`` for the park gate and
a latch, transparent while its clock is low, followed by an AND for the clock gate. Yosys defines
``SYNTHESIS`` in ``read_slang``, as does the OpenROAD flow, and they see the kit cells instantiated
by name. ``rtl/synth.tcl`` therefore reads the Liberty file as blackboxes before the RTL.

d_cosim wrapper
---------------

vlnggen orders ports by its own rules, so ``rtl/naktu_cal_cosim.sv`` gives the d_cosim instance one
input vector and one output vector. d_cosim lists each vector MSB first.

=======  =======================================================================
Vector   Nodes in the d_cosim brackets, first to last
=======  =======================================================================
inputs   thr2 thr1 thr0 data bias_ok en clk
outputs  trim5 trim4 trim3 trim2 trim1 trim0 search ready run
=======  =======================================================================

``rtl/tb/naktu_cal_cosim.sp`` shows the instance with its bridges. The bridges and d_cosim default
to 1 ns delays, which that deck sets to 10 ps.

Build targets
-------------

``rtl/rtl.mk`` is included by the top Makefile and runs from the project root.

==================  ===========================================================================
Target              Result
==================  ===========================================================================
``cosim``           ``build/cosim/naktu_cal_cosim.so``, the Verilator library for d_cosim
``logic-netlist``   ``build/logic/naktu_cal.spice``, subcircuit ``naktu_cal_cells`` on the kit's
                    stdcell subcircuits, with tie cells and supplies vdd and vss first
``logic``           the logic bench, printing ``failures`` and ``unknown_outputs``
==================  ===========================================================================

The netlist is mapped against the typical 1.2 V Liberty file and has no clock tree. One
``sg13g2_or2_1`` drives the four synchroniser flops and the clock gate, and the gate's
``sg13g2_lgcp_1`` drives the other 18 flops directly. That is good enough for the power-down bench
and the functional deck, and the OpenROAD flow builds the real clock tree.

Verification
------------

The logic bench (``rtl/tb/naktu_cal_tb.sv``) wraps the design in a behavioural model of the analog
chain. The comparator reads x = offset + (code - 32) - search/2 in DAC steps, 6 ns after the code
moves, and data is x > 0. It covers offsets from -45 to +45 steps, every thr with clamping at both
ends, en falling before run, mid-search and in a short pulse, bias_ok absent, late or lost, and
the exact edge count from en to ready. The reset test (``rtl/tb/naktu_cal_reset_tb.sv``) holds en
low from time zero with the other inputs unknown and counts output bits that are ever unknown.
``rtl/logic_bench.py`` runs both in Icarus.

=======================================================  =====================================
Run                                                      Result
=======================================================  =====================================
Logic bench                                              0 failures
Reset test                                               0 unknown outputs of 9
``tests/faults/logic_step_wrong_direction.patch``        caught (failures above 0)
``tests/cases/logic_trim_no_reset.patch``                caught (6 unknown outputs)
d_cosim deck, Verilator                                  run 80 ns, ready 160 ns, trim 15
Stdcell netlist as transistors, tt, 1.2 V, 27 C          run 50.7 ns, ready 130.7 ns, trim 15
=======================================================  =====================================

The rows come from worktree runs of 1a99ad2: ``python3 -m pytest -q tests -k logic`` (59 passed),
``signoff sim signoff/naktu.toml logic`` and the two decks in ``ngspice -b``. The transistor deck
has been run at the typical corner only. The sleep figures above come from
``signoff sim signoff/naktu.toml sleep --corner fast`` at the same commit.

Physical flow
-------------

``flow/flow.sh`` takes the RTL through OpenROAD-flow-scripts (``$FLOW_HOME``, platform ihp-sg13g2)
to a routed layout, then prints three figures read from the flow's own reports. It runs from the
project root, either directly or as the bench flow::

    bash flow/flow.sh
    signoff sim signoff/naktu.toml flow

Everything it writes goes to ``build/flow``, which is the flow's WORK_HOME, and the tools' output
goes to ``build/flow/flow.log``. The flow settings are in ``flow/config.mk`` and the constraints in
``flow/naktu_cal.sdc``.

======================  =======================================  ===================================
Setting                 Value                                    Reason
======================  =======================================  ===================================
CORNERS                 slow (1.08 V, 125 C), fast (1.32 V,      Kit Liberty from ``$PDK_ROOT``, for
                        -40 C)                                   repair and the final report
Derate                  0.95 early, 1.05 late                    ``set_timing_derate`` in the SDC
Clock                   clk, 10 ns, uncertainty 0.2 ns setup     The 100 MHz bench clock
                        and 0.05 ns hold
Slack margins           0.1 ns setup and hold                    Repair aims past zero at both
                                                                 corners
CTS_CLUSTER_SIZE        8                                        Liberty's fanout limit of 8 binds
CTS_BUF_DISTANCE        100 um                                   the clock tree as well
CTS dummy loads         none                                     The final report's clock image
                                                                 hangs on a dummy load's open output
MAKE_TRACKS             0.48 um in x, 0.42 um in y, Metal1 to 5  The platform's tracks miss the cell
                                                                 grid
FASTROUTE_TCL           layer adjustment 0.3, Metal2 to Metal5   Global routing capacity
FILL_CELLS              ``sg13g2_fill_1`` to ``sg13g2_fill_8``,  No decap cells, and the detailed
                        placed before detailed routing           router sees the fill
Floorplan               35% core utilisation, density 0.6        Room for the clock tree and repair
                                                                 buffers
NUM_CORES               1                                        One thread
======================  =======================================  ===================================

The SDC treats the block's ports as follows. Every input is driven by ``sg13g2_buf_4``.

=================  ==========================================  ================================
Port               Constraint                                  Reason
=================  ==========================================  ================================
trim, search,      output delay 8 ns max and 0 min, 10 fF      Outputs must settle within 2 ns
run, ready         load                                        so the analog chain gets 6 ns
data               input delay 8 ns max, no hold check         Asynchronous analog, sampled
                                                               2 ns before the next edge
thr                input delay 2 ns max and 0 min              Strapped, timed as synchronous
en, bias_ok        2 ns max delay without clock latency, no    Asynchronous, into synchronisers,
                   hold or removal check                       the park gate and the resets
=================  ==========================================  ================================

The 6 ns for the analog chain is the comparator delay of the logic bench's model (see
Verification). data has no hold check because near the threshold it can change at any time, and
a late change is a question of the sampling flop's resolution time, not of hold.

=====================================  ================  =====================================
Figure                                 Value             Path
=====================================  ================  =====================================
``setup_slack_ns``                     0.25              code_stored[5] to trim[5], slow
``hold_slack_ns``                      0.11              thr[1] to code_stored[3], fast
``route_violations``                   0
Clock gate enable, setup               8.93 ns           enable_sync[1] to the gate, slow
Clock gate enable, hold                0.21 ns           enable_sync[1] to the gate, fast
=====================================  ================  =====================================

These are from a worktree run of 5b41080, both as ``bash flow/flow.sh`` and as
``signoff sim signoff/naktu.toml flow``, which met logic_setup_slack, logic_hold_slack and
logic_route. The clean-clone CI run of revision d3e3527 printed the same three figures, in 3.0
CPU-minutes. In that run's stdcell netlist (``build/logic/naktu_cal.spice``, from
``rtl/synth.tcl``) the clocks were read pin by pin against the kit's subcircuits: en drives an
``sg13g2_inv_1`` into input A of the ``sg13g2_or2_1`` with clk on B, the OR's output clocks the
four synchroniser flops (reset by en) and the ``sg13g2_lgcp_1`` on its CLK pin, the gate's GATE is
enable_sync[1], and its GCLK clocks the 18 sequencer flops, whose reset is en AND enable_sync[1]
from an ``sg13g2_and2_1``. The worst setup path is an output. The clock reaches code_stored[5] 0.92 ns after the
edge at the slow corner and trim[5] leaves at 1.55 ns, against 1.80 ns once the uncertainty is
taken off. The routed block has 22 flops, the clock gate, 13 clock buffers and 34 repair buffers,
a cell area of 2705 um2 at 45% utilisation in a die of 115 by 115 um. One run took 186 s user
and 25 s system CPU time (207 s elapsed) under ``/usr/bin/time``. The clock gate figures come
from ``build/flow/reports/ihp-sg13g2/naktu_cal/base/6_clock_gate.rpt``, which the flow writes at
its last step.

``flow/figures.py`` reads setup slack from the worst-slack line of the final report
(``6_finish.rpt``), which covers both corners, and hold slack as the least slack of the worst hold
path in every path group of the same report. The violation count is the router's last count
before it completed, and it must equal the number of entries in its DRC report. The reader also
requires both derates in the final SDC and both corners' Liberty in the final report's log. A
missing report, a line it cannot read or a failed flow stops the bench without printing any
figure. ``tests/test_logic_flow.py`` covers the reader.

These figures are the flow's own OpenSTA timing on OpenRCX parasitics, not a sign-off of the
block. The port budgets count from the clock at the port rather than from the mean arrival at the
registers, so the SDC is not read again after the clock tree is built. The layout has not been
checked for DRC or LVS in KLayout, and the transistor benches still simulate the Yosys netlist
without wires.
