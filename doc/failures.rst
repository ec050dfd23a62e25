==============================
Quell-Store design failures
==============================

Each entry gives what failed, its cause and its fix, in the order met.

1. Whole-macro operating point
==============================

The first access run spent minutes in gmin stepping without reaching an
operating point. The cause is the size of the problem: 3,400 devices with
512 cell nodes forced by ``.ic`` and several cross-coupled latches with no
defined state. The whole-macro benches now start the transient with ``uic``,
so the supplies step up at time zero with every cell at its ``.ic`` state,
and the first reset cycle settles the periphery latches.

2. Clock counted twice in co-simulation
========================================

With d_cosim the trim finished at 146 ns instead of 255 ns. The ADC bridge
had a band between ``in_low`` and ``in_high``, so each rising clock reached
the RTL as 0, X, 1, which counts as two rising edges. The bridge now has one
threshold at half the supply.

3. Icarus ``$isunknown``
=========================

Icarus 13 returns 1 from ``$isunknown`` on a concatenation of known signals,
so the logic bench counted false unknowns. The check uses a reduction XOR
compared with ``1'bx`` instead.

4. Kit cell Verilog in Icarus
=============================

Icarus stops on the kit cells with "ifnone with an edge-sensitive path".
Dropping the whole ``specify`` block left the ``delayed_*`` nets undriven and
every output unknown. ``scripts/icarus_cells.tcl`` drops only the ``ifnone``
lines.

5. Unknown read on the gate netlist
====================================

A bit never written read as X and spread into the gate netlist's state. The
gate-level run uses ``+resolve_reads``, which makes an unwritten bit read 0
as a sense amplifier would.

6. Undriven outputs after synthesis
===================================

Yosys ``check -assert`` reported nine undriven outputs because the kit cells
had no pin directions. The synthesis script reads the Liberty with
``read_liberty -lib`` first.

7. Slow routing of the trim logic
=================================

Detailed routing kept two Metal3 spacing violations for 27 iterations, about
4 minutes. Routing tracks on the cells' grid (0.48 um and 0.42 um) and a
layer adjustment of 0.3 let the flow converge in 59 s with no violation.
