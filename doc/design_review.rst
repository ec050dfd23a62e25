===================================
Quell-Store design review findings
===================================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each serious finding is listed below with its fix
and the test or run that covers it. Results name the run that made them; all
are schematic figures with estimated wire loads unless stated otherwise.

1 Serious findings
==================

The table gives each finding, its severity, the fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - Code 3 on a bare 17-cell bitline takes it to -414 mV at 1.32 V
     - serious
     - The plan put cap_cmim padding to vss on every data and replica
       bitline. None was built: the sense amplifier's input gates and the
       wire loaded the bitline instead (plan, section 8), and in the third
       revision the boost bank's own units set the kick depth
     - ``bitline`` row, every corner at 0.95 and 1.32 V. First cut: -175 mV (ff, 0.95 V) to -266 mV (ss, 1.32 V), development run ``signoff sim signoff/quell.toml bitline``, schematic with estimated wire and the sense amplifiers in place. Later figures are in the README's results table.
   * - R2
     - Facing bitlines kicked together lose their coupling from Cbl
     - serious
     - grounded shield track at every column boundary
     - ``bitline`` bench, three columns, patterns 0x0000, 0xFFFF, 0x5555
       and 0xAAAA. The four patterns give the same depth within 0.01 mV at every corner in the same run, so the neighbours no longer set the kick.
   * - R3
     - Wordline open between release and kick lets the cell's pull-up
       charge the floating bitline
     - serious
     - one local kick edge releases the pull-down and drops the plates
       before the wordline opens; the write timer holds kick until the
       low bitline has settled at ground and the wordline until the plates
       have fallen
     - ``bitline`` bench, with wen and kick through the control's drivers
       as in the macro, prints the release, kick, plate and wordline times
       and ``kick_before_wl``. CI run of 25de0a1: ``kick_before_wl`` 1 at
       all 20 points, the wordline 0.16 to 0.82 ns after the plates (sf,
       0.95 V, -40 C: release 2.98 ns, plates 3.40 ns, wordline 3.93 ns).
       Benches that drove kick without the control's driver had hidden an
       early release and wordline (``doc/failures.rst``, note 66).
   * - R4
     - One code step is no larger than the spread between trim cell and
       user cell
     - serious
     - trim judges its writes with a shortened trim-mode wordline pulse
     - ``write`` row, each sample prints code, trim-cell flip and the user
       cell's flip at that code; ``write_directed`` row, trim cell
       40 mV strong and user cell 40 mV weak, which also prints the user
       cell's own lowest passing code (code 0 at sf, 0.95 V in
       ``signoff sim signoff/quell.toml write_directed --corner sf --at
       vdd=0.95``). The samples stopped searching for the lowest code in
       the third revision, for CI time. Development runs of the write bench (two samples per corner, 40 at sf, 0.95 V) chose code 1 every time with the user cell passing at code 0, and the worst flip was 0.37 ns (ss, 0.95 V); the directed case gave 0.28 ns at sf, 0.95 V. The CI run holds all 40 samples at every corner.
   * - R5
     - Reset falling during a write hands the decoder another address
     - serious
     - trim mux ahead of the input latches, registered select, reset
       clears no address, data or we latch
     - ``reset_write`` row, reset falling 0.2, 0.8, 1.5 and 2.5 ns into a
       write at tt and ff. The first run missed at tt: reset 0.2 ns after the edge reached the enable latch before it closed, and the write did not happen (8 wrong bits, no other word changed). A hold delay on the trim bus fixed it; the development runs then met at tt and ff with no error.
   * - R6
     - Replica and sae fire on writes and change dout
     - serious
     - replica wordline and sae on reads only, own write pulse timer
     - ``function`` bench checks every dout bit through every write
       cycle; ``access`` bench prints ``sense_in_write``. Met at tt in development (function errors 0 over 256 compared bits; ``sense_in_write`` 0 in the access bench at tt and ss).
   * - R7
     - Power-up contents of the trim row reach dout
     - serious
     - internal access enable, dout held at 0 until the first user read
     - ``logic_reset`` row, Icarus with the trim row starting unknown,
       dout, trim_done and trim_fail checked every cycle. Met in the Icarus logic bench (reset_unknowns 0).
   * - R8
     - CPU figures of the plan do not hold
     - serious
     - own input latches, short function pattern, write bench without
       sense path, faults aimed at short benches
     - CPU seconds recorded in section 3. See section 3.
   * - R9
     - Kit flops and minimum-length drivers leak 1.6 to 2.6 nA per bit
     - serious
     - long channels or stacks on standby-off devices, own input latches,
       trim logic counted as its synthesised netlist
     - ``leakage`` row, the bench prints the macro's and the trim logic's
       idle current apart. Missed: 6.97 nA per bit at ff, 85 C, of which the trim logic is 752 nA and the macro 1,032 nA (first cut, development run). Listed in ``signoff/pending``.

