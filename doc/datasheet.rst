=============================================
Quell-Store 16 x 16 SRAM macro, IHP SG13G2
=============================================

1. Design
=========

Quell-Store is a synchronous single-port SRAM of 16 words by 16 bits, built
from sg13_lv devices on one supply. It is the packet and coefficient buffer
of a low-power radio baseband. Every rising clock edge starts one access, a
write when ``we`` is high and a read otherwise, and a read returns its word on
``dout`` through output latches.

The bitcell is a 6T cell under logic rules with its pull-up as wide as its
pass gate, which keeps it small and makes it hard to write. A write
therefore pulls the low bitline to ground, releases it and kicks it below
ground through a switched cap_cmim bank. A 2-bit code sets the depth of the
kick, and a trim search in SystemVerilog picks the code for the selected
supply range after every reset. Reads use a StrongARM sense amplifier with
the bitlines on its input gates, fired by a replica bitline.

The array has 17 rows of 16 columns and no column multiplexer, so a word is
a row. Row 16 is the trim row. It lies at the far end of the bitlines from
the column periphery and only the trim search reaches it. A grounded shield
runs at every column boundary, so the kick on one column does not depend on
the data of its neighbours. When the clock stops, at either level, a
clock-stop detector puts the macro to sleep: the array ground switch lets
the cells' source node (vss_a) rise to a clamp level, and a header switches
off the write drivers and boost banks. After the trim the trim logic is
switched off behind its own header.

The block diagram is shown below.

.. code-block:: text

        addr[3:0] din[15:0] we          rsel   clk   rst_n
              |       |     |             |     |      |
        +-----v-------v-----v--+      +---v-----v------v----+
        | trim mux,            | trim | qs_trim (SV) behind |--> trim_done
        | input latches        |<-----| qs_tpower header,   |--> trim_fail
        +---+-------------+----+ bus  | retained code       |
            |             |           +----------^----------+
            |             |                      | read data
     +------v------+  +---v----------------------+----------------+
     | qs_decoder  |  | qs_ctrl: pch_n, wl_en, wen, kick, sae      |
     | qs_wldrv    |  +---+-------------------------------+--------+
     +------+------+      |                               |
            | wl[16:0]  +--v------------------------+  +---v--------+
            +---------->| 16 qs_column, 17 cells    |  | qs_replica |
                        | each, row 16 = trim row   |  | 4 cells    |
                        | shield at every boundary  |  +------------+
                        +---------------------------+
                        | qs_colio per column:      |
                        | precharge, write driver,  |
                        | boost bank, sense amp     |
                        +-------------+-------------+
                                      | qs_dout
                                      v
                                  dout[15:0]

2. Pins
=======

The pins are listed in the table below. Inputs are taken at the rising edge
of ``clk``, and the macro's input latches are open while ``clk`` is low.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 68

   * - Pin
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - Clock, 100 MHz in the normal range and 50 MHz in the retention range
   * - rst_n
     - in
     - 1
     - Reset, active low, asserted asynchronously. Its release starts the
       trim search
   * - addr
     - in
     - 4
     - Word address
   * - din
     - in
     - 16
     - Write data
   * - we
     - in
     - 1
     - High for a write, low for a read
   * - rsel
     - in
     - 1
     - Supply range, low for normal (1.08 to 1.32 V), high for receive and
       retention (0.95 to 1.08 V)
   * - dout
     - out
     - 16
     - Read data, held until the next user read and unchanged by writes.
       Low from reset until the first read after trim_done
   * - trim_done
     - out
     - 1
     - High once the trim search has finished
   * - trim_fail
     - out
     - 1
     - High when code 3 failed the search, in which case the macro runs at
       code 3
   * - vdd, vss
     - supply
     -
     - 0.95 to 1.32 V

3. Operation and timing
=======================

3.1 Read
--------

At the clock edge the input latches close, precharge stops and the array
ground switch pulls vss_a to ground while the address is decoded. The
selected wordline and the replica wordline open together. When the replica
bitline falls through the trip point of its sense inverter, sae fires the
sense amplifiers, the output latches take the result and the wordline
closes. Precharge restores the bitlines before the next edge. The access time
is measured from the clock edge to valid ``dout``, with each pin loaded by
12 fF and a kit inverter.

3.2 Write
---------

At the clock edge precharge stops and the write drivers pull the low
bitline of every column to ground with the wordlines still closed. Once the
bitline has settled at ground, one kick edge per column turns the pull-down
off and drops the bottom plates of the selected boost units, so the bitline
is below ground before any cell connects. The write timer opens the
wordline after a delay that covers the fall of the plates, and its own
pulse timer closes it. The plates then return to vdd and precharge waits
for the write enable to fall. The replica and the sense amplifiers do not fire on a write, so
``dout`` keeps the last read word.

3.3 Timing diagram
------------------

The figure shows the last write of the main job's first group and the two
reads after it (``make function-tt``, then ``make timing``). It is drawn
from the recorded waveforms of the whole macro at tt, 1.2 V and 25 C with
the column periphery extracted and the rest of the macro as schematic,
after the trim on transistors chose code 1. The write fires kick 2.1 ns
after its clock edge, opens wl_en 0.57 ns after kick, once the plates have
fallen, and holds it for 3.3 ns, and the reads fire sae instead. The first
read returns 0x5555, which ``dout`` already holds, and the second returns
0xAAAA, which reaches ``dout`` 1.9 ns after its clock edge.

.. image:: timing.png

