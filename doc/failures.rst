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
gate-level run uses ``+qs_resolve_reads``, which makes an unwritten bit read 0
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

8. Write pull-down against the precharge
=========================================

Kick fell 1.1 ns after the clock while wen was still high, so the write
pull-down turned on again against the precharge and the bitline dipped to
0.82 V (tt, 1.32 V). The kick delay chain now has a fast fall, and the
precharge starts only after wen falls.

9. Trim pulse tracking the wrong corner
=======================================

The first trim-mode pulse was tapped from the PMOS-starved normal chain. It
lasted 1.1 to 1.9 ns, longest at fs, where writes are fastest, and shortest at
sf. The trim pulse now comes from its own NMOS-starved delay after kick.

10. Trim pulse too short
========================

The second try gave 0.04 to 0.28 ns, because the path from kick to the
wordline ate the delay. A 0.8 um channel and a 10.6 fF cap_cmim load bring
it to 0.28 ns at ff, 1.32 V and 0.83 ns at ss, 1.08 V.

11. Kick too shallow, then too deep
===================================

With 12.2 fF of padding the code-3 ratio was 0.182, giving -173 mV at sf,
0.95 V, so the padding went down to 10.6 fF. The sense amplifier's input
gates were then found to add about 6.5 fF to each bitline, which the column
bench had left out, and the three-column bench with the sense amplifiers in
place gave -149 mV at tt, 0.95 V, against the -150 mV limit. The padding was
cut again, and the boost units were resized to the bitline with its sense
amplifier.

12. Normal write pulse near its minimum
=======================================

The normal pulse was 2.60 ns at ff, 1.32 V, against 2.5 ns. Stage loads of
5.7 fF bring it to 2.78 ns.

13. Write bench without an operating point
==========================================

Two of 40 samples at sf, 0.95 V found no operating point, because the off
stacks leave nodes that only femtoamperes can settle. The write deck sets
``rshunt=1e12``, a shunt far below any current in the bench.

14. Repeated write trial with another flip time
===============================================

Running one code twice gave flips 0.8 ps apart when the two transients had
different stop times. Both runs now have the same stop time and a fixed
400 ps step ceiling.

15. Sense amplifier offset
==========================

With a 0.6/0.13 um latch pair and 0.3/0.13 um precharge devices the offset
sigma at tt, 0.95 V was 38 mV, set by the latch. Longer and wider latch
devices, larger precharge devices and input halves of 2.4/0.35 um bring it to
7.3 mV at tt and 8.7 mV at fs over 40 samples.

16. Read bench start-up
=======================

The read deck found no operating point at ss, -40 C. It now starts with
``uic`` from the cells' ``.ic`` states, and the first clock edge comes at half
a period.

17. Comparisons in ngspice control scripts
==========================================

In an ngspice ``let`` or ``if``, ``<`` and ``>`` are taken as file
redirection, so the first benches wrote files named after their thresholds
and counted nothing. Comparisons use ``lt`` and ``gt``.

18. Slow read path in the first control block
=============================================

The first control block latched the replica trip in a NOR latch and reached
the wordline enable through seven gates. At tt, 1.08 V the wordline opened
1.43 ns after the clock and sae fired 2.52 ns after it, for an access of
4.14 ns. The replica is now precharged with the data bitlines, so its trip
holds until the clock falls and no latch is needed, and the read wordline
comes from one three-input NAND of clock, read enable and the inverted trip.
The wordline now opens after 1.0 ns.

19. Slow sense enable
=====================

The sense enable rose over 0.8 ns, because one driver carried the tails of
16 sense amplifiers, about 250 fF. Four drivers now share the line.

20. Standby leakage of the kit-cell trim logic
==============================================

The first leakage run at ff, 85 C, 1.32 V gave 6.97 nA per bit: 1,032 nA in
the macro and 752 nA in the synthesised trim logic, 90 kit cells. The trim
logic alone is 2.9 nA per bit, twice the limit, so the row cannot be met while
the kit-cell logic stays powered in standby.

21. Reset just after the clock edge dropped the write
=====================================================

With reset falling 0.2 ns after the rising edge of a write at tt, the trim
logic's enable fell before the input latches had closed, so the write did not
take place (eight bits of the word kept their old value, no other word
changed). The latch enable reaches the latches through five stages after the
clock pin. Every trim-bus input now passes a hold delay of six long-channel
inverters before the mux and the latches, and the case passes at tt and ff.

22. Energy per access above the limit
=====================================

The first energy run at tt, 1.2 V gave 4.26 pJ per access at code 3 against
3 pJ. A copy of the bench with a supply for each block, over one write and
one read, gave 1.36 pJ in the write drivers and boost banks, 1.36 pJ in the
control drivers, 1.09 pJ in the trim logic, 0.73 pJ in the sense amplifiers,
0.68 pJ in precharge, 0.48 pJ in the output latches and 0.9 pJ in the rest.
The sense amplifiers were sized up for offset and speed, which also loads sae,
and the kit-cell trim logic is clocked in every user cycle. The row stays
open; its next steps are in ``signoff/pending``.

23. Slow output path
====================

The first output latch went through skewed buffers, a set-reset latch, a
second gated latch and the pin driver: 1.48 ns (rising) and 1.63 ns (falling)
from sae to dout at ss, -40 C, 1.08 V, against 0.8 ns. A NAND set-reset pin
latch that drives the pin driver directly, with user and reset gating folded
into its pull-ups, and a wider sense-amplifier tail bring it to 0.72 and
0.60 ns.

24. Wrong reads from the previous decision
==========================================

After the input pair and tail were enlarged, the old 0.5/0.4 um inner
precharge could not recharge the tail within 2.5 ns. At tt, 0.95 V, q_n was
still at 0.74 V 2 ns after sae fell, and the next read at 5 mV decided
wrongly. A 1/0.13 um inner precharge and an equaliser across the outputs
fixed it.

25. Read outcome following the stored output
============================================

