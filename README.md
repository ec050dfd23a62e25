# Quell-Store

Quell-Store is a synchronous single-port SRAM macro of 16 words by 16 bits on
IHP SG13G2, built from sg13_lv devices on one supply. It serves as the packet
and coefficient buffer in the baseband of a low-power radio and runs in two
supply ranges: normal (1.08 to 1.32 V at 100 MHz) and receive-and-retention
(0.95 to 1.08 V at 50 MHz), from -40 to 85 C.

The bitcell is a dense 6T cell with its pull-up as wide as its pass gate. A
write pulls the low bitline to ground, releases it and kicks it below ground
through a switched cap_cmim bank. A 2-bit code sets the kick depth, and a trim
search in SystemVerilog picks the code for the selected range after every
reset. Reads use a StrongARM sense amplifier timed by a replica bitline.

Build everything from source, run the unit tests and then the sign-off of
every configuration in `signoff/`:

    make test

Sign off the macro alone (the last line of its output is the verdict):

    signoff run signoff/quell.toml

`signoff` is the sign-off command that the project needs; it is installed
apart from the project and judges every row of the specification. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed
is listed in `signoff/pending`, so the macro is not signed off while that
list holds a row. On the 8-core machine of the last CI run, `make test`
took 76 minutes, about 73 of them in `signoff run signoff/quell.toml`; a
machine with fewer cores takes longer, up to the 540 CPU minutes of the
whole run on one core. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst), and chip simulations use the
real-number model `model/qs_macro_model.sv` (section 3).

## 1 Block diagram

```
            addr, we, din             rsel   clk  rst_n
                 |                      |     |     |
           +-----v------+  trim bus  +--v-----v-----v----+
           | trim mux,  |<-----------| qs_trim (SV)      |--> trim_done, trim_fail
           | input latch|  code[1:0] +-------------------+
           +--+------+--+                 ^ rd[15:0]
              |      |                    |
  +-----------v+   +-v--------------------+-------------------------+
  | qs_decoder |   | qs_ctrl: pch_n wl_en wen kick sae               |
  | qs_wldrv   |   +-----+------------------------------+------------+
  +-----+------+         |                              |
        | wl[16:0] +-----v------------------------------v--+  +------------+
        +--------->| 16 x qs_column: 17 qs_bitcell,        |  | qs_replica |
                   | shield at every column boundary       |  | 4 qs_rcell |--> trip
                   +---------------------------------------+  +------------+
                   | qs_colio: qs_precharge, qs_wdrv,      |
                   | qs_boost, qs_sa                       |
                   +-------------------+-------------------+
                                       | qs_dout --> dout[15:0]
```

Row 16 is the trim row, at the far end of the bitlines, reached only by the
trim search. When the clock stops at either level, the clock-stop detector
`qs_sleep` puts the macro to sleep after t_sleep (0.1 to 2 us): the array
footers `qs_vssa` turn off and the header `qs_swhdr` switches off the write
drivers and boost banks. The first clock edge wakes it and starts its
access.

## 2 Results

The table gives each row of the specification with its limit and its worst
figure over the corners that the row names. The figures come from the CI
run of commit 25de0a1 (`.ci/run` on a fresh clone with an empty HOME,
`signoff run signoff/quell.toml`). In every bench that holds a bitline the
column periphery `qs_colio` is its extraction from the redrawn core and the
rest of the macro is schematic (signoff labels such figures "schematic");
the noise-margin, retention, offset, sleep-timer and range-latch benches are
schematic alone, and the model rows compare the model with the macro whose
core is extracted.