The timing figures of the macro are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - Normal range
     - Retention range
     - Limit source
   * - Clock period
     - 10 ns
     - 20 ns
     - specification
   * - Read access, clock edge to dout, at most
     - 4.0 ns at 1.08 V
     - 10 ns at 0.95 V
     - specification
   * - Cell flip after the wordline reaches half supply, at most
     - 1.5 ns
     - 1.5 ns
     - specification
   * - Reset pulse, as tested
     - 1 clock cycle
     - 1 clock cycle
     - function bench
   * - Trim search after reset release, at most
     - 23 clock edges
     - 23 clock edges
     - trim logic

Input setup and hold times at the pins have not been characterised. The
function and energy benches change the pins at the falling clock edge, half
a period from the capturing edge.

3.4 Reset
---------

Reset stops new accesses but lets a started access finish, and it clears no
address, data or ``we`` latch, so a write in progress completes on its own
word and no other word changes. While reset is low, during the two cycles
that synchronise its release and during the trim, pin accesses are ignored.
A change of ``rsel`` calls for a reset, which trims again without touching
user data. A range that has not been trimmed since reset runs at code 3.

4. Supply ranges
================

The macro runs in the two ranges below, selected by ``rsel``. Both hold from
-40 to 85 C.

.. list-table::
   :header-rows: 1
   :widths: 30 20 15 15 20

   * - Range
     - Supply
     - rsel
     - Clock
     - Access limit
   * - Normal
     - 1.08 to 1.32 V
     - 0
     - 100 MHz
     - 4.0 ns at 1.08 V
   * - Receive and retention
     - 0.95 to 1.08 V
     - 1
     - 50 MHz
     - 10 ns at 0.95 V

The sign-off corners are given in the next table. The rows that name a
supply or a temperature override the corner's own values.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 44

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - ss
     - ss
     - 1.08 V
     - -40 C
     - resistors, capacitors and HBT wcs
   * - ff
     - ff
     - 1.32 V
     - -40 C
     - resistors, capacitors and HBT bcs
   * - sf
     - sf
     - 0.95 V
     - -40 C
     - capacitors bcs
   * - fs
     - fs
     - 1.32 V
     - 85 C
     - capacitors wcs

5. Trim and boost codes
=======================

The boost bank on each bitline holds a one-unit and a two-unit weight of
cap_cmim (1.23 um squares, about 2.5 fF a unit). Code bit 0 fires the
one-unit weight and bit 1 the two-unit weight, on the low side of the write
only. The codes are listed below with the bitline minimum that each gives on
the drawn core (``make kick-code``, one column with the extracted
``qs_colio`` at tt, sf and fs, both data values, with kick and wen driven
as in the macro). The range spans the three corners and both bitlines.

.. list-table::
   :header-rows: 1
   :widths: 8 10 26 26 30

   * - Code
     - Units
     - Bitline at 0.95 V
     - Bitline at 1.32 V
     - Use
   * - 0
     - 0
     - -11.5 to -9.6 mV
     - -17.3 to -13.7 mV
     - Pull-down release only
   * - 1
     - 1
     - -72.3 to -65.7 mV
     - -100.8 to -93.6 mV
     - Chosen by the trim in every recorded function, energy and write run
   * - 2
     - 2
     - -128.7 to -118.3 mV
     - -178.6 to -165.5 mV
     -
   * - 3
     - 3
     - -186.3 to -173.0 mV
     - -255.5 to -240.5 mV
     - Reset value of both code registers, the code of an untrimmed range
       and the code after trim_fail. Its depth is the bitline row

Code 3 is the deepest, and the bitline row holds it above -300 mV at every
corner, so an untrimmed range is safe at code 3.

After reset the logic synchronises ``rst_n``, records ``rsel`` and writes the
complement of the first test word into the trim row at code 3. For each code
from 0 upward it writes 0x5555, reads it back, writes 0xAAAA and reads it
back, each write with the trim-mode wordline pulse, which is shorter than a
user write's. The first code whose two read-backs are right is passed, and
the logic keeps that code plus one, held at 3. When code 3 fails it keeps 3
and raises trim_fail. Because the trim row passes with the short pulse, a
user cell that is weaker than the trim cell still flips within 1.5 ns one
code higher. The logic holds one code register for each range, both reset to
3. The range is recorded at the release of reset, as the logic records it,
so a change of ``rsel`` during the search does not tag the code with the
other range. Once trim_done rises, always-on latches in ``qs_tpower`` keep
that range, its code and the done and fail flags, and the logic's supply is
switched off. The logic's header turns on at the release of reset, so a
macro held in reset does not power the logic. From then on the boost bank takes the retained code when
``rsel`` selects the trimmed range and code 3 otherwise.

The function bench runs of ``doc/design_review.rst`` (R11) took 10 or 11
cycles to code 1, and the write bench of the CI run chose code 1 in all of
its 400 samples.

6. Results against the specification
====================================