The first NAND-latch output stage put the q_n device at the output end of its
stack, so the load on q_n depended on the stored bit, and reads at 5 mV
repeated the previous value. The q_n and qb_n devices now sit at the rail.

26. Drawn PMOS read back as pnp devices
=======================================

The first drawn core matched only 7 of its 36 PMOS in LVS and showed five
pnpMPA devices instead. Magic writes nBuLay under the whole NWell that an
ntap diffusion touches, and on reading the GDS back it takes p+ diffusion
in an NWell under nBuLay narrower than 2.28 um as a pnp emitter, which
caught every PMOS row shorter than that. The well ties are now drawn as
Magic's guard-ring diffusion (nsd), which writes no nBuLay, and the
substrate ties as psd to match.

27. Kick released early on the extracted core
=============================================

With the first drawn core extracted, the bitline minimum at the top code on
one column (colio_kick bench, bl kicked) came to -125 mV at tt, -3 mV at sf
(0.95 V, -40 C) and -165 mV at fs, against -231, -178 and -256 mV on the
schematic. At sf the write pull-down (go) rose about 0.4 ns later than on
the schematic and was released at the kick with bl still at 0.37 V, and the
boost plates fell after the wordline had opened. The minimum-size wen, d and
kick inverters of the write driver and boost bank drove 5 to 12 fF of wiring
each, which the schematic does not carry, because every row held one device
type and each stage's nets crossed two or three channels. Rows that hold one
logic stage, PMOS and NMOS side by side, each driving the row above through
a single shared track, and Metal3 tracks 0.7 um apart cut that wiring to 3 to
8 fF. With both data values judged, the figures are now -209 and -188 mV at
tt, -237 and -218 mV at fs, and -117 and -102 mV at sf. At sf the plates
still fall with the wordline: kick to plate takes 0.77 ns against 0.40 ns on
the schematic, about half of it in the 17 fF of the plate nets' trunks. The
row stays open until the boost bank's inverters and plate drivers are sized
for the extracted load or the wordline waits longer after the kick at low
supply.

28. Array ground high at the cold corners
=========================================

A DC operating point of one column (17 cells, bitlines at vdd) with its
array ground slice gave a settled vss_a of 0.28 V at ff, 85 C, 1.32 V, but
0.43 V at ss, -40 C and 0.45 V at sf, -40 C, both at 0.95 V. From 85 C to
-40 C the cells' current into vss_a falls by about 4,000 times and the
clamp's by far more, so the ground rises further where the leakage is small.
No always-on path could be found that pulls the cold level down without
pulling the hot level down more: every off or diode-connected lv and hv
device tried loses more current towards the cold than the cells do, and an
hv NMOS held on by vdd (0.15/10 um) sinks 50 to 200 nA and keeps vss_a at
ground at every corner. The slice has no always-on path. The hold noise
margin of a nominal cell at these levels is 206 mV (ss) and 171 mV (sf) at
0.95 V, against 438 mV with vss_a at ground.

29. Array footer turned on after the wordline
=============================================

In a one-column run from the settled ground (ss, -40 C, 1.08 V, vss_a
starting at 0.43 V, act loaded as by 17 slices), footer gates driven straight
from act by two drivers left vss_a at 424 mV when the wordline reached 10 %,
and a local buffer with a stacked input device left 503 mV. A local buffer
with a single 0.2 um input NMOS and a 1.5 um pull-up brings vss_a to 102 mV at
the wordline's 10 % point and 20 mV at its 50 % point (54 and 24 mV at ff,
85 C, 1.32 V). The buffer costs about 1.9 nA per slice in standby.

30. Leakage with the array ground switch
========================================

With the pull-up at 0.15/0.50 um, the cells on a switched array ground and a
supply for each group, the leakage bench (ff, 85 C, 1.32 V, schematic, vss_a
settled at 268 mV in the macro and in the one-column slice) gave 6.21 nA per
bit: trim logic 748 nA, control and latches 342 nA, column periphery 213 nA,
output latches 115 nA, cells 88 nA, decoder and wordline drivers 56 nA,
footer buffers 28 nA. The cells meet their share. The trim logic alone is
2.9 nA per bit, and the six hold delays of the trim bus (18 nA each, from
0.15/0.50 um NMOS) and the write timer (54 nA, long off NMOS and 0.13 um off
PMOS) lead the control group.

31. Leakage after the device rules in the periphery
===================================================

The hold delays now use stacks of two minimum-length NMOS and 0.60 um PMOS
(1.1 nA each, 0.60 ns at ff, -40 C against 0.58 ns before), the write timer
has stacked minimum-length NMOS in its delay stages and 0.2 um channels on
its off PMOS, and the drivers, write drivers and boost banks have longer
channels on the PMOS that are off in standby. The bench gave 5.54 nA per
bit: trim logic 748 nA, control and latches 190 nA, column periphery 189 nA,
output latches 115 nA, cells 88 nA, decoder 56 nA, footer buffers 32 nA. The
macro without the trim logic is 671 nA, 2.6 nA per bit. Within the column
the sense amplifier leaks about 4.8 nA and the output latch about 7 nA, so
the row also needs the gated trim logic and the read path's own changes.

32. Replica cells at their trip point
=====================================

The first standby-stop run at ss, 85 C, 0.95 V settled the macro's array
ground at 487 mV, while one data column with its slice settled at 304 mV. A
DC point of the replica column alone gave 589 mV, and 272 mV once its 13
plain cells had a state. Those cells have no write path, and from a start
with both nodes at 0 V a cell without mismatch stays near its trip point and
draws its crowbar current into vss_a. The leakage and standby-stop benches
now give the replica cells an initial state.

33. Leakage with the replica cells in a state
=============================================

