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

Both blocks are simulated from the extraction of their layout (block 0 as eight drawn column
slices, block 1 as eight drawn columns). The sky130_fd_sc_hd cells of the control logic, and the
benches' kit buffers and flip-flop loads, are simulated from the kit's own layout, extracted by
Magic with junction areas and wiring capacitance, as the drawn blocks are. The row decoder and
the word line drivers are schematics with junction areas and the wire loads of
scripts/wires.tcl. signoff marks a run as "on the schematic" whenever any block in it is a
schematic, which is true of every whole-macro run here.

The figures below come from the `.ci/run` of commit 12b602c on a clean clone on 2026-12-26,
which ended SIGNOFF OPEN for drusram on the rows of signoff/pending and SIGNOFF PASS for
colslice. The `.ci/run` of commits 692db80 and 03cd520, with the same circuit and benches, gave
the same figures in every row. The setup and hold rows come from the `.ci/run` of commit 4e3a89d
(clean clone, 2026-12-26), which gave every other row the same figure as 12b602c. Worst is over
the row's corners.

| row | limit | worst | corner of the worst | view |
|---|---|---|---|---|
| march, MATS++ bit errors (tt and every corner) | 0 | 0 | all five | both blocks extracted |
| read access, clk to dout | 4.0 ns | 3.93 ns (3.32 ns at ss_cold) | nfast_hot | both blocks extracted |
| bitline split at sae | 100 mV | 1332 mV | ss_cold | both blocks extracted |
| write, word line to cell node | 1.5 ns | 0.264 ns | ss_cold | both blocks extracted |
| write on eight drawn slices (colslice) | 1.5 ns | 0.328 ns | ss_cold | extracted |
| write on eight drawn columns (colslice) | 1.5 ns | 0.288 ns | ss_cold | extracted |
| read SNM | 150 mV | 232 mV | nfast_hot | schematic |
| sense amplifier offset sigma, 30 samples, loaded as in the array | 12 mV | 16.85 mV, missed | tt | schematic |
| average power at 100 MHz | 0.6 mW | 0.460 mW | tt | both blocks extracted |
| standby leakage, worst data state (stretch) | 500 nA | 74.3 nA | ff_hot | both blocks extracted |
| read access (stretch) | 3.0 ns | 3.93 ns, missed at nfast_hot, nslow_cold and ss_cold | nfast_hot | both blocks extracted |
| sae to dout | 0.745 ns | 0.680 ns | ss_cold | both blocks extracted |
| model access against the transistors | 10% | 0.49% | ss_cold | model against both blocks extracted |
| setup at the pins, fast clk edge, read-back bit errors | 0 | 0 | all five | both blocks extracted |
| longest setup at the pins in that run | 0.35 ns | 0.330 ns | ss_cold | both blocks extracted |
| hold at the pins, slow clk edge, read-back bit errors | 0 | 0 | all five | both blocks extracted |
| longest hold at the pins in that run | 0.20 ns | 0.175 ns | tt | both blocks extracted |
| logic bench failures | 0 | 0 | tt | Icarus, control netlist at tt Liberty delays |
| unknown control outputs after reset | 0 | 0 | tt | Icarus |
| flow setup slack at 100 MHz, 5% derate | 0 ns | 4.90 ns | fast | routed control logic |
| flow hold slack, 5% derate | 0 ns | 0.205 ns | slow | routed control logic |
| flow detailed-route violations | 0 | 0 | | routed control logic |

The stretch access row of 3.0 ns is missed at nfast_hot, nslow_cold and ss_cold (3.93, 3.60
and 3.32 ns). The kit delay chain that fires sae sets the access at every corner, and its
hvt delay cells are slowest at nfast_hot, where the smallest split at sae is 1342 mV against
the 100 mV the amplifier needs. The replica bitline, which is drawn but not yet in the macro, is
the planned cure.

The timing bench of the same run gives these figures at each corner (ns, and mV for the split).
The margins are the edge order that ctrl_edges builds, and latch_close is the part of the hold
time inside the macro, from clk at 50% to the latch gate at 50%.

| corner | access | split | write | sae to dout | clk to sae | pre_n to wl | wl to sae | wl off to pre_n | bs off to latch open | latch_close |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.93 | 1493 | 0.172 | 0.437 | 2.50 | 0.22 | 1.64 | 0.62 | 1.08 | 0.094 |
| ss_cold | 3.32 | 1332 | 0.264 | 0.680 | 2.64 | 0.39 | 1.22 | 1.39 | 2.12 | 0.149 |
| ff_hot | 2.12 | 1603 | 0.129 | 0.325 | 1.79 | 0.14 | 1.13 | 0.37 | 0.71 | 0.068 |
| nfast_hot | 3.93 | 1342 | 0.197 | 0.558 | 3.38 | 0.26 | 2.31 | 0.82 | 1.42 | 0.105 |
| nslow_cold | 3.60 | 1363 | 0.238 | 0.551 | 3.05 | 0.32 | 2.00 | 0.86 | 1.38 | 0.127 |

clk to sae is also a stretch row (clk_sae), held within the 5 ns high phase at 100 MHz. sae to
dout was 0.500, 0.751, 0.377, 0.632 and 0.628 ns at tt, ss_cold, ff_hot, nfast_hot and
nslow_cold in the first release (its timing bench on commit 656d634, block 0 extracted, kit
cells as their plain netlists, measured again with the present post script). The row sae_dout
holds it within the first release's 0.745 ns.

Block 0 gave the worst access at tt, ff_hot and nslow_cold, block 1 at ss_cold and nfast_hot,
and block 1 gave the smallest split at ss_cold. The read SNM is 335, 356, 270, 232 and 391 mV at
tt, ss_cold, ff_hot, nfast_hot and nslow_cold (schematic bitcell). Power at ff_hot is
0.596 mW, and the standby current at tt is 17.8 nA, both in the worst data state (dout 0,
din 1).

The offset row is missed: loaded as in the array, with its data lines floating through the mux
from a bitline, the amplifier's offset sigma is 16.85 mV against 12 mV. Three changes to the
amplifier did not bring it under (Design failures, and signoff/pending).