The table gives each row of the specification with its limit, its figure,
where the figure was found and the view it was simulated on. The figures
come from the CI run of commit 25de0a1 (``.ci/run`` on a fresh clone,
``signoff run`` of ``signoff/quell.toml`` and ``signoff/colio.toml``). In
every bench that holds a bitline, the column periphery ``qs_colio`` is
simulated as its extraction from the redrawn core and the rest of the macro
as schematic, and the sign-off table labels such figures "schematic".
Those figures are marked "core extracted" here.

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 18 14 12

   * - Row
     - Limit
     - Figure
     - Worst at
     - View
     - State
   * - function_typical
     - 0 errors
     - 0 of 256 bits, code 1
     - tt
     - core extracted
     - met
   * - function
     - 0 errors
     - 0 of 256 bits at every corner, code 1
     - all five corners
     - core extracted
     - met
   * - access
     - 4.0 ns at 1.08 V
     - 3.13 ns
     - ss, 85 C
     - core extracted
     - met
   * - access_retention
     - 10 ns at 0.95 V
     - 4.54 ns
     - ss, -40 C
     - core extracted
     - met
   * - read_snm
     - at least 50 mV, mean - 3 sigma of 40
     - 74.8 mV
     - fs, 0.95 V
     - schematic
     - met
   * - write
     - 1.5 ns, worst of 40
     - 0.552 ns at code 1, the code of all 400 samples
     - ss, 0.95 V, -40 C
     - core extracted
     - met
   * - bitline
     - -300 to -150 mV at code 3
     - -264.6 to -167.9 mV
     - ff, 0.95 V, 85 C
     - core extracted
     - met
   * - half_select
     - 0 flips
     - 0
     - every corner, 0.95 and 1.32 V, -40 and 85 C
     - core extracted
     - met
   * - read_disturb
     - 0 flips
     - 0
     - every corner
     - core extracted
     - met
   * - leakage
     - 1.5 nA per bit
     - 2.35 nA per bit, in sleep
     - ff, 1.32 V, 85 C
     - core extracted
     - missed
   * - energy
     - 3 pJ per access
     - 5.42 pJ at code 3
     - tt, 1.2 V
     - core extracted
     - missed
   * - model
     - 10 % on access
     - 1.07 %
     - tt, 1.2 V, 25 C
     - model against core extracted
     - met
   * - logic_bench
     - 0 failures
     - 0
     - Icarus
     - RTL
     - met
   * - logic_reset
     - 0 unknowns
     - 0
     - Icarus
     - RTL
     - met
   * - flow_routing
     - 0 violations
     - 0
     - stock flow
     - routed
     - met
   * - flow_setup
     - at least 0 ns
     - 3.089 ns
     - kit slow and fast, 5 % derate
     - routed
     - met
   * - flow_hold
     - at least 0 ns
     - 0.052 ns
     - kit slow and fast, 5 % derate
     - routed
     - met
   * - access_stretch
     - 2.5 ns (stretch)
     - 3.13 ns
     - ss, 85 C
     - core extracted
     - missed
   * - leakage_stretch
     - 0.5 nA (stretch)
     - 2.35 nA
     - ff, 85 C
     - core extracted
     - missed

The project adds its own rows for the cases of the design review, the
sleep scheme and the read timing. Their figures, from the same run, are
given below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 20 12 10

   * - Row
     - Limit
     - Figure
     - Worst at
     - View
     - State
   * - reset_write
     - 0 errors
     - 0
     - tt, ff
     - core extracted
     - met
   * - trim_supply
     - 0 faulty searches
     - 0, code 1 after 11 cycles (12 at ss)
     - every corner
     - core extracted
     - met
   * - write_directed
     - 1.5 ns
     - 0.516 ns
     - ss, 0.95 V
     - core extracted
     - met
   * - retention
     - at least 50 mV, mean - 3 sigma of 40
     - 111.4 mV
     - sf, 0.95 V
     - schematic
     - met
   * - standby_stop
     - 0 errors
     - 0
     - ff, 1.32 V, 85 C
     - core extracted
     - met
   * - standby_stop_cold
     - 0 errors
     - 0
     - ss, 1.08 V, -40 C
     - core extracted
     - met
   * - standby_stop_access
     - 4.0 ns
     - 1.50 ns
     - ff, 1.32 V, 85 C
     - core extracted
     - met
   * - standby_stop_retention
     - 0 errors
     - 0
     - ss, 0.95 V, 85 C
     - core extracted
     - met
   * - standby_stop_retention_access
     - 10 ns
     - 4.47 ns
     - ss, 0.95 V, 85 C
     - core extracted
     - met
   * - after_sleep_read, after_sleep_read_errors
     - 4.0 ns, 0 errors
     - 3.17 ns, 0
     - ss, 1.08 V, 85 C
     - core extracted
     - met
   * - after_sleep_write, after_sleep_write_errors
     - 1.5 ns, 0 errors
     - 0.524 ns at code 1, 0
     - ss, 0.95 V, -40 C
     - core extracted
     - met
   * - leakage_clock_high
     - 1.5 nA per bit
     - 2.34 nA per bit
     - ff, 1.32 V, 85 C
     - core extracted
     - missed
   * - leakage_reset
     - 1.5 nA per bit
     - 2.20 nA per bit
     - ff, 1.32 V, 85 C
     - core extracted
     - missed
   * - sleep_timer
     - at least 100 ns
     - 300.7 ns
     - ff, -40 C, 1.32 V
     - schematic
     - met
   * - sleep_timer_longest
     - at most 2 us
     - 1174.1 ns
     - ss, 85 C, 0.95 V
     - schematic
     - met
   * - range_latch
     - 0 errors
     - 0
     - every corner
     - schematic
     - met
   * - sa_offset
     - -30 to 30 mV, mean and 3 sigma of 40
     - -15.5 to 17.1 mV
     - tt, 0.95 V
     - schematic
     - met
   * - sa_read
     - 0 wrong reads, 10 samples
     - 0
     - tt, 0.95 V
     - core extracted
     - met
   * - sae_differential
     - at least 70 mV
     - 330.4 mV
     - sf, 85 C, 1.08 V
     - core extracted
     - met
   * - sae_differential_retention
     - at least 70 mV
     - 303.9 mV
     - ss, 85 C, 0.95 V
     - core extracted
     - met
   * - colio_kick
     - -300 to -150 mV at code 3
     - -255.5 to -173.0 mV
     - fs, sf
     - extracted
     - met
   * - model_access
     - 4.0 ns
     - 2.96 ns, normal range at 1.08 V
     - ss, -40 C
     - model
     - met
   * - model_access_retention
     - 10 ns
     - 4.53 ns at 0.95 V
     - ss, -40 C
     - model
     - met

