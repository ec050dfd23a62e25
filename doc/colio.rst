==========================================
qs_colio: drawn column periphery
==========================================

1. Design
=========

qs_colio is one column's periphery: bitline precharge and equaliser, write
driver, boost bank and StrongARM sense amplifier. It is drawn by
``layout/qs_colio.tcl``, a Magic batch script, which reads every device and
size from ``spice/qs_colio.spice`` and the leaf netlists in
``build/cells/``, so a resized leaf is redrawn by ``make layout`` alone. The
transistors come from Magic's own SG13G2 generators, whose layouts the kit's
KLayout deck accepts. The MIM units are drawn by the script itself, because
Magic's generator refuses a cap_cmim under 2 um.

.. image:: qs_colio.png

The core is 14.8 um wide and 93.1 um tall. The array sits above it, and
the bitlines and shields meet the array at the top edge on Metal2, the array's
bitline layer. The 14.8 um column pitch is set by the widest rows of eight
devices, so the array's cell must be drawn at that pitch, which
any 6T cell under logic rules can meet. A grounded shield runs along both
column boundaries on Metal4 over the full height and on Metal2 in the strip
above the rows, so abutted columns share a 0.6 um shield at every boundary.

Eleven rows of devices run from the write driver's inverters at the bottom,
through its select row, the kick row, the write driver's bitline row and the
boost bank, to the precharge and the sense amplifier at the top edge. The kick
row holds the write driver's go stage and the boost bank's kick and data
inverters, so kick enters the core on a single track. The two cap columns
sit over the boost bank's plate rows, their Metal5 plates above the rows'
Metal4, so a plate runs only from its driver to the unit above it. Every row
holds one logic stage, drives the stage in the row above and has a substrate
or well tie at each end. The drain and source of every device rise on Metal2
to a channel above its row, and its gate drops on Metal2 to the channel below.
Each net has its own Metal3 track in a channel, one track where it leaves a
row and enters the next through the same channel, and a net that spans
channels runs on a vertical Metal4 trunk, placed near the middle of its
connections and one free slot away from its neighbours where there is room.
The sources of the write driver and the boost bank on vdd_sw have tracks and
a trunk of their own, while every tie and NWell stays on vdd.

The core is drawn so that every net couples equally into bl and blb. Where
a row holds devices of both bitlines, its blb half is the mirror image of its
bl half. In a channel the tracks run from bl at the bottom to blb at the top,
with the nets between in the order of their connections from left to right,
and a net and its mirror image (bl and blb, h0m and h1m) share one height
where each stays on its own side of the centre line. The bitline trunks lie
under the cap columns, symmetric about the centre line. A trunk that reaches
the bitline rows keeps 1.7 um from both bitline trunks unless it runs on the
centre line, and the second net of a pair (sel_bl and sel_blb, q_n and qb_n)
takes the mirror image of the first one's slot. Above the precharge row
bl and blb share one height, apart from the sense amplifier's input tracks in
the same channel, so the precharge gates see both bitlines alike.

The matched parts are placed as follows.

=========================  ==================================================
Part                       Placement
=========================  ==================================================
Input pair                 One row, dummy A B B A dummy, each device 5/0.30 um;
                           the dummies have every terminal on vss
Latch and tail             NA T1 T2 NB, mirrored about the centre line
Sense PMOS                 RC RA PA RE PB RB RD, mirrored about the centre line
Precharge                  PBL PEQ PBLB, mirrored about the centre line
Write driver, bitline row  PHW0 PHS0 NPG0 NPS0, then its mirror image for blb,
                           an NWell at each end
Plate drivers              One row for each weight, the bl plate's devices
                           beside the blb plate's
Boost units                Two columns of cap_cmim, one per bitline, two-unit
                           weight above and below the one-unit weight
=========================  ==================================================

2. Ports
========

The ports are labelled on Metal4 in the top cell in the order of
``spice/qs_colio.spice``.

=====  ========  =================================================
Order  Port      Function
=====  ========  =================================================
1, 2   bl, blb   Bitlines, on to the array at the top edge
3      pch_n     Precharge, active low
4      wen       Write enable
5      kick      Boost kick and pull-down release
6      d         Write data
7, 8   code0, 1  Boost code
9      sae       Sense-amplifier enable
10, 11 q_n, qb_n Sense-amplifier outputs
12     vdd       Supply of the precharge, the sense amplifier and every
                 NWell
