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
by further copies of the wordline driver, so the bitline differential at
sense-enable is set by the replica alone.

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
     | wl_driver| |wl_driver| | row_decoder  | wl    | 16 x 16 bitcells   |
     | (se)     | | (rclk)  |-> + 16 wl_dr. |------>| 4 column slices    |
     +-----+----+ +---------+ +--------------+       +---------+----------+
           | se                                                |
           +-----> precharge, col_mux, sense_amp, write_driver, dout_latch
                                                               |
                                                           q3..q0
```

## 2. Ports

The macro's ports are listed below. All inputs are captured by positive-edge
registers.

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

Every figure below comes from one `signoff run signoff/sram.toml` in a fresh
clone, on the schematic (no layout is drawn yet), at trim code 1 unless a code is
named. The corners
are those of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ff_hot (1.98 V, 125 C), sf_hot (1.62 V, 125 C) and fs_cold (1.62 V, -40 C).

The specification's rows are summarised first.

| Row | Limit | Result | Bench and corner |
|---|---|---|---|
| Bits read wrong, checkerboard and inverse | 0 | 0 | pattern, tt, quarters 0 to 3 |
| Bits read wrong, one word in every row from power-up | 0 | 0 | words, every corner |
| Read access, clock to data | 4.5 ns max | 1.77 ns | words, ss_cold |
| Bitline differential at sense-enable, smallest read | 100 mV min | 227 mV | words, ff_hot |
| Largest over smallest differential across corners | 2.0 max | 1.67 | words, ss_cold over ff_hot |
| Sense-enable delay monotonic over the codes | monotonic | monotonic | trim, every corner |
| Sense-enable delay, code 3 over code 0 | 1.6 min | 2.03 | trim, tt |
| Read energy per access | 2.0 pJ max | 3.64 pJ (not met) | energy, tt |
| Sense-amplifier offset sigma, 40 samples | 15 mV max | 10.5 mV | offset, ff_hot |
| Read static noise margin, lowest of 40 samples | 100 mV min | 280 mV | snm, sf_hot |
| Read access at typical (stretch) | 3.0 ns max | 1.14 ns | words, tt |
| Bits read wrong after each forced control state | 0 | 0 | powerup, tt, ss_cold, ff_hot |

The words bench gives the read path at each corner as follows.

| Corner | Access (ns) | Smallest differential (mV) |
|---|---|---|
| tt | 1.14 | 367 |
| ss_cold | 1.77 | 379 |
| ff_hot | 0.87 | 227 |
| sf_hot | 1.38 | 288 |
| fs_cold | 1.42 | 335 |

The trim bench at tt gives the sense-enable delay from cki at each code.

| Code | Conducting replica cells | Delay (ps) |
|---|---|---|
| 0 | 10 | 527 |
| 1 | 6 | 579 |
| 2 | 3 | 696 |
| 3 | 1 | 1071 |

A timed read of the words bench at tt is shown in `doc/plots/read_tt.png`, drawn
from that run by `make plots` (`tools/plot_read.py`).
Rows not met, and parts not built yet, are listed in `signoff/pending`.

## 4. Use

The project needs the sign-off tool `signoff`, installed on the machine, along
with ngspice, xschem and the SKY130 kit under `$PDK_ROOT`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make main` | Installs the Python packages, netlists the bitcell, and writes and reads one word in every row of the macro at typical, printing the figures (about 10 minutes on one core) |
| `make test` | Installs, builds, runs the Python tests and then `signoff run` on every configuration in `signoff/`, as CI does |

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf cells, one a file: the bitcell schematic (xschem) and hand-written SPICE for the rest |
| macro/ | Hand-written column, slice, wordline, array edge and top level, with estimated wire loads |
| benches/ | ngspice testbenches and their Python read-out |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the read-out, the schedules and the generated netlists |
| doc/ | Design review record and design notes |
