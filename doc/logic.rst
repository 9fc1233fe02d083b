Calibration logic
=================

The calibration logic (``rtl/naktu_cal.sv``) nulls the receiver's offset at every wake-up while the
transmitter is still silent. It runs a 6-bit successive-approximation search on the trim DAC, with
the receiver's own data output as the comparator, then moves the code by a pin-set threshold step
and raises ready. It is written in SystemVerilog, is mapped to sg13g2_stdcell by Yosys, and runs
against the transistors through ngspice's d_cosim with Verilator.

Design
------

clk enters through an AND gate with en, so no flop toggles in power-down even though the bench
clock keeps running. en drives the asynchronous reset of every flop, and its release is
synchronised in two flops. bias_ok, which comes from the bias block without any relation to clk,
has its own two-flop synchroniser. A small sequencer then waits, searches, steps and reports.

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
- If en rises while clk is high, the AND gate passes a rising edge at once. Only the synchronisers
  are out of reset at that moment, so the sequence simply runs one cycle early.
- Without bias_ok the sequencer stays in its wait, so run, search and ready stay low and trim
  stays at 32.
- If bias_ok falls after the search has started, the sequencer returns to the wait with trim at 32
  and calibrates again once bias_ok returns. Ready is never high without the reference.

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

The netlist is mapped against the typical 1.2 V Liberty file and has no clock tree. The gated clock
reaches all 22 flops from one ``sg13g2_and2_1``, with a 10 to 90% edge of about 0.5 ns at the
typical corner. That is good enough for the power-down bench and the functional deck, and the
OpenROAD flow builds the real clock tree.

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
Stdcell netlist as transistors, tt, 1.2 V, 27 C          run 50.6 ns, ready 130.6 ns, trim 15
=======================================================  =====================================

The transistor deck has been run at the typical corner only. Static timing and routing belong to
the OpenROAD flow and have not been run yet.