| Row | Limit | Figure | Worst at | View | State |
|---|---|---|---|---|---|
| function_typical | 0 errors | 0 of 256 bits, code 1 | tt | core extracted | met |
| function | 0 errors | 0 at every corner, code 1 | all five corners | core extracted | met |
| access | 4.0 ns at 1.08 V | 3.13 ns | ss, 85 C | core extracted | met |
| access_retention | 10 ns at 0.95 V | 4.54 ns | ss, -40 C | core extracted | met |
| read_snm | 50 mV, mean - 3 sigma of 40 | 74.8 mV | fs, 0.95 V | schematic | met |
| write | 1.5 ns, worst of 40 | 0.552 ns, code 1 in all 400 samples | ss, 0.95 V | core extracted | met |
| bitline | -300 to -150 mV | -167.9 to -264.6 mV, 20 crossings of corner, supply and temperature | ff, 0.95 V, 85 C | core extracted | met |
| half_select | 0 flips | 0 | all 20 crossings | core extracted | met |
| read_disturb | 0 flips | 0 | all | core extracted | met |
| leakage | 1.5 nA per bit | 2.35 nA, in sleep | ff, 85 C | core extracted | missed, pending |
| energy | 3 pJ | 5.42 pJ at code 3 | tt | core extracted | missed, pending |
| model | 10 % | 1.07 % | tt | model against core extracted | met |
| logic_bench, logic_reset | 0 | 0, 0 | Icarus | RTL | met |
| flow_routing, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 3.09 ns, 0.052 ns | kit slow and fast | routed | met |
| access_stretch (stretch) | 2.5 ns | 3.13 ns | ss, 85 C | core extracted | missed |
| leakage_stretch (stretch) | 0.5 nA | 2.35 nA | ff, 85 C | core extracted | missed |

The project's own rows hold the design review's cases, the sleep scheme and
the read timing, from the same run.

| Row | Limit | Figure | Worst at | View | State |
|---|---|---|---|---|---|
| trim_supply | 0 faulty searches | 0, the search 11 or 12 cycles to code 1 | all five corners | core extracted | met |
| reset_write | 0 errors | 0 | tt, ff | core extracted | met |
| write_directed | 1.5 ns | 0.516 ns | ss, 0.95 V | core extracted | met |
| retention | 50 mV, mean - 3 sigma of 40 | 111.4 mV | sf, 0.95 V | schematic | met |
| standby_stop, standby_stop_cold and the access rows | 0 errors, access rows | 0 errors; access 1.50 ns at ff, 1.32 V and 4.47 ns at ss, 0.95 V | ff and ss, 85 C; ss, -40 C, 1.08 V | core extracted | met |
| after_sleep_read, after_sleep_read_errors | 4.0 ns, 0 errors | 3.17 ns, 0 | ss, 1.08 V, 85 C | core extracted | met |
| after_sleep_write, after_sleep_write_errors | 1.5 ns, 0 errors | 0.524 ns, 0 | ss, 0.95 V, -40 C | core extracted | met |
| leakage_clock_high | 1.5 nA per bit | 2.34 nA | ff, 85 C | core extracted | missed, pending |
| leakage_reset | 1.5 nA per bit | 2.20 nA (trim logic 29 nA) | ff, 85 C | core extracted | missed, pending |
| sleep_timer, sleep_timer_longest | at least 100 ns, at most 2 us | 300.7 ns to 1174.1 ns | ff -40 C 1.32 V, ss 85 C 0.95 V | schematic | met |
| range_latch | 0 errors | 0 | all five corners | schematic | met |
| sa_offset | +-30 mV, mean +- 3 sigma of 40 at tt | -15.5 to 17.1 mV | tt | schematic | met |
| sa_read | 0 wrong reads, 10 samples at tt | 0 | all | core extracted | met |
| sae_differential, sae_differential_retention | at least 70 mV | 330.4 mV at 1.08 V, 303.9 mV at 0.95 V | sf 85 C, ss 85 C | core extracted | met |
| colio_kick (signoff/colio.toml) | -300 to -150 mV | -173.0 to -255.5 mV | sf, fs | extracted | met |
| model_access | 4.0 ns | 2.96 ns, normal range at 1.08 V | ss, -40 C | model | met |
| model_access_retention | 10 ns | 4.53 ns at 0.95 V | ss, -40 C | model | met |

