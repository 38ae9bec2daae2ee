# Design failures

Each entry is a failure met while building the macro: what failed, its cause and its fix.
Every figure is from the schematic, except in the drawn slice's entries. In the block entries a
figure comes from that block's own bench (snm, column, wordline, senseamp or sa_offset) run with
`signoff sim` at the corner named, while the block was being sized on 2026-12-24, so it
describes the sizing of its day and not the committed circuit. The leakage figures of a single
cell, of the decoder and of the word line drivers come from scratch operating-point decks that
are not in the tree. The run-time entries name their own runs.

## Bitcell

- **Cell leakage at ff_hot.** The first cell, with a 0.42/0.15 pull-up, leaked about 3.7 nA at
  ff_hot against a budget of about 1 nA a cell. The off pfet dominates, because the kit's
  pfet_01v8 at l=0.15 leaks tens of nA per um at ff and 85 C. The pull-up is now 0.42/0.25,
  which leaks about 47 pA and cost read SNM little (311 to 291 mV at nfast_hot).
- **SNM lobe search.** The first snm bench anchored each lobe on the middle crossing of the
  butterfly. A weak cell crosses five times, with a small inverted eye in the middle, and the
  bench read 0 mV. Each lobe is now the largest gap on its own side of the diagonal, and both
  curves must swing at least half of vdd and change sign at both tails, or no figure is printed.
- **Planted ratio fault not caught.** A cell with its pull-down as narrow as the access device
  (ratio 1) still reads 180 mV at nfast_hot and more elsewhere, so the plan's fault would not
  fail read_snm. Swapped widths (access 0.84, pull-down 0.42) read 68 mV. The fault is not
  built yet and needs another slip.

## Dense bitcell and block 1 column

The cell entries come from Magic's full DRC of scripts/layout/bitcell.tcl, alone and in a 4 by 4
mirrored array, and the column entries from `signoff run signoff/colslice.toml` while the
column was drawn on 2026-12-25.

- **Poly contact against the far pull-up.** Each inverter's gate contact sits beside the other
  storage node, between the rotated pull-up's diffusion and the rotated access gate. Poly
  contact to p-diffusion (0.235 um), the contact, its poly enclosure and poly spacing (0.21 um)
  need 0.695 um there, and the first cell gave 0.65. The pull-up diffusion moved 0.045 um
  away from the access device, and the cell grew from 4.06 to 4.15 um.
- **Narrow pull-up refused.** A 0.36 um pull-up would have saved 0.12 um of width, but logic
  rules set the narrowest transistor at 0.42 um (difftap.2), so the pull-up stays 0.42/0.25.
- **Local interconnect notch.** The node's drop to the far gate contact left a 0.105 um notch
  against its own bar, which li.3 counts as spacing. The drop is now one solid pad.
- **Via 1 drawn at the cut size.** Magic draws via 1 as the cut with its enclosure (0.26 um),
  and metal 2 must pass it by 0.03 um along the strip. The bitline strips are 0.26 um wide
  and run 0.16 um past the cell's edges onto the mirrored row.
- **Word lines shorted to vdd in LVS.** Each word line label of the column sat over metal 1
  that exists only inside the bitcell, so Magic moved it to the metal 2 vdd strip below. A
  metal 1 pin is now painted in the column cell under each label.
- **Generated n-wells.** The kit's generator gives every pfet its own well, 0.31 to 0.5 um
  past the diffusion, which left notches and slivers in the precharge and came within 0.34 um
  of the mux's nfets. The generated wells are erased and one well is drawn over the
  periphery's pfets, and the cell rows start above it.

## Dense column slice

The entries come from `signoff run signoff/colslice.toml` and the slice_offset bench on the
extracted dense slice (no mismatch, tt) while the slice was redrawn at the 4.15 um pitch on
2026-12-25 (commits f14537f and 47809c6).

- **sae over one latch node.** The first dense amplifier ran sae in metal 2 straight over
  latch_left's local interconnect, and the extracted slice read 64 mV of fixed offset. sae now
  comes down both edges of the slice to the centre line, which gave 13 mV.
- **Tail track on one side.** The tail's metal 2 track ran beside the dl drain only, and the
  fixed offset was 13 mV and then 8.3 mV as the track moved. The tail now runs between the two
  drains and leaves by mirrored exits across both data line connectors, which gave 6.15 mV
  (+6.18 mV after a 0 and +6.13 mV after a 1, so the drain equaliser holds the history to
  0.05 mV).