The function bench writes and reads back eight words after the trim on
transistors at every corner. In the same run the planted fault
drv_long_pullup took the model's access at ss to 6.87 ns and was caught;
the quarter-width ``qs_drv`` (3.39 ns) and the replica sense stage on the
wrong bitline (no read completes) stay listed misses.

7. Characteristics over supply and temperature
==============================================

The figures of sections 7.1 and 7.4 come from the CI run of bfe54d7 unless
they name a make target. They were taken before the third revision (the
sleep scheme, the read timing and the redrawn core) and have not been taken
again, so section 6 gives the figures of the present design. Sections 7.2
and 7.3 come from the CI run of 25de0a1 and from ``make kick-code`` on the
same design. The corner
sets the devices, passives and temperature
(tt 25 C, ss, ff and sf -40 C, fs 85 C) unless a temperature is named.

7.1 Read access
---------------

The read access of the access bench at each corner is given below, in ns.
The bench reads rows 0, 5, 10 and 15 in turn with every dout bit moving
both ways, and the column periphery is extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Supply, temperature
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 1.08 V, -40 C
     - 2.69
     - 3.32
     - 2.18
     - 2.72
     - 2.67
   * - 1.08 V, 85 C
     - 2.86
     - 3.52
     - 2.36
     - 2.86
     - 2.88
   * - 0.95 V, -40 C
     -
     - 5.03
     -
     -
     -
   * - 0.95 V, 85 C
     -
     - 4.94
     -
     -
     -

The first read after the array ground has settled in standby takes 1.80 ns
at ff, 1.32 V, 85 C and 5.15 ns at ss, 0.95 V, 85 C.

.. image:: access.png

7.2 Write
---------

The write bench trims on a trim-row cell at the top of each range and then
writes a user cell of the same column at the bottom of the range, at the
chosen code, in 40 mismatch samples. The worst flip of the 40 samples, in ns
from the wordline at half supply, is given below. The column periphery is
extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Supply
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0.95 V
     - 0.445
     - 0.552
     - 0.316
     - 0.410
     - 0.476
   * - 1.08 V
     - 0.334
     - 0.375
     - 0.241
     - 0.300
     - 0.360

The sign-off table holds the flip at the chosen code only, code 1 in every
sample, and the figure shows those 40 samples at each point. The trim-mode
wordline pulse of the same samples lasts 0.18 ns (ff, 1.08 V) to 0.73 ns
(ss, 0.95 V).

.. image:: write.png

The flip at every code is taken from ``make kick-code`` (section 5) on the
nominal cell of row 0, without mismatch, at tt, sf and fs. It is timed as in
the write bench, with the normal wordline pulse. The range over the three
corners and both data values is given below in ps. The cell flips at every
code, code 0 included, so the kick buys margin for the weak samples rather
than the nominal cell.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Supply
     - Code 0
     - Code 1
     - Code 2
     - Code 3
   * - 0.95 V
     - 398 to 470
     - 347 to 418
     - 308 to 374
     - 275 to 335
   * - 1.32 V
     - 204 to 257
     - 185 to 235
     - 169 to 216
     - 155 to 199

.. image:: write_code.png

7.3 Bitline depth
-----------------

The bitline bench writes three columns at code 3 with the four data patterns
and reports the minimum of the middle column's bitlines, with wen and kick
driven through the control's own drivers into the loads of the other
columns, as in the macro. The table gives the deeper and the shallower of
the two bitlines, in mV, at each end of the supply and temperature ranges.
The two bitlines are kicked within 5 mV of each other.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 0.95 V, -40 C
     - 0.95 V, 85 C
     - 1.32 V, -40 C
     - 1.32 V, 85 C
   * - tt
     - -184.1, -179.5
     - -181.2, -176.8
     - -255.8, -249.6
     - -250.2, -244.4
   * - ss
     - -190.4, -185.8
     - -188.0, -183.5
     - -264.6, -258.2
     - -260.6, -254.4
   * - ff
     - -177.1, -172.6
     - -172.0, -167.9
     - -245.5, -239.6
     - -234.7, -229.7
   * - sf
     - -177.6, -173.0
     - -175.1, -170.7
     - -246.7, -240.4
     - -242.4, -236.5
   * - fs
     - -190.3, -185.6
     - -186.3, -182.0
     - -264.2, -257.9
     - -255.5, -250.1

The write driver lets go of the low bitline only once it has settled at
ground, and the wordline opens only once the plates have fallen. In the same
runs the sum of the two bitlines less the supply is -12 to -29 mV at the
release, and the wordline reaches half supply 0.16 to 0.82 ns after the
plates have fallen through half supply. At sf, 0.95 V,
-40 C the release comes 2.98 ns after the clock edge, the plates 3.40 ns
and the wordline 3.93 ns.