2 Cases from the second review
==============================

Two cases were raised later from the plan and the requirements alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run, result
   * - 1
     - The single code step is spent twice, on cell spread and on supply
       movement within a range, because the write row searched and wrote
       at the same supply
     - the write bench trims at the top of each range (1.08 V for the
       retention range, 1.32 V for the normal range) and measures the flip
       at its bottom with the same mismatch sample
     - ``write`` row at 0.95 and 1.08 V. Built in: the bench takes the row's supply as the bottom of the range. Development runs chose code 1 with flips up to 0.37 ns, so no canary handicap was needed.
   * - 2
     - No run includes mismatch in the read path, so the sense amplifier's
       offset is never checked
     - fixed-seed mismatch benches at 0.95 V: the sense amplifier's offset,
       and reads of one cell through precharge, replica timing and the
       sense amplifier
     - ``sa_offset`` row (at most 30 mV at mean plus and minus 3 sigma,
       40 samples) and ``sa_read`` row (no wrong read, 10 samples).
       Development runs with 40 samples at 0.95 V: offset mean plus and minus 3 sigma within -18.0 and 19.4 mV at every corner (worst fs); reads correct at ss and fs.

3 CPU and wall time
===================

The table gives the measured cost of the runs that set the CI time, on one
thread each, after the second revision: KLU in every transient, the function
pattern started after trim_done, write samples without the repeat run and
with only the measured nodes saved, and the column periphery extracted in
every bench that holds a bitline. The first cut's figures are kept for
comparison.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Run
     - Time points
     - CPU
     - Source
   * - Function run at tt, 1.2 V, 100 MHz
     - 6,897
     - 24 min (first cut 33 min)
     - development run, ``signoff sim ... function --corner tt``
   * - Function run at sf, 0.95 V, 50 MHz, and at ss, 1.08 V, 100 MHz
     - 7,089 and 6,915
     - 24 min each (first cut 29 min at sf)
     - development runs, ``--corner sf`` and ``--corner ss``
   * - Write sample at sf, 0.95 V (code 1)
     - 2,632
     - 22.8 s (first cut 19.5 s)
     - ``signoff sim ... write --corner sf --at vdd=0.95 --samples 2``
   * - Access run at ss, 1.08 V
     - not recorded
     - 2.9 min
     - ``signoff sim ... access --corner ss --at temp=-40 --at vdd=1.08``
   * - Energy run at tt with the trim on transistors
     - not recorded
     - 17.4 min
     - development run, ``signoff sim ... energy --corner tt``
   * - Leakage run at ff, 85 C
     - not recorded
     - 0.8 min
     - ``signoff sim ... leakage --corner ff``
   * - Model bench at tt and at ss (block runs of both ranges, the macro's
       access pattern, the model in Icarus)
     - not recorded
     - 6.0 min each (361 and 360 s)
     - development runs, ``signoff sim ... model --corner tt`` and
       ``--corner ss``, the bench's own ``cpu_s``
   * - Model bench in the CI run, each of the five corners
     - not recorded
     - 5.9 to 6.4 min (355 to 384 s)
     - the bench's own ``cpu_s``, CI run of a765ff5
   * - Whole CI run on this 8-core machine
     -
     - 409 min (24,439 s user, 101 s system)
     - ``.ci/run`` on a fresh clone of 0f5beca with ``../shared`` beside
       it and an empty HOME, wall time 59.8 min (a765ff5: 393 min and
       57.1 min, with the same figures). The run of bfe54d7 took
       432 min and 67.6 min with one more function run beside it for 26 of
       those minutes

