<!-- ========================================================================== -->
<!-- README.md -- poise-sense SRAM macro overview                               -->
<!-- ========================================================================== -->

# poise-sense

poise-sense is a 256-bit synchronous SRAM macro for SKY130 (poise_sram), built
for data buffers beside a processor or DSP core. It stores 64 words of 4 bits in
16 rows by 16 columns of 6T cells with a 4:1 column mux. A rising clock starts a
self-timed cycle. Sense-enable comes from a replica bitline with matched timing:
a dummy wordline, driven by a copy of the wordline driver and loaded by a dummy
row, turns on replica cells in a dummy column, and a 2-bit trim sets how many
of them discharge the dummy bitline. Sense-enable and the row clock are driven
by further copies of the wordline driver, each into a wordline's load and
through the same small buffer, so the bitline differential at sense-enable is
set by the replica alone. On reads the bitline precharge restarts from
sense-enable at the far slice. The amplifier's input pair has a precharge of
its own, so reads and writes may follow each other in any order. Every leaf
but the control (the timing core, the row decoder and the column periphery)
is drawn in Magic at the array's pitches and simulated from its extracted
layout in every bench of the macro.

## 1. Block diagram

```
            clk cen wen a5..a0 d3..d0                trim1 trim0
                     |                                    |
        +------------v-------------+   dwl   +------------v------------+
        | control                  |-------->| dummy row  -> replica   |
        |  input registers         |         |              column     |
        |  cycle flip-flop -> cki  |<--------|  dummy bitline (dbl)    |
        |  detector, kill, reset   |   dbl   +-------------------------+
        +--+---------+---------+---+
           | det     | skew    | cki, wl_en
     +-----v----+ +--v------+ +v-------------+       +--------------------+
     | wl_driver| |wl_driver| | row decoder  | wl    | 16 x 16 bitcells   |
     | (se)     | | (rclk)  |-> + 16 wl_dr. |------>| 4 column slices    |
     +-----+----+ +---------+ +--------------+       +---------+----------+
           | se                                                |
           +-----> se_buffer, sense_amp, precharge, col_mux, write_driver, dout_latch
                                                               |
                                                           q3..q0
```

## 2. Ports

The macro's ports are listed below. All inputs but the trim pins are captured
by positive-edge registers. The trim pins drive the replica decode directly,
so they must be static while cen is low.

| Port | Direction | Function |
|---|---|---|
| clk | in | Rising edge starts a cycle |
| cen | in | Chip enable, active low; high makes the cycle idle |
| wen | in | Write enable, active low |
| a5..a0 | in | Word address: a5..a2 row, a1..a0 column group |
| d3..d0 | in | Write data |
| q3..q0 | out | Read data, held until the next read |
| trim1, trim0 | in | Replica code, 0 earliest sense-enable, 3 latest; static |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3. Results

Every figure below comes from the CI run of commit f3ba583 (`.ci/run` in a
fresh clone with an empty HOME, on eight cores, not pinned), at trim code 1
unless a code is named. Every drawn leaf (the timing core, the row decoder
and the column periphery) is simulated from its extracted layout, the
control from its schematic, and the wire between the leaves as the loads
estimated in macro/. The corners are those of the specification: tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 125 C), sf_hot (1.62 V,
125 C) and fs_cold (1.62 V, -40 C). The access figures are with clk driven
by a sky130_fd_sc_hd__buf_2 and each q loaded by a sky130_fd_sc_hd__dfxtp_1
and 10 fF.

The specification's rows are summarised first.