- **Drains unequal in one strip.** After the amplifier was resized, the A B B A strip read
  6.23 mV after a 0 and 6.18 mV after a 1. In its extraction drain_left carried about 0.47 fF
  more than drain_right: 4 um more junction sidewall (about 0.15 fF), because the dl drains
  were the strip's ends, 0.25 fF more to vss beside the end dummies, and about 0.06 fF more to
  the data lines. Scratch copies of the netlist put the sensitivity at about 17.5 mV a fF on a
  drain. The pair is now two mirrored strips (A T B and B T A) with every drain at a strip end,
  and the slice reads 1.68 mV after either value (commit 46765dd). The 0.14 fF that drain_left
  still carries more, mostly to vss and the data line connectors at the slice's edges,
  accounts for it.
- **Contacts off the grid.** Junction spans of 0.335 um centred some contacts off the 5 nm grid,
  so Magic drew local interconnect 0.165 um wide (li.1, li.6) and LVS saw the two fingers of a
  buffer pfet as two devices. The spans are 0.34 um (p) and 0.36 to 0.365 um (n).
- **Four-finger output pfet.** Its first drawing failed LVS, because the outer gates did not
  reach the poly bar and the supply columns had no contact at the rail.
- **Pair exits shorted in block0.** With the drains leaving at the new tail contacts, block0's
  metal 2 stubs that take the data lines up to their tracks shorted them to dl7, dlb6 and dlb7.
  The drains now leave straight above the latch's sources.
- **No via 3 cut.** The first block0 joined no data line to its metal 4 track, because the via3
  procedure of common.tcl draws the cut at 0.28 um and Magic cuts via 3 only where the drawn square is
  0.32 um or more. colslice.tcl draws its own 0.32 um via 3 for the tracks.
- **Offset on floating data lines.** The locked offset row's deck drove dl and dlb through
  1 kohm. Loaded as in the array instead (lines precharged and floating through the mux from a
  bitline, presets of both signs), the first dense amplifier's sigma over the row's 30 samples
  at tt is 17.2 mV against the 12 mV limit, on the schematic (2026-12-25). The resized
  amplifier on the old deck gave 17.6 mV with the drain equaliser and 9.8 mV without it, while
  on floating lines it gives 17.4 mV without it. Only the old deck with no equaliser, the first
  release's case, comes under 12 mV. A longer equaliser (0.42/1.0, 16.1 mV; 0.42/2.0, 15.2 mV) and wider latch pfets
  (4/0.15, 15.8 mV) did not reach 12 mV. The row stays open, see signoff/pending.

## Row decoder and word line driver

- **Decoder leakage.** With every pfet at l=0.15, the decoder drew 1.46 uA and the 32 word line
  drivers 3.1 uA at ff_hot with bs low, against a 500 nA stretch target for the whole macro.
  Every pfet there is now l=0.2, which leaks about 0.1 nA each for about 22% less drive.
- **Word line fall after the longer pfets.** The local word line then fell in 0.276 ns at ss_cold,
  over the 0.25 ns target, because the bs pfet of the NAND2 was too weak to pull its output up.
  It was widened from 0.64 to 1.0 um, and the fall is 0.197 ns.
- **Glitch on a global row select.** On a 0 to 15 address step, row 3 glitched to 450 mV at tt
  with the first sizing, because the complement path is one inverter deeper. With the l=0.2
  pfets the glitch is 13 to 213 mV. It is harmless, because the decoder settles while bs is low.

## Sense amplifier and write driver

- **Offset that followed the last decision.** With the NAND set-reset latch on the latch nodes,
  the amplifier showed about 30 mV of offset with no mismatch, and its sign followed the
  previous decision, because a NAND input's capacitance depends on its state. Two equal
  inverter stages now sit between the latch nodes and the NAND latch.
- **Offset sigma of 28 mV.** With latch nfets of 1/0.15, their mismatch reached the input almost
  undivided, because the pair's drains fall within tens of picoseconds. The latch nfets are now
  3/0.5.
- **Precharged pair drains.** Precharging the pair's drains to vdd let the latch nfets' mismatch
  through (15.7 mV sigma against 11.8 mV without), so only the latch nodes are precharged.