The write sample costs more than in the first cut although it no longer runs
the chosen code twice, because the extracted periphery adds about 180 fF of
wiring on many more nodes. Its 400 samples are the largest item of the CI
run, ahead of the five function runs and the five model runs. The whole
run is within the 60 minutes of the plan but above its 300 CPU minutes; the
write samples and the extracted core's wiring are the next places to cut.

The table below gives each bench's runs in the CI run of 25de0a1, the last
whole run of the third revision, from the start and end of each run's log:
wall time of one thread each, on 8 cores loaded by the run itself.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Bench
     - Runs
     - Sum
     - Longest run
   * - function
     - 5
     - 184.0 min
     - 39.4 min (ff); tt, ss, sf and fs 35 to 37
   * - write
     - 400
     - 166.0 min
     - 0.6 min
   * - access
     - 17
     - 77.1 min
     - 5.4 min
   * - model
     - 5
     - 55.6 min
     - 11.6 min
   * - retention
     - 400
     - 25.5 min
     - 0.1 min
   * - bitline
     - 20
     - 20.6 min
     - 1.3 min
   * - reset_write
     - 2
     - 17.5 min
     - 8.8 min
   * - after_sleep
     - 5
     - 12.9 min
     - 2.8 min
   * - energy
     - 1
     - 8.3 min
     - 8.3 min (limit 15)
   * - standby_stop
     - 3
     - 7.8 min
     - 2.6 min
   * - leakage, leakage_clock_high, leakage_reset
     - 3
     - 8.5 min
     - 3.2 min
   * - sa_offset, sa_read, snm, sleep_timer, range_latch, write_directed,
       flow, logic
     - 281
     - 20.2 min
     - 2.6 min (flow)
   * - planted faults
     - 5
     - 25.6 min wall for the check
     - the 20 bitline runs of boost_unit_side
   * - Whole CI run
     -
     - 651.1 CPU min (648.3 min user, 2.7 min system)
     - 102.6 min wall

The run is above the 60 minutes and 420 CPU minutes of the plan, and the
function runs took 35 to 39 minutes under load against 30. The bitline and
half_select rows now hold at both ends of the temperature range, which
doubled the bitline runs, and the planted fault boost_unit_side reran all 20
of them after the rows, for 25.6 minutes at the end of the run. That fault
is now held to the drawn core's own kick row in ``signoff/colio.toml``,
three runs that took 22 s for both of that configuration's faults in a
``signoff run signoff/colio.toml`` of the work tree, so the planted faults
are left with the model runs of about 11 minutes. The function runs grew
from 159 to 184 minutes, the write samples from 139 to 166 minutes
(24.8 CPU s and 2,196 time points a sample against 20.9 s and 2,156) and the
model runs from 43 to 56 minutes against the CI run of 6e8e364.

4 Changes since the plan
========================

The following changes were made during the first cut. They have not yet had
an independent review of their own.

* The trim search takes 23 clock edges from the release of reset, one more
  than planned, because a failed code is followed by a rewrite of the
  complement word at code 3.
* The trim logic samples its read data one clock edge after the read's own
  edge, and the next access is always a write.
* The replica bitline is precharged with the data bitlines, so once tripped it
  holds sae high and the read wordline closed for the rest of the clock-high
  phase. The read path needs no latch.
* Precharge waits for the write enable to fall as well as for the clock, so a
  slow write at 100 MHz never meets the precharge devices.
* The trim logic's share of the standby current is set by the kit's cells and
  is above the plan's budget (section 1, R9).
* The boost units are 1.23 um squares (about 2.5 fF) and the bitlines carry
  no cap_cmim padding: the sense amplifier's input gates, about 6.5 fF on
  each bitline, and the wire take its place. The code-3 ratio comes out near
  0.18 at tt in the three-column bench, at both ends of the supply range.
* The boost bank is drawn at the top of the column periphery, under its caps,
  so its plate trunks are short. Beside the bitline trunks over the core's
  height they had coupled 7.6 to 8.3 fF to each bitline, in parallel with the
  MIM units. The extracted core keeps 3.6 fF on bl and 2.3 fF on blb, and its
  code-3 ratio at tt is 0.20 on bl and 0.18 on blb at both ends of the supply
  range.
* Every trim-bus input passes a hold delay before the mux and the input
  latches (section 1, R5).
* The replica column carries an idle sense amplifier, so its bitline has the
  same load as a data bitline.