The drivers' first PMOS went back to the gate area it had (0.6/0.20 um),
because the larger device loaded the replica's sense inverter and added
0.16 ns to the access at ss, -40 C. With the replica cells started in a
state, the bench gave 5.53 nA per bit at ff, 85 C, 1.32 V: trim logic
748 nA, column periphery 189 nA, control and latches 188 nA, output latches
115 nA, cells 89 nA, decoder 56 nA, footer buffers 32 nA, with vss_a at
269 mV in the macro and in the slice. This is the third recorded attempt on
this branch, and the row stays unmet. Without the trim logic the macro is
669 nA, 2.6 nA per bit, so even with the trim logic gated the periphery and
the read path hold the row above 1.5 nA per bit.

34. Retention samples with a cell at its trip point
===================================================

The first retention bench took the settled array ground from a DC point of
the column. At tt, 0.95 V its 40 samples spread from 200 to 605 mV, and at
fs, 0.95 V from 167 to 561 mV, so the mean minus 3 sigma fell to -25 and
61 mV although no sample margin was below 120 mV. In the high samples the
DC point had one cell at its trip point, whose crowbar current lifts vss_a.
A transient from a start with a cell's nodes against vss_a at 0.3 V and the
bitlines at 0 V also left a cell there. The bench now settles the column for
100 ms from the state an access leaves (vss_a and the footer low, bitlines
high, cells latched) and fails a sample whose ground still moves by more
than 2 mV over the last 10 ms. After 20 ms, two samples at ss, -40 C,
0.95 V were still moving by 2.9 mV over the last 2 ms.

35. Leakage with the gated trim logic
=====================================

With the trim logic behind its header, started from the state that a trim
leaves (done and code retained, header off, vddt at 1.4 mV), the leakage
bench at ff, 85 C, 1.32 V gave 2.61 nA per bit on the schematic: control and
latches 183 nA, column periphery 164 nA (the replica's included), output
latches 117 nA, cells 89 nA, decoder and wordline drivers 56 nA, footer
buffers 32 nA, and the trim logic with its header, retention and isolation
28 nA. The array ground
settled at 269 mV in the macro and in the slice. The row stays unmet after
three recorded attempts (notes 30, 31 and 33), and the periphery outside the
cells now holds it: 579 nA against the 295 nA that the row leaves once the
cells are counted.

36. Kick path too weak for the drawn wiring
===========================================

After note 27 the kick at the top code was still shallow on the extracted
core: the colio_kick bench gave -117 and -102 mV at sf, 0.95 V, -40 C and the
bitline bench -155 to -144 mV at tt, 0.95 V. The boost bank's kick inverter
(0.15 um NMOS), its ks pull-up pair (0.6/0.30 and 0.6/0.13 um) and its plate
stacks (0.3 and 0.6 um) drove 3.6 to 6.9 fF and 13 to 16 fF of drawn wiring, so
the plates fell 0.77 ns after kick, as the wordline opened. The kick
inverter is now 0.40 um, the ks pull-up pair 1.2/0.20 and 1.2/0.13 um, the
plate stacks 0.6 and 1.2 um for the one-unit plate and 0.9 and 1.8 um for
the two-unit plate (the code device, on in standby, twice the kick device),
and the write driver's release device 0.6 um, so go falls before ks rises.
The benches also loaded kick with 2.6 fF and wen with 1.2 fF for each
column they leave out, while an extracted column takes 9.4 and 1.9 fF; they
now use the extracted figures. The wider devices cost standby current: with
the floorplan of note 37, the leakage bench on the extracted core (ff, 85 C,
1.32 V) rose from 5.52 to 5.85 nA per bit, of which 62 nA in the column
periphery and 24 nA in the control group, the gate current of the wider code
devices, which are on in standby. The energy bench at tt, 1.2 V moved from
6.02 to 6.05 pJ per access.

37. Bitline below -300 mV once the kick was complete
====================================================

With the plates down before the wordline, the colio_kick bench gave -337 and
-326 mV at fs, 1.32 V, 85 C, and -261 and -249 mV at sf. The plate trunks ran
on Metal4 0.9 um from their bitline's trunk all the way from the boost bank
at the bottom of the core to the caps at its top. That coupled each bitline
to its own plates by 7.6 to 8.3 fF in parallel with the 7.4 fF of MIM units,
so the top code kicked about twice the capacitance of the schematic. The
four boost rows are now drawn at the top of the core, under the caps, which
cuts the coupling to 3.6 fF on bl and 2.3 fF on blb. The kick and d trunks
run the height of the core instead, and a column's kick input rose to
14.1 fF. The extracted kick bench now gives -190 and -162 mV at sf and -268
and -235 mV at fs. The coupling that remains differs between the bitlines,
so blb is kicked about 30 mV less than bl, and that sets the shallow end.

38. Energy window missing the last read's recovery
==================================================

The first energy bench integrated the supply from the falling clock edge
before the first access to the falling edge after the last one. The last
read's recovery (bitline precharge and the sense-amplifier tails, which
recharge through the input pairs for some nanoseconds) fell outside the
window, and an idle cycle's fell inside it. At tt, 1.2 V, code 3 the same
design gives 4.27 pJ that way and 4.41 pJ with whole accesses. Each access
is now counted from just before its rising clock edge to just before the
next one.

39. Energy split slowed by series ammeters
==========================================

A first energy split put a 0 V source in series with the supply of every
metered instance, 192 sources in all. The run at tt was stopped unfinished
after 12.9 CPU minutes, against 5.0 for the whole deck without them. The metered copies of the
macro levels now carry one supply port per block group, fed by one source
each, and the split deck runs in 4.7 CPU minutes.

40. Read energy in the sense amplifiers
=======================================

With the split, the first cut's reads took 5.42 pJ against 3.41 pJ for
writes at tt, 1.2 V, code 3. One sense amplifier drew 195 fJ per decision
from its supply, 136 fJ of it through the inner precharge, which recharges
p, pb and the tail. Most of that is the channel charge of the input halves
(7 um2 of gate), which forms when the tail falls and is returned at each
precharge. The offset sigma was 6.2 mV at fs, 0.95 V over 40 samples, where
about 9.5 mV still fits the specification's 30 mV.

