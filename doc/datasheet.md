# drusram datasheet

drusram is a 256-bit single-port synchronous SRAM macro on SKY130, organised as 32 words of
8 bits. It is a line buffer for an image sensor's column readout at a 100 MHz pixel clock. The
array holds 6T cells in 16 rows of 16 columns, and each local word line is the AND of a global
row select and a block select, so an access drives only the eight cells of its word. It runs
from 1.62 to 1.98 V over -40 to 85 C and uses nfet_01v8 and pfet_01v8 in its analog blocks and
sky130_fd_sc_hd cells in its control logic.

```
  clk cs we addr[4:0] din[7:0]
             |
   +---------v---------------------------+
   | sram_ctrl (sky130_fd_sc_hd cells)    |
   | input latches, kept edge ordering    |
   +--+--------+---------------------+----+
      | row    | bs0, bs1            | pre_n col_sel wen sae din
  +---v-------+|                     |
  |row_decoder| 16 global row selects|
  +---+-------+                      |
  32 local word line drivers         |
      |             |                |
  +---v------+  +---v------+         |
  | block 0  |  | block 1  |         |
  | even     |  | odd      |         |
  | words    |  | words    |         |
  +---+------+  +---+------+         |
      +---- dl/dlb per bit ----------+
      write driver and sense amplifier per bit
      |
  dout[7:0]
```

Block 0 (columns 0 to 7) holds the even words and block 1 (columns 8 to 15) the odd words, so
addr[0] picks the block and addr[4:1] the row. Each bit has a bitline precharge and equaliser
in every column, a 2:1 transmission-gate column mux, an NMOS write driver and a latching
voltage sense amplifier with gate inputs and a set-reset output latch.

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

The macro has no reset. dout is undefined after power-up until the first read, and it holds
through writes and deselected cycles. Each dout is specified driving a sky130_fd_sc_hd__dfxtp_1
D pin and 10 fF of wire.

## Cycle

cs, we, addr and din are held by latches that are transparent while clk is low and close at the
rising edge. In the low phase the bitlines are precharged and equalised, and the row decoder
settles on the latched address. At the rising edge pre_n rises, then the addressed block's
select opens one local word line. In a write, wen turns on the write drivers with it. In a
read, sae fires after a chain of kit delay cells and the sense amplifiers latch the split onto
dout. At the falling edge the word line, sae and wen fall, precharge restarts, and the latches
reopen.

```
                  |setup|hold|
clk         ______|_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________/‾‾‾
inputs      ===X========valid====X========================================X===
pre_n       ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______/‾‾‾‾‾
word line   __________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________
sae (read)  ________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
dout        ==previous read==================X==new data, held================
                        |<----- access ----->|
```

The read of word 30 at ss_cold below comes from the timing bench of the `.ci/run` of commit
12b602c, both blocks and the kit cells extracted, drawn by scripts/plot_read.tcl. The clk trace
is the pin behind its kit buffer, dout0 is one output into its load, and dl0 and dlb0 are one
bit's data lines at the sense amplifier's inputs. The step of about 0.16 V on dl0 as sae rises
is the amplifier's kickback onto the floating data line. sae comes from the kit delay chain,
long after the split has passed 1 V.

![read at ss_cold](read_ss_cold.png)

## Corners

| corner | process | vdd | temperature | wire |
|---|---|---|---|---|
| tt | tt | 1.8 V | 25 C | nominal |
| ss_cold | ss | 1.62 V | -40 C | +11% |
| ff_hot | ff | 1.98 V | 85 C | -11% |
| nfast_hot | sf (fast nfet, slow pfet) | 1.62 V | 85 C | +11% |
| nslow_cold | fs (slow nfet, fast pfet) | 1.62 V | -40 C | +11% |

## Timing