* The energy bench drives the trim port static at code 3 and counts the
  synthesised trim logic clocked and held in reset, instead of running the
  trim search on transistors. The second revision replaced this: the bench
  now runs the search on transistors and then gates the logic (section 8,
  C3).

The second revision added these changes of its own, which have not had an
independent review either.

* ``qs_tpower`` sets its done latch once trim_done is high and the trim bus
  has left trim mode, which happens on the falling edge that also sets the
  final code, so the code latches close a few gates after the code settles.
  It latches the range from rsel at that moment, because a change of range
  calls for a reset.
* A detector on vddt (an inverter with a strong pull-up, trip near 0.6 of
  vdd) gates the logic's reset, the access enable and the code, which is 3
  until the logic is up. The logic's clock driver sits on vddt.
* The function bench takes its pins from a stimulus module of its own in
  Icarus, which starts the pattern at the first falling edge after
  trim_done and ends the run when the last read has been taken.
* The array footer turns on with the precharge stop, and the replica column
  carries a data column's whole periphery.

The real-number model and its bench came after the second revision and
have had the review of section 8.

* The model takes its access time from a read path with one column
  (``spice/qs_slice.spice``): the macro with column 0 alone, the other 15
  columns replaced by the charge that one column's inputs draw, measured in
  a block run of one ``qs_column`` at the same corner. Its boost depth and
  its write pass or fail at each code come from the write bench's
  one-column write path, with the trim-mode pulse on the trim row and the
  normal pulse on a user row. Its standby current and its energy per read
  and per write come from the read path, the column's supply groups counted
  sixteen times and the replica, control, decoder and footers once.
* The corner's own range is simulated at the corner's supply and the other
  range at its slow end (1.08 V or 0.95 V). The model's access is compared
  with the whole macro's in the access bench's pattern at the corner's own
  supply, and must also meet 4 ns in the normal range at ss and 10 ns in the
  retention range at ss and sf (own rows ``model_access`` and
  ``model_access_retention``).

5 Review of the second revision
===============================

The second revision of the plan (array ground switch, gated trim logic, long
pull-up, minimum-length rule for off NMOS) had a review of its own, by
reading and arithmetic. The table gives each finding with its fix and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Test or run, result
   * - R10
     - A one-column bench on a footer sized for the array settles vss_a
       lower and recovers faster than the macro
     - ``qs_vssa`` built from repeated per-column slices, one slice in each
       column bench; a whole-macro case from the settled standby state
     - ``standby_stop`` rows and the leakage bench, which prints the macro's
       settled vss_a beside one slice's. In the CI run of bfe54d7, 0 wrong
       bits at ff, 85 C, read access 1.80 ns, vss_a 269 mV before the first
       edge and 0.1 mV when the wordline opened; at ss, 85 C, 0.95 V 0 wrong
       bits, access 5.15 ns, vss_a 286 mV. The leakage bench at ff, 85 C
       gave 268.75 mV for the macro and for one slice.
   * - R11
     - A one-cycle reset at ss, -40 C, 0.95 V ends before the gated logic's
       supply is up, so its flops miss their reset
     - ``qs_tpower`` holds the logic's reset and the access gate low until
       a detector on vddt sees it up; header and decap sized at 1.08 V,
       100 MHz, ss, -40 C
     - ``trim_supply`` row: the function bench runs the synthesised logic
       on its header from a one-cycle reset at every corner and counts a
       failed search or a trim_done that came too early. Development runs (``signoff sim signoff/quell.toml function``):
       at tt, sf (0.95 V, 50 MHz) and ss (1.08 V, 100 MHz), both slow corners
       at -40 C, vddt reached 90 % of vdd 9.3, 17.7 and 17.5 ns after reset,
       its dip once up was 96, 94 and 95 mV, the search took 10, 10 and 11
       cycles to code 1, and no trim fault was counted; at fs (1.32 V,
       85 C) 8.5 ns, 126 mV, 10 cycles, no fault.
   * - R12
     - Gating the trim logic alone leaves the energy near 3.7 pJ
     - read path sized to its offset and resolution budgets
     - ``energy`` row after a trim on transistors, with the split by block
       printed. Missed: 5.48 pJ per access at code 1 after a
       trim on transistors, column periphery extracted (development run,
       ``signoff sim signoff/quell.toml energy --corner tt``). The extracted
       periphery takes 3.33 pJ of it; the sized sense amplifier cut the
       schematic figure from 4.41 to 3.84 pJ at code 3 (``doc/failures.rst``,
       notes 38 to 42). Listed in ``signoff/pending``.
   * - R13
     - The benches sum to about 420 CPU minutes, and the leakage bench
       cannot run a trim on transistors in 5 minutes
     - leakage bench from the retained state, function pattern from the
       cycle after trim_done, KLU, shorter write samples
     - CPU table in section 3. The leakage bench runs about 1 CPU minute;
       the function bench about 24 CPU minutes a corner, against 29 to 33.