- **Dead ends.** A wider short pair (8/0.15) raised the offset to 26 mV. A current-limited tail
  (0.42/0.5) took 1.16 ns and its offset search failed. A 4/0.15 tail stopped dout following the
  firings at ss_cold, for a reason not found. The tail is 2/0.15.
- **Latch stuck at ss_cold.** With latch pfets of 2/0.3, both latch nodes sat near 0.6 V for
  over 8 ns near the offset at ss_cold, and no sample gave a figure. Vtn plus |Vtp| is close to
  vdd there and only subthreshold regeneration was left. The latch pfets are 2/0.15.
- **Search near the threshold.** Trials close to the offset did not resolve in 1.8 ns, so each
  test firing in the offset bench now lasts 8 ns.
- **Offset search too narrow for a badly matched pair.** With bounds of 100 mV either side and
  a 200 mV preset firing, 11 of 30 samples of a minimum-size pair gave no figure (nine out of
  range, two broke the preset), because such a pair has about 107 mV of offset sigma. The search
  now spans 400 mV either side with a 600 mV preset and two more halvings, which keeps the
  0.05 mV step. The clean amplifier's offset moved by 0.1 to 1.5 mV a sample with it, because
  the pair's drains are not precharged and remember how hard the previous firing was (300
  samples at tt, schematic: sigma 8.64 mV before, 8.75 mV after).
- **Slow write from a weak wen.** With wen on a buf_2 and eight drivers, the cell flipped
  1.29 ns after the word line at ss_cold, and wider pull-downs made it worse by loading wen.
  wen is driven by an and4_4, and the flip is 0.62 ns with 2 um pull-downs.

## Drawn slice

Every entry comes from `signoff run signoff/colslice.toml` or `signoff extract` while the slice
was drawn on 2026-12-25.

- **Devices drawn at the origin.** The kit's device generator resets the box to the origin, so
  every device landed at (0, 0). Each device is now drawn in a cell of its own, placed by its
  gate centre and flattened in place.
- **Stale cells repainted.** A bitcell saved by an earlier run was loaded and drawn over, which
  gave false DRC errors. The script now empties every cell it loads.
- **Dummies counted as devices.** LVS found two extra devices, because a dummy is dropped only
  when its drain, gate and source are one net, and the dummy gates were on vss. Each dummy's
  gate was then tied to the drain it stands on, which LVS accepts but which counted the drain
  diffusion twice (below). The dummies are now poly gates on vss.
- **N-well gaps at the seams.** block0 failed nwell.2a at every one of its seven seams. The
  generator's own n-well around the mux pfets' gate contacts reached below the drawn well and
  left 0.9 um gaps across the seams. The drawn well now covers it.
- **Mirrored rows too close.** Neighbouring cells' p-taps were 0.19 um apart and their local
  interconnect 0.08 um apart. Both were moved to the cell edge, where they merge with the
  mirrored neighbour.
- **Well too near cell 0.** The precharge n-well came within 0.1 um of cell 0's p-tap
  (diff/tap.11). The precharge rail and well were moved down.

The offset entries below come from the extracted slice, with the bench slice_offset of
signoff/colslice.toml (`signoff sim signoff/colslice.toml slice_offset --corner tt`, no
mismatch) on 2026-12-25. The sensitivities come from scratch copies of that run's netlist with
one capacitor added or removed, which are not in the tree.

- **Offset that follows the last decision, drawn.** The first drawn amplifier (commit 203162c)
  read -3.93 mV against the 2 mV budget, and -0.07 mV on the schematic. In a scratch copy of the
  deck whose preset firing reads 1 instead of 0, the same slice read +3.39 mV, so about 3.7 mV
  followed the previous decision and only -0.27 mV was fixed. Only the latch nodes are precharged, and in the 3.9 ns
  that sae is low the pair's drains recharge through the latch nfets, the one pulled down last
  still behind. The extracted drain and latch wiring slows that recharge. With the fixes below
  the slice reads -1.98 mV, of which 1.98 mV follows the decision and 0.00 mV is fixed.
- **Drain diffusion counted twice.** The strip's dummies had gate, drain and source on the drain
  they stood on. Magic's ext2spice then gave one dummy terminal the whole node's diffusion
  (3.19 um2 and 24.9 um) on top of each device's own share, so each drain carried 5.5 um2 of
  junction against 3.2 um2 drawn. Without the dummies the netlist read -2.71 mV. The dummies are
  now poly gates on vss.
