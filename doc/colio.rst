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

The core is 14.8 um wide and 108.2 um tall. The array sits above it, and
the bitlines and shields meet the array at the top edge on Metal2, the array's
bitline layer. The 14.8 um column pitch is set by the widest rows of eight
devices, so the array's cell must be drawn at that pitch, which
any 6T cell under logic rules can meet. A grounded shield runs along both
column boundaries on Metal4 over the full height and on Metal2 over the cap
region, so abutted columns share a 0.6 um shield at every boundary.

Twelve rows of devices run from the write driver at the bottom, through
precharge and the sense amplifier, to the boost bank at the top, with the two
cap columns right above it. The boost bank sits under its caps because its
plate trunks run beside the bitline trunks, and every fF they couple to a
bitline adds to the boost capacitance. In the boost bank and the write driver each row
holds one logic stage, its PMOS on the left in an NWell and its NMOS on the
right, and drives the stage in the row above. Every row has a substrate or
well tie at each end. The drain and source of every device rise on Metal2
to a channel above its row, and its gate drops on Metal2 to the channel below.
Each net has its own Metal3 track in a channel, one track where it leaves a
row and enters the next through the same channel, and a net that spans
channels runs on a vertical Metal4 trunk, placed near the middle of its connections
and one free slot away from its neighbours where there is room.

The matched parts are placed as follows.

=========================  ==================================================
Part                       Placement
=========================  ==================================================
Input pair                 One row, dummy A B B A dummy, each device 5/0.30 um;
                           the dummies have every terminal on vss
Latch and tail             NA T1 T2 NB, mirrored about the centre line
Sense PMOS                 RC RA PA RE PB RB RD, mirrored about the centre line
Precharge                  PBL PEQ PBLB, mirrored about the centre line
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
12, 13 vdd, vss  Supply; vss is also the shield
=====  ========  =================================================

3. Checks
=========

``signoff/colio.toml`` holds the core to the kit's KLayout deck, LVS against
``spice/qs_colio.spice``, Magic's capacitance extraction and one row, the
bitline minimum at the top code on one column for both data values
(``bench/colio_kick.sp``), at tt and the two kick extremes. The results below are from
``signoff run signoff/colio.toml`` in the CI run of this revision (about
25 s), except the split of the bitline wiring, which comes from a
development run before the sense amplifier's last resize.

==========================  ================================================
Check                       Result
==========================  ================================================
DRC, kit deck               no violation
LVS                         76 devices and 13 ports match
Extracted wiring            179 fF in all; 16 to 17 fF on each bitline, of
                            which 3.6 fF (bl) and 2.3 fF (blb) couple it to
                            its own boost plates
colio_kick, extracted       -251 and -216 mV at tt, -195 and -165 mV at sf,
                            -274 and -241 mV at fs (bl, then blb kicked)
colio_kick, schematic       -233 mV at tt, -179 mV at sf, -260 mV at fs, both
                            data values, development run before the last
                            resize (``signoff sim ... --schematic``)
Planted fault               live end dummies in the input row, caught by LVS
==========================  ================================================

The boost bank's kick path is sized for its drawn wiring. In the bitline
bench at sf, 0.95 V, -40 C the plates reach 10 % of vdd 0.94 ns after kick
crosses half supply and 0.15 ns before the wordline reaches 30 % of vdd
(``doc/failures.rst``, notes 36 and 37). The
plate coupling is larger on bl than on blb, so blb is kicked about 30 mV
less, and it sets the shallow end of the row.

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
drawn core has its farthest N+ 7.4 um from a tie and no wide-line
violation. ``tests/kitrules.test`` runs the script on the cases in
``tests/cases/kitrules/``, which ``tests/kitrules_cases.tcl`` writes, and on
the drawn core.