6 Repairs from a read of the first cut
======================================

A read of the first cut's netlists and benches found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 34 32 34

   * - Case
     - Repair
     - Test or run, result
   * - The write and bitline benches built the column periphery from its
       parts, and the write bench left out the sense amplifier (about
       6.5 fF on each bitline)
     - every bench that holds a bitline instantiates ``qs_colio`` whole,
       the replica column too, so each simulates the extracted core
     - Bitline bench on the extracted core at every corner
       (development runs): -161.3 mV (ff, 0.95 V) to -285.2 mV (ss, 1.32 V),
       half_select 0; the write, bitline, kick and read benches, the replica
       and ``qs_column`` all hold ``qs_colio``.
   * - Off NMOS with long channels for leakage, which on SG13G2 leak more
     - off NMOS at 0.13 um in stacks of two, off PMOS long, across the
       periphery
     - ``leakage`` row. Leakage fell from 7.46 to 2.61 nA per bit (ff, 85 C,
       1.32 V), and rose to 2.86 nA once the kick path was widened for the
       drawn core, still above 1.5 nA; three attempts are in
       ``doc/failures.rst`` (notes 30, 31 and 33) and the row is listed in
       ``signoff/pending``.
   * - The access bench read rows 5 and 10 only
     - rows 0, 5, 10 and 15 preset and read in turn, every dout bit moving
       both ways, the first timed read right after a write
     - ``access`` row. 3.32 ns at ss, -40 C and 3.52 ns at ss, 85 C,
       1.08 V, on the extracted core (development runs); read_disturb 0.
   * - The leakage bench held the trim logic out of reset with no clock
     - standby taken from the state a trim leaves: done and code retained,
       header off
     - ``leakage`` bench. The bench starts with done and code retained,
       the header off and vddt at 1.4 mV, and prints no figure if the
       retained state is lost.
   * - The energy bench held the trim port static at code 3
     - the synthesised logic runs its search on transistors behind its
       header, and the energy is taken at the code it chose
     - ``energy`` bench. At tt the search took 10 cycles and chose
       code 1; the energy is integrated over the alternating accesses after
       trim_done (5.48 pJ, see R12).

7 Crossings
===========

Each block's shortest bench was run once, outside CI, at the crossings that
the ranges allow (``make crossings``, corners in
``signoff/sweeps/crossings.toml``, every bench held at the crossing's own
supply and temperature, 6 mismatch samples where a row has samples).

The table gives the worst figure of each row at each crossing. Every row
held, except that at the two cold crossings some access runs did not finish
(below). The access row's 4 ns limit applies at 1.08 V; at 0.95 V its run
is held to the 10 ns of the retention range.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Crossing
     - read_snm mV
     - write ns
     - bitline mV
     - retention mV
     - sa_offset mV
     - sa_read
     - access ns
   * - ss, -40 C, 1.32 V, wcs
     - 206.3
     - 0.226
     - -247.3 to -285.2
     - 294.0
     - -6.4 to 6.0
     - 0
     - 2.00, 5 of 6 runs
   * - ff, 85 C, 0.95 V, bcs
     - 62.4
     - 0.353
     - -161.0 to -188.7
     - 246.1
     - -13.5 to 11.7
     - 0
     - 3.03
   * - ff, 85 C, 1.08 V, bcs
     - 68.6
     - 0.286
     - -182.7 to -213.3
     - 282.7
     - -17.2 to 12.6
     - 0
     - 2.36
   * - ss, -40 C, 0.95 V, bcs
     - 152.9
     - 0.474
     - -165.7 to -195.0
     - 171.5
     - -6.9 to 7.2
     - 0
     - 4.93, 3 of 6 runs
   * - ff, 85 C, 1.32 V, wcs
     - 75.5
     - 0.222
     - -237.5 to -268.1
     - 336.4
     - -15.0 to 20.9
     - 0
     - 1.73