- **Capacitance on one side only.** A latch node's capacitance to a quiet net (a supply or a data
  line) moved the offset by about 50 mV/fF, to sae by about 220 mV/fF and to the tail by about
  -30 mV/fF, and a drain's to a quiet net by about 14 mV/fF. In the strip the sae stack and the
  tail gate sat off the centre line, and latch_right saw 0.010 fF more of sae than latch_left.
  The pair is now a cross-coupled quad that mirrors onto itself with dl and dlb exchanged, and sae
  and the tail run on the centre line.
- **Crossings.** The data lines, the drains and the latch nodes must each cross the centre line.
  With the data line crossing beside the latch crossing, dl coupled 0.274 fF to latch_left and
  dlb 0.070 fF to latch_right, and the slice read +2.61 mV. The data lines now cross above the
  pair. The net that bridges a crossing in metal 2 carried 0.05 to 0.08 fF more than its
  partner, worth about 3 mV at the latch, so each partner now carries the same via pads. The
  latch crossing is twisted, and the drain columns all reach equally far into the gap between the
  strips, which brought the fixed part from +0.56 to 0.00 mV.
- **Coupling between the halves.** Once the two sides matched, the decision memory rose most with
  coupling from one half to the other: drain to drain about 1.4 mV/fF, drain to the far latch
  node about 1 mV/fF, latch node to latch node about 0.65 mV/fF, against 0.1 to 0.5 mV/fF to a
  quiet net. The latch nfets are now two fingers on a shared source, which halves the source
  diffusion on each drain, and the gap between the strips is 0.5 um taller. What remains (latch
  to latch 0.76 fF, drain to drain 0.31 fF) is mostly the generator's contact columns beside the
  gate poly and the drain crossing itself.

## Control logic and netlist

- **Far block's split at ss_cold after extraction.** With block 0 extracted and block 1 given the
  same word line, bitline and control wire, a read of block 1 at ss_cold split only 9.5 mV at
  sae, with the word line reaching 90% 0.04 ns before sae (timing bench on the extracted block 0,
  2026-12-25). Two causes added up. bs rose 0.54 ns after pre_n, because an and4 stack sat between
  them, and the data line of block 1 now carries block 0's extracted tracks (16.7 fF). bs is now
  an and2 of pre_n and a select armed from ck, cs and a0 ahead of pre_n, which gave 104 mV and a
  0.145 ns margin. A dlygate4sd1 after the three dlygate4sd3 stages then gave 252 mV and
  0.33 ns at ss_cold, and 401 mV and 0.25 ns at ss with 1.98 V, for 0.13 ns more access at
  nfast_hot (2.88 ns).
- **Hierarchy lost in synthesis.** read_slang elaborated ctrl_edges into sram_ctrl, so the kept
  module was gone. It now runs with --keep-hierarchy, and the module survives as a subcircuit.
- **Input latches mapped to isolation latches.** dfflibmap chose sky130_fd_sc_hd__lpflow_inputisolatch_1
  for the input latches. lpflow cells are now excluded, and the latches are dlxtp_1.
- **Netlist typed out with one module.** The SPICE netlister matched modules with a lazy regular
  expression, which Tcl made greedy because the first quantifier was greedy, so sram_ctrl's
  instances landed in ctrl_edges and ngspice found no sram_ctrl. Modules are now split on
  endmodule.

## Kit cells and pin timing

The entries come from `signoff sim` runs of the timing, model, setup and clock_phases benches on
the circuit of commit 94afed1 (2026-12-26), both blocks and the kit cells extracted, unless
they name another run.

- **Kit cells simulated without their layout.** Every bench took the sky130_fd_sc_hd cells of
  the control (input latches, ordering gates and the sense enable chain) and the benches'
  buffers and flip-flop loads from the kit's plain SPICE, which the control netlister copied in.
  That netlist has no junction areas and none of the cells' wiring. Extracted from the kit's
  layout by Magic, the cells are about half again slower, as the kit's Liberty is: at tt clk to
  sae went from 1.682 to 2.500 ns and access from 2.11 to 2.93 ns (the plain figures from the
  `.ci/run` of commit d4280ba). The model bench fitted its
  delays and made its transistor read on the same plain cells, so model and read agreed within
  0.8% while both were short. Against the model bench's transistor read on the extracted cells
  (2.941, 3.328, 2.124, 3.947 and 3.608 ns at tt, ss_cold, ff_hot, nfast_hot and nslow_cold),
  the model with the parameters documented for commit e9d059c (2.113, 2.388, 1.580, 2.828 and
  2.537 ns) was 28.2, 28.2, 25.6, 28.4 and 29.7% short. signoff now extracts every kit cell
  from the kit's layout in both configurations, the control netlister no longer copies the
  plain cells, and the model bench refits every parameter on that view (0.17 to 0.49% at the
  five corners). The circuit is unchanged. The stretch access row of 3.0 ns is now missed at
  nfast_hot (3.93 ns), nslow_cold (3.60 ns) and ss_cold (3.32 ns), and the locked 4.0 ns row
  is met with 0.07 ns to spare at nfast_hot.