Narrower input halves (3.0/0.40 um) cut the bitline capacitance that the
kick works against, and the bitline bench at ss, 1.32 V went from -266 to
-301 mV, past its -300 mV limit. The input width that sets that load is
kept (two 5.0 um halves a side) and the halves are made short instead,
which also raises their gain over the latch devices. Two fingers with a
shared drain on p and pb cut the energy by another 9 fJ but raised the
sigma to 9.4 mV, because less charge on p integrates less of the input
before the latch devices turn on, so the halves stay single. Latch PMOS of
0.6 um no longer restored the winning output after the common dip, so the
pin latch missed the decision.

With 5.0/0.13 um input halves, a 1.2/0.50 um latch NMOS and a 0.8/0.15 um
latch PMOS pair, a 1.5 um tail stack and 0.6 um inner precharge, a decision
took 96 fJ, the sigma was 6.83 mV at fs (-18.5 to 22.5 mV at mean and
3 sigma, 40 samples) and the schematic bitline reached -291 mV at ss,
1.32 V. Three drivers now share sae in place of four.

41. Late sense enable on reads
==============================

In the access bench at ss, 85 C, 1.08 V on the extracted core, sae rises
1.8 ns after wl_en, against the 0.8 ns that the read budget gives the
bitline, and the bitline differential at sae is about 0.6 V where the
replica is meant to fire near vdd/8. When the tail falls, the input halves'
channels pull both bitlines down by another 0.15 V, and the low bitline
ends near 0.1 V before the wordline closes. Every read then recharges
about 1.25 V of bitline swing on each column, about 0.6 pJ per read at
1.2 V, and the access spends about 1 ns waiting for sae. The replica timing
and the wordline close are not changed here; the case stays open in
``signoff/pending`` with the energy row.

42. Energy on the extracted column periphery
============================================

With the trim on transistors behind its supply gate and the drawn column
periphery simulated as its extraction, the energy bench gives 4.99 pJ per
access at tt, 1.2 V and the trimmed code 1, against 3.79 pJ on the
schematic with the port held at code 1 before the merge. The gated trim
logic draws 0.0001 pJ per access, so gating removed its 0.53 pJ. The
column periphery takes 2.91 pJ per access (2.93 pJ per write, 2.90 pJ per
read) and the cells with the array ground switch 0.50 pJ, 3.41 pJ
together, against 2.01 pJ for the cells, precharge, write drivers, boost
banks and sense amplifiers on the schematic before the merge. A
quiet-time check of its supply in the access bench at ss, 85 C, 1.08 V
shows under 1 uA, so the extra energy is the extracted wiring switched in
every access, not a static current. The energy bench with the trim takes
17.4 CPU minutes at tt, near its 20-minute limit.

43. Bitline below -300 mV with short input halves
=================================================

Once the kick path was sized for the drawn core, the bitline bench at ss,
1.32 V gave -302.7 mV with 5.0/0.13 um input halves, against -278.9 mV with
the first cut's 5.0/0.35 um halves on the same core. The input gates are
part of the bitline capacitance that the kick divides against, and the
shorter halves took about 2.5 fF from it. With 5.0/0.30 um halves and the
small latch the offset at fs reached 30.1 mV (sigma 8.99 mV), past the
limit, because the longer halves give less gain over the latch devices. The
halves are now 5.0/0.30 um with a 2.4/0.50 um latch NMOS and a 1.6/0.15 um
latch PMOS pair. The bitline bench gives -285.2 mV at ss, 1.32 V and
-170.9 mV at its shallowest at tt, and the offset at fs is -19.2 to
21.8 mV at mean and 3 sigma (sigma 6.82 mV, 40 samples).

44. Trim done seen at the start of the function bench
=====================================================

In the CI run of the gated trim logic, the function bench at fs (1.32 V,
85 C) took trim_done as rising 43 ps after the start, during reset, and
judged the pattern from cycle 1 while the trim was still running (72 wrong
bits, code 3). The done latch was suspected first, and its set was made to
wait for the logic's own held reset (reset released and the supply
detected), which it should in any case. The next CI run showed the same
figure. The cause was in the bench: the run starts with every node at 0 V,
so the pin inverter of trim_done drives it high until its own input rises,
and the measure took that edge. The stimulus module, which samples
trim_done at falling clock edges, was not misled. The bench now looks for
trim_done after reset is released.

45. End of the pattern missed by the stopped run
================================================

The function bench stops when pattern_done passes 0.475 V, but it looked
for the edge at half the supply, which at ff, 1.32 V lay beyond the last
stored point, so the run reported that the pattern had not finished. The
edge is now found at 0.3 V.

46. Standby of the model found at a balanced cell
=================================================

The first model bench took the standby current of the one-column read path
from an operating point after the read transient. At tt, 1.2 V, 25 C it gave
50 nA in the 17 cells of one column and 39 nA in the replica, about a
hundred times the cells' share of the leakage bench. The operating point had
found every cell balanced between its states (q and qb both at 0.94 V, the
array ground at 0.62 V), and .nodeset hints did not hold it off that point.
A 6 us transient from the preset words, as the leakage bench runs, took
about 4.5 CPU minutes at ff, -40 C, and one with a 100 ns step ceiling was
no faster. The bench now stops the clock, holds reset and takes the
operating point of a 2 ns transient without uic, which holds the cells at
their preset words, with the array ground at 0 V as an access leaves it.
That is the standby current at its start, above the settled figure, and the
model says so.

47. Retention entries of the model taken at the fast end of the range
=====================================================================

The first model bench simulated each range at the corner's supply held
inside that range. At ss the corner's supply, 1.08 V, lies in both ranges,
so the retention entries came from 1.08 V as well, the fast end of the
retention range, and the comparison with the macro at the corner's own
supply could not show it (design review, section 8, C1). The retention
access at ss was 3.33 ns where the access bench gives 5.03 ns at 0.95 V.
The other range is now simulated at its slow end, which gives 5.06 ns at
ss, and an own row holds the model's retention access at ss as well as sf.

