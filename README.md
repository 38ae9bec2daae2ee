# drusram

drusram is a 256-bit synchronous SRAM macro on SKY130, organised as 32 words of 8 bits. It is
built from 6T cells with divided word lines and serves as a line buffer at a 100 MHz pixel
clock beside an image sensor's column readout. It runs from 1.62 to 1.98 V over -40 to 85 C
and uses only nfet_01v8 and pfet_01v8 in its analog blocks.

The array has 16 rows of 16 columns. Columns 0 to 7 form block 0 and hold the even words,
columns 8 to 15 form block 1 and hold the odd words, so addr[0] picks the block and addr[4:1]
the row. Each local word line is the AND of a global row select and a block select, so an
access drives the eight cells of one word only.

```
  clk cs we addr[4:0] din[7:0]
             |
   +---------v---------------------------+
   | sram_ctrl (sky130_fd_sc_hd cells)    |
   | input latches, kept ctrl_edges:      |
   | pre_n, bs[1:0], col_sel, wen, sae    |
   +--+--------+---------------------+----+
      | ra     | bs0, bs1            | pre_n col_sel wen sae din_q
  +---v-------+|                     |
  |row_decoder| gwl[15:0]            |
  +---+-------+                      |
  32 wl_driver (gwl AND bs)          |
      |             |                |
  +---v------+  +---v------+         |
  | block 0  |  | block 1  |         |
  | 8 colslice  | 8 column |         |
  +---+------+  +---+------+         |
      +---- dl/dlb per bit ----------+
      write_driver, sense_amp (in each colslice)
      |
  dout[7:0]
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice with
junction areas and estimated wire loads. The run that made each one is named.

The figures come from one `signoff run signoff/drusram.toml -j 6` on 2026-12-24 at commit
e20cf75, all on the schematic. Worst is over the row's corners.

| row | limit | worst | corner of the worst |
|---|---|---|---|
| march, MATS++ bit errors (tt and every corner) | 0 | 0 | all five |
| read access, clk to dout | 4.0 ns | 2.56 ns | nfast_hot |
| bitline split at sae | 100 mV | 333 mV | ss_cold |
| write, word line to cell node | 1.5 ns | 0.23 ns | ss_cold |
| read SNM | 150 mV | 291 mV | nfast_hot |
| sense amplifier offset sigma, 30 samples | 12 mV | 9.7 mV | tt |
| average power at 100 MHz | 0.6 mW | 0.35 mW | tt |
| standby leakage (stretch) | 500 nA | 1,781 nA, missed | ff_hot |
| read access (stretch) | 3.0 ns | 2.56 ns | nfast_hot |

The timing bench of the same run gives these figures at each corner (ns, and mV for the split).
The margins are the edge order that ctrl_edges builds, and latch_close is the part of the hold
time inside the macro, from clk at 50% to the latch gate at 50%.

| corner | access | split | write | pre_n to wl | wl to sae | wl off to pre_n | bs off to latch open | latch_close |
|---|---|---|---|---|---|---|---|---|
| tt | 1.92 | 1791 | 0.149 | 0.29 | 0.74 | 0.51 | 0.89 | 0.067 |
| ss_cold | 2.04 | 333 | 0.229 | 0.49 | 0.19 | 1.12 | 1.71 | 0.105 |
| ff_hot | 1.43 | 1901 | 0.108 | 0.20 | 0.52 | 0.31 | 0.59 | 0.049 |
| nfast_hot | 2.56 | 1631 | 0.169 | 0.36 | 1.08 | 0.67 | 1.17 | 0.074 |
| nslow_cold | 2.31 | 1589 | 0.213 | 0.40 | 0.85 | 0.70 | 1.13 | 0.091 |

The model, the logic bench, the flow and the drawn slice are not built yet, so their rows are
open, and the access, split and write rows are judged on the schematic until the slice is
extracted.

Rows not yet met and parts not yet built are listed in `signoff/pending`, which CI prints.

## Pins

| pin | direction | function |
|---|---|---|
| clk | in | the rising edge starts an access |
| cs | in | selects the macro for the cycle |
| we | in | 1 writes, 0 reads |
| addr[4:0] | in | word address, addr[0] picks the block |
| din[7:0] | in | write data |
| dout[7:0] | out | read data, held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V |

cs, we, addr and din are held by latches that are transparent in the clock's low phase and close
at the rising edge. The macro has no reset. dout is undefined after power-up until the first
read, and it holds through writes and deselected cycles.

## Cycle

In the low phase the bitlines are precharged and equalised, both column muxes of every bit
conduct, and the row decoder settles on the latched address. At the rising edge the latches
close and pre_n rises. Only then does the addressed block's bs rise, which opens one local word
line, with wen in a write. In a read, sae fires after a chain of kit delay cells from the same
edge. At the falling edge bs, wen and sae fall first, then pre_n falls, and the latches reopen
only once bs is low. This order lives in kit cells instantiated by name in the module
ctrl_edges, so synthesis keeps it as written.

## Running it

The project needs `signoff` (the project's sign-off tool), ngspice, Yosys with read_slang,
tclsh and the SKY130 kit under `$PDK_ROOT` (sky130A). Only a run whose last line is
SIGNOFF PASS is signed off. While rows are pending, `signoff run` ends with SIGNOFF OPEN.

Run the march at typical and print its bit errors and access time:

```
make march
```

Build everything from source, run the unit tests, run `signoff run` on every configuration in
`signoff/`, and print the pending list:

```
make check
```

`make march-full` runs March C- over both backgrounds at tt. It is too long for CI, so its
result is recorded here.

| date | corner | pattern | result | run |
|---|---|---|---|---|
| 2026-12-24 | tt | March C-, 0x55 and 0xAA backgrounds, 640 accesses | 0 bit errors | `signoff sim signoff/drusram.toml march_full --corner tt` on the circuit of commit e20cf75, schematic, 70 minutes of wall time on a shared machine |

The drawn amplifier's offset is a design run of the bench slice_offset in
signoff/colslice.toml, which no row reads. These runs are on the layout of commit 8e719f1 at tt.
The sample run draws the kit's mismatch with seeds 1 to 30.

| date | netlist | run | result |
|---|---|---|---|
| 2026-12-25 | extracted | `signoff sim signoff/colslice.toml slice_offset --corner tt -j 1` | -1.98 mV |
| 2026-12-25 | schematic | the same with `--schematic` | -0.07 mV |
| 2026-12-25 | extracted | the same with `--samples 30` | mean -2.60 mV, sigma 11.7 mV, -22.5 to +22.0 mV |
| 2026-12-25 | schematic | the same with `--samples 30 --schematic` | mean 0.59 mV, sigma 11.1 mV, -20.4 to +28.2 mV |

## Files

| path | content |
|---|---|
| spice/ | one subcircuit a file: bitcell, precharge, colmux, write_driver, sense_amp, row_decoder, wl_driver, and the levels column, colslice and drusram |
| rtl/ | sram_ctrl (input latches) and ctrl_edges (kept kit cells that order the edges) |
| benches/ | ngspice decks: march, timing, snm, sa_offset, power, and the block benches column, senseamp and wordline |
| scripts/ | Yosys synthesis, the SPICE netlister, the generators of the top level, decoder and stimuli, and the post scripts that measure the march and timing runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts (`tclsh tests/run.tcl`) |
| doc/ | the design review table and the design failures met so far |

spice/drusram.spice, spice/row_decoder.spice and the stimulus files in benches/ are generated
by the Tcl scripts in scripts/. `make generated` checks that each committed copy matches its
generator.