- **Model block run too short.** On the extracted cells pre_n falls 2.75 ns after clk's fall at
  ss_cold, through the precharge loop of ctrl_edges (nor4_1 into nand2_8): 0.82 ns to bs
  falling and 1.93 ns on to pre_n, as the model bench now prints them (commit 9accde9). That
  was after the model bench's block run had stopped, so the bench gave no figure there. The
  run now lasts 9.5 ns after the edge.
- **Setup taken at the sources, at one corner.** The datasheet's 0.14 ns setup came from the
  first release's sweep at ss_cold only, which moved the inputs at their sources and took out
  buffer delays measured in another run. With every input valid only from its setup before the
  clk pin's edge and carrying its complement outside, so that cs rises after a deselected
  cycle, setups of 0.057 to 0.137 ns at the pins gave 32 bit errors at ss_cold, and 0.18 ns
  (longest input) still gave 8. The setup bench now measures each input's setup at the pins in
  the same run. Its longest passing setup is 0.232 ns at ss_cold and 0.199 ns at nfast_hot, so
  the datasheet and the model's pin checks carry 0.25 ns at every corner, and the rows
  setup_pins and setup_applied hold it in CI.
- **Clock high and low.** With the extracted kit cells, sae comes 3.38 ns after clk at nfast_hot,
  and a 3.0 ns high phase gave 28 bit errors there, and pre_n falls 2.75 ns after clk's fall at
  ss_cold, and a 3.5 ns low phase gave 30 bit errors there, because the input latches reopen
  only after pre_n falls. The minimums from `make clock-phases` are now 3.5 ns high at
  nfast_hot and 4.0 ns low at ss_cold, against 2.5 and 3.0 ns with the plain netlists.