read_snm, retention and sa_offset are mean and 3 sigma of 6 samples, write
and sa_read the worst of 6, half_select and read_disturb were 0 everywhere.
The access bench ran 6 mismatch samples too. At ss, -40 C, 1.32 V one of
them, and at ss, -40 C, 0.95 V three, stopped with "timestep too small" at
an internal node of the bench's kit buffers (clock and reset drivers), so no
figure came from those runs. The case is listed in ``signoff/pending``.

``make crossings`` ran again on commit ed93e5a of the third revision (the
mux folded into the input latch, before the read close and the wake-up
repair were merged), by the same loop with three runs at a time. Every row
held. The worst figures are given below; the access column gives the
nominal run and the worst finished mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Crossing
     - read_snm mV
     - write ns
     - bitline mV
     - retention mV
     - sa_offset mV
     - sa_read
     - access ns
   * - ss, -40 C, 1.32 V, wcs
     - 206.3
     - 0.224
     - -233.0 to -239.0
     - 294.0
     - -6.4 to 6.0
     - 0
     - 1.71, 1.73
   * - ff, 85 C, 0.95 V, bcs
     - 62.4
     - 0.351
     - -158.8 to -162.8
     - 246.1
     - -13.5 to 11.7
     - 0
     - 2.57, 2.61
   * - ff, 85 C, 1.08 V, bcs
     - 68.6
     - 0.285
     - -180.1 to -184.4
     - 282.7
     - -17.2 to 12.5
     - 0
     - 1.99, 2.02
   * - ss, -40 C, 0.95 V, bcs
     - 152.9
     - 0.466
     - -163.1 to -168.3
     - 171.5
     - -6.9 to 7.2
     - 0
     - 4.19, 4.31 (4 of 6 samples)
   * - ff, 85 C, 1.32 V, wcs
     - 75.5
     - 0.221
     - -233.6 to -238.3
     - 336.4
     - -15.0 to 20.9
     - 0
     - 1.47, 1.49

At ss, -40 C, 0.95 V two of the six access samples stopped with "timestep
too small" at the bench's rst_n buffer 4.7 ns into the run, during the
settling from the initial conditions, even at reltol 1e-4. The access deck
printed errors 0 and an access of 0 ns for those aborted runs, which the
sign-off refused because ngspice reported the stop. The deck now prints its
figures only when the transient reached its end. The aborted samples stay
listed in ``signoff/pending``.

8 Review of the changes after the second revision
=================================================

The changes of section 4 had a review of their own, by a reviewer who was
given only the specification, the plan and the list of changes, and who
checked them by reading, arithmetic and small ngspice decks of kit devices.
The table gives each finding with its fix or the reason for none, and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, result
   * - C1
     - The model took each range at the corner's supply held inside that
       range, so at ss (1.08 V) its retention entries came from 1.08 V, the
       fast end of the range. On a proxy read path at ss, 0.95 V is 1.40 to
       1.57 times slower than 1.08 V, so the model's retention access would
       be about 30 % short, its boost depth 14 % deep, and a write passing
       at 1.08 V could need 1.6 ns at 0.95 V. The comparison with the macro
       sees only the corner's own range.
     - serious
     - The other range is now simulated at its slow end (0.95 V or 1.08 V).
       A new own row holds the model's retention access at ss as well as at
       sf. The comparison still covers the corner's own range alone, and
       so the retention entries are compared with the macro only at sf.
     - ``model`` row at every corner, ``model_access_retention`` at ss and
       sf. CI run of a765ff5: retention access of the model 5.06 ns at ss,
       0.95 V, -40 C, against 5.03 ns in the access bench; agreement with
       the macro 0.73 to 2.18 %.
   * - C2
     - qs_tpower latches the range from rsel when its done latch sets, up
       to 23 edges after the logic recorded the range at reset release. If
       rsel changes during the search without the reset that a change of
       range calls for, the code of one range is used in the other.
     - minor
     - No change. The datasheet requires a reset after every change of
       rsel, and the search of the new range then runs again. The
       finding stays listed in ``signoff/pending``.
     - none
   * - C3
     - The energy bench counted the trim logic clocked and held in reset,
       a state the gated macro never enters, adding about 0.4 to 0.5 pJ per
       access.
     - serious
     - Already replaced in the second revision. The energy bench runs the
       search on transistors and then gates the logic, whose share is
       0.0001 pJ per access.
     - ``energy`` row, CI run of bfe54d7: 5.48 pJ, gated trim logic
       0.0001 pJ
   * - C4
     - The vddt detector trips near 0.6 of vdd (0.52 to 0.66 over the
       corners). At ss, -40 C a kit flop takes 5.3 ns at 0.65 V and does
       not switch at 0.60 V, so the logic's reset and the access enable
       could be released while the logic cannot clock.
     - serious
     - No change so far. The function bench starts from a discharged vddt
       and holds the search at every corner; at ss, -40 C, 1.08 V vddt
       reached 90 % of vdd 17.5 ns after the start (development run), and
       a flop that misses the first edge only delays the reset
       synchroniser by a cycle. The slowest point, ss, -40 C, 0.95 V, which
       the sign-off does not run, was run once for this finding.
     - ``trim_supply`` at every corner (CI run of bfe54d7, 0 faulty
       searches). ``signoff sim signoff/quell.toml function --corner ss
       --at vdd=0.95``: vddt at 90 % of vdd 33.3 ns after the start,
       trim_done at 208 ns with code 1, no faulty search, 0 wrong bits