Rows not yet met are listed in `signoff/pending`, which CI prints. The datasheet,
doc/datasheet.md, gathers these figures per corner with the setup, hold and clock high and low
times, the behavioural model, the plots and the comparison with a flip-flop register file.

## Model, logic and flow

rtl/drusram_model.sv is the timed behavioural model. Its read access is the later of sae and
the time the split reaches 100 mV, plus the amplifier's sense and output delays, and its pin
checks carry a setup of 0.35 ns and a hold of 0.20 ns (make setup-pins and make hold-pins,
the worst corner's rounded up). The model bench (scripts/model_bench.tcl) measures the
parameters at its corner from block runs (the schematic bitcell's read current, the bitline and
data line capacitance of the blocks' extractions with the device loads they do not hold, the
word line and sae paths through the control netlist, with its kit cells extracted, and the
decoder, and the amplifiers cut from the extraction), runs the model in Icarus, and compares its
access with a short read of block 0 on transistors. The short read keeps the control netlist,
the decoder, block 0's word line drivers and both blocks' extractions.

| corner | cell current | t_sae | t_sense + t_out | model access | short read | error | whole macro (timing bench) |
|---|---|---|---|---|---|---|---|
| tt | 127.3 uA | 2.500 ns | 0.435 ns | 2.934 ns | 2.941 ns | 0.23% | 2.93 ns |
| ss_cold | 84.6 uA | 2.640 ns | 0.672 ns | 3.312 ns | 3.328 ns | 0.49% | 3.32 ns |
| ff_hot | 177.4 uA | 1.796 ns | 0.324 ns | 2.120 ns | 2.124 ns | 0.18% | 2.12 ns |
| nfast_hot | 108.6 uA | 3.380 ns | 0.560 ns | 3.940 ns | 3.947 ns | 0.17% | 3.93 ns |
| nslow_cold | 87.7 uA | 3.052 ns | 0.546 ns | 3.598 ns | 3.608 ns | 0.29% | 3.60 ns |

These come from the model bench in the `.ci/run` named under Results, which refits every
parameter at its corner, and the last column from the timing bench of that run. The dense cell
reads about 12% less current than the first release's (127.3 against 144.8 uA at tt), and its
bitline carries about 14 fF against 22 fF. With the swapped-width bitcell fault applied to a
copy of the first release, the cell current at nfast_hot moved from 123.7 to 120.6 uA, only
2.5%, and the fault is caught by read_snm.

The logic bench (scripts/logic_bench.tcl) runs the synthesised control netlist in Icarus around
drusram_array and drusram_pins, with directed and seeded random reads and writes over all 32
words (2,487 cycles), reads of the other block's word in the same row, deselected cycles with
we high, dout checked against the last read through writes and deselected cycles, and a
directed case inside each of the setup and hold windows that the model must flag. The kit
cells run on their timing models with an SDF that OpenSTA writes from the tt Liberty, because
with the zero-delay functional models sae rises at the same instant as bs and every read comes
back unknown. The reset test holds clk and cs low for 5 ns with every register unknown and
checks the ten control outputs and the latch gate. Both gave 0 at tt, and the planted fault
that leaves sae ungated by we gave 1,994 failures (1,097 wrong reads and 897 dout changes
outside a read).

The flow bench (scripts/flow.tcl) runs OpenROAD-flow-scripts on sram_ctrl at 100 MHz on one
core, with CORNERS = slow fast (the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty), a 5% derate
and every cell of ctrl_edges dont_touch, and reads the routed result with OpenSTA. It gave
4.90 ns of setup slack (fast corner), 0.205 ns of hold slack (slow corner), 0 route violations
and all 20 kept cells by name, in about 55 s of CPU. Static timing sees the input latches, not
the edge order inside ctrl_edges, which the timing bench measures on transistors. The fault
`flow_untouched` drops the dont_touch, the flow removes six kept cells, and the script names
them and stops.

## Drawn array

Both blocks are drawn at the pitch of one bitcell, by a Magic Tcl script a level:
scripts/layout/bitcell.tcl draws the cell, column.tcl a column of 16 cells with its precharge
and column mux, colslice.tcl a column with the write driver and sense amplifier under it, and
block1.tcl and colslice.tcl's draw_block0 abut eight of each, odd ones mirrored.

- **Bitcell.** A thin 6T cell under logic rules, nfet_01v8 and pfet_01v8 only, 4.15 by 1.1 um,
  so 4.565 um2 a bit in the array. Access devices are 0.42/0.15, pull-downs 0.6/0.15 (cell
  ratio 1.43) and pull-ups 0.42/0.25, since l = 0.15 um pull-ups would leak about 5 uA over 256
  cells at ff_hot. The poly word line is strapped in metal 1 in every cell.
- **Column and block 1.** Sixteen cells over the precharge and the 2:1 transmission-gate mux.
  The bitlines come out as ports, so the wire corner can add its excess.
- **Column slice and block 0.** The column over the write driver and the sense amplifier, all
  in the 4.15 um pitch. The amplifier's input pair is two mirrored strips (A T B and B T A)
  with every drain at a strip end and poly dummies on vss, and the latch mirrors onto itself
  with dl and dlb exchanged. The eight data line pairs leave block 1's muxes, run under the
  driver column between the blocks and cross block 0's periphery on metal 4 tracks over the
  amplifiers. Metal 3 over the cells is left free for the global row selects.

![colslice layout](doc/colslice.png)

The areas are signoff's figures (bounding boxes) from `signoff run signoff/colslice.toml` on the
layout of commit c4d9af7, and every cell passes DRC (the kit's KLayout deck and Magic's full
rules), LVS against its schematic and extraction in that run.

| cell | area | budget |
|---|---|---|
| bitcell, step in the array | 4.565 um2 | 5.0 um2 |
| column (16 cells, precharge, mux) | 116.84 um2 | 120 um2 |
| colslice (column, write driver, sense amplifier) | 299.34 um2 | 380 um2 |
| block0 (eight slices) | 2,219 um2 | |
| block1 (eight columns) | 867.78 um2 | |
| block0 and block1 | 3,086.8 um2 | 4,000 um2 |
| replica column (`.ci/run` of commit 12b602c) | 168.89 um2 | 150 um2, missed |

Against the specification's alternative, a 32x8 register file of sky130_fd_sc_hd flip-flops
placed and routed by the same stock flow (`make regfile`, 2026-12-25), the macro's parts come
to about a quarter of the area. The decoder and word line drivers are not drawn yet, so their
figure is an estimate at the kit cells' density (six transistors on the 6.26 um2 of
sky130_fd_sc_hd__and2_1), and the macro's figure is a sum of parts with no floorplan space.