The figure shows the top code at both ends of the supply range, with the
drawn core's own kick bench (``colio_kick``) at the supply of its corner.

.. image:: bitline.png

The sign-off benches hold code 3 only. The depth at every code comes from
``make kick-code`` (section 5), which runs one column with the extracted
core at tt, sf and fs, the corners of ``signoff/colio.toml``, each at the
temperature of its corner.

.. image:: kick_code.png

7.4 Noise margins
-----------------

The read noise margin (wordline open, bitlines at vdd) and the hold margin
at the settled array ground are given below in mV, as the mean minus 3 sigma
of 40 mismatch samples on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Margin
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Read, 0.95 V
     - 121.3
     - 166.2
     - 113.2
     - 165.5
     - 74.8
   * - Hold at vss_a, 0.95 V
     - 264.9
     - 152.6
     - 248.2
     - 111.4
     - 256.8
   * - Hold at vss_a, 1.32 V
     - 384.6
     - 273.4
     - 370.5
     - 251.9
     - 355.8

The butterfly curve below is the nominal cell at tt, 0.95 V and 25 C on the
schematic, without mismatch (``make butterfly``, which runs the sign-off
noise-margin bench with no samples and keeps its curves). Both squares are
174.4 mV.

.. image:: butterfly.png

8. Sense amplifier
==================

The sense amplifier is a StrongARM latch with a split input pair of four
5/0.30 um devices in a common-centroid row, a 2.4/0.50 um latch NMOS pair,
a 1.6/0.15 um latch PMOS pair and a two-device tail stack. The table gives
its input offset from the sign-off run beside its input-referred noise.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 32

   * - Figure
     - 1.2 V
     - 0.95 V
     - Source
   * - Offset, mean and 3 sigma of 40 samples
     - -19.2 to 22.7 mV
     - -15.5 to 17.1 mV
     - CI run of bfe54d7 at 0.95 V, ``make sa-offset`` at 1.2 V, schematic
   * - Offset sigma
     - 6.98 mV
     - 5.42 mV
     - same runs
   * - Integration window
     - 208 ps
     - 439 ps
     - ``make sa-noise``, schematic
   * - Noise bandwidth, 1/(2 t_int)
     - 2.41 GHz
     - 1.14 GHz
     - ``make sa-noise``, schematic
   * - Input pair gm, one side
     - 1.37 mS
     - 0.59 mS
     - ``make sa-noise``, schematic
   * - Input-referred noise, rms
     - 0.26 mV
     - 0.49 mV
     - ``make sa-noise``, schematic

The offset at 1.2 V is outside the sign-off row, which holds 0.95 V only.
``make sa-offset`` runs the row's bench at both supplies with the same fixed
seeds, and its 0.95 V figures equal those of the CI run.

The noise figure is an estimate from ``.noise``, because ngspice has no
periodic noise analysis and its devices are silent in a transient. The
deck ``bench/sa_noise.sp`` runs the ``qs_sa`` leaf at tt and 25 C with its
``qs_dout`` load and 28 fF on each bitline. A transient first finds the
integration window, from sae at half supply to the outputs' common mode
reaching the level where the latch PMOS turns on. The window acts on the
input pair's current as a boxcar of that length, whose noise bandwidth is
1/(2 t_int). ``.noise`` then runs at the bias of the middle of the window
(tail on, inputs at the precharge level, outputs held so that the pair's
drains sit at their mid-window voltage) and integrates the noise referred to
the input gates from 1 kHz to that bandwidth. At this bias the pair has
166 mV across it at 1.2 V against a saturation voltage of 0.20 V, and 58 mV
against 0.18 V at 0.95 V, so the 0.95 V estimate is the rougher one. The
noise is about a tenth of the offset sigma at 0.95 V and adds little to the
30 mV offset budget. At 1.2 V it is under a twentieth of the offset sigma.

9. Sleep, standby and energy
============================

9.1 Sleep
---------

The macro sleeps whenever its clock stops, high or low, and needs no pin
for it. A clock-stop detector (``qs_sleep``) on the always-on supply is
restarted by every clock edge, rising and falling, and raises sleep when no
edge has come for t_sleep. While the clock runs, the array footers stay on
and no supply switches, so back-to-back accesses pay nothing for standby.
In sleep the footers are off, vss_a rises on the cells' own leakage to its
clamp level, and the header of the write drivers and boost banks is off
with its rail pulled to ground. The clock path, precharge, decoder,
control, input and output latches, the detector and the trim retention
stay on. dout keeps its word through sleep.

The first clock edge after sleep wakes the macro. The footers turn on with
the precharge stop of that edge. A rising first edge starts its access at
once, and a first read meets the access rows while the rail is still
coming up, because the decoder, control and sense path stay on the
always-on supply. A write needs the switched rail: its precharge stays on
until the rail is good, so the boost plates charge against held bitlines,
and its start is held past the falling clock until the write timer has
released the wordline pulse, with the input latches closed meanwhile. A
clock that stops high ends the access it started, so that the precharge is
on in sleep.