The drawn core passes the kit's DRC deck and LVS (`signoff run
signoff/colio.toml`, SIGNOFF PASS), and is described in `doc/colio.rst`.
In the same run the planted fault drv_long_pullup (the output PMOS of
`qs_drv` drawn ten times long) took the model's access at ss to 6.87 ns and
was caught, and boost_unit_side (a boost weight drawn too large) took the
bitline to -394.8 mV and was caught; it is now held to the drawn core's
kick row, where a `signoff run signoff/colio.toml` of the work tree caught
it at -349.2 mV. Two planted faults stay listed misses in `signoff/pending`:
the quarter-width `qs_drv` (3.39 ns, inside 4 ns) and the replica sense
stage on the wrong bitline, which stops every read, so the model bench
gives no value. The run ended SIGNOFF OPEN for `signoff/quell.toml`. Rows
not met, and the parts not built yet, are listed in
`signoff/pending`.

## 3 The model

`model/qs_macro_model.sv` is the view of the macro for the chip's
simulations: SystemVerilog with `real` arithmetic, the macro's pins, and the
real trim logic `rtl/qs_trim.sv` inside it. It reads a parameter file named
by its `PARAMS` parameter or by `+qs_params=PATH`: for each range, the
access time, the boost depth and whether a write passes at each code (with
the trim's short pulse and with the user's), the standby current and the
energy of a read and of a write. The model bench (`bench/model.tcl`) writes
that file for each corner in every sign-off run, from block runs of the read
path with one column (`spice/qs_slice.spice`) and of the write path, and
leaves it as `build/signoff/quell/spec/model/CORNER/model.params`. It then
runs the model in Icarus with the read pattern of the access bench and
compares its access time with the whole macro's in the same run. The
datasheet, section 11, gives the parameters and their limits.

## 4 Use

The main job, the whole macro at the typical corner (a one-cycle reset, the
trim search on the synthesised logic behind its header, then eight writes and
eight reads), with a plot of its waveforms in `build/function_tt.png`:

    make function-tt

The drawn column periphery, its flat CIF and the kit-rule measurement
(`doc/colio.rst`):

    make layout
    make kit-rules

The extracted wiring of the drawn core on the bitlines and the kick input,
and the coupling of pch_n and the plates into each bitline:

    make wiring

The unit tests alone (noise-margin extraction, trim logic against the
model, write-bench and model-bench measurement, charts, kit rules):

    make unit

`.ci/run` installs what is missing, builds everything from source, runs
`make test` and prints `signoff/pending`.

The block benches at the crossings of the ranges (slow and cold at the top
supply, fast and hot at the bottom of each range, passives against
transistors), outside CI, with results in `build/crossings/`:

    make crossings

## 5 Tools

The project needs the tools below on the `PATH`, the IHP SG13G2 kit under
`$PDK_ROOT` (`ihp-sg13g2`), the stock OpenROAD flow under `$FLOW_HOME` for
the trim logic, and `signoff`, the sign-off command. The versions are those
that the last CI run used.

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45, with XSPICE and d_cosim | every bench |
| xschem | 3.4.7 (the schematics carry the 3.4.8 file header) | netlists of the leaf cells |
| Magic | 8.3.629 | the drawn core and its extraction |
| Netgen | 1.5.321 | LVS |
| KLayout | 0.30.8 | DRC |
| Icarus Verilog | 13.0 | trim logic, model and co-simulation |
| Yosys | 0.69 | synthesis of the trim logic |
| Tcl | 8.6 with tcllib and tcltest | scripts, command benches and unit tests |
| ImageMagick | 7.1 | the layout picture |

The distribution's packages may be older than these or missing: Debian
offers ngspice 44.2, Icarus 12.0 and xschem 3.4.4, and no Magic at all.
`.ci/run` installs a missing tool from the distribution where it can, and
stops with a message that names the tool when it cannot, or when ngspice is
older than release 45. `signoff` has no package and must be installed
apart.

## 6 Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, netlisted by `make` into `build/cells/` |
| `spice/` | Hand-written and generated SPICE above the leaves |
| `rtl/` | Trim logic |
| `model/` | Real-number model for chip simulations |
| `layout/` | Magic script of the drawn core and its picture |
| `bench/` | ngspice decks and Tcl command benches |
| `scripts/` | Netlisting, generators, noise-margin extraction, synthesis |
| `signoff/` | Sign-off configuration, locked limits, pending list |
| `tests/` | Unit tests, their cases and the planted faults |
| `doc/` | Design review, design failures and the drawn core |