48. Cold access samples stopped by the time step
================================================

At ss, -40 C, 0.95 V (passives bcs) three of six access mismatch samples
stopped with "timestep too small" at an internal node of a kit buffer in
the bench, in the run that followed a failed operating point. The first
repeat without KLU, at the sign-off tolerance of 1e-3, stopped in sample 1
at 53.1 ns with a step of 2.5e-22 s on ``xbrst_n.net1``, the reset driver's
inner node, 3 ns after the clock edge of the first read. So KLU is not the
cause. These repeats were development runs of the access bench alone at the
crossing, with 6 samples and the solver options changed in an uncommitted
copy of the configuration. With the gear method at reltol=1e-4 all seven runs (the nominal one
and six samples) finished, with access times of 4.76 to 5.00 ns, at about
6.7 CPU minutes a run against 4.3 minutes at 1e-3. At ss, -40 C, 1.32 V,
where one sample of six had stopped, all seven runs at 1e-4 finished too
(1.95 to 2.00 ns). The cause is therefore
the step control at the looser tolerance. The most likely mechanism, not
shown by a run, is that the buffer's inner node, which carries almost no
charge, takes a step from which Newton cannot recover when the macro's
first read couples into the pin through the input driver's gate. ``make crossings``
now runs at reltol=1e-4 through the ``reltol`` entry of ``[vars]`` in
``signoff/quell.toml``, and the sign-off runs keep 1e-3, since no CI run
has stopped.

49. Clock-stop detector that never charged
==========================================

The first ``qs_sleep`` had a 192 fF timer, 1 um restart pairs, a 0.4 ns
restart pulse and a minimum feedback NMOS. At ff, 85 C, 1.32 V the timer
peaked at 0.2 V, because the feedback device, still on from sleep, beat the
restart pairs within the short pulse. The pairs are now 2.4/0.30 um, the
pulse about 2 ns, and the feedback device 0.15/1.0 um.

50. Detector current in sleep
=============================

With the long sink devices' gates at vdd the detector drew 110 nA in sleep
at ff, 85 C, 1.32 V, all of it gate current. The sink's gate now follows the
sense output, so the sink is off in sleep. A 0.15/2 um NMOS in the pulse
delay and 0.2 um restart pairs still left 14 nA, and the delay now uses a
stack of three minimum NMOS and the pairs 0.3 um channels (8.3 nA).

51. Second edge needed to wake
==============================

At ss and at 0.95 V one restart pulse did not fill a 96 fF timer past the
sense trip, so the macro woke 11 to 13 ns after the first edge, on the
second one. The timer is now a 54 fF cap_cmim with a 10 fF load on the
pulse delay, and the sink was re-centred with fourteen 0.15/10 um devices
in series. The sleep_timer bench gives a wake-up of 0.54 to 2.09 ns and
t_sleep of 292.8 to 1150.8 ns over every corner at 0.95 and 1.32 V, -40
and 85 C.

52. Switched rail left floating in sleep
========================================

The first leakage run of the macro in sleep gave 5.46 uA in the control
group, with the switched rail at 0.94 V. The run started with uic, so a
clock edge from the nodes' start-up restarted the detector, which slept
only at 0.9 us. The rail then decayed on leakage alone, and the rail
detector drew crowbar current at mid-rail. An NMOS now pulls the rail to
ground in sleep, and the leakage decks start from an operating point that
holds the sleep state. A 1 um pull-down took the rail down within a few
nanoseconds while the header was still turning off, and the run stopped
with timestep too small. The pull-down is 0.15/2 um and brings the rail to
0 V within microseconds.

53. Sleep entry stepped over
============================

With sleep now entered inside its 40 us idle, the standby_stop bench at
ff, 85 C, 1.32 V read 112 wrong bits, every odd row of the checkerboard.
The idle ran with 500 ns steps and stepped over the entry, where act falls
and vss_a dips to -75 mV. With 2 ns steps no cell moves. A breakpoint
grid holds the steps to 2 ns over the first 3 us. A grid of 1.5 us was too
short at ss, 0.95 V, where sleep begins at 1.58 us. The range_latch deck
likewise needed a 0.2 ns step ceiling, because with 5 ns it stepped over
the trim supply's ramp and set the done latch at reset release.

54. Output latch set enable from sae
====================================

Gating the set devices of ``qs_dout`` with sae, as the plan's standby list
asks, moved the output group from 125 to 127 nA at ff, 85 C, 1.32 V. The
change was dropped so that the read path keeps a verified latch. About
7 nA a column remains in the output latch and was not traced to a device.

55. Skewed replica sense slower than the plain inverter
=======================================================

A single skewed inverter (3.0/0.20 um PMOS over a 0.15 um NMOS, DC trip at
0.57 of vdd) driving the trip line tripped later than the plain inverter:
its output began to rise only with rbl at 0.47 of vdd and reached half
with rbl at 0.26 of vdd, because the PMOS has little overdrive near the DC
trip while rbl falls at 2.7 V/ns. The skewed stage now drives one small
gate and a two-stage buffer drives the trip line (``qs_rsense``). With four
columns on each sae driver the trip to sae was still 0.30 ns at tt, 85 C,
1.08 V (about 68 fF a group), and groups of two columns bring it to
0.24 ns.

56. Energy bench without a rising trim_done
===========================================

The energy bench from the retained trim state first reported that
trim_done never rose. Under uic trim_done starts at 0.69 V and is above
half from the first time point, so there is no rising crossing to find.
The deck now checks its level from the first falling clock edge. The same
run showed about 45 CPU s for each cycle of the macro on the extracted
core, so the pattern is one warm-up read and two writes and two reads.

57. Column core with its bitline rows under the caps
====================================================