| Row | Limit | Result | Bench and corner |
|---|---|---|---|
| Bits read wrong, checkerboard and inverse | 0 | 0 | pattern, tt, quarters 0 to 3 |
| Bits read wrong, one word in every row from power-up | 0 | 0 | words, every corner |
| Read access, clock to data | 4.5 ns max | 2.39 ns | words, ss_cold |
| Bitline differential at sense-enable, smallest read | 100 mV min | 163 mV | words, ff_hot |
| Largest over smallest differential across corners | 2.0 max | 1.68 | words, ss_cold over ff_hot |
| Sense-enable delay monotonic over the codes | monotonic | monotonic | trim, every corner |
| Sense-enable delay, code 3 over code 0 | 1.6 min | 1.67 | trim, tt |
| Read energy per access | 2.0 pJ max | 5.01 pJ (out of reach, recorded, pending) | energy, tt |
| Sense-amplifier offset sigma, 40 samples, extracted layout | 15 mV max | no value (pending): one ff_hot sample found no flip point; 10.4 mV at tt, computed from the samples outside sign-off (datasheet, section 4) | offset, tt, ss_cold, ff_hot |
| Read static noise margin, lowest of 40 samples, schematic | 100 mV min | 276 mV | snm, sf_hot |
| Model against transistors, differential at sense-enable | 15 % max | 8.71 % | model, ff_hot (1.76 to 5.77 % elsewhere) |
| Trim-search bench, failed checks | 0 | 0 | logic |
| Trim search after reset, unknown outputs | 0 | 0 | logic |
| Trim search, worst setup slack, slow and fast libraries, 5 % derate | 0 ns min | 0.50 ns | flow |
| Trim search, worst hold slack, slow and fast libraries, 5 % derate | 0 ns min | 0.19 ns | flow |
| Trim search, routing and DRC violations | 0 | 0 | flow |
| Read access at typical (stretch) | 3.0 ns max | 1.53 ns | words, tt |
| Modelled read-failure probability, searched code (stretch) | 1e-6 max | 1.1e-86 | model, ss_cold |

The project's own rows are listed below.

| Row | Limit | Result | Bench and corner |
|---|---|---|---|
| Bits read wrong after each forced control state | 0 | 0 | powerup, tt, ss_cold, ff_hot |
| Selected wordline at sense-enable's half-supply crossing | 90 % min | 93.6 % | words, ff_hot |
| Wrong q or set-reset overlaps, 1 mV to 1 uV about the flip point | 0 | 0 | hazard, tt, ss_cold, ff_hot |
| Write margin at code 0, 3-sigma point of 40 samples | 0 ps min | 68 ps | write_margin, ff_hot (252 ps at fs_cold) |
| Dummy wordline rise over the row wordline's | 0.9 to 1.1 | 0.913 to 1.073 | words, fs_cold to sf_hot |
| Sense-enable rise over the row wordline's | 0.9 to 1.1 | 0.948 to 1.139 (not met, pending) | words, ss_cold to fs_cold |
| Latch differential at sense-enable, smallest read | 60 mV min | 68.9 mV | words, ff_hot |
| Bits read wrong, writes and reads mixed across rows, groups and data | 0 | 0 | interleave, every corner |
| Latch differential at sense-enable, smallest read of the interleave bench | 60 mV min | 73.6 mV | interleave, ff_hot |
| Lowest line of the read pair when precharge ends | 98 % min | 99.2 % | words, ss_cold |
| Wordline fall after sense-enable, latest read | 60 ps max | 67.2 ps (not met, pending; 63.4 ps at fs_cold) | words, ss_cold |

The words bench gives the read path at each corner as follows. The
differential is taken at the amplifier's input. The wordline fall is the
time from sense-enable at the far amplifier crossing half supply to the
selected wordline falling through it, latest read.

| Corner | Access (ns) | Smallest differential (mV) | Latch differential (mV) | Wordline at sense-enable (%) | Wordline fall (ps) |
|---|---|---|---|---|---|
| tt | 1.53 | 229 | 103 | 97.8 | 52.3 |
| ss_cold | 2.39 | 275 | 133 | 96.9 | 67.2 |
| ff_hot | 1.19 | 163 | 68.9 | 93.6 | 43.2 |
| sf_hot | 1.83 | 195 | 82.3 | 94.5 | 59.4 |
| fs_cold | 1.89 | 237 | 116 | 98.8 | 63.4 |

The trim bench gives the sense-enable delay from cki to the far amplifier at
each code. Code 0 turns on six replica cells, code 1 four, code 2 two and
code 3 one, on a dummy bitline of 45.7 fF at tt (model bench).