Times are from the clk pin at 50%. The access, clk to sae, sae to dout and write figures come
from the timing bench in the `.ci/run` named in the Runs table (whole macro on transistors, both
blocks and the kit cells extracted). The setup and hold per corner come from runs of the setup
and hold decks at their 100 ps step (`make setup-pins` and `make hold-pins`) on commit f5a2f78,
and the clock high and low from `make clock-phases` on the circuit of commit 94afed1, all with
the same views. The design figures of 0.35 ns and 0.20 ns rest on the rows setup_pins,
setup_applied, hold_pins and hold_applied in the `.ci/run` of commit 4e3a89d, which run the two
decks at every corner with at most those figures at the pins and read back every bit, and on
the same two points run at a 20 ps step on commit f5a2f78, which also read back every bit at
every corner. The clk pin rises come from those 20 ps runs: the decks' 100 ps step draws the
fast edge up to 36 ps slower (ss_cold).

| figure | tt | ss_cold | ff_hot | nfast_hot | nslow_cold |
|---|---|---|---|---|---|
| setup of cs, we, addr, din, fast clk edge | 0.16 ns | 0.30 ns | 0.10 ns | 0.27 ns | 0.16 ns |
| hold of cs, we, addr, din, slow clk edge | 0.13 ns | 0.16 ns | 0.07 ns | 0.16 ns | 0.12 ns |
| fastest clk pin rise for the setup, 10% to 90% | 0.093 ns | 0.136 ns | 0.083 ns | 0.120 ns | 0.097 ns |
| slowest clk pin rise for the hold, 10% to 90% | 0.295 ns | 0.463 ns | 0.258 ns | 0.377 ns | 0.318 ns |
| access, clk to dout at 50% | 2.93 ns | 3.32 ns | 2.12 ns | 3.93 ns | 3.60 ns |
| clk to sae at 50% | 2.50 ns | 2.64 ns | 1.79 ns | 3.38 ns | 3.05 ns |
| sae to dout at 50% | 0.437 ns | 0.680 ns | 0.325 ns | 0.558 ns | 0.551 ns |
| sae to dout, first release | 0.500 ns | 0.751 ns | 0.377 ns | 0.632 ns | 0.628 ns |
| minimum clock high | 2.5 ns | 2.5 ns | 2.0 ns | 3.5 ns | 3.0 ns |
| minimum clock low | 2.0 ns | 4.0 ns | 1.5 ns or less | 3.0 ns | 2.5 ns |
| write, word line to cell node at 50% | 0.172 ns | 0.264 ns | 0.129 ns | 0.197 ns | 0.238 ns |

Design to a setup of 0.35 ns and a hold of 0.20 ns at every corner, for a clk pin whose rise,
10% to 90%, lies between the two clk pin rise rows at its corner (0.136 to 0.463 ns at
ss_cold). Design to a clock high of at least 3.5 ns and a clock low of at least 4.0 ns. At
100 MHz with a 50% duty cycle the clock is 5 ns high and 5 ns low.

The access limit is 4.0 ns at every corner, and the worst access is 3.93 ns at nfast_hot. The
stretch access row of 3.0 ns is missed at nfast_hot, nslow_cold and ss_cold. The kit delay
chain that fires sae sets the access everywhere, and its hvt cells are slowest at nfast_hot.
sae to dout is held within the first release's 0.745 ns (the row sae_dout), although every
pfet of the amplifier that is off in standby is now l = 0.2 um. The first release's figures
come from its timing bench (commit 656d634, kit cells as their plain netlists), measured
again with the present post script.