- **Setup and hold on one clk edge.** The setup of 0.25 ns was measured with the harness's
  buf_2 clock alone, the slowest clk edge of the benches, and the hold of 0.13 ns came from
  the first release's sweep on the plain kit netlists. The input latches close when latch_open
  falls, which lags the clk pin's 50% crossing more on a slow edge: at ss_cold 0.081 ns with a
  clkbuf_4 alone on the clk pin (rising in 0.136 ns) and 0.149 ns with the harness's buf_2
  (0.463 ns), in runs of the two decks at a 20 ps step on commit f5a2f78. A fast edge therefore needs more setup and a slow one more hold. With the setup
  bench's clk pin on a clkbuf_4 alone, 0.249 ns of setup at the pins gave 32 bit errors at
  ss_cold, and with the hold bench on the harness's clock 0.125 ns of hold gave 32 bit errors
  there (`signoff sim signoff/drusram.toml setup --corner ss_cold`, and hold, on commit
  f5a2f78, the rows' defaults of that commit). The setup bench now runs on the fast edge and a
  hold bench on the slow one, each at every corner. Their brackets give 0.301 ns of setup and
  0.163 ns of hold passing at ss_cold, with 0.282 ns (17 bit errors) and 0.138 ns (15) failing,
  so the datasheet and the model carry 0.35 ns and 0.20 ns, for a clk pin rising between the
  two edges. The setup deck's 100 ps step proved pessimistic on the fast edge: at ss_cold a
  20 ps step passed 0.279 ns of setup where it failed 0.282 ns. The rows keep 100 ps, and the
  datasheet's clk rise figures come from 20 ps runs. The circuit is unchanged.

## Benches

- **Crossing figures missing from values.csv.** signoff writes only the figures that a row reads,
  so the sense enable margin and the block benches' figures were absent from the crossing runs.
  They are now stretch rows, which gate nothing.
- **Bitcell bench refused at the wire crossings.** The snm deck never uses `{wire}`, and signoff
  refuses a condition that a deck ignores, so the two wire crossings leave it out.
- **A late address bit hid itself.** In the first draft of the setup and hold pattern, a late
  address bit wrote and read the same wrong word and passed. The pattern's model test found it
  before any run. Words 21 and 10 are now also read after a one-bit address change, and the last
  read is followed by an idle cycle on the same address.
- **A read turned write could go unseen.** When a read's din equals the stored data, a read that
  becomes a write changes nothing. Reads now carry the complement of the data they must return.

- **Stray figures.** A meas in a .control block prints `name = value`, which the sign-off takes
  as a figure. Intermediate measures are now sent to /dev/null or named so that no row reads them.
- **Measure levels from an unsaved node.** The word line bench took half the supply from v(vdd),
  which was not saved, and every measure failed. The guard printed a message and no stale figure,
  and v(vdd) is now saved.
- **Node names in wrdata.** ngspice heads a node's column with its bare name, not v(name), and
  the timing script found no v(clk). The waveform reader now also looks a node up by its bare
  name.

## Model, logic bench and flow

- **Schematic amplifier in the model's block run.** The first model bench fitted the sense and
  output delays on the schematic sense_amp, and the model's access came out 94 ps early at tt
  (4.3% against the short transistor read), because the schematic has no drawn wiring. The
  block run now cuts the eight amplifiers out of block0's extraction, and the error at tt is
  0.2%.
- **Slow operating point in the model's block run.** Without a shunt the block deck's
  operating point fell back to gmin and source stepping and took about 50 s. The deck sets
  `.option rshunt=1e12`, and the whole bench takes 34 to 43 s of CPU a corner.
- **Zero-delay cells in the logic bench.** With the kit's functional models sae rose at the
  same instant as bs, before the model's word line had opened, so every read returned X, and
  pre_n fell together with bs, so the model flagged every selected cycle. The logic bench runs
  the kit's timing models with an SDF that OpenSTA writes from the tt Liberty and the control
  outputs' loads.
- **Missed short bs pulse in the array model.** drusram_array waited out the word line delay
  inside the process that watched bs, so a bs pulse shorter than that delay left the word line
  open. bs now reaches the word line through a transport delay, and such a pulse opens and
  closes it.
- **Delay cells stripped by the stock flow.** Without dont_touch the flow removed u_ck, u_ck_n,
  the three dlygate4sd3 cells and u_trim, as the review's O2/L2 case foresaw. Every cell of
  u_edges and every net on its pins is now dont_touch, and the fault `flow_untouched` keeps the
  case.
- **Clock tree stopped at a kept cell.** Clock tree synthesis stopped with ODB-0370, because it
  tried to buffer in front of the dont_touch inverter u_ck_n. The tree builder now skips the
  nets of u_edges.
- **Hold repair on every input.** STA closed the input latches through pre_n, which rises after
  clk, and hold repair added 0.38 ns of delay cells at the fast corner and 1.2 ns at the slow
  one. The latches close from clk through u_open before pre_n rises, so the arc from pre_n
  through u_open is cut in the SDC, and hold is met with no added cell.

## Run time

- **Set-up and cycle cost of a whole-macro run.** The power deck cut to its 21 clock cycles (20
  accesses and one idle) was run at tt with ngspice's rusage while four other simulations shared
  the 8 cores. Set-up took 285 s (224 s of subcircuit and parameter expansion, 61 s of parsing)
  and the transient 170 s of CPU for 2,922 time points, which is about 8 s a cycle and 58 ms a
  point. The full MATS++ march at tt, with a 100 ps step limit, then took 26.4 minutes, near the
  30-minute limit of a sign-off run. The march's step limit is now 250 ps, which is enough to
  check data and leaves timing to the timing bench's 20 ps.
- **Whole CI run.** `.ci/run` on a clean clone of commit db5831b took 28.4 minutes on the 8-core
  machine with `signoff run -j 6` (2026-12-24), within the 45-minute budget. March C- over both
  backgrounds at tt took 70 minutes on its own, so it stays a make target.
- **Set-up figure from a plain run.** The 224 s of expansion above came from a plain ngspice run.
  signoff's own start-up file sets ng_nomodcheck, and with it the timing deck at tt took 7.2 s
  of subcircuit and parameter expansion and 2.7 s of parsing (rusage, 2026-12-25), so set-up is
  no lever. The transient is the cost.
- **Extracted march at tt.** With block0's extraction in place of its schematic, MATS++ at tt
  took 1,317 s of CPU for 17,071 points (77 ms a point) against 1,100 s for 17,132 points on the
  schematic, with 0 bit errors in both (`signoff sim signoff/drusram.toml march --corner tt`,
  2026-12-25).
- **Step limits that did not pay.** A 500 ps step limit on the extracted march at tt cut the
  points to 15,372 but took 1,477 s of CPU, because the longer steps need more Newton iterations.
  A 50 ps limit on the timing bench halved its CPU but moved access at tt from 2.168 to
  2.225 ns, so it stays at 20 ps. A 250 ps limit on the power bench moved power by 0.2% and
  saved little. All three limits are unchanged.
- **CI over its CPU budget.** `.ci/run` on a clean clone of commit b298a9f took 28.3 minutes and
  180.6 core-minutes (user and system), just over the 180 core-minute budget. The timing bench's
  closing idle cycle was dropped, and the block benches' stretch rows run at tt only in CI.
- **CI over both budgets with the model, logic and flow.** `.ci/run` on a clean clone of commit
  9040613 took 31.6 minutes and 191.1 core-minutes, with nothing else running. The model bench
  added about 3 core-minutes and the flow and its fault about 2, and the marches ran slower than
  in earlier runs (1,480 to 1,762 s a corner, the slowest at nslow_cold setting the wall time).
  Gear integration took 292 s of CPU against 331 s for the trapezoidal rule on the timing bench
  at tt and moved access from 2.154 to 2.168 ns, but in the `.ci/run` of commit c02839e every
  march corner ran past signoff's 30-minute limit and gave no figure, so the macro's benches
  stay on the trapezoidal rule. The slice bench's step went from 5 ps to 20 ps, which took 42 s
  against 113 s at ss_cold and gave the same slice_write (0.46504 against 0.465 ns).
- **Device bypass on the march, and huge pages.** Two changes that leave the march's pattern,
  corners and step alone. ngspice's device bypass (`.option bypass=1`, off by default) lets a
  transistor whose terminal voltages and currents moved less than the Newton tolerances keep
  its last evaluation. `signoff sim signoff/drusram.toml march --corner tt` took 1,067 s of CPU
  with it against 1,305 s without (18% less), both 0 bit errors, with four runs sharing the
  machine (2026-12-25; every run in this entry is the whole macro with block 0 extracted). On the timing bench it cut 17% of the CPU but moved access by 0.1 ps
  at tt, 1.4 ps at ss_cold and 1.0 ps at nfast_hot, split at ss_cold by 0.33 mV and one margin
  by 2.2 ps; on the power bench at ff_hot it moved leakage from 1,784 to 1,791 nA. Those two
  benches print the datasheet's figures, so only the march bypasses. Separately, glibc's
  malloc on transparent huge pages (GLIBC_TUNABLES=glibc.malloc.hugetlb=1, set by the
  Makefile) took a plain ngspice run of signoff's march deck at tt, cut to 20 cycles, from
  138.4 to 125.2 s of analysis with the same 1,952 time points and 10,123 iterations, two runs
  side by side; on the timing bench at tt, with bypass as well, it gave 220 s of CPU against
  282 s for neither.
  With both, `.ci/run` on a clean clone of commit bf63007 took 22.0 minutes and 125.6
  core-minutes against 31.2 and 182.1 for commit db3d3fe, with every figure equal to the
  README's results table (run of commit 9040613): a march corner took 15.3 to 17.1 minutes with seven runs sharing the machine, against 25 to 31.
- **Block 1 extracted.** Before block 1's extraction went into every whole-macro bench, signoff's
  march deck at tt was cut to 20 cycles and run in plain ngspice with huge pages and device
  bypass, both blocks extracted, with seven other simulations sharing the 8 cores (2026-12-25,
  commit 4f1f35d). The transient took 98.3 s of CPU for 1,998 time points (49 ms a point), and
  the run peaked at 3.04 GB resident against about 2.4 GB with block 0 alone. The march's
  45-minute limit stays, since a full corner is about ten times the cut run's transient, and
  CI kept one signoff job for every 3 GB of memory (seven on this machine). Measured again
  on 2026-12-26 (the same cut march, plain ngspice, with and without huge pages) the peak was
  2.39 GB, so from commit 8a17af5 CI gives each job 2.5 GB (eight here). The earlier 3.04 GB
  was not traced.
- **Offset deck on floating lines.** The deck that loads the amplifier as in the array took
  about 57 s of CPU a sample (`signoff sim` of two samples at tt, schematic amplifier; 30 samples in the row, and 30 more for the small_pair fault,
  which signoff runs one after another on one core, about 26 minutes of wall time). Each of
  its 22 trials re-read the circuit (alterparam and reset, 0.4 s) and started from a failed
  direct operating point (0.3 s) before 1.9 s of transient, and the bisection from 100 mV
  either side to 0.1 mV needed 13 trials after a 0 and 9 after a 1. The deck now sets each
  trial's split by altering the levels of four sources, starts the operating point at gmin
  stepping (`noopiter`), runs 7.3 ns in place of 9 ns with the same 4.0 ns of sae low before
  the tested read, and places its trials by the latch's time to resolve, which follows
  t0 - tau ln(d) with tau near 55 ps from 0.1 to 70 mV either side of the offset. The bracket
  still closes on the decisions alone, to 0.5 mV of measured split. Six trials a sample
  remain, about 12 s of CPU, and the figures of four samples moved by at most 0.2 mV
  (`signoff sim signoff/drusram.toml sa_offset --corner tt --samples 4`, schematic amplifier,
  2026-12-26). The maximum step stays 20 ps: on the earlier deck, three samples at 50 ps and
  100 ps moved by up to 1.2 mV and 0.6 mV against 10 ps and 5 ps runs, which agreed with 20 ps
  within 0.1 mV (plain ngspice on signoff's sample decks, schematic amplifier).
- **Timing bench step.** The timing bench's maximum step is its 20 ps print step, which sets
  most of its 6,468 time points. With a 50 ps maximum step, access at tt moved from 2.1127 to
  2.1736 ns, sae to dout by 12 to 15 ps and the split at ss_cold by 13 mV (`signoff sim ... timing --corner tt,ss_cold`,
  2026-12-26), so the datasheet's bench keeps 20 ps.

## Replica column

- **Schematic view overstated the split.** With `--schematic` the replica bench read 490 to
  715 mV at bit 7, over 600 mV at tt, ff_hot and nfast_hot, because block 0's schematic holds
  no wire (LVS refuses capacitors) while the replica's data line load stands for its wire.
  Until the replica was drawn, the bench ran the replica's schematic beside block 0's
  extraction (`layout = ""` on the replica cell), where k = 4 gave 261 to 322 mV over the five
  corners and six crossings, and 30 mismatch samples at ss_cold and ff_hot stayed within 210
  to 373 mV.
- **Drawn replica slower than its schematic.** On the extracted replica the detector tripped
  0.19 ns after the word line at tt against 0.04 ns on the schematic, and the split at bit 7
  rose to 499 to 726 mV at k = 4. The drawing adds wire to the replica word line (10.7 fF,
  a 38 um run in metal 2 from the driver under the column), the replica line (8.7 fF) and its
  data line (2.5 fF); which of them costs most was not separated. More replica cells shorten
  the trip: k = 6 gave 419 to 614 mV and k = 7 404 to 586 mV (`signoff sim
  signoff/colslice.toml replica`, five corners), so k is 7. The path from the trip to sae
  (0.15 to 0.32 ns) now sets most of the split, so a larger k gains little.
- **Fault runs voided.** With the detector on a line that never falls, signoff voided each run
  ("the measure sae_one found nothing, and other figures rest on it") instead of taking the
  missing figure. The bench lists its sae and trip measures under may_fail, and its own checks
  print no split when sae or the detector does not rise.
- **Area.** The first drawing, with every load a device of its own and block 1's mux copy
  drawn, took 219.15 um2 against 150 um2. One dummy gate device in place of eight, one MOS
  capacitor for the amplifier's input, the write driver's drain, the wire and block 1's mux
  (35.98 fF against 36.01 fF for the old loads, falling from 1.8 to 1.5 V at tt), and folded
  pull-ups brought it to 168.89 um2. The column part alone is 116.84 um2.
- **Layout rules met on the way.** The column drawing erased the n-well of block 1's mux copy
  drawn before it (fixed by drawing the column first). Contact stubs from the rows above and
  below met under the rails (a bar of local interconnect with fixed cuts under each rail). A
  gate contact needs 0.235 um from p-diffusion, not 0.19 um (licon.9 with psdm.5a). A folded
  word line inverter with rwl on the middle contact halved rwl's junction (rwl now on both
  outer contacts).