13     vdd_sw    Switched supply of the write driver and the boost bank
14     vss       Ground, also the shield
=====  ========  =================================================

3. Checks
=========

``signoff/colio.toml`` holds the core to the kit's KLayout deck, LVS against
``spice/qs_colio.spice``, Magic's capacitance extraction and one row, the
bitline minimum at the top code on one column for both data values
(``bench/colio_kick.sp``), at tt and the two kick extremes, with kick and wen
driven through the control's drivers as in the macro. The results below are
from the colio sign-off of the CI run of 25de0a1, on the layout of 8b3910e,
which has not changed since, and the fault boost_unit_side from a
``signoff run signoff/colio.toml`` of the work tree after it.

==========================  ================================================
Check                       Result
==========================  ================================================
DRC, kit deck               no violation
LVS                         circuits match uniquely, 14 ports
colio_kick, extracted       -225 and -231 mV at tt, -173 and -178 mV at sf,
                            -250 and -255 mV at fs (bl, then blb kicked)
Planted fault               live end dummies in the input row, caught by LVS
Planted fault               two-unit boost weight drawn with twice the side,
                            caught by colio_kick (-349 mV at fs)
==========================  ================================================

``make wiring`` extracts the core flat with Magic, as sign-off does, and
``scripts/wiring.tcl`` reports the wiring capacitance of bl, blb and kick and
the coupling of pch_n and of each bitline's own plates into it. It fails when
a pair differs by more than 10 % of the smaller value. The figures below come
from the extracted layout of 21f9baf, the core before this floorplan, and of
8b3910e.

==========================  ===============  ===============
Figure                      21f9baf          8b3910e
==========================  ===============  ===============
Core height                 108.2 um         93.1 um
Wiring on bl, blb           16.1, 16.4 fF    13.7, 12.7 fF
Wiring on kick              9.6 fF           2.5 fF
pch_n into bl, blb          0.06, 0.52 fF    0.09, 0.09 fF
Own plates into bl, blb     3.6, 2.3 fF      2.15, 2.16 fF
colio_kick, shallowest      -165 mV at sf    -163 mV at sf
==========================  ===============  ===============

The colio_kick figures of this table were taken with kick driven from the
write timer alone, before the bench drove it through the control's driver.

The bitline wiring falls by less than the kick input's. Seven rows lie between
the lowest bitline connection and the top edge. The bitline's trunk carries
about 5 fF over its 64 um, and its tracks at the precharge and the sense
amplifier's inputs, the write driver's bitline row and its own plates about
2 to 3 fF each. The plate coupling acts in parallel with the boost units,
which were sized with it. Cutting it would make the kick shallower, and the
kick at sf, 0.95 V, -40 C is only 23 mV inside the row. Both bitlines see
the same plate coupling, so bl and blb are kicked within 6 mV of each other.

The boost bank's kick path is sized for its drawn wiring (``doc/failures.rst``,
notes 36 and 37). With the kick inverter beside the go stage, kick_n and the
boost bank's d_n cross the write driver's bitline row and carry 7.8 and 8.0 fF,
against 3.9 and 3.5 fF before.

4. Kit rules
============

``scripts/kitrules.tcl`` measures two of the kit's rules on the flat CIF that
the layout script writes beside the GDS (``make kit-rules``). LU.b requires
every point of N+ diffusion outside NWell within 20 um of a contacted p+
tie; the script samples each N+ area every 0.25 um and at its corners and
reports the worst distance. The wide-line rules are measured on the boxes of
the flat CIF.

=============  ==========  =========  ==========
Layer          Width over  Run over   Space
=============  ==========  =========  ==========
Metal1         0.30 um     1 um       0.22 um
Metal2 to 5    0.39 um     1 um       0.24 um
Metal1 to 5    10 um       10 um      0.60 um
TopMetal2      5 um        50 um      5 um
=============  ==========  =========  ==========

A wide line that the CIF splits into narrow boxes is not seen as wide. The
drawn core has its farthest N+ 11.3 um from a tie and no wide-line
violation. ``tests/kitrules.test`` runs the script on the cases in
``tests/cases/kitrules/``, which ``tests/kitrules_cases.tcl`` writes, and on
the drawn core.