The input latches close when their gate, latch_open (clk NOR pre_n), falls, and it falls
later after the clk pin's 50% crossing on a slower edge: at ss_cold 0.081 ns with the setup
runs' edge and 0.149 ns with the hold runs' (latch_close_ns of the 20 ps runs at ss_cold on
commit f5a2f78). A faster clk edge therefore needs more setup and a slower one more hold, so
the setup runs drive the clk pin from a sky130_fd_sc_hd__clkbuf_4 with nothing else on it, and
the hold runs from the benches' own sky130_fd_sc_hd__buf_2, which also clocks the eight dout
flip-flops. Every input comes from a buf_2 driven by a source with 0.1 ns edges. In the setup
runs every input is valid only from its setup before the clk pin's edge until 3 ns after it;
in the hold runs only from 5 ns before the edge until its hold after it. Outside its window an
input carries its complement, so cs rises before every selected cycle and falls after it. A
setup or hold figure is the longest of any input at the pins in a run that read back all 64
bits correctly, with the next shorter run failing (README, Setup and hold). The setup and hold
are largest at ss_cold, where the latch gate's delay from the clk pin is longest, and at
nfast_hot.

The clock high and low sweep keeps the period at 10 ns, moves the falling edge in steps of
0.5 ns and reads back the clock-phase pattern's cycles, and a figure is the shortest phase
that passed with no bit error. A high phase shorter than the sense enable delay
never raises sae, and dout then keeps the previous word with no sign of the error. A low phase
too short for the precharge loop (pre_n falls 2.75 ns after clk falls at ss_cold, the model
bench's clk_off_ns plus off_pre_ns on commit 9accde9) leaves the input
latches closed, so the next cycle takes the previous cycle's inputs again. With a 3.5 ns low
phase at ss_cold the latch gate stayed under 0.73 V in that run's saved waveform.

## Read, write and stability

The split is the smallest differential at the sense amplifier's inputs when sae crosses 50%,
and the sae margin runs from the local word line at 90% to sae at 50%. Both come from the timing
bench of the `.ci/run` in the Runs table, both blocks and the kit cells extracted. The read
static noise margin is the smaller lobe of the bitcell's butterfly with both bitlines at vdd and
the word line on, from the schematic bitcell in the same run.

| figure | limit | tt | ss_cold | ff_hot | nfast_hot | nslow_cold |
|---|---|---|---|---|---|---|
| split at sae | at least 100 mV | 1493 mV | 1332 mV | 1603 mV | 1342 mV | 1363 mV |
| sae margin | | 1.64 ns | 1.22 ns | 1.13 ns | 2.31 ns | 2.00 ns |
| read SNM | at least 150 mV | 335 mV | 356 mV | 270 mV | 232 mV | 391 mV |
| write on eight drawn slices | at most 1.5 ns | 0.204 ns | 0.328 ns | 0.155 ns | 0.235 ns | 0.278 ns |
| write on eight drawn columns | at most 1.5 ns | 0.180 ns | 0.288 ns | 0.135 ns | 0.205 ns | 0.248 ns |

The last two lines are the rows slice_write and column_write of signoff/colslice.toml, eight
extracted slices or columns side by side driven by a schematic word line driver and write
driver. March MATS++ over all 32 words at 100 MHz gave 0 bit errors at every corner in the same
run.

The read SNM under mismatch, 300 fixed-seed samples at nfast_hot on the schematic dense
bitcell (`make snm-mismatch`, circuit of commit df959c9), has a mean of 209.7 mV, a sigma of
23.7 mV and a smallest sample of 123.9 mV. Mean minus 4 sigma is 114.9 mV, above zero, and
an extrapolation from the fitted sigma. With the access and pull-down widths swapped (the fault
bitcell_swapped), the cell reads 127.1 mV at nfast_hot and fails the 150 mV row.

![read butterfly at nfast_hot](butterfly_nfast_hot.png)

## Sense amplifier offset

The amplifier's offset is found by a search on the sa_offset bench, which loads it as in the
array: dl and dlb are precharged and float through the selected mux from a precharged bitline,
with the other block's mux, the idle write driver and the other seven amplifiers on sae. The
search runs after a read of 0 and after a read of 1, and the figure is the worse of the two.
The amplifier's decisions alone keep the bracket, which closes to 0.5 mV of split measured on
the lines; the latch's time to resolve only places the next trials, about six a sample. Over
the specification's 30 fixed-seed samples at tt the schematic amplifier gives a sigma of
16.85 mV (`.ci/run` of commit 12b602c, the deck's kit buffers and flip-flop extracted; 16.99 mV
with their plain netlists in the `.ci/run` of commit 0bf1844), against a limit of 12 mV, so
the row is not met. The search gives no figure at two slow crossings (README, Crossings). `make offset-mismatch`, 300 samples of the same deck on commit
fb6daa9, gives a mean of 6.70 mV and a sigma of 19.52 mV (95% upper bound 20.94 mV). The
first release's 9.8 mV came from a bench that drove the lines through 1 kohm, which held back
the amplifier's own kickback. Three changes tried on the schematic (a longer drain equaliser,
0.42/1.0 and 0.42/2.0, and latch pfets of 4/0.15) gave 16.1, 15.2 and 15.8 mV. The row stays
on the pending list.