The after-sleep benches start from the settled sleep state, an operating
point with the clock stopped low in which vss_a sits at the level the
retention bench settles at for that corner, and the rail and the plates at
0 V. The figures below are from the sleep_timer, after_sleep and
standby_stop benches of the CI run of 25de0a1.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Condition
   * - t_sleep, shortest
     - 300.7 ns
     - ff, -40 C, 1.32 V
   * - t_sleep, longest
     - 1174.1 ns
     - ss, 85 C, 0.95 V
   * - First read after sleep, access
     - 3.02 ns and 3.17 ns
     - ss, 1.08 V, -40 and 85 C
   * - First write after sleep, flip from the wordline at code 1
     - 0.524, 0.413 and 0.507 ns
     - ss, sf and fs, 0.95 V
   * - Write then read back at 100 MHz after sleep
     - 0 errors, read access 1.50 ns
     - ff, 85 C, 1.32 V
   * - Write then read back at 100 MHz after sleep
     - 0 errors
     - ss, -40 C, 1.08 V
   * - First read after sleep, retention range
     - 0 errors, access 4.47 ns
     - ss, 85 C, 0.95 V

A stop shorter than t_sleep leaves the macro awake, so the macro can be
relied on to sleep only from 2 us after the last clock edge. At ss, 0.95 V,
-40 C the first write after sleep opens its wordline 13.4 ns after the
waking edge, after the clock has fallen, and completes before the next edge
at 20 ns. In the same run the rail was good at 5.73 ns, wen rose at
7.32 ns and kick at 10.56 ns. The write timer sits on the switched rail,
and while start is low it holds its delay chains at rest, so the chain
comes up with the rail without a false kick.

9.2 Leakage
-----------

The leakage benches start asleep from an operating point that holds the
state a trim and a stop leave: code 3 retained, trim header off, switched
rail at 0 V, the array holding a checkerboard and dout holding 0x5555. Each
group has its own supply. The results at ff, 1.32 V and 85 C, from the CI
run of 6e8e364, are given below. The specification allows 1.5 nA per bit,
so the rows are missed.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Group, nA
     - Clock low
     - Clock high
     - Reset held
   * - Cells
     - 88.5
     - 88.5
     - 88.5
   * - Array footers
     - 32.0
     - 32.0
     - 32.0
   * - Column periphery (core extracted)
     - 70.9
     - 70.9
     - 71.0
   * - Decoder, wordline drivers and read close
     - 78.9
     - 78.9
     - 75.7
   * - Control, clock path, input latches and sleep detector
     - 176.8
     - 174.2
     - 172.6
   * - Output latches
     - 122.8
     - 122.8
     - 89.8
   * - Switched rail through its header
     - 3.1
     - 3.1
     - 3.1
   * - Trim logic with header and retention latches
     - 29.4
     - 29.8
     - 29.2
   * - Macro
     - 602.3
     - 600.1
     - 561.9
   * - Per bit
     - 2.35
     - 2.34
     - 2.20

The switched rail settles at 0.3 mV and its header passes 3.1 nA. With reset
held the trim header stays off, so the kit-cell logic draws its off
current alone.

9.3 Energy
----------

The energy bench starts from the retained trim state at code 3, the deepest
kick and so the upper bound of every code that a trim can choose. After a
warm-up read it alternates two writes and two reads of complementary words
at changing addresses. At tt and 1.2 V the CI run of 6e8e364 gives
5.39 pJ per access, 4.99 pJ per write and 5.80 pJ per read, against
the specification's 3 pJ. The split is given below.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Group, pJ
     - Access
     - Write
     - Read
   * - Column periphery (core extracted)
     - 3.51
     - 3.71
     - 3.32
   * - Control and replica
     - 0.85
     - 0.87
     - 0.83
   * - Output latches
     - 0.33
     - 0.00
     - 0.65
   * - sae drivers and lines
     - 0.30
     - 0.00
     - 0.60
   * - Input latches with the trim bus
     - 0.19
     - 0.22
     - 0.16
   * - Decoder and read close
     - 0.15
     - 0.11
     - 0.19
   * - Cells and array footers
     - 0.01
     - 0.02
     - 0.00
   * - Remainder on the main supply, outside the metered groups
     - 0.06
     - not split
     - not split
   * - Gated trim logic
     - 0.0001
     - 0.0001
     - 0.0001
   * - Total
     - 5.39
     - 4.99
     - 5.80

The data rows of a read close 0.15 ns after the replica trip at tt, but the
sense amplifier's input pair still pulls both bitlines down after sae (in a
hand run at tt, the low bitline from 0.75 to 0.43 V and the high one from
1.18 to 0.73 V), and the precharge restores that swing in every column
(``doc/failures.rst``, note 64).
The sense amplifier spends 67.5 fJ per decision at tt and 0.95 V
(``sa_offset`` bench).

10. Drawn core
==============

The column periphery ``qs_colio`` (precharge and equaliser, write driver,
boost bank and sense amplifier) is drawn by ``layout/qs_colio.tcl`` in
Magic. It is 14.8 um wide and 93.1 um tall, and the array's bitlines and
shields meet it on Metal2 at the top edge. The write driver and the boost
bank take their sources from the switched rail vdd_sw, and every NWell and
tie stays on vdd. The picture below is made by ``make layout-png``.

.. image:: qs_colio.png