| part | drusram | register file |
|---|---|---|
| one bit | 4.565 um2 (bitcell step, drawn) | 20.0 um2 (one dfxtp_1) |
| storage and its periphery | 3,087 um2 (block0 and block1, drawn) | 11,801 um2 of cells |
| control logic | 1,301 um2 of core (stock flow) | in the cells above |
| decoder and word line drivers | about 360 um2 (estimate) | |
| whole | about 4,750 um2 (sum of parts) | 20,365 um2 of core |

The rows slice_write and column_write write 0 and 1 into cell 15 of eight extracted slices, or
eight extracted columns, side by side, driven by a schematic wl_driver and write driver and kit
cells, so that the word line and the controls carry the load of eight. Both are extracted
figures from the run above.

| corner | tt | ss_cold | ff_hot | nfast_hot | nslow_cold |
|---|---|---|---|---|---|
| slice_write, limit 1.5 ns | 0.204 ns | 0.328 ns | 0.155 ns | 0.235 ns | 0.278 ns |
| column_write, limit 1.5 ns | 0.180 ns | 0.288 ns | 0.135 ns | 0.205 ns | 0.248 ns |

### Replica column

The replica column (spice/replica.spice, scripts/layout/replica.tcl) is drawn to sit between
block 0's word line drivers and block 0. It holds 16 cells at the array's pitch, of which seven
are replica cells (a bitcell with qb strapped to vdd) on a replica word line and nine are off,
its own precharge, block 0's mux held on into a data line load (one MOS capacitor equal to the
amplifier's input gate, the write driver's drain, the wire between the blocks and block 1's
mux), a copy of wl_driver driven from rsel, a detector inverter, a keeper that holds the
replica line low until precharge, and a NAND3 of trip, ck and chain_ok with the sae driver for
the eight amplifiers. It is checked alone in signoff/colslice.toml: DRC, LVS, extraction, and
the row replica_split, whose bench puts the extracted replica beside block 0's extraction, with
one row written and read in every bit and the split measured at bit 7, the heaviest data line.
The macro's netlist does not use it yet, since ctrl_edges has no replica select or margin pin,
so the macro's sae still comes from the kit delay chain.

Figures from the `.ci/run` of commit 12b602c (extracted replica and block 0, the bench's kit
drivers extracted, and the same to 1 mV and 1 ps as the `.ci/run` of commit 9a85cc5 with their
plain netlists; limit 100 mV, plan's window 150 to 600 mV, plan's word line to sae 0.4 ns):

| corner | split at bit 7 | split at bit 0 | word line to sae | word line to trip | trip to sae |
|---|---|---|---|---|---|
| tt | 539 mV | 726 mV | 0.350 ns | 0.141 ns | 0.209 ns |
| ss_cold | 477 mV | 667 mV | 0.552 ns | 0.236 ns | 0.316 ns |
| ff_hot | 536 mV | 708 mV | 0.237 ns | 0.082 ns | 0.155 ns |
| nfast_hot | 586 mV | 815 mV | 0.447 ns | 0.178 ns | 0.270 ns |
| nslow_cold | 404 mV | 523 mV | 0.443 ns | 0.187 ns | 0.257 ns |

The row is met at every corner, and bit 7 stays within the plan's window, but bit 0 passes
600 mV and word line to sae passes 0.4 ns at ss_cold, nfast_hot and nslow_cold. The path from
the trip to sae sets most of the split, so more replica cells gain little (k = 4, 6 and 7 gave
499 to 726, 419 to 614 and 404 to 586 mV at bit 7, extracted, on 2026-12-26: k = 4 from
`signoff run signoff/colslice.toml` on the merge of the replica branches, k = 6 and 7 from
`signoff sim` of the replica bench on copies of the tree, at 10 ps steps). The replica takes 168.89 um2 against its
150 um2 budget. Both misses are on the pending list. The planted fault replica_stuck wires the
detector to the complement line in the schematic and the layout alike, so LVS passes and the
bench gets no split at any corner, which signoff reports as caught. `make replica-mismatch`
on the drawn column (commit f3b8db9, 30 fixed-seed samples each, extracted replica and block 0)
kept every sample of bit 7 within the window: 318 to 526 mV at ss_cold (mean 443 mV, sigma
63 mV) and 431 to 567 mV at ff_hot (mean 519 mV, sigma 39 mV), with word line to sae 0.53 to
0.59 ns and 0.23 to 0.25 ns. The crossings have not been run on the drawn replica.

![replica layout](doc/replica.png)

The drawn amplifier's offset with no mismatch comes from the bench slice_offset of
signoff/colslice.toml, which no row reads: muxes off, word lines low, and dl and dlb driven
through the slice's ports, after a first firing that reads 0 or 1 (`--at before=0` and `1`).
The budget is 2 mV fixed and 0.5 mV between the two. A pfet shorts the pair's drains to each
other while sae is low, so the previous decision leaves no charge behind. All runs are on the
extracted slice at tt.

| layout | after a 0 | after a 1 | run |
|---|---|---|---|
| sae in metal 2 over latch_left | 64 mV | | while the slice was drawn, not committed |
| tail track beside one drain | 13 mV, then 8.3 mV | | while the slice was drawn, not committed |
| tail between the drains, one A B B A strip | +6.18 mV | +6.13 mV | 47809c6 |
| resized amplifier, the same strip | 6.23 mV | 6.18 mV | f4134df |
| two mirrored strips, drains at strip ends | 1.68 mV | 1.68 mV | 46765dd |