The drawn slice's amplifier, loaded the same way on its extraction with the other seven
amplifiers' sae wire but not their gates, gives a mean of 5.96 mV and a
sigma of 14.02 mV over 300 fixed-seed samples at tt (95% upper bound 15.04 mV,
`make slice-offset-mismatch`, layout of commit c4d9af7), also over 12 mV. With no mismatch the extracted slice reads 1.68 mV after a 0 and 1.68 mV after
a 1 on the slice_offset bench, within the 2 mV and 0.5 mV budgets, since a pfet equalises the
pair's drains while sae is low.

The histogram below is that 300-sample run of the drawn slice.

![offset histogram](offset_histogram.png)

## Power

Power is the macro's own vdd current at 100 MHz with alternating reads and writes over changing
words and data, from the power bench (20 cycles), and standby is the vdd current 150 ns after
the clock stops low with cs low. The bench stops in the worst data state, with the last read
returning 0 in every bit and din held at 1 in every bit. Both blocks and the kit cells are
extracted, in the `.ci/run` of the Runs table. The power bench runs at tt and ff_hot only.

| figure | limit | tt | ff_hot |
|---|---|---|---|
| average power at 100 MHz | at most 0.6 mW at tt | 0.460 mW | 0.596 mW |
| standby current | 500 nA at ff_hot (stretch) | 17.8 nA | 74.3 nA |

The standby breakdown at ff_hot comes from a schematic macro with a supply for each group of
cells, in each of the four states of dout and din (`make standby-breakdown`, 2026-12-25,
circuit of commit ced3369, schematic, kit cells as their plain netlists). dout at 0 with din at
1 is the worst state.

| group | dout 0, din 0 | dout 0, din 1 | dout 1, din 0 | dout 1, din 1 |
|---|---|---|---|---|
| sense amplifiers (8) | 27.6 nA | 27.6 nA | 27.7 nA | 27.7 nA |
| cells (256) | 18.4 nA | 18.4 nA | 18.4 nA | 18.4 nA |
| control logic | 10.0 nA | 9.6 nA | 10.1 nA | 9.8 nA |
| row decoder | 4.7 nA | 4.7 nA | 4.7 nA | 4.7 nA |
| word line drivers | 2.9 nA | 2.9 nA | 2.9 nA | 2.9 nA |
| write drivers | 0.1 nA | 1.3 nA | 0.1 nA | 1.3 nA |
| precharge and bitlines | -3.3 nA | 1.3 nA | 1.3 nA | -3.3 nA |
| total | 60.3 nA | 65.7 nA | 65.2 nA | 61.5 nA |

Every pfet outside the cells that sits off in standby is drawn at l = 0.2 um: the amplifier's
buffers, set-reset latch and output stage, the write driver's data inverter, the decoder and
the word line drivers. The amplifiers drew about 1.49 uA of the first release's 1,784 nA at
ff_hot with l = 0.15 um pfets there. The read path was resized around the longer pfets, so sae
to dout is no slower than in the first release (Timing).