The checks of ``signoff run signoff/colio.toml`` in the CI run of aa1e72c
and the wiring report (``make wiring``, the flat Magic extraction that the
sign-off also uses) are given below. The configuration reached SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, kit deck
     - no violation
   * - LVS against ``spice/qs_colio.spice``
     - 76 devices and 14 ports match
   * - Extracted wiring
     - 183.7 fF in all; 13.70 fF on bl, 12.69 fF on blb and 2.53 fF on
       kick, against 16.08, 16.44 and 9.61 fF before the redraw
   * - Coupling into bl and blb
     - pch_n 0.092 and 0.092 fF, the plates 2.15 and 2.16 fF
   * - colio_kick, code 3, bl then blb kicked
     - -205.1 and -210.6 mV at tt, -163.4 and -168.1 mV at sf,
       -226.5 and -231.6 mV at fs
   * - Kit rules LU.b and wide-line spacing (``make kit-rules``)
     - farthest N+ 11.3 um from a tie, no wide-line violation

The placement of the matched devices and the port order are described in
``doc/colio.rst``.

11. Real-number model
=====================

``model/qs_macro_model.sv`` is a SystemVerilog model with ``real``
arithmetic for the chip's simulations. It has the macro's pins and runs the
real trim logic ``qs_trim`` inside, from the RTL or from the synthesised
gate netlist, which define the same module. Its access time, boost depth and
write pass or fail come from a parameter file, and the specification holds
its access time within 10 % of the extracted transistors.

The model's pins are given below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 60

   * - Pin
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - Clock
   * - rst_n
     - in
     - 1
     - Reset, active low
   * - rsel
     - in
     - 1
     - Range, 0 normal, 1 retention
   * - addr
     - in
     - 4
     - Word address
   * - din
     - in
     - 16
     - Write data
   * - we
     - in
     - 1
     - High for a write
   * - dout
     - out
     - 16
     - Read data
   * - trim_done, trim_fail
     - out
     - 1 each
     - From qs_trim

The real variables ``energy_pj`` (the energy of every access so far) and
``standby_ua`` (the standby current of the range that ``rsel`` selects) and
the flag ``asleep`` can be read hierarchically for power estimates.

The parameter file is named by the ``PARAMS`` parameter, or by the plusarg
``+qs_params=PATH`` when ``PARAMS`` is empty, and is read at time 0. It holds
one ``name value`` pair a line, where a line starting with ``#`` is a
comment. In the keys below, r is the range (0 normal, 1 retention) and c the
code 0 to 3. Every key must be present for both ranges and all four codes.
A missing file, a missing or unknown key, or a value that is not a number
ends the simulation with ``$fatal``.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Key
     - Value
   * - corner
     - Name of the corner, for information
   * - supply_v_r
     - Supply of the block runs of range r, V
   * - period_ns_r
     - Clock period of range r, ns
   * - access_ns_r
     - Clock edge to valid dout, ns
   * - bitline_mv_r_c
     - Bitline minimum of a write at code c, mV, negative
   * - trim_write_r_c
     - 1 if a trim-mode write at code c flips the cell, else 0
   * - user_write_r_c
     - 1 if a user write at code c flips the cell, else 0
   * - standby_ua_r
     - Standby current of the whole macro, uA
   * - read_pj_r
     - Energy of one read, pJ
   * - write_pj_r
     - Energy of one write, pJ
   * - sleep_low_ns_r
     - Delay from the last clock edge to sleep, clock stopped low, ns
   * - sleep_high_ns_r
     - Delay from the last clock edge to sleep, clock stopped high, ns

The model holds 16 user words and the trim row, all unknown at time 0, and
reset clears no word. Each rising clock edge starts at most one access,
decided from the pins and the trim bus as they stand just before the edge.
While qs_trim holds the trim bus in trim mode, the access goes to the trim
row with the trim logic's own write enable and pattern, and the user pins
are ignored. A write at range r and code c takes the word when the row's
``trim_write_r_c`` or ``user_write_r_c`` is 1 and otherwise leaves the old
word. A user read sets ``dout`` unknown at the edge and to the word after
``access_ns_r``, and a read of an unknown word gives unknown. ``dout`` holds
through writes and trim accesses, and ``rst_n`` low clears it
asynchronously. Every access adds ``read_pj_r`` or ``write_pj_r`` to
``energy_pj``.

Every clock edge clears the model's ``asleep`` flag and restarts its sleep
timer, which sets ``asleep`` once ``sleep_low_ns_r`` or ``sleep_high_ns_r``
has passed without an edge, by the level that the clock stopped at and the
range that ``rsel`` selects. An unknown level or range takes the longest
delay. The first access after sleep takes ``access_ns_r`` like any other,
because the after-sleep rows hold the first read within the access row;
the wake-up itself is not modelled. ``standby_ua`` is the current in sleep.

The parameters are written for each corner by the model bench in every
sign-off run, from block runs at that corner: a read path with column 0
alone and the other 15 columns as the charge that one column's inputs draw
(``spice/qs_slice.spice``), and the write bench's one-column write path
with the trim's short pulse on the trim row and the user's pulse on a user
row, and the sleep timer bench at each range's supply. The corner's own range is simulated at the corner's supply and the
other range at its slow end (1.08 V or 0.95 V). The standby current is
taken with the array ground at 0 V, as an access leaves it, so it is an
upper bound of the settled standby. Energy and standby scale the one
column's supply groups by sixteen and count the replica, control, decoder
and footers once. The bench then runs the model in Icarus with the access
bench's read pattern and compares its access with the whole macro's, at
the corner's own supply, word by word. The retention entries are therefore
compared with the transistors only at sf, whose supply lies in that range.