A floorplan that put the precharge, the sense amplifier and the write
driver's bitline row right under the caps, and left the write driver's
select and go rows and the kick inverter at the bottom, cut the bitline
wiring to 12.5 fF, but the colio_kick bench gave +172 mV at tt and -3 mV at
sf. The moved nets crossed five rows (kick_n 16.5 fF from 3.9, wen_n 23 fF
from 9.3), and the write had not finished before the kick. Every logic
stage again drives the row right above it, and only the kick inverter
moved, into the go row. Two asymmetries of the redraw were mended on the
way: bl's track over the mirrored precharge row lay one pitch nearer the
gates than blb's (0.087 against 0.065 fF from pch_n), and the pch_n trunk
took a slot 1.5 um from blb's trunk. Mirrored track pairs now share one
level, and the second net of a pair takes the mirror slot of the first.

58. Read-data latch balanced at the leakage operating point
===========================================================

After the sleep scheme and the read timing were merged, the leakage bench
at ff, 85 C, 1.32 V gave 929 nA per bit, 237 uA of it in the output group
and 14.9 uA in the one-column slice. Printing the nodes at the end of the
run showed the trim's read-data latch in every ``qs_dout`` (ra and rb)
balanced at 0.59 V, with its output inverter conducting. The decks start
from an operating point that holds the sleep state, and ra and rb had no
initial state, so the operating point found the balanced solution, which
the merged netlist reached where each branch alone had not. The decks now
give ra and rb the state of the dout bit, and the run gives 2.35 nA per bit
with the output group at 123 nA.

59. Leakage in sleep
====================

Each attempt below is a leakage run at ff, 85 C, 1.32 V (``signoff sim
signoff/quell.toml leakage --corner ff``), column periphery extracted, the
rest schematic, with the macro asleep at code 3 and dout holding 0x5555.
The figures are in nA: cells, footers, column periphery, decoder, control
with the clock path and input latches, output latches, switched rail, trim
logic.

.. list-table::
   :header-rows: 1
   :widths: 52 12 36

   * - Change
     - Per bit
     - Groups
   * - Second revision (CI run of a765ff5, code 1, clock stopped low)
     - 2.78
     - 89, 32, 202, 56, 189, 117, none, 28
   * - Write drivers and boost banks on a switched rail, footers held on
       while the clock runs, code lines driven only in a write, code 3
     - 2.35
     - 88, 32, 71, 56, 197, 125, 2.1, 29
   * - Write timer and the sae, wen, kick and code drivers on the rail,
       clamps on their lines, start from an operating point
     - 2.18
     - 88, 32, 66, 56, 160, 125, 2.1, 29
   * - sae drivers back on the always-on supply (on the rail they slowed
       every read), the access ended when the clock stops high
     - 2.25
     - 88, 32, 66, 56, 177, 125, 2.1, 29
   * - Merged with the read timing (eight sae drivers, the replica's
       sense buffer) and the redrawn core
     - 2.35
     - 88, 32, 71, 56, 200, 123, 2.1, 29

The header and the rail work as planned: the rail sits at 0.26 mV in sleep
and the header passes 2.1 nA, so the write drivers and boost banks no
longer count. With the clock stopped high the figure is the same within
0.01 nA, and with reset held it is 2.17 nA, the trim header staying off
(29 nA for the logic where it was 748 nA). The row misses by 0.85 nA per
bit, about 220 nA. The current that remains sits in logic that the first
read needs at once: the control, clock path and 21 input latches (200 nA),
the decoder (56 nA), the output latches (123 nA, about 7 nA a column that
was not traced to a device) and the precharge and sense amplifiers
(71 nA). Moving the decoder and control behind the header would add the
rail's 0.5 to 2.1 ns wake-up to the first read, past the 3.4 ns budget.
The next step is the always-on logic itself: stacked or long-channel off
devices in the control and input latches, the trim mux folded into the
input latch (about 25 nA from its 51 gates), and a traced output latch.

60. Energy per access
=====================

Each attempt below is an energy run at tt, 1.2 V, code 3, from the retained
trim state (``signoff sim signoff/quell.toml energy --corner tt``), column
periphery extracted, the rest schematic.

.. list-table::
   :header-rows: 1
   :widths: 52 12 36

   * - Change
     - pJ
     - Writes, reads and the largest groups
   * - Second revision on the new bench (sae 0.92 ns after the replica
       crosses half the supply)
     - 5.66
     - 5.05 and 6.27; column periphery 3.44, control 0.82, cells and
       footers 0.50, output 0.33, sae drivers 0.25
   * - Replica sense with a trip buffer, sae in eight groups of two
       columns, replica wordline open until the clock falls
     - 5.86
     - 5.06 and 6.66; periphery 3.52, control 0.87, sae drivers 0.32
   * - Sleep scheme merged (footers held on while the clock runs, code
       lines driven only in a write) and the core redrawn
     - 5.55
     - 5.00 and 6.11; periphery 3.73, control 0.83, output 0.33, sae
       drivers 0.30, cells and footers 0.01

Holding the footers on removed their 0.49 pJ. The earlier sae did not save
energy, because the data wordline still closes about 1 ns after the trip,
through the read gate, the wordline OR, the wl_en driver, the row gate and
three driver stages. The bitlines therefore still swing close to ground on
every read, and the input pairs, now enabled on bitlines that are still
high, add about 0.16 pJ a read. The row misses by 2.55 pJ. The column
periphery holds it: 3.7 pJ for 16 columns, which is the recharge of both
bitlines after a read and of the driven bitline and the plates after a
write. The next step is a wordline that closes at the trip itself, so the
swing stops near the 70 mV that sae needs, with the write's kick lead kept,
and then the sense amplifier sized for offset and energy together.

61. Planted fault no longer caught
==================================