## Area

Both blocks are drawn at the pitch of a 4.15 by 1.1 um bitcell. The areas are signoff's figures
(bounding boxes) from `signoff run signoff/colslice.toml` on the layout of commit c4d9af7, where
every cell passes DRC, LVS and extraction. The control logic's figure comes from the flow bench
(stock flow, 2026-12-25). The row decoder and the 32 word line drivers are not drawn yet, so
their figure is an estimate at the kit cells' density (sky130_fd_sc_hd__and2_1 holds six
transistors on 6.26 um2), for their 152 and 192 transistors.

| part | area | view |
|---|---|---|
| bitcell, step in the array | 4.565 um2 | drawn |
| column (16 cells, precharge, mux) | 116.84 um2 | drawn |
| column slice (column, write driver, sense amplifier) | 299.34 um2 | drawn |
| block 0 (eight slices) | 2,219 um2 | drawn |
| block 1 (eight columns) | 867.78 um2 | drawn |
| control logic | 1,301 um2 of core, 435 um2 of cells | stock flow |
| row decoder and word line drivers | about 360 um2 | estimate |
| macro, sum of the parts | about 4,750 um2 | estimate |

The sum leaves out the space the macro's floorplan will waste between its parts and the
top-level routing, which the drawn macro will show.

![column slice](colslice.png)

## Replica column

The replica column is drawn and checked on its own, beside block 0's extraction. The macro does
not use it yet: its sae still comes from the kit delay chain in ctrl_edges, which has no
replica select or margin pin so far.

Seven of its 16 cells are replica cells (qb strapped to vdd) on a replica word line driven by a
wl_driver copy from rsel. The replica line carries block 0's mux, held on, into one MOS
capacitor that stands for a data line with its amplifier gate, write driver drain, wire and
block 1's mux. A detector inverter trips on the falling line, a keeper holds the line low until
precharge, and a NAND3 of trip, ck and chain_ok drives the eight amplifiers' sae through a
driver of 6 um. It takes 168.89 um2, over its 150 um2 budget.