The table gives the parameters that the model bench wrote at each corner in
the CI run of commit 25de0a1, and the model's agreement with the whole
macro. Range 0 is the normal range and range 1 the retention range; the
bitline minima are in mV, the energies in pJ.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Key
     - tt
     - ss
     - ff
     - sf
     - fs
   * - supply_v_0, supply_v_1
     - 1.20, 0.95
     - 1.08, 0.95
     - 1.32, 0.95
     - 1.08, 0.95
     - 1.32, 0.95
   * - access_ns_0
     - 1.96
     - 2.96
     - 1.30
     - 2.41
     - 1.76
   * - access_ns_1
     - 3.40
     - 4.53
     - 2.64
     - 3.53
     - 3.41
   * - bitline_mv_0_c, codes 0 to 3
     - -18, -85, -160, -233
     - -14, -80, -150, -218
     - -19, -90, -170, -247
     - -16, -75, -140, -203
     - -20, -95, -180, -257
   * - bitline_mv_1_c, codes 0 to 3
     - -14, -68, -127, -185
     - -14, -71, -132, -192
     - -14, -66, -123, -179
     - -13, -66, -123, -179
     - -14, -69, -130, -188
   * - trim_write, lowest passing code, ranges 0 and 1
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - user_write, lowest passing code, ranges 0 and 1
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - standby_ua_0, standby_ua_1
     - 17.8 nA, 9.3 nA
     - 1.3 nA, 0.7 nA
     - 41.3 nA, 8.8 nA
     - 4.9 nA, 2.9 nA
     - 246.1 nA, 24.9 uA
   * - read_pj_0, write_pj_0
     - 6.32, 12.70
     - 5.00, 11.24
     - 7.82, 15.74
     - 4.76, 9.64
     - 8.17, 16.32
   * - read_pj_1, write_pj_1
     - 3.87, 7.91
     - 3.79, 7.86
     - 3.91, 7.84
     - 3.65, 7.57
     - 4.14, 8.24
   * - Access against the macro, worst word
     - 1.07 %
     - 0.84 %
     - 0.37 %
     - 0.98 %
     - 0.53 %

Every write passes at every code in both ranges at the nominal corners, so
the trim in the model stops at code 0 and keeps code 1, as the transistors
do in the function bench. The model's write energy is not yet right. At tt,
1.2 V it gives 6.32 pJ a read and 12.70 pJ a write, where the energy bench
gives 5.80 and 5.04 pJ. The slice feeds the control's switched rail, which
carries the write timer and its wen, kick and code drivers with the loads
of all 16 columns, from the column group that the model scales by sixteen.
On 4bb7e5e, before the present write timer, the same bench gave 11.84 pJ a
write at tt. The standby current of the retention range at fs, 24.9 uA, is
drawn by the output group of the slice in the short standby transient
(1.55 uA in its one column), against 1.25 nA in the normal range, and the
same bench on 4bb7e5e gave the same figure. The standby figures are the
upper bounds described above.

12. Known limits
================

The items below were open in ``signoff/pending`` when this datasheet was
written. The sign-off prints each of them in every run.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - leakage, leakage_clock_high, leakage_reset
     - 2.35, 2.34 and 2.20 nA per bit (clock low, clock high, reset held) against 1.5 nA at ff, 1.32 V, 85 C. The always-on
       control, clock path, input and output latches and decoder hold the
       rows. Attempts are recorded in ``doc/failures.rst`` (notes 30, 31,
       33, 59 and 63)
   * - energy
     - 5.42 pJ per access against 3 pJ at tt, 1.2 V. The rows of a read now
       close at the trip, but the sense amplifier's kickback still pulls
       both bitlines down (notes 60 and 64)
   * - read_swing
     - The sense amplifier is not yet sized for offset and energy
       together, and its input gates still hold the kick floor
   * - sleep_scope
     - Decoder and read control stay on the always-on supply, and only
       wen, kick and the code lines carry clamps
   * - core_wiring
     - The redrawn core cut the bitline wiring by about a fifth, not by
       half
   * - crossings
     - Run once in the third revision before its last two changes; at ss,
       0.95 V, -40 C two of six access samples stopped with timestep too
       small at the bench's reset buffer
   * - array_pitch
     - The drawn core is 14.8 um wide while the array is not drawn, and the
       bitline wire estimate assumes a logic-rule cell. The cell has to be
       drawn at the core's pitch, or the core narrowed, before the two agree
   * - model_energy
     - The model's write energy is 12.70 pJ at tt, 1.2 V against the
       energy bench's 5.04 pJ, and the model bench counts the control's
       switched rail with the sixteen columns (section 11)
   * - ci_cost
     - The whole CI run of 25de0a1 took 102.6 minutes and 651 CPU minutes
       on 8 cores, against 60 minutes and 420 CPU minutes, and the function
       runs took 35 to 39 minutes each under load

The planted faults drv_quarter_width and replica_sense_rblb are listed
misses. The CI run of 25de0a1 ended SIGNOFF OPEN for ``signoff/quell.toml``
and SIGNOFF PASS for ``signoff/colio.toml``. The planted fault
boost_unit_side was moved from the bitline row to the drawn core's kick row
after that run, and was caught there in a ``signoff run`` of
``signoff/colio.toml``; the whole CI was not run again after the move.

The access_stretch and leakage_stretch rows are missed and gate nothing.
Input setup and hold times at the pins, and the kick depth and the write
flip at codes 0 to 2 at the ss and ff corners and with mismatch, have not
been simulated. The charts of sections 7.1 and 7.4 were drawn from the CI
run of bfe54d7, before the sleep scheme, the read timing and the redrawn
core, and have not been drawn again.