| Corner | Code 0 (ps) | Code 1 (ps) | Code 2 (ps) | Code 3 (ps) | Span |
|---|---|---|---|---|---|
| tt | 702 | 755 | 917 | 1174 | 1.67 |
| ss_cold | 1060 | 1158 | 1467 | 2017 | 1.90 |
| ff_hot | 541 | 579 | 686 | 883 | 1.63 |
| sf_hot | 837 | 903 | 1088 | 1433 | 1.71 |
| fs_cold | 863 | 938 | 1144 | 1469 | 1.70 |

In the same run the drawn timing core passed `signoff run
signoff/timing_core.toml` and the row and column leaves `signoff run
signoff/periphery.toml`: zero DRC errors, an LVS match on every cell, and an
offset sigma of 8.57 mV over 40 samples on the extracted sense amplifier
alone (tt). The timing core's areas in that run are listed below; the
datasheet's section 9 gives every leaf.

| Cell | Area (um2) |
|---|---|
| bitcell | 13.7 (2.42 by 4.62 um pitch) |
| replica_column | 631 |
| wl_driver | 45.5 |
| sense_amp | 108 |

The datasheet, `doc/datasheet.rst`, gives the ports, timing, every row per
corner, the trim search, the read-failure probability per code and the
layout. Its plots in `doc/plots` (read waveform, trim codes, model against
transistors, offset histogram, SNM butterfly and the drawn cells) are drawn by
`make plots`; the offset histogram is still that of commit e85a89c (the
datasheet's section 7). Rows not met are listed in `signoff/pending`. The
write margin at ss_cold runs outside CI for its time as
`make write-margin-ss`. Its last figure, 484 ps on the design of commit
54447e1, is the mean plus three sigma that the run's values.csv lists, not
the 3-sigma point that the row judges (the mean less three sigma), and it has
not been run on the present design.

## 4. Use

The project needs the sign-off tool `signoff`, installed on the machine, along
with ngspice, xschem, Magic, Icarus Verilog, Yosys and OpenROAD, the stock
OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under
`$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest, cocotb) are
installed from requirements.txt. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off.

CI (`.ci/run`) installs the Python packages, builds everything, runs
`make test` and prints `signoff/pending`. In fresh clones with an empty HOME
it took 53 minutes on eight cores, not pinned (commit f3ba583), and 127
minutes pinned to two cores (commit 7b542a2). The first is past the 30
minutes aimed at on eight cores, and the second past both the 105 that a
two-core machine needs and CI's limit of 120 (design notes, section 3.2). Sign-off runs at most as many
simulations at once as the free memory allows at 3.3 GB each (7 on a 24 GB
machine).

The make targets are listed below.

| Command | What it does |
|---|---|
| `make main` | Installs the Python packages in a virtual environment under build/, netlists the bitcell, draws the timing core, and writes and reads three words at typical, printing the words read, access and dV (about 3.5 minutes on one core) |
| `make test` | Installs, builds, runs the Python tests and then `signoff run` on every configuration in `signoff/`, as CI does |
| `make layout` | Draws every drawn leaf and the two tiles into build/layout with Magic |
| `make energy-split` | Runs the energy bench at tt with each part of the macro on a supply of its own (outside CI) |
| `make crossings` | Runs each block's shortest bench at the corners where the ranges cross (outside CI) |
| `make plots` | Draws the datasheet plots from the last sign-off run and the layout pictures |
| `make model-case` | Writes the trim-search bench's corner file from the last model run at ss_cold |

## 5. Layout of the repository

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| cells/ | Leaf cells, one a file: the bitcell schematic (xschem) and hand-written SPICE for the rest |
| layout/ | Magic Tcl scripts, one a drawn leaf, and the column and row tiles |
| macro/ | Hand-written column, slice, wordline, array edge, periphery and top level, with the wire that lies outside drawn cells |
| benches/ | ngspice testbenches and their Python read-out; the trim search's cocotb bench and reset test in benches/logic |
| model/ | Python model of the differential at sense-enable and the read-failure probability, with its decks |
| rtl/ | trim_search.sv, the production-test trim search |
| flow/ | Stock OpenROAD flow settings, constraints and the flow bench |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests of the read-out, the schedules and the macro netlists; planted faults in tests/faults |
| tools/ | Bench, energy-split and corner-file generators, plots |
| doc/ | Datasheet, design review record, design notes and plots |