The bench replica writes and reads one row in all eight bits of block 0, fires sae from the
extracted replica, and takes the split at bit 7's amplifier, whose data line is the heaviest,
when sae crosses 50%. The figures are from the `.ci/run` of commit 12b602c (extracted replica
and block 0, the bench's kit drivers extracted), the same to 1 mV and 1 ps as with their plain
netlists in the `.ci/run` of commit 9a85cc5. The limit is 100 mV; the plan's window is 150 to 600 mV, and its budget for word
line to sae is 0.4 ns.

| corner | split, bit 7 | split, bit 0 | word line to sae | word line to trip | trip to sae |
|---|---|---|---|---|---|
| tt | 539 mV | 726 mV | 0.350 ns | 0.141 ns | 0.209 ns |
| ss_cold | 477 mV | 667 mV | 0.552 ns | 0.236 ns | 0.316 ns |
| ff_hot | 536 mV | 708 mV | 0.237 ns | 0.082 ns | 0.155 ns |
| nfast_hot | 586 mV | 815 mV | 0.447 ns | 0.178 ns | 0.270 ns |
| nslow_cold | 404 mV | 523 mV | 0.443 ns | 0.187 ns | 0.257 ns |

The path from the trip to sae sets most of the split, so bit 0 and the word line to sae budget
are missed at several corners. Under mismatch (`make replica-mismatch`, 30 samples at each
corner on the extractions) bit 7's split stays within 318 to 526 mV at ss_cold and 431 to
567 mV at ff_hot. The crossings have not been run on the drawn replica.

![replica column](replica.png)

## Behavioural model

rtl/drusram_model.sv is a timed SystemVerilog model of the macro. drusram_model takes the pins,
makes the control edges from clk by fixed delays, and holds drusram_array, which stores the
words, opens the word line, develops the split and fires the amplifiers, and drusram_pins,
which flags setup and hold violations. Its read access is

    access = max(t_sae, t_wl + (C_bl + C_dl) x 100 mV / I_cell) + t_sense + t_out

where t_wl and t_sae run from the clk pin to the local word line and to sae, C_bl and C_dl are
the bitline and data line capacitance, I_cell is the cell's read current, and t_sense and
t_out take the amplifier from sae to its latch and on to dout. The pin checks flag a setup
under 0.35 ns and a hold under 0.20 ns at every corner (Timing).

The model bench measures every parameter at its corner: the cell current on the schematic
bitcell, the capacitances from the blocks' extractions plus the gate and junction loads they do
not hold, the word line and sae paths through the control netlist, with its kit cells
extracted from their layout, and the decoder on their real loads, and the amplifiers cut from
block 0's extraction. It then compares the model's access with a short read on transistors.
The table comes from the model bench in the `.ci/run` of the Runs table.

| corner | I_cell | C_bl | C_dl | t_wl | t_sae | t_sense | t_out | model access | short read | error | whole macro |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 127.3 uA | 14.1 fF | 32.9 fF | 0.755 ns | 2.500 ns | 0.179 ns | 0.256 ns | 2.934 ns | 2.941 ns | 0.23% | 2.93 ns |
| ss_cold | 84.6 uA | 15.4 fF | 34.6 fF | 1.258 ns | 2.640 ns | 0.271 ns | 0.401 ns | 3.312 ns | 3.328 ns | 0.49% | 3.32 ns |
| ff_hot | 177.4 uA | 13.6 fF | 31.2 fF | 0.581 ns | 1.796 ns | 0.142 ns | 0.182 ns | 2.120 ns | 2.124 ns | 0.18% | 2.12 ns |
| nfast_hot | 108.6 uA | 14.5 fF | 34.2 fF | 0.929 ns | 3.380 ns | 0.224 ns | 0.335 ns | 3.940 ns | 3.947 ns | 0.17% | 3.93 ns |
| nslow_cold | 87.7 uA | 15.4 fF | 34.7 fF | 0.939 ns | 3.052 ns | 0.230 ns | 0.317 ns | 3.598 ns | 3.608 ns | 0.29% | 3.60 ns |

The short read keeps the clk buffer, the control netlist, the decoder, block 0's word line
drivers and both blocks' extractions as transistors. The last column is the timing bench on
the whole macro, for comparison. The split reaches 100 mV within 60 ps of the word line at
every corner, so sae sets the access everywhere and the split term never does.

![access at each corner](access_corners.png)

The logic bench runs the synthesised control netlist with the kit's timing models at the tt
Liberty delays around drusram_array and drusram_pins in Icarus, with directed and seeded
random reads and writes over all 32 words, and counts every wrong or unknown read, every dout
that moves outside a read and every violation the model flags.

## Against a register file

The specification's alternative is an array of sky130_fd_sc_hd flip-flops. A 32x8 register file
with its read multiplexer and a registered, held read (compare/regfile.sv) was synthesised by
Yosys and placed and routed by the same stock flow at 100 MHz (`make regfile`, 2026-12-25).
Its power comes from OpenROAD's report_power at the tt Liberty corner, with parasitics from the
routed layout and activity from an Icarus run of the routed netlist with the macro's own power
pattern of alternating writes and reads.

| figure | drusram | register file |
|---|---|---|
| area | about 4,750 um2, sum of the parts (both blocks drawn, 3,087 um2) | 20,365 um2 of core, 11,801 um2 of cells |
| average power at 100 MHz, alternating reads and writes, tt | 0.460 mW (transistors, both blocks and the kit cells extracted) | 2.516 mW (estimate from the flow's power report) |
| read access | 3.93 ns worst (transistors) | a clock edge and a flip-flop's clk to Q |
| standby | 17.8 nA at tt, 74.3 nA at ff_hot, worst data state (transistors) | 4.8 nW of leakage at tt (Liberty) |

The register file's power is an estimate from Liberty tables and counts no glitches. Its clock
tree and its flip-flops' own clock power make up about 88% of it, and a clock-gated register
file would draw less. The macro's figure is its own vdd current in a transistor simulation. The
macro's area is a sum of parts until it is drawn whole, while the register file's is a routed
layout. A bit of the array takes 4.565 um2 against 20.0 um2 for one sky130_fd_sc_hd__dfxtp_1.

## Notes

- Offsets are untrimmed.
- The macro holds no linear feedback amplifier and no self-biased block. The sense amplifier
  is a clocked latch with no bias, so no stability or start-up analysis applies.
- Every figure names the run that made it and whether it comes from the model, the schematic
  or the extracted layout. "Both blocks extracted" means that block 0 (eight drawn column
  slices) and block 1 (eight drawn columns) are simulated from their layouts' extractions, and
  the control logic's kit cells and the benches' kit buffers and loads from the kit's own
  layout, extracted by Magic, while the decoder and the word line drivers are schematics with
  the wire loads of scripts/wires.tcl. "Block 0 extracted" marks a figure of the first
  release, whose kit cells were the kit's plain netlists with no junction areas or wiring.

## Runs

| run | what it gave |
|---|---|
| `.ci/run` of commit 4e3a89d, 2026-12-26, clean clone | the setup and hold rows (setup_pins, setup_applied, hold_pins, hold_applied) at every corner; every other figure equal to 12b602c's |
| `.ci/run` of commit 12b602c, 2026-12-26, clean clone | access, clk to sae, sae to dout, split, write, sae margin, read SNM, slice and column write, offset sigma over 30 samples, power and standby, the model's table, the replica column's split, timing and area, at every corner listed, and the read and access plots |
| the setup and hold decks at the points of `make setup-pins` and `make hold-pins` on commit f5a2f78, and `signoff sim signoff/drusram.toml setup --corner ss_cold` and the same for hold on that commit | setup and hold at the pins at five corners, the latch gate's closing, and 0.25 ns of setup and 0.13 ns of hold failing at ss_cold |
| `make clock-phases` on commit 94afed1 | minimum clock high and low at five corners |
| `make offset-mismatch` on commit fb6daa9 (kit cells as their plain netlists) | the schematic amplifier's offset over 300 samples on the floating deck |
| `make replica-mismatch` on commit f3b8db9 (kit cells as their plain netlists) | the drawn replica's split under mismatch at ss_cold and ff_hot |
| `signoff run signoff/colslice.toml` on the layout of commit c4d9af7 | areas, DRC and LVS of the drawn cells |
| slice_offset on the extracted slice, commits f4134df and 46765dd | the drawn amplifier's offset with no mismatch |
| `make slice-offset-mismatch` on the layout of commit c4d9af7 (kit cells as their plain netlists) | the drawn amplifier's offset over 300 samples |
| `make standby-breakdown` on commit ced3369 (kit cells as their plain netlists) | standby by group of cells |
| the first release's timing bench, commit 656d634 (kit cells as their plain netlists) | sae to dout before the pfets went to l = 0.2 um |
| `make snm-mismatch` on commit df959c9 | read SNM of the dense cell under mismatch |
| `make regfile` and the flow bench, 2026-12-25 | register file and control logic areas, register file power |

drusram has not been run with `--release` on the dense array, since it ends OPEN on the rows of
signoff/pending. `signoff run signoff/colslice.toml --release` on commit 85e94a8 ended SIGNOFF
PASS. The plots are drawn by `make plot` with gnuplot (scripts/plot_read.tcl, plot_butterfly.tcl,
plot_histogram.tcl and plot_access.tcl) and KLayout (scripts/plot_layout.py).