The same loading on the extracted slice (the bench slice_offset_mismatch, with the other seven
amplifiers' sae wire but not their gates) runs over 300 fixed-seed samples at tt as
`make slice-offset-mismatch`. On the layout of commit c4d9af7 it gave a mean of 5.96 mV and a
sigma of 14.02 mV, with a 95% upper bound of 15.04 mV, against the 12 mV limit (2026-12-25,
82 minutes on two cores shared with CI; run from the tree of commit 7fc67c9). The first dense
slice, before the amplifier's resize and the mirrored pair, gave 16.47 mV (upper bound
17.67 mV).

The extraction of the blocks gives these wire capacitances (sum of the capacitors to each net,
`signoff extract signoff/colslice.toml block0 block1`, layout of commit c4d9af7).

| net | block0 | block1 |
|---|---|---|
| bitline | 6.83 to 6.84 fF | 6.82 to 6.84 fF |
| data line, with its metal 4 track | 10.4 to 12.6 fF | 1.0 fF |
| local word line | 8.8 to 8.9 fF | 8.8 to 8.9 fF |
| pre_n, sel, sel_n across the block | 11.6, 9.5, 10.1 fF | 11.5, 8.3, 10.1 fF |
| sae, wen across block0 | 31.2, 9.0 fF | |

Each block is extracted once at nominal, so scripts/gen_drusram.tcl hangs max(wire - 1, 0)
times 6.9 fF (block 0) or 6.8 fF (block 1) on each bitline. The wire outside the drawn blocks
is a capacitor in the macro's netlist, scaled by the corner parameter wire, with its figure and
source in scripts/wires.tcl.

| net | figure | source |
|---|---|---|
| data line between the blocks, bit b | 0.25 fF a um times the run, 3.4 fF (bit 0) to 13.0 fF (bit 7) | an inner metal 4 track in block 0's extraction, and the drawn track run plus a 10 um driver column, which is not drawn yet |
| global row select | 9 fF | about 55 um at 0.15 fF a um, decoder to block 1's drivers |
| bs0, bs1 | 10 fF | about 20 um beside the 16 drivers |
| pre_n, sae, wen, column selects | 3 fF of route each | about 30 um from sram_ctrl to the array's edge; the run across the blocks is in their extractions |
| dout inside the macro | 5 fF | |

## Crossings

The timing bench and each block's shortest bench were run once at each crossing that the
corner ranges allow, with `make crossings` on the circuit of commit 94afed1 (2026-12-26, both
blocks and the kit cells extracted). Each figure comes from its run's spec/values.csv, and
sa_offset is the sigma of the row's 30 samples at the crossing. The bitcell bench carries no
wire load, so signoff refuses it at the two wire crossings.

| crossing | run | access | split | write | sae margin | sae to dout | read SNM | offset sigma | restore | sense | wl fall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | `--corner ss_cold --at vdd=1.98` | 2.02 ns | 1562 mV | 0.165 ns | 0.780 ns | 0.389 ns | 409 mV | 15.36 mV | 0.467 ns | 0.336 ns | 0.127 ns |
| ss, 1.62 V, 85 C | `--corner ss_cold --at temp=85` | 3.42 ns | 1303 mV | 0.293 ns | 1.472 ns | 0.666 ns | 344 mV | no figure | 0.586 ns | 0.536 ns | 0.191 ns |
| ff, 1.62 V, 85 C | `--corner ff_hot --at vdd=1.62` | 3.09 ns | 1342 mV | 0.178 ns | 1.715 ns | 0.484 ns | 264 mV | 18.46 mV | 0.407 ns | 0.425 ns | 0.132 ns |
| ff, 1.98 V, -40 C | `--corner ff_hot --at temp=-40` | 1.93 ns | 1599 mV | 0.112 ns | 1.009 ns | 0.288 ns | 326 mV | 16.49 mV | 0.346 ns | 0.267 ns | 0.092 ns |
| ff_hot, wire 1.11 | `--corner ff_hot --at wire=1.11` | 2.12 ns | 1617 mV | 0.132 ns | 1.128 ns | 0.326 ns | not run | 19.42 mV | 0.366 ns | 0.308 ns | 0.098 ns |
| ss_cold, wire 0.89 | `--corner ss_cold --at wire=0.89` | 3.31 ns | 1334 mV | 0.261 ns | 1.234 ns | 0.679 ns | not run | no figure | 0.626 ns | 0.504 ns | 0.198 ns |

Every block works at every crossing, and every row is met there except the offset sigma, which
misses 12 mV wherever it has a figure, as it does at tt (signoff/pending). The offset search
gives no figure at ss with 1.62 V and 85 C (17 of 30 samples) or at ss_cold with wire 0.89
(30 of 30), because its first trial, at 0 V of split, does not resolve within the deck's
7.3 ns there. It fails the same way with the kit cells' plain netlists (two samples at ss_cold
with wire 0.89), so the deck's window, not the view, is the cause, and it stays on the pending
list. The sense enable margin (word line at 90% to sae at 50%) is smallest at ss with 1.98 V,
where the chain of kit delay cells is fastest against the word line path. sae to dout stays
within 0.745 ns everywhere, and access within 4.0 ns (3.42 ns at ss with 1.62 V and 85 C).

## Setup and hold

The setup and hold benches write and read back words 0, 31, 1 and 30 twice, the second time
with the complement of the first data, 64 read bits in all. Words 0 and 31, and 1 and 30,
differ in every address bit, so a late address reaches another word of the four. In the setup
bench (benches/setup.sp) every input is valid only from `lead` ns before each rising edge of
the clock source until 3 ns after it; in the hold bench (benches/hold.sp) only from 5 ns before
the edge until `lag` ns after it. Outside its window an input carries its complement, so cs
rises before every selected cycle and falls after it, we is high before every read, and a
read's din is the complement of the word it reads. Every input comes from a buf_2 driven by a
source with 0.1 ns edges. The post script (scripts/setup_post.tcl) takes each input's setup or
hold at the pins in the same run, between the input pin's 50% crossing and the clk pin's rising
50% crossing, and the figure is the longest of any input, which is what the run shows to be
enough. Falling inputs reach their pins later than rising ones through the kit buffers, so
some inputs had up to 0.09 ns less setup or hold than the figure (setup_min_ns and hold_min_ns
against it).

