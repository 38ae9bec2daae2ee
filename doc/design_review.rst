Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults they could show. The table keeps each
finding with its failing case, its severity, what was done about it and the run that covers it.
A second round of cases, found later by reading the plan and the specification, follows it,
and a third round on corners, mismatch and the drawn slice is at the end.
Where the covering part is not built yet, the table names its key in ``signoff/pending``.

Findings of the first round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1, L1
     - Only addr[0] was latched. An address launched 0.4 ns after the edge moved the global row
       select while bs was high, so a write landed in two words and a read saw two cells.
     - serious
     - sram_ctrl latches cs, we, addr[4:0] and din. The row decoder reads the latched address.
     - The timing and march benches launch every input 0.3 ns after the rising edge, through
       kit buffers.
   * - O2, L2
     - The edge order was only gate delay, which synthesis and the flow remove. Without the
       chain, sae fired before the word line reached 50% and about half the bits read wrong.
     - serious
     - The delay chain, the ordering gates and the output drivers are kit cells instantiated by
       name in the kept module ctrl_edges. pre_n is raised before bs and wen, and it falls only
       after bs, wen and sae are low, because the gates read the driven nets themselves.
     - The timing bench prints four order margins at every corner
       (``margin_pre_wl_ns``, ``margin_wl_sae_ns``, ``margin_wl_pre_ns``,
       ``margin_bs_open_ns``). The flow bench finds all 20 kept cells of ctrl_edges by name
       in the routed netlist (``flow.kept_cells``), and the fault ``flow_untouched`` (no
       dont_touch) loses six of them and stops the flow script.
   * - L3
     - Setup and hold run through the hand-written decoder, which static timing never sees.
       An address meeting only the latch's setup left the old row on beside the new one.
     - serious
     - A setup and hold sweep of addr against clk on transistors, carried into the model and
       the datasheet.
     - The rows ``setup_pins``, ``setup_applied``, ``hold_pins`` and ``hold_applied``:
       read-backs with every input valid for at most 0.35 ns before the edge of a clk pin on
       a clkbuf_4 alone, or at most 0.20 ns after the edge of the harness's buf_2 clock, give
       0 bit errors at every corner, and ``make setup-pins`` and ``make hold-pins`` bracket
       each corner (0.301 ns and 0.163 ns pass at ss_cold). The decoder's own settling is
       measured by its block bench (wordline). The model's pin checks carry 0.35 ns of setup
       and 0.20 ns of hold, and the logic bench's directed cases inside each window are
       flagged.
   * - B1
     - The skewed corners were inverted. The kit's sf section makes nfet_01v8 fast and
       pfet_01v8 slow, so the planned hard corners were the easy ones.
     - serious
     - Corners named by behaviour: nfast_hot (sf, 1.62 V, 85 C) for read stability and
       nslow_cold (fs, 1.62 V, -40 C) for write and split.
     - The snm and timing rows run at nfast_hot and nslow_cold with the other corners.
   * - L4, B2
     - March C- over two backgrounds would take 1 to 3.5 hours a corner, beyond CI.
     - serious
     - CI runs MATS++ (192 cycles) with the 0x55/0xAA checkerboard. March C- is
       ``make march-full``. Decks use KLU and save only what their measures need. Read and
       write figures share the timing bench, power and standby share the power bench.
     - The timed 20-cycle run at tt and the CI time, both in ``doc/failures.md`` under run time.
   * - B3, O4
     - A planted weak word line driver could not be caught, because sae comes from the clock
       and the model is fitted from the same faulty block.
     - serious
     - The circuit faults became a narrow bitcell pull-down and a minimum-size amplifier pair.
     - The faults ``bitcell_swapped`` (access and pull-down widths swapped, 68 mV at nfast_hot
       and 20 mV at ff_hot) on ``read_snm`` and ``small_pair`` (107 mV of offset sigma) on
       ``sa_offset``. The plan's ratio-1 cell still reads 180 mV at its worst corner on the
       schematic and is not caught, so it is a listed miss and not a planted fault.
   * - L5
     - The operating point leaves cells and set-reset latches at mid-rail. Standby read from
       it is milliamps, and a first read into a mid-rail dout mismeasures access.
     - serious
     - Every whole-macro bench writes the words it reads first. Standby is taken from a settled
       transient after written data. Every measured read flips dout.
     - The march, timing and power benches as written. The timing bench fails to give a
       figure when a measured read does not flip dout.
   * - O3
     - bs and wen could rise before pre_n, so the equaliser shorted the bitlines during the
       split and a write fought the pull-ups.
     - minor
     - bs and wen are gated by the driven pre_n.
     - ``margin_pre_wl_ns`` in the timing bench.
   * - O5, L6
     - Extraction of the slice loses the data line between the blocks and the far mux's
       junction, about 5 fF of some 30 fF.
     - minor
     - That wire stays an estimate in drusram.
     - The 5 fF data-line capacitors in drusram, beside block0's extracted tracks.
   * - B4
     - The standby budget had no support.
     - minor
     - A device-by-device budget. Off pfets at l=0.15 leak tens of nA per um at ff_hot, so the
       cell pull-ups are drawn at l=0.25 and the decoder's pfets at l=0.2.
     - ``power.standby_na`` at ff_hot, a stretch row that gates nothing.
   * - B5
     - The amplifier's input gate load was missing from the data line.
     - minor
     - Counted in the data line and in the model's bitline slew.
     - The amplifier's real input pair is in every whole-macro bench. The model bench measures
       it as part of the data line load (``model.dataline_ff``, 30.2 fF at tt).