In the CI run of aa1e72c the planted fault drv_quarter_width (the output
stage of ``qs_drv`` at a quarter of its width) was not caught: the model's
access at ss, 1.08 V rose from 2.86 to 3.28 ns, inside the 4 ns row,
because the read path of the third revision is about 0.45 ns faster. The
fault stays in as a listed miss. A replica with three of its four cells'
wordlines tied to vss, tried as a replacement, took the model's access only
to 3.75 ns. The fault added in its place wires the replica's sense stage to
rblb, which no replica cell discharges, so no read completes and the model
bench finds no access at ss.

62. Planted fault that stops every read
=======================================

In the CI run after note 61 the fault replica_sense_rblb was not counted as
caught. Its faulted model bench at ss stopped with "read4 is not a number",
because no read completed, and the faults check takes a bench that gives no
value as an error, not as the model_access row gone from pass to fail. The
fault stays in as a listed miss. A model-moving fault must slow the read and
still let it finish, and it must leave the model bench's write-path runs
working, because those use the column, the wordline driver and the timer
alone.

Candidates were timed on the model bench's read slice at ss, 1.08 V, -40 C
(slice deck run by hand, clean access 2.86 ns). The clean slice puts the
replica trip 1.74 ns and sae 2.02 ns after the clock edge, and dout
0.71 ns after sae. The table gives the slowest timed read of each.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Slip
     - Access
   * - replica bitline wire 79.6 fF for 7.96 fF
     - 3.31 ns
   * - replica sense input pair with its widths swapped
     - 3.14 ns
   * - replica sense pull-up 2.00 um long for 0.20 um
     - 3.57 ns
   * - replica sense pull-up 0.15 um wide for 1.50 um
     - 3.00 ns
   * - replica wordline load 140 fF for 14 fF
     - 3.94 ns
   * - replica wordline load 1.4 pF
     - 3 wrong bits, no access
   * - sense-amplifier tail device 1.30 um long (extracted core edited)
     - 3.19 ns
   * - sense-amplifier tail device 0.15 um wide (extracted core edited)
     - 3.66 ns
   * - output latch enable device 1.30 um long
     - 2.93 ns
   * - wordline driver pull-up 0.20 um wide for 2.00 um
     - 3.85 ns
   * - wordline driver pull-up 3.00 um long for 0.30 um
     - 5.22 ns, but the model's write-path run stops
   * - qs_drv output PMOS 0.32 um wide for 3.20 um
     - 4.18 ns
   * - qs_drv output PMOS 2.00 um long for 0.20 um
     - 6.68 ns

The read path is robust against slips in its replica and sense stages, so
the fault added is drv_long_pullup, the last row: the output PMOS of
``qs_drv`` drawn 2.00 um long where 0.20 um was meant. Every rising edge of
the clock, wl_en, rwl_en and sae drivers slows. ``signoff sim
signoff/quell.toml model --corner ss`` on a patched copy gave a model access
of 6.68 ns against 6.57 ns on the macro (1.69 %), so the model_access row
goes from met to missed while the model still follows the transistors.

63. Trim mux folded into the input latch
========================================

The leakage row still missed after the sleep scheme (note 59), with the
control, clock path and input latches the largest group at 200 nA. The trim
mux ahead of the data and we latches was 51 two-input NAND gates. A copy of
the macro with the mux gates removed and each pin wired to its latch gave
162.1 nA for that group (``signoff sim signoff/quell.toml leakage --corner
ff`` on the copy), so the gates drew about 38 nA.

The data and we latches are now ``qs_mlatch``, a latch with two clocked
input stacks of three devices each, one for the pin and one for the trim
bus, selected by t_sel and its complement from the existing drivers. Each
bit has 20 devices where the mux and latch had 24. The leakage bench at ff,
85 C gives 165.5 nA for the group and 2.215 nA per bit for the macro, from
2.349, so the row still misses by 0.71 nA per bit, about 183 nA.

A trace of every device's channel and gate current at the end of the same
leakage run (``show n : ids ige`` added to the bench deck and run by hand)
puts 88 nA of the macro's 538 nA in gate tunnelling of thin-oxide devices
that are on in sleep: the rail pull-down of ``qs_swhdr`` (2.5 nA), the
timer clamp of ``qs_sleep`` (1.2 nA), and in every column the 1.6 um
pull-down stack and the 5 um enable devices of the output latch (about
2 nA a column). The rest of the output latch's 7.7 nA a column is the off
current of its 1.6 um stack and of the pin inverter. These devices were not
changed in this revision.

64. Read rows closed at the replica trip
========================================

The data wordline of a read closed 1.19 ns after the replica trip at ss,
-40 C, 1.08 V, through nine stages from trip to the row. A close line now
runs from one skewed inverter (``qs_wlclose``, driven by trip) along the 17
row drivers, and the second stage of ``qs_wldrv`` became a NAND of the row
input and the close line. The replica driver's close input is tied high, so
rwl stays open and trip holds sae. The first sizing closed the row in
0.40 ns at ss, because n2 carried the 2.0/0.30 um pull-up's gate and a
0.6 um pull-down discharged the row. With N3 1.2 um, the close pull-up
1.2 um and P3 1.4/0.20 um it closed in 0.27 ns at ss but 0.174 ns at tt,
because the close inverter switched late on trip. A 4 um pull-down and a
0.4 um pull-up in the inverter gave 0.243 ns at ss and 0.150 ns at tt
(model bench read slice, run by hand).

The energy per access went from 5.55 to 5.39 pJ (reads 6.11 to 5.79 pJ,
``signoff sim signoff/quell.toml energy --corner tt``), the access at ss,
85 C, 1.08 V from 3.05 to 3.13 ns, and the leakage rose by 23 nA for the
macro (close inverter's off pull-down, the shorter P3 and the larger on
devices' gate current). The read energy left sits in the sense
amplifier's kickback, which pulls both bitlines down after sae (at tt the
low bitline from 0.75 to 0.43 V and the high one from 1.18 to 0.73 V, so
about 1.2 pJ a read to restore by the swing and the bitline load), the
amplifiers' decisions, the replica's full swing and a differential of
about 430 mV at sae where 100 mV would do, because the replica trips late.