The reviewer found no fault in the 23-edge search, the replica holding sae,
the wen-gated precharge, the hold delays on the trim bus, the replica's
periphery, the plate trunks, the footer switching, the function bench's
stimulus module, or the model's pin sampling and unknown dout. It left two
items open that it could not show either way: whether the input latches
hold while a write outlasts the clock-high phase (the function bench
changes pins after falling edges and has passed at every corner), and the
trim logic's standby share against the leakage row (28 nA of the 713 nA
that the macro draws at ff, 85 C in the CI run of bfe54d7).

9 Third revision: sleep on a stopped clock, limited-swing reads
===============================================================

The third revision of the plan answers the leakage and energy rows, which
the second revision missed. It was reviewed by one reviewer with the
specification, the plan and the landed netlists, by reading and
arithmetic. The table gives each finding, what was built for it and the run
that covers it. Figures are from development runs of the merged design
(``signoff sim signoff/quell.toml BENCH --corner C``), with the column
periphery as its extraction from the redrawn core and the rest schematic,
unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, result
   * - R14
     - ff, 85 C, 1.32 V, clock stopped: a hold-stack PMOS of the write
       driver with its drain on the precharged bitline and its well on the
       switched rail powers the rail from the precharge (about 310 nA)
     - serious
     - The write drivers and boost banks take their sources from the
       switched rail vdd_sw and keep every n-well on vdd. The write
       driver's wen inverter and its bitline hold stack stay on vdd, so
       wen_n holds both selects and the stack off from the always-on
       domain in sleep. An NMOS pulls the rail to ground in sleep
     - ``leakage``, ``leakage_clock_high`` at ff, 85 C: rail at 0.26 mV,
       header 2.1 nA (notes 52, 59)
   * - R15
     - tt, 1.2 V: a sense amplifier shrunk only to a 6 sigma offset keeps
       reads near 2.5 pJ, past the 2.3 pJ read budget
     - serious
     - The data rows now close at the replica trip through a close line
       into the row drivers (note 64). The amplifier itself is not
       resized: its input gates still hold the kick floor, so their sizing
       waits for the boost units to be re-centred. The offset bench prints
       the energy per decision (67.5 fJ at tt, 0.95 V)
     - model bench read slice: row closes 0.243 ns after the trip at ss,
       0.150 ns at tt; ``energy`` at tt 5.39 pJ; ``sa_offset`` at tt:
       -15.5 to 17.1 mV; listed as ``read_swing`` in ``signoff/pending``
   * - R16
     - At -40 C the cells take milliseconds to lift vss_a, so a 40 us idle
       wakes from a state that sleep never leaves, and the first write
       after sleep runs only at sf
     - serious
     - standby_stop and the new after_sleep bench start from an operating
       point of the settled sleep state (vss_a as the retention bench
       settles it, rail and plates at 0 V) and print vss_a at the waking
       edge. Their first runs lost the first write after sleep at ss and
       sf, 0.95 V, -40 C and at ss, 1.08 V, -40 C; a faster wake, the
       precharge held for a write until the rail is good and a write held
       past the falling clock fixed it (note 65)
     - ``after_sleep_read`` and ``after_sleep_write`` rows, and
       ``standby_stop_cold`` at ss, 1.08 V, -40 C; figures in the
       datasheet, section 9.1
   * - R17
     - Function runs of about 28 CPU minutes under load fail a 15-minute
       cap; the energy bench with its trim on transistors (17.4 CPU
       minutes) timed out at 20 minutes beside seven other runs
     - serious
     - The five function runs stay whole. The energy row is taken at code
       3 from the retained trim state with the logic's header off, in
       5.3 to 5.6 CPU minutes, and its limit is 15 minutes
     - run times of the final CI run, section 3
   * - R18
     - ff, 85 C, 1.32 V, rst_n held low and the clock stopped: the trim
       header stays on and the kit-cell logic draws 748 nA
     - moderate
     - The trim header turns on at the release of reset
       (``qs_tpower``); the logic's own reset is still held until its
       supply is good
     - ``leakage_reset``: trim logic 29 nA, vddt at 0.8 mV, 2.17 nA per
       bit in all (row missed with the leakage row)