The input latches close when their gate latch_open (clk NOR pre_n) falls, which comes later
after the clk pin's 50% crossing on a slower clk edge: at ss_cold 0.081 ns on a fast edge and
0.149 ns on a slow one (latch_close_ns of the 20 ps runs below, commit f5a2f78). So the setup
bench drives the clk pin from a clkbuf_4 with nothing else on it (benches/harness_fast_clk.sp,
the dout flip-flops on a buf_2 of their own), the fastest edge the datasheet allows, and the
hold bench from the harness's buf_2, which also clocks the eight dout flip-flops
(benches/harness.sp), the slowest. Both include benches/macro_pins.sp.

With the datasheet's earlier figures applied at ss_cold on commit f5a2f78 (`signoff sim
signoff/drusram.toml setup --corner ss_cold` and the same for hold, lead = 0.16 and lag =
0.215), 0.249 ns of setup on the fast edge gave 32 bit errors, and 0.125 ns of hold on the
slow edge gave 32 bit errors.

`make setup-pins` and `make hold-pins` run each deck at a list of points at every corner. The
points below were run on commit f5a2f78 (both blocks and the kit cells extracted, 2026-12-26),
each through `signoff sim` with the deck and post script of signoff/drusram.toml and a longer
run time limit (60 minutes), since runs sharing the machine with nine others ran past the
configuration's 20 minutes. The hold deck gave the same bit errors and its longest hold within 4 ps
at a 20 ps step as at its 100 ps step (ss_cold, lag = 0.2 and 0.3). The setup deck's 100 ps step
is pessimistic near the edge of failing on the fast clk edge: at ss_cold at a 20 ps step it
passed with 0.279 ns (lead = 0.2) and failed with 0.255 ns (lead = 0.175, 32 bit errors), where
the 100 ps deck failed with 0.282 ns, and the clkbuf_4's edge rises in 0.136 ns at 20 ps against
0.15 to 0.17 ns as the 100 ps deck draws it. The brackets below are the 100 ps deck's, as the
rows run it.

| corner | setup passes | setup fails | hold passes | hold fails |
|---|---|---|---|---|
| tt | 0.159 ns (lead 0.1) | 0.104 ns, 32 bit errors | 0.128 ns (lag 0.2) | 0.075 ns, 32 bit errors |
| ss_cold | 0.301 ns (lead 0.225) | 0.282 ns, 17 bit errors | 0.163 ns (lag 0.25) | 0.138 ns, 15 bit errors |
| ff_hot | 0.096 ns (lead 0.05) | -0.006 ns, 32 bit errors | 0.072 ns (lag 0.15) | 0.022 ns, 32 bit errors |
| nfast_hot | 0.266 ns (lead 0.2) | 0.219 ns, 32 bit errors | 0.162 ns (lag 0.25) | 0.109 ns, 8 bit errors |
| nslow_cold | 0.160 ns (lead 0.1) | 0.119 ns, 32 bit errors | 0.119 ns (lag 0.2) | 0.072 ns, 32 bit errors |

Each fails column is the next point down the list. The datasheet's setup is 0.35 ns and its
hold 0.20 ns at every corner, the worst corner's figures (0.301 ns and 0.163 ns at ss_cold)
rounded up, and the model's pin checks carry the same. The rows setup_pins and setup_applied
run the setup bench at lead = 0.25 at every corner in CI, and hold_pins and hold_applied the
hold bench at lag = 0.25, and hold their read-backs to 0 bit errors, the longest setup to
0.35 ns and the longest hold to 0.20 ns. In the `.ci/run` of commit 4e3a89d they read back every
bit at every corner, with the longest setup 0.298 to 0.330 ns and the longest hold 0.162 to
0.175 ns over the corners. The same two points at a 20 ps step on commit f5a2f78
also read back every bit at every corner, with 0.329 ns of setup and 0.164 ns of hold at
ss_cold, and the clk pin's rise in those runs bounds the edges the figures hold for
(datasheet, Timing). The other whole-macro benches launch their inputs 0.3 ns
after the source edge, which on the harness's clock gives 0.13 to 0.21 ns of hold at the pins
at ss_cold (the hold deck at lag = 0.3, which read back every bit).

Every input moves at once in these runs, so they do not tell which input or path sets the
setup or hold. The pattern has one blind spot, found by its model test and kept as a listed
miss in tests/misses.txt: one of addr[4:1] captured late in every cycle would only rename the
four words, and no read tells it. In the same model test a late cs, we, addr0 or din bit, each
held by the same kind of kit latch, changes a read. A bit that leaves its window early is
captured as its complement in the same way, so the hold pattern shares the blind spot.

## Clock high and low

`make clock-phases` runs the clock-phase pattern (the first release's setup and hold cycles,
scripts/stimulus.tcl) with the clock period held at 10 ns and
clk falling at the deck's parameter high, in ns after each rise, so the low time is 10 - high.
Inputs are launched 0.3 ns after the rising edge, and a failure is a wrong bit in a read-back.
The runs were made on 2026-12-26 on the circuit of commit 94afed1 (both blocks and the kit
cells extracted), in steps of 0.5 ns around each corner's minimum (the Makefile's points).

| corner | minimum clock high | fails at | minimum clock low | fails at |
|---|---|---|---|---|
| tt | 2.5 ns | 2.0 ns, 32 bit errors | 2.0 ns | 1.5 ns, 32 bit errors |
| ss_cold | 2.5 ns | 2.0 ns, 32 bit errors | 4.0 ns | 3.5 ns, 30 bit errors |
| ff_hot | 2.0 ns | 1.5 ns, 32 bit errors | 1.5 ns or less | |
| nfast_hot | 3.5 ns | 3.0 ns, 28 bit errors | 3.0 ns | 2.5 ns, 33 bit errors |
| nslow_cold | 3.0 ns | 2.5 ns, 36 bit errors | 2.5 ns | 2.0 ns, 36 bit errors |
| worst | 3.5 ns | | 4.0 ns | |

The high phase must outlast the kit delay chain that fires sae, since sae is gated by the
clock and the set-reset latches hold dout once the amplifiers have fired. A shorter high phase
never raises sae, and dout keeps the previous word with no sign. The chain is slowest at
nfast_hot (3.38 ns from the clk pin to sae), so the minimum clock high is 3.5 ns there. The
low phase must outlast the precharge loop, since the input latches reopen only once pre_n has
fallen, and pre_n falls only after bs, wen and sae are low again, through a nor4_1 into the
nand2_8 that drives pre_n. At ss_cold pre_n falls 2.75 ns after clk falls (clk_off_ns and
off_pre_ns of the model bench, 0.82 and 1.93 ns, `signoff sim signoff/drusram.toml model` on
commit 9accde9), and with a 3.5 ns low phase there the latch gate never passed 0.73 V in that
run's saved waveform, so each cycle took the
previous cycle's inputs again. At 100 MHz and 50% duty both phases are 5 ns.

## Mismatch

Both runs are make targets outside CI, on the schematic with fixed seeds: the read SNM on the
dense cell (commit df959c9, 2026-12-25), and the offset on the deck of the sa_offset row, which
loads the amplifier as in the array (commit fb6daa9, 2026-12-26).

| figure | samples | mean | sigma | worst sample | criterion | run |
|---|---|---|---|---|---|---|
| read SNM at nfast_hot | 300 | 209.7 mV | 23.7 mV | 123.9 mV | mean - 4 sigma = 114.9 mV, above 0 | `make snm-mismatch` |
| sense amplifier offset at tt | 300 | 6.70 mV | 19.52 mV (95% upper bound 20.94 mV) | 61.96 mV | sigma at most 12 mV, missed | `make offset-mismatch` |

The smallest SNM sample lies 3.6 sigma below the mean, so the 4-sigma point is an extrapolation
from the fitted sigma. The offset's 300 samples confirm the row's miss. Their mean of 6.7 mV
has not been traced. One candidate, not yet run, is bit 0's pair of data lines, which the deck
loads with 13.7 and 15.8 fF as block 0's extraction gives them. Offsets are untrimmed.

## Stability and start-up

The macro holds no linear feedback amplifier and no self-biased block. The sense amplifier is a
clocked latch with positive feedback and no bias, so no stability or start-up analysis applies.
The operating point leaves the cells and the amplifiers' set-reset latches at mid-rail, so every
whole-macro bench writes the words it reads before it reads them: the march writes all 32 words
first, the timing bench writes words 30 and 31 and reads each once before any measured read, the
power bench reads only words it has just written, and the setup, hold and clock-phase patterns
write their words first. The offset benches fire the amplifier once to preset dout before the firing that
is measured.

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
line, with wen in a write. bs and wen are each a two-input AND of pre_n and a select armed from
the clock, cs and addr[0] (or we) ahead of pre_n, so that a single gate lies between pre_n and
the word line drivers. In a read, sae fires after a chain of kit delay cells (three dlygate4sd3
and one dlygate4sd1) from the same edge. At the falling edge bs, wen and sae fall first, then pre_n falls, and the latches reopen
only once bs is low. This order lives in kit cells instantiated by name in the module
ctrl_edges, so synthesis keeps it as written.

## Release

`signoff run signoff/drusram.toml --release -j 6` and `signoff run signoff/colslice.toml
--release -j 1` were first run on commit a68efeb on 2026-12-25. After the march's run limit, the
slice bench's step, the march's device bypass and the Makefile's huge pages changed, both were
run again on commit 2b96a77 (`signoff run signoff/drusram.toml --release -j 7` beside
`signoff run signoff/colslice.toml --release -j 1`, started directly with
GLIBC_TUNABLES=glibc.malloc.hugetlb=1, 22.7 minutes). Both configurations ended with SIGNOFF
PASS each time.
For drusram every row and the four planted faults passed, and the stretch row standby_leakage
was printed as missed (1,784 nA at ff_hot against 500 nA), which gates nothing; every figure of
the second run equals the results table above. For colslice DRC, LVS, extraction, the row
slice_write and the layout fault passed. signoff/pending holds only that stretch row, with its
breakdown (the eight sense amplifiers draw about 1.49 uA of it at ff_hot).

Those verdicts belong to the first release, with its 29.4 um2 cell and block 1 on the
schematic. The dense array has not been run with `--release`. drusram misses the offset row on
the bench that loads the amplifier as in the array, so it ends SIGNOFF OPEN on the rows of
signoff/pending. colslice, now with the replica column, ends SIGNOFF PASS in CI (`.ci/run` of
commits e250ce0 and 12b602c), and `signoff run signoff/colslice.toml --release -j 4` on commit 85e94a8
(2026-12-26, started directly with GLIBC_TUNABLES=glibc.malloc.hugetlb=1, 7.5 minutes) ended
SIGNOFF PASS: DRC, LVS and extraction of the five drawn cells, slice_write, column_write and
replica_split at five corners, and both planted faults.

## Running it

The project needs `signoff` (the project's sign-off tool), ngspice, Yosys with read_slang,
Magic, netgen, KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
tclsh and the SKY130 kit under `$PDK_ROOT` (sky130A). `make plot` also needs gnuplot, which it
installs from Debian's packages when it is missing. Only a run whose
last line is SIGNOFF PASS is signed off. While rows are pending, `signoff run` ends with
SIGNOFF OPEN.

Run the march at typical and print its bit errors and access time:

```
make march
```

Build everything from source, run the unit tests, run `signoff run` on every configuration in
`signoff/` (drusram.toml for the macro, colslice.toml for the drawn slice), and print the
pending list:

```
make check
```

`.ci/run` installs what it uses, runs `make check` with an empty HOME and prints its wall and
CPU time. The aim is 30 minutes on 8 cores and 180 core-minutes (user and system), so that a
2-core machine still finishes within its 120-minute limit. It gives the macro's configuration
every core of the machine, kept within memory at 2.5 GB a whole-macro run (a 20-cycle march
with both blocks extracted peaked at 2.39 GB on 2026-12-26; 8 jobs on this machine, 7 before
commit 8a17af5), and runs the drawn blocks' configuration beside it on one core. Every make target sets
GLIBC_TUNABLES=glibc.malloc.hugetlb=1 for the simulators it starts; a `signoff` command started
directly runs the same decks without it, more slowly, to the same figures.

| commit | machine | wall | CPU | note |
|---|---|---|---|---|
| b298a9f | 8 cores, 23 GB | 28.3 min | 180.6 core-min | clean clone, one other simulation sharing the machine at times |
| 64d8bc0 | 8 cores, 23 GB | 30.5 min | 183.9 core-min | clean clone, two other simulations sharing the machine |
| 012584a | 8 cores, 23 GB | 26.3 min | 166.4 core-min | clean clone, nothing else running |
| 389bf34 | 8 cores, 23 GB | 25.3 min | 161.6 core-min | clean clone, nothing else running |
| 9040613 | 8 cores, 23 GB | 31.6 min | 191.1 core-min | clean clone, nothing else running, with the model, logic and flow benches; exit 0 |
| c02839e | 8 cores, 23 GB | 32.1 min | 198.3 core-min | Gear integration; every march corner passed signoff's 30-minute run limit, SIGNOFF FAIL |
| 868f4d9 | 8 cores, 23 GB | 32.0 min | 188.8 core-min | trapezoidal rule again; two march corners passed the 30-minute run limit, SIGNOFF FAIL |
| db3d3fe | 8 cores, 23 GB | 31.2 min | 182.1 core-min | march run limit 45 minutes; exit 0, SIGNOFF PASS for drusram and colslice, tests 92 passed |
| bf63007 | 8 cores, 23 GB | 22.0 min | 125.6 core-min | device bypass in the march, malloc on huge pages; clean clone, nothing else running, exit 0, SIGNOFF PASS for drusram and colslice, tests 92 passed |
| 4d0e920 | 8 cores, 23 GB | 22.6 min | 131.2 core-min | clean clone, nothing else running, exit 0, SIGNOFF PASS for drusram and colslice, tests 92 passed, figures as bf63007 |
| 38e83b7 | 8 cores, 23 GB | 22.2 min | 129.0 core-min | clean clone, nothing else running, exit 0, SIGNOFF PASS for drusram and colslice, tests 92 passed, figures as bf63007 |
| 114020b | 8 cores, 23 GB | 59.4 min | 176.6 core-min | dense array, both blocks extracted; clean clone, a 300-sample slice run (2 cores) and a plot run sharing the machine; drusram SIGNOFF FAIL only because the small_pair fault had no passing row to turn (now on the pending list), colslice SIGNOFF OPEN, tests 96 passed |
| d4280ba | 8 cores, 23 GB | 55.3 min | 185.5 core-min | dense array, both blocks extracted; clean clone, a plot run and a slice run sharing the machine for its first minutes; exit 0, SIGNOFF OPEN for drusram and colslice on the pending rows only, tests 96 passed |
| 0bf1844 | 8 cores, 23 GB | 34.1 min | 158.2 core-min | offset deck with the faster search; clean clone, other simulations and two timing runs sharing the machine for its last minutes; exit 0, SIGNOFF OPEN for drusram and colslice on the pending rows only, tests 105 passed |
| 9a85cc5 | 8 cores, 23 GB | 31.3 min | 173.2 core-min | the drawn replica column in colslice with its bench and fault; clean clone, nothing else running; exit 0, drusram SIGNOFF OPEN on the pending rows only, colslice SIGNOFF PASS, tests 107 passed |
| e250ce0 | 8 cores, 23 GB | 26.3 min | 175.3 core-min | eight signoff jobs at 2.5 GB each; clean clone, nothing else running; exit 0, drusram SIGNOFF OPEN on the pending rows only, colslice SIGNOFF PASS, tests 111 passed |
| bc5a3d6 | 8 cores, 23 GB | 27.0 min | 180.0 core-min (180.02) | review fixes, same circuit and layout; clean clone, nothing else running; exit 0, drusram SIGNOFF OPEN on the pending rows only, colslice SIGNOFF PASS, tests 111 passed; 1 s of CPU over the budget |
| 12b602c | 8 cores, 23 GB | 28.1 min | 190.3 core-min | kit cells from their extracted layout, setup bench at the pins at five corners; clean clone, nothing else running; exit 0, drusram SIGNOFF OPEN on the pending rows only, colslice SIGNOFF PASS, tests 127 passed; 10 core-minutes over the budget |
| 692db80 | 8 cores, 23 GB | 29.9 min | 200.9 core-min | the setup pattern's tests and docs on 12b602c, same circuit and benches; clean clone, nothing else running; exit 0, every figure equal to 12b602c's, drusram SIGNOFF OPEN on the pending rows only, colslice SIGNOFF PASS, tests 128 passed and 1 listed miss; 21 core-minutes over the budget |
| 03cd520 | 8 cores, 23 GB | 26.1 min | 178.5 core-min | the model bench prints its control edge delays, review fixes to tests and docs; clean clone, nothing else running; exit 0, every figure equal to 12b602c's, drusram SIGNOFF OPEN on the pending rows only, colslice SIGNOFF PASS, tests 128 passed and 1 listed miss |
| 4e3a89d | 8 cores, 23 GB | 41.6 min | 291.8 core-min | setup bench on a fast clk edge and a new hold bench on the slow one, five corners each; clean clone, nothing else running; exit 0, every other figure equal to 12b602c's, drusram SIGNOFF OPEN on the pending rows only, colslice SIGNOFF PASS, tests 140 passed and 1 listed miss; 11.6 minutes and 112 core-minutes over the budget |
| 405777c | 8 cores, 23 GB | 44.8 min | 307.9 core-min | the CI figures of 4e3a89d in README and pending, same circuit and benches; clean clone, nothing else running; exit 0, every figure equal to 4e3a89d's, drusram SIGNOFF OPEN on the pending rows only, colslice SIGNOFF PASS, tests 140 passed and 1 listed miss; marches 30 to 33 minutes each |
| 7e30054 | 8 cores, 23 GB | 48.3 min | 334.0 core-min | review fixes to tests and docs, same circuit and benches; clean clone, nothing else running; exit 0, every figure equal to 4e3a89d's, drusram SIGNOFF OPEN on the pending rows only, colslice SIGNOFF PASS, tests 140 passed and 1 listed miss; marches 33 to 36 minutes each |

The first release met the budget from commit bf63007 (22.0 minutes and 125.6 core-minutes), with
device bypass in the march and glibc's malloc on transparent huge pages (GLIBC_TUNABLES), which
move no result. The dense array first missed it (55.3 minutes and 185.5 core-minutes for commit
d4280ba): the offset row's deck, which loads the amplifier as in the array, cost about 25
core-minutes for its 30 samples, and signoff ran the small_pair fault's 30 samples again after
everything else. The deck now alters its sources between trials instead of reading the circuit
again, and places its trials by the latch's time to resolve (Design failures, Run time), which
brought a sample from about 57 s to about 12 s of CPU. With eight signoff jobs, now that a
whole-macro run is known to peak at 2.39 GB, the clean-clone run of commit e250ce0 took 26.3
minutes and 175.3 core-minutes with the replica column, its bench and its fault in
signoff/colslice.toml, but the run of commit bc5a3d6, with the same circuit and layout, took
27.0 minutes and 180.02 core-minutes, a second of CPU over. The run of commit 12b602c, with the
kit cells taken from their extracted layout and the setup bench at five corners (about 3
minutes each), took 28.1 minutes and 190.3 core-minutes, and the runs of commits 692db80 and
03cd520, with the same circuit and benches, 29.9 minutes and 200.9 core-minutes, and 26.1
minutes and 178.5 core-minutes. The spread between runs of one circuit is as wide as the
margin, so the budget is met in one run of three (ci_budget in signoff/pending). The run of
commit 4e3a89d, with the setup bench on a fast clk edge and a hold bench beside it (ten
whole-macro runs of 3 to 5 minutes), took 41.6 minutes and 291.8 core-minutes: the marches
took 29 to 32 minutes each and the timing runs 9, against 20 to 24 and about 7 before. The
run of commit 405777c, with the same circuit and benches, took 44.8 minutes and 307.9
core-minutes, its marches 30 to 33 minutes each, and that of commit 7e30054 48.3 minutes and
334.0 core-minutes, its marches 33 to 36 minutes each, close to their 45-minute run limit. Each run's
minutes are read from the file times of its folder under build/signoff/drusram/spec. A timing
run at tt (`signoff sim signoff/drusram.toml timing --corner tt`, timed by /usr/bin/time) took
7.8 minutes on both the old harness (commit 01bf07e) and the new one (commit 4e3a89d), the two
side by side, so
the harness is not the cause, and the slower marches are taken to come from more whole-macro
runs sharing the machine's memory with them; that was not measured apart. The five marches
(29 to 32 minutes each in that run, eight runs and the drawn blocks' configuration sharing the
machine) set most of the wall time, which is now over its 30-minute aim. No corner, row or
step was dropped. A 2-core machine has not been tried.

Longer runs are make targets whose results are recorded above: `make march-full` (March C-
over both backgrounds at tt), `make crossings`, `make setup-pins`, `make hold-pins`, `make clock-phases`,
`make snm-mismatch` and `make offset-mismatch`. `make flow` runs the stock flow on the control
logic into build/flow/, and `make regfile` runs the register-file comparison. `make layout`
draws the column, block1, the slice and block0 into build/gds/, and `make plot` draws the
datasheet's plots into doc/, the access plot from the last `make check`.
`make slice-offset-mismatch` runs 300 samples of the drawn slice's offset, and
`make standby-breakdown` the standby current by group of cells.

| date | corner | pattern | result | run |
|---|---|---|---|---|
| 2026-12-24 | tt | March C-, 0x55 and 0xAA backgrounds, 640 accesses | 0 bit errors | `signoff sim signoff/drusram.toml march_full --corner tt` on the circuit of commit e20cf75, schematic, 70 minutes of wall time on a shared machine |

## Files

| path | content |
|---|---|
| spice/ | one subcircuit a file: bitcell, replica_cell, precharge, colmux, write_driver, sense_amp, row_decoder, wl_driver, and the levels column, block1, colslice, block0, replica and drusram |
| rtl/ | sram_ctrl (input latches), ctrl_edges (kept kit cells that order the edges) and drusram_model (the timed behavioural model) |
| benches/ | ngspice decks: march, timing, snm, sa_offset, power, setup, hold, clock_phases, standby_breakdown, the block benches column, senseamp and wordline, and the drawn blocks' slice, colwrite, replica, slice_offset and slice_offset_mismatch; the model's and the logic's testbenches under model/ and logic/ |
| scripts/ | Yosys synthesis, the SPICE netlister, the generators of the top level, decoder, standby breakdown and stimuli, the wire loads outside the drawn blocks (wires.tcl), the post scripts that measure the runs, the check that every kit cell a bench uses is extracted (kit_cells.tcl), the model, logic and flow benches, the register-file run and the plot generators |
| scripts/layout/ | one Magic Tcl script a drawn level: bitcell, column and block1, colslice and block0, replica, and their common helpers |
| flow/ | the stock flow's configuration, constraints and hooks for the control logic |
| compare/ | the flip-flop register file that the datasheet compares with, and its flow set-up |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| tests/ | unit tests of the measurement scripts and of the offset deck's search on an ideal comparator (`tclsh tests/run.tcl`), their cases, and the planted faults |
| doc/ | the datasheet and its plots, the design review table and the design failures |

spice/drusram.spice and spice/row_decoder.spice are generated by the Tcl scripts in scripts/, and
`make generated` checks that each committed copy matches its generator. The stimuli are typed out
into build/stim/ by scripts/stimulus.tcl before any bench runs, and are not committed.