65. First write after sleep
===========================

The after-sleep benches start the macro from the settled sleep state of an
operating point (vss_a at the retention bench's level, rail and plates at
0 V). Their first runs lost the first write after sleep at ss and sf,
0.95 V, -40 C, and at ss, 1.08 V, -40 C, 100 MHz. At ss the detector let
sleep fall 2.49 ns after the waking edge, the rail was good at 7.41 ns, wen
rose at 8.61 ns, and the falling clock at 9.98 ns took start down before
kick, so the wordline never opened. At sf the rail charged the boost plates
while the precharge was already off, the plates lifted the floating
bitlines to about 1.15 V, and the driver left the low bitline at 0.31 V at
kick, so the cells written 1 kept 0.

Three changes fixed it. A write turns the precharge off only once clock,
write and rail good are all true, so the plates charge against held
bitlines, while a read still turns it off from the clock. start is a latch
held past the falling clock until the timer's first pulse stage (a new
``release`` port of ``qs_wtimer``), and the input latches stay closed while
start is high. The header has six slices in place of four with a stronger
gate driver, and the detector's rising-edge pair is twice as wide, so sleep
falls at 1.89 ns and good comes at 5.73 ns. The speed-up alone still lost
the write at 100 MHz, so the held start is what fixes it. With the changes
the first write flips in 0.756, 0.619 and 0.471 ns at ss, sf and fs,
0.95 V, and the write at ss, 1.08 V, -40 C flips in 0.447 ns, with no
wrong bit (runs on the branch before the merge). The leakage rose by
1.9 %, mostly in the wider header and its driver.

66. Kick released above ground in the macro
===========================================

In the macro the write timer's kick reaches the 16 columns through the
control's kick driver, a ``qs_drv`` with a fast edge into about 104 fF (16
kick inputs of the redrawn core at 6.0 fF and 8 fF of wire). The write,
bitline and kick benches drove kick straight from the timer into 183 to
212 fF, the kick input of the core before its redraw, and that slow edge
delayed the release and the wordline by about 0.45 ns. Driven as in the
macro, the pull-down let go of the low bitline while it was still 68 to
92 mV above ground at sf, 0.95 V, -40 C. The wordline, which the timer
opens from its own kick, rose 0.3 to 0.5 ns before the plates of the kicked
units had fallen, so the cell's pull-up charged the floating bitline. The
bitline bench then gave -6.6 mV at sf, 0.95 V, -40 C, -33 mV at ff, 0.95 V,
-40 C, and -100 to -135 mV at ss and fs, against -150 mV.

The benches now drive wen and kick through the control's two drivers into
the measured inputs of the other columns. In ``qs_wtimer`` the two
starved-fall stages of the kick delay drive 9.1 fF in place of 2.1 fF, so
the release follows the nmos pull-down of the bitline. Three new stages
after kick, the middle one a starved nmos stack into 14 fF, delay the
wordline gate, the trim tap and the pulse delay together, so the wordline
opens after the plates have fallen and both pulses keep their length.
Hand runs of the bitline deck over the 20 crossings of corner, supply and
temperature set the two capacitors (squares of side a on the kick delay
and d on the wordline delay):

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - a, d
     - Result
   * - 2.0, 2.0 um
     - -149 mV at ff, 0.95 V, -40 C, the wordline rising as the plates
       reached 10 % of the supply
   * - 1.6, 3.0 um
     - -142 mV at sf, 0.95 V, -40 C, the bitline not yet settled at
       release
   * - 2.0, 3.0 um
     - -166 to -261 mV
   * - 2.0, 4.0 um
     - no deeper than 2.0, 3.0 um at the shallow corners
   * - 2.4, 4.0 um
     - 5 to 8 mV deeper than 2.0, 3.0 um at the shallow corners

The shallow end is now set by the divider, so 2.4 and 3.0 um were taken.
With the repair below, the CI run of 25de0a1 gave -167.9 mV (ff, 0.95 V,
85 C) to -264.6 mV (ss, 1.32 V, -40 C) in the bitline row, with the
wordline after the plates and no half-selected cell flipped at any of the
20 points. At sf, 0.95 V, -40 C the release now comes 2.98 ns after the
clock edge, the plates 3.40 ns and the wordline 3.93 ns, against 2.24, 2.65
and 2.34 ns before. The drawn core did not change. Because the wordline opens
later, the falling clock at ss, 1.08 V, 100 MHz now ends the user wordline
1.82 to 2.13 ns after it opens (write bench of the same run), below the
2.5 ns that the plan gives a normal pulse. The worst flip there is
0.375 ns.

The first form of this fix lost the first write after sleep at ss, 1.08 V,
-40 C, 100 MHz (32 wrong bits in standby_stop_cold) and slowed it to
1.46 ns at ss, 0.95 V, -40 C (after_sleep). The timer sits on the switched
rail and comes up from 0 V at a wake-up, with every pull-up on at first.
The rest-low nodes a2 and a4, with 2.1 fF each, rose ahead of the rest-high
a1 and a3 with 9.1 fF, so the chain sent a false kick that was still high
when start rose, and wen and kick reached the columns together with no
pull-down in between. A fast pull-up on a1 removed the false kick at ss,
0.95 V, -40 C, but the new wordline stages still came up with d3 high, so
the wordline opened 2 ns before kick and the cell flipped 5.17 ns after it.
Series pmos gated by a fast inverse of start now hold a2, a4, d1 and d3 low
while start is low, so the chain comes up at rest. The first write after
sleep then flipped in 0.524 and 0.413 ns at ss and sf, 0.95 V, -40 C, and
0.507 ns at fs, 0.95 V, 85 C (0.345 ns at fs, -40 C), against 0.790, 0.663
and 0.512 ns at the same three points before this fault was found, and
standby_stop_cold met with no wrong bit (``signoff sim`` of after_sleep and
standby_stop at those points, and the CI run of 25de0a1).