Five repairs of the second revision were made with the third.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Repair
     - Run, result
   * - The energy bench timed out in CI
     - Code 3 from the retained trim state, one warm-up read, then two
       writes and two reads, energy by block with writes, reads and the
       sae drivers apart (note 56)
     - ``energy`` at tt: 5.55 pJ in 5.5 CPU minutes (row missed, note 60)
   * - qs_tpower took the range from rsel when the search ended (section
       8, C2)
     - The range latch closes while the logic's reset is held, as the
       logic records the range at reset release
     - ``range_latch`` at every corner: 0 errors; the latch of the second
       revision gives 4 errors in the same deck
   * - Cold access samples stopped with timestep too small (section 7)
     - At reltol 1e-4 every sample finishes; without KLU at 1e-3 one still
       stops, so KLU is not the cause. make crossings runs at 1e-4
       (note 48)
     - ss, -40 C, 0.95 V and 1.32 V, 6 samples each: 14 of 14 runs
       finished
   * - Stale text
     - R1 no longer names padding, the sense amplifier's schematic names
       its common-centroid row, and note 5 names ``+qs_resolve_reads``
     - read again after the change
   * - README and CI
     - Tool versions, the meaning of SIGNOFF OPEN, the time of each
       command; ``.ci/run`` stops with the tool's name when it cannot be
       installed, and refuses an ngspice before release 45
     - the tool section of ``.ci/run`` run with an empty HOME

The third revision's own changes after its first CI run are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Change
     - Run, result
   * - The trim mux ahead of the data and we latches leaked about 38 nA
       in sleep (51 gates)
     - The mux is folded into the latch, ``qs_mlatch``: two clocked input
       stacks of three devices, selected by t_sel (note 63)
     - ``leakage`` at ff, 85 C: 2.215 nA per bit, from 2.349 (row still
       missed); ``function`` at tt: 0 errors, trim to code 1
   * - The planted fault replica_sense_rblb stops every read, so its model
       bench gives no value, which is not a row gone from pass to fail
     - Kept as a listed miss; the fault drv_long_pullup (output PMOS of
       ``qs_drv`` 2.00 um long) moves the model's access (note 62)
     - ``model`` at ss on the patched copy: model access 6.68 ns against
       6.57 ns on the macro, row model_access missed as planned
   * - The real-number model had no sleep
     - The model falls asleep after t_sleep without a clock edge, by the
       stop level and range, with t_sleep from the detector bench at each
       range's supply
     - ``model`` at ss: sleep after 479 and 602 ns (1.08 V), 628 and
       703 ns (0.95 V), the detector bench's figures; the logic cases
       check both delays in every case
   * - The write samples searched for the user cell's lowest passing code
     - Only the directed case searches; the samples stop at the flip
     - ``write`` at sf, 0.95 V, 2 samples: 2,156 time points a sample
       against 2,632, same flips