Cases of the second round
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - Inputs reach the latches directly, while clk reaches their gate through a gate and a
       driver for 15 latches. The hold needed at the pins grows as gates slow down, so a hold
       taken at ff_hot alone understates it at ss_cold.
     - serious
     - The latch gate is closed by one NOR2 straight from the clk pin, which keeps that delay
       short. The setup and hold sweep must run at ss_cold as well as ff_hot, and the datasheet
       and model must carry the larger hold, or one figure for each corner.
     - ``latch_close_ns`` in the timing bench prints clk at 50% to the latch gate at 50% at
       every corner. The hold bench at the pins passes with 0.163 ns at ss_cold against
       0.072 ns at ff_hot, so the case holds. The model carries 0.20 ns at every corner
       (``model.hold_ns``).

Findings of the third round
---------------------------

One reviewer who had no part in the plan read the specification, the locked limits, the plan,
the netlists and benches, the kit's Magic files and signoff's help, and hunted what breaks when
the slice is drawn, extracted and put back, and when corners and mismatch are closed. Nothing
was simulated by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - signoff extracts once at nominal, and a corner's cap setting moves only the kit's passive
       models. Block 0's bitlines would stay nominal at the slow corners while block 1's
       estimate grows by 11%, and ff transistors could not meet heavy wires on the extraction.
     - serious
     - The slice brings bl and blb out as ports. drusram hangs max(wire - 1, 0) times the
       extracted bitline wire capacitance on each bitline of block 0, and block 1's bitline
       estimate is that same figure. The timing bench prints which block gave each worst
       figure.
     - The access, split and write rows at ss_cold, nfast_hot and nslow_cold on block 0's
       extraction (257 mV of split at ss_cold, from block 1, in the CI run of commit 64d8bc0),
       and the ff_hot crossing with wire = 1.11 on the extraction (``make crossings``, 1.62 ns
       and 1341 mV).
   * - S2
     - One slice is checked but eight are abutted. A word line that stops short of the slice
       edge, or an n-well drawn inside it, passes the slice's own DRC and LVS and breaks the row.
     - serious
     - The layout script places the slice eight times as block0, which is checked on its own
       and simulated in every whole-macro bench. The slice carries the data line tracks that
       cross block 0.
     - DRC (zero errors in the KLayout deck and Magic's full rules) and LVS of block0 in
       ``signoff/colslice.toml``, which failed nwell.2a at all seven seams in the first layout.
   * - S3
     - A drain imbalance of the ABBA strip is a fixed offset that LVS merges away and the sigma
       statistic removes, so the offset row never sees the drawn amplifier.
     - serious
     - Both drains get equal diffusion, and the pair mirrors onto itself. A bench on the
       extracted slice records the amplifier's offset with no mismatch against 2 mV.
     - The recorded runs of slice_offset on the extracted slice (README). On the first slice:
       -3.93 mV on the first ABBA strip, then -1.98 mV, almost all of it following the previous
       decision. On the dense slice with its drain equaliser: 6.2 mV on one A B B A strip, and
       1.68 mV after a 0 and after a 1 on two mirrored strips with every drain at a strip end.
   * - S4
     - A 30-sample sigma of 9.7 mV has a 95% upper bound of 12.4 mV, over the 12 mV limit, and
       the SNM's 3.5-sigma point was an extrapolation.
     - serious
     - The offset runs 300 samples. The SNM criterion, fixed before the run, is mean minus
       4 sigma above zero, recorded beside the smallest sample with the extrapolation stated.
     - ``make offset-mismatch`` (8.75 mV sigma over 300 samples at tt) and ``make snm-mismatch``
       (mean minus 4 sigma 203 mV at nfast_hot), recorded in the README.
   * - S5
     - The timing measurement named a cell node by its schematic path, which the extraction of
       block 0 renames, so access, split and write would go missing at every corner.
     - serious
     - The timing post script looks for the node under both names, and fails when the waveform
       holds neither or both.
     - The unit tests ``timing_schematic_names``, ``timing_extracted_names`` and
       ``timing_no_cell_name``.
   * - M1
     - One slice driven by a word line driver sized for eight flatters slice_write, because
       wen's load alone moved a write from 0.62 to 1.29 ns.
     - minor
     - The slice bench drives eight extracted slices.
     - ``slice_write`` in ``signoff/colslice.toml``.
   * - M2
     - The 10 fF estimates on the control lines stay while block 0's extraction carries their run
       across it, which delays sae and flatters the word line to sae margin.
     - minor
     - Only the part outside block 0 stays an estimate.
     - ``spice/drusram.spice`` and its generator. The extraction showed 15 to 19 fF across
       block 0 alone, more than the whole 10 fF estimate, so the lines that also cross block 1
       carry block 0's extracted figure for that run, and sae and wen keep only their route.
   * - M3
     - One crossing repeated a corner.
     - minor
     - Six distinct crossings, run on the whole-macro timing bench and each block bench.
     - ``make crossings``, recorded in the README.
   * - M4
     - A capacitance-only extraction cannot show the word line's poly resistance.
     - minor
     - Word lines run in metal and strap the poly gates.
     - The layout script.
   * - M5
     - Two plain devices in place of the fingers would merge and pass LVS.
     - minor
     - The planted case wires one finger of the pair to the other input.
     - The fault ``slice_pair`` on the LVS of colslice.
   * - M6
     - Extraction adds coupling capacitors to every whole-macro run, and a march corner already
       took most of the CI time.
     - minor
     - An extracted march at tt is timed before the slice goes into every bench.
     - The timed run in ``doc/failures.md`` under run time (22 minutes of CPU at tt against 18
       on the schematic).

Cases carried into the model, the logic and the flow
----------------------------------------------------

Three findings above name a part of the model, the logic bench or the flow. The table keeps
what each part does about it and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - A model that carries the ff_hot hold would pass inputs that fail at ss_cold.
     - serious
     - drusram_pins flags any input change within 0.20 ns after the rising edge (the ss_cold
       hold at the pins, rounded up) and within 0.35 ns before it (the ss_cold setup at the
       pins, rounded up), at every corner.
     - ``model.hold_ns`` and ``model.setup_ns`` at every corner, and the logic bench's directed
       setup and hold cases, which must be flagged or count as failures.
   * - B3, O4
     - The bitcell fault must move a figure of the model, or the model would hide a weak cell.
     - serious
     - The model bench measures the cell's read current on the schematic bitcell at its corner.
     - The model bench at nfast_hot with ``bitcell_swapped`` applied to a copy (2026-12-25):
       ``model.cell_current_ua`` 123.7 clean and 120.6 faulty, and ``model.bitline_ff`` 23.6
       and 27.3 fF. The cell current moves by only 2.5%, because either way round the cell
       reads through a 0.42 um device in series with a 0.84 um one. The fault is caught by
       ``read_snm``. The short transistor read uses block 0's extraction, which the patch does
       not touch, so its access did not move.
   * - O2, L2
     - The stock flow's buffer removal strips unmarked delay cells and resizes the ordering
       gates.
     - serious
     - Every cell of u_edges and every net on its pins is dont_touch in the flow, the clock
       tree builder skips them, and the ports stay unbuffered.
     - The flow bench (``flow.kept_cells`` = 20, ``flow_setup``, ``flow_hold``,
       ``flow_route``) and the fault ``flow_untouched``, which makes the flow script print the
       six missing cells and exit.


Review of the first release
---------------------------

A reviewer with no part in the design read the released project, and a held-out random-access
test kept outside the project was run on it at all five corners. The held-out test gave 0 bit
errors everywhere. The findings, and what the dense array does about them:

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The kit delay chain that fires sae does not track the cell. A high phase shorter than
       the chain never raises sae, and dout keeps the previous word with no sign, while the
       datasheet gave 1.7 ns as the minimum clock high and left nfast_hot unrun.
     - serious
     - The clock high and low sweep runs at all five corners and the datasheet gives the
       minimum at each and the worst. No timing figure is read from a deck at the march's
       250 ps step. The replica bitline that replaces the chain is the next part of the work.
     - ``make clock-phases`` at five corners, recorded in the README and the datasheet
       (minimum clock high 3.5 ns at nfast_hot, where 3.0 ns gave 28 bit errors). The
       replica column is drawn and checked alone (``replica_split`` in
       ``signoff/colslice.toml``), and the macro does not use it yet.
   * - R2
     - Block 1 was a schematic with estimated wires, and the data line between the blocks was
       5 fF where the extraction gives about 0.26 fF a um.
     - serious
     - Block 1 is drawn (eight columns at the dense cell's pitch) and extracted in every
       whole-macro bench. The data line between the blocks is the extracted 0.25 fF a um of an
       inner metal 4 track times each bit's drawn run (3.4 fF for bit 0 to 13.0 fF for bit 7).
       The macro drawn whole with its LEF is a later part of the work.
     - ``signoff/drusram.toml`` lists block1 as a leaf with its layout, and
       ``signoff/colslice.toml`` checks its DRC, LVS and extraction and the row
       ``column_write``. ``scripts/wires.tcl`` holds the remaining estimates with their
       sources.
   * - R3
     - The 29.4 um2 bitcell was larger than a kit flip-flop, and the macro's estimate exceeded
       the flip-flop register file's cells.
     - serious
     - A thin 6T cell under logic rules, 4.15 by 1.1 um (4.565 um2 step), with the slice and
       column at its pitch.
     - signoff's area figures (colslice 299.34 um2, block0 2,219 um2, block1 867.78 um2) and
       the area table in the README and the datasheet.
   * - R4
     - Standby was carried by the amplifiers' and write driver's l = 0.15 um pfets, and the
       power bench stopped in one data state only.
     - serious
     - Every pfet outside the cells that is off in standby is drawn at l = 0.2 um, with the
       amplifier's read path resized around them. The power bench stops with dout at 0 and
       din at 1 in every bit.
     - ``power.standby_na`` at ff_hot (74.3 nA in the worst data state, against 1,784 nA in the
       first release), and the row ``sae_dout`` (at most 0.745 ns, 0.680 ns at ss_cold on the
       timing bench).
   * - R5
     - The offset row was met on a bench that drives the data lines through 1 kohm, and the
       drawn amplifier remembered its last decision.
     - serious
     - A pfet equalises the pair's drains while sae is low. The sa_offset deck lets the data
       lines float through the mux from a precharged bitline and presets both signs. The
       extracted slice's offset runs over 300 samples as a make target.
     - slice_offset on the extracted slice (1.68 mV after a 0 and after a 1), the row
       ``sa_offset`` (16.85 mV, missed and pending; 19.52 mV over 300 samples with
       ``make offset-mismatch``), and ``make slice-offset-mismatch`` (sigma 14.02 mV over 300
       samples, 95% upper bound 15.04 mV, missed).

Dense array, replica timing and margin mode
-------------------------------------------

A further reviewer read the plan for the dense array and the replica timing against the
specification and the locked limits. F1, F2 and F5 concern the replica. The replica column is
drawn and checked alone; the control that would feed it (F1) is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - With a replica select that fires only in a read, the sense-in-write fault would no
       longer move anything.
     - serious
     - Reads are told from writes at the replica select alone, and the logic fault becomes a
       replica select left ungated by we.
     - Not yet: the replica column is drawn, but ctrl_edges has no replica select, so the
       macro's sae still comes from the kit delay chain and the fault ``sense_in_write``
       stays as it is.
   * - F2
     - A replica with one cell fewer would move no row.
     - serious
     - The replica's planted case is a detector on a replica line that never falls.
     - The fault ``replica_stuck`` in ``signoff/colslice.toml``, patched into the schematic and
       the layout script alike so that LVS passes; the replica bench then prints no split at
       any corner, and signoff reports it caught (``.ci/run`` of commit 9a85cc5).
   * - F3
     - In a thin cell sized for the SNM budget alone, swapping the access and pull-down widths
       changes nothing.
     - serious
     - Pull-down 0.6 um against access 0.42 um (ratio 1.43), and the swapped cell simulated
       before the layout was fixed.
     - The snm bench on the schematic cell at nfast_hot: 231.9 mV, and 127.1 mV with
       ``bitcell_swapped``, which fails ``read_snm`` (commit df959c9). ``make snm-mismatch``
       on the new cell: mean 209.7 mV, sigma 23.7 mV, mean minus 4 sigma 114.9 mV.
   * - F4
     - Block 1's extraction and a margin-mode march would push CI past its budget.
     - serious
     - A 20-cycle march with both blocks extracted is timed before block 1 goes into every
       bench, and -j and the march's minutes are set from it.
     - ``doc/failures.md`` under run time (98 s of transient CPU for 1,998 points, 3.04 GB
       peak, and 2.39 GB measured again on 2026-12-26), and the CI times in the README (26.3
       minutes and 175.3 core-minutes for commit e250ce0, with the replica column in
       ``signoff/colslice.toml``).
   * - F5
     - The split budget left out the delay after the replica's detector.
     - serious
     - The split is budgeted with the path after the detector, and the sae gate and driver are
       drawn in the replica.
     - The row ``replica_split`` on the extracted replica beside block 0's extraction, which
       measures the split at sae with that path: 404 to 586 mV at bit 7 over five corners with
       the trip to sae taking 0.16 to 0.32 ns (``.ci/run`` of commit 9a85cc5). Bit 0 reaches
       815 mV, over the plan's 600 mV (``replica_timing`` in ``signoff/pending``).

Kit cells and pin timing
------------------------

Faults found in the dense array's figures after the replica column was drawn.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The kit cells were plain netlists, and the model was 25 to 30% short of the transistors.
     - serious
     - Kit cells extracted from their layout, model refitted.
     - ``model_access``, ``clk_sae``
   * - K2
     - 0.14 ns of setup at the pins lost every access at ss_cold and nfast_hot.
     - serious
     - Setup measured at the pins at every corner.
     - ``setup_pins``, ``setup_applied``, ``make setup-pins``
   * - K3
     - The documents claimed stretch access, clock limits, setup and views beyond what held.
     - minor
     - Every such figure rerun on the extracted kit cells.
     - README and datasheet
   * - K4
     - 0.25 ns of setup failed at ss_cold on a fast clk edge, 0.13 ns of hold on the benches' slow one.
     - serious
     - Setup run on a clkbuf_4 clock, hold on the buf_2: 0.35 and 0.20 ns.
     - ``setup_pins``, ``setup_applied``, ``hold_pins``, ``hold_applied``
