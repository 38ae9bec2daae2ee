Sense amplifier input offset by a bracketing search, on floating data lines as in the array

.option klu noopiter
* noopiter: every trial's operating point failed direct Newton iteration and
* came from gmin stepping; starting there saved 0.3 s a trial, same figures.

.include $ROOT/spice/column.spice

* SEARCH PARAMETERS
* The split of a read is set by the levels of four sources (preset_bl,
* preset_blb, test_bl, test_blb), which the search alters between trials, so
* that the circuit is read once and every trial keeps the sample's mismatch.
* The offset itself is the split measured on the lines just before sae rises,
* so the currents need not be exact.
.param preset_develop = 0.45n
.param develop = 0.9n
.param line_cap = 40f

* SUPPLY
vsupply vdd 0 {vdd}
vlow low_source 0 0
vhigh high_source 0 {vdd}

* CONTROLS
* Precharge, a preset read, precharge again, then the tested read, with the
* edges in the order that sram_ctrl gives them: sae falls before pre_n, and
* the other block's mux conducts only while pre_n is low. The operating point
* is taken with precharge on. sae stays low for 4.0 ns before the tested read
* and pre_n low for 2.3 ns, as in the first form of this deck; the preset read
* develops its 0.5 V in half the time, since only its decision matters.
vpre pre_source 0 pwl(0 0 0.3n 0 0.4n {vdd} 1.9n {vdd} 2.0n 0 4.2n 0 4.3n {vdd})
vother other_source 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 1.9n 0 2.0n {vdd} 4.2n {vdd} 4.3n 0)
vsae sae_source 0 pwl(0 0 1.0n 0 1.1n {vdd} 1.7n {vdd} 1.8n 0 5.8n 0 5.9n {vdd})
xpre_buffer pre_source 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_8
xsel_buffer high_source 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4
xsel_n_buffer low_source 0 0 vdd vdd sel_n sky130_fd_sc_hd__buf_4
xother_buffer other_source 0 0 vdd vdd other_sel sky130_fd_sc_hd__buf_4
xother_n_buffer pre_source 0 0 vdd vdd other_sel_n sky130_fd_sc_hd__buf_4
xsae_buffer sae_source 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
cpre pre_n 0 {10f*wire}
csae sae 0 {10f*wire}

* READ CURRENTS
* The addressed cell is replaced by a current that pulls one bitline for a
* fixed time: in the preset read by 0.5 V over preset_develop, in the tested
* read by the trial's split over develop. Each window is 1 V while its
* current flows; a level source holds the split in volts for each line.
vpreset_window preset_window 0 pwl(0 0 0.5n 0 0.55n 1 0.9n 1 0.95n 0)
vtest_window test_window 0 pwl(0 0 4.5n 0 4.55n 1 5.4n 1 5.45n 0)
vpreset_bl preset_bl 0 0
vpreset_blb preset_blb 0 0
vtest_bl test_bl 0 0
vtest_blb test_blb 0 0
bbl bl 0 i = {line_cap/preset_develop}*v(preset_window)*v(preset_bl) + {line_cap/develop}*v(test_window)*v(test_bl)
bblb blb 0 i = {line_cap/preset_develop}*v(preset_window)*v(preset_blb) + {line_cap/develop}*v(test_window)*v(test_blb)

* SELECTED COLUMN, BLOCK 0
* Sixteen cells with their word lines low, and the bitline wire of block 0's extraction
xcolumn bl blb dl dlb pre_n sel sel_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
cbl bl 0 {6.9f*wire}
cblb blb 0 {6.9f*wire}

* OTHER BLOCK'S COLUMN
xother other_bl other_blb dl dlb pre_n other_sel other_sel_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
cother_bl other_bl 0 {6.8f*wire}
cother_blb other_blb 0 {6.8f*wire}

* DATA LINES
* Bit 0, the lightest pair: block 0's extraction puts 10.3 fF on dl0 at the
* array's edge and 12.4 fF on dlb0, and the run to block 1 adds 3.4 fF to each.
cdl dl 0 {13.7f*wire}
cdlb dlb 0 {15.8f*wire}
xdriver dl dlb 0 0 vdd 0 write_driver

* AMPLIFIER AND OUTPUT LOAD
xamplifier dl dlb sae dout vdd 0 sense_amp
xcapture 0 dout 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 {15f*wire}

* OTHER SEVEN BITS ON SAE
vspare spare 0 {vdd - 0.1}
xspare_amplifier1 vdd spare sae spare_out1 vdd 0 sense_amp
xspare_amplifier2 vdd spare sae spare_out2 vdd 0 sense_amp
xspare_amplifier3 vdd spare sae spare_out3 vdd 0 sense_amp
xspare_amplifier4 vdd spare sae spare_out4 vdd 0 sense_amp
xspare_amplifier5 vdd spare sae spare_out5 vdd 0 sense_amp
xspare_amplifier6 vdd spare sae spare_out6 vdd 0 sense_amp
xspare_amplifier7 vdd spare sae spare_out7 vdd 0 sense_amp

* CELL STATES
* Set so that the operating point cannot settle a cell at its metastable point.
* Each column holds eight 0s and eight 1s, so their leakage pulls both bitlines alike.
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell1.q)=0 v(xcolumn.xcell2.q)=0 v(xcolumn.xcell3.q)=0
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell5.q)=0 v(xcolumn.xcell6.q)=0 v(xcolumn.xcell7.q)=0
.ic v(xcolumn.xcell8.qb)=0 v(xcolumn.xcell9.qb)=0 v(xcolumn.xcell10.qb)=0 v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.qb)=0 v(xcolumn.xcell13.qb)=0 v(xcolumn.xcell14.qb)=0 v(xcolumn.xcell15.qb)=0
.ic v(xother.xcell0.q)=0 v(xother.xcell1.q)=0 v(xother.xcell2.q)=0 v(xother.xcell3.q)=0
.ic v(xother.xcell4.q)=0 v(xother.xcell5.q)=0 v(xother.xcell6.q)=0 v(xother.xcell7.q)=0
.ic v(xother.xcell8.qb)=0 v(xother.xcell9.qb)=0 v(xother.xcell10.qb)=0 v(xother.xcell11.qb)=0
.ic v(xother.xcell12.qb)=0 v(xother.xcell13.qb)=0 v(xother.xcell14.qb)=0 v(xother.xcell15.qb)=0

.control
set num_threads=1
save v(vdd) v(dout) v(dl) v(dlb) v(sae) v(xamplifier.latch_left) v(xamplifier.latch_right)

* SEARCH, ONCE FOR EACH PRESET
* A trial sets the levels and runs the transient. It reads 1 when dout ends
* high, and the amplifier's own latch must agree with dout, so that a firing
* that never resolved cannot pass for a decision. The bracket is kept by these
* decisions alone.
* The first trial sits at the search's centre (0 after a 0; after a 1, the
* middle of the first search's bracket). A latch that starts d away from its
* balance resolves at t0 - tau ln(d), and the trials use it. While one side is
* unknown after a 0, the next trial goes past the offset that this law puts:
* after one trial, 1.25 times the distance that its time gives (t0 = 6.167 ns
* fitted four samples at tt within 6 ps) plus 0.5 mV; after two on one side,
* the point where both fit the law, passed by a quarter of the step and
* 0.5 mV. A guess that points back or jumps more than 256 mV, and every step
* after a 1, falls back to steps from the centre of step, 4 step, 16 step and
* so on, up to 1 V (16 mV after a 0, about one sigma, and 0.4 mV after a 1).
* Once both sides are known, the two ends of the bracket, low and high,
* resolved at t_low and t_high, put the offset at (low + rho high) / (1 + rho),
* rho = exp((t_high - t_low) / tau).
* The next two trials straddle that estimate by 0.2 mV either side; if it was
* wrong, the bracket has still shrunk and the estimate is made again from its
* new ends. After six such rounds trials simply halve the bracket.
* tau = 55 ps: the time to resolve moved by about 0.12 ns for each factor of
* e^2 in d, from 0.1 mV to 70 mV either side of the offset, in a sweep of this
* deck at tt (sample 1). A wrong tau only costs trials, never the bracket.
* The search stops once the split measured at the bracket's two ends is within
* 0.5 mV, and the figure is the middle of the two, within 0.25 mV of the
* offset, which moves a sigma of 12 mV over 30 samples by under 0.01 mV. A
* trial inside the bracket that fails to resolve sits on the offset itself,
* so its measured split is taken as the figure.
* Each trial prints its split, measured split, decision and time to resolve.
set valid = 1
set centre = 0
set step = 0.016
let tau = 55e-12
let resolve_origin = 6.167e-9
let straddle = 0.2e-3
* vectors made after a transient belong to its plot and go with destroy, so
* every one that a later trial reads is made here first
let reach = 0
let rounds = 0
let trials = 0
let straddle_upper = 0
let previous_time = 0
let previous_measured = 0
let have_previous = 0
foreach preset 0 1
  if $preset = 0
    alter @vpreset_bl[dc] = 0.5
    alter @vpreset_blb[dc] = 0
  else
    alter @vpreset_bl[dc] = 0
    alter @vpreset_blb[dc] = 0.5
  end
  set known_low = 0
  set known_high = 0
  set low_measured = 0
  set high_measured = 0
  set settled = 0
  set pending = 0
  set trial = $centre
  let reach = $step
  let rounds = 0
  let trials = 0
  let have_previous = 0
  while trials < 24
    let level_bl = 0
    let level_blb = 0
    if $trial < 0
      let level_bl = abs($trial)
    else
      let level_blb = $trial
    end
    alter @vtest_bl[dc] = $&level_bl
    alter @vtest_blb[dc] = $&level_blb
    destroy all
    tran 5p 7.3n 0 20p

    let supply = v(vdd)[0]
    let sampled = floor(mean(time lt 5.7e-9)*length(time)) - 1
    let held = v(dout)[sampled]
    let measured = v(dl)[sampled] - v(dlb)[sampled]
    let last = length(time) - 1
    let output = v(dout)[last]
    let left = v(xamplifier.latch_left)[last]
    let right = v(xamplifier.latch_right)[last]

    if $preset = 0 & held > 0.1*supply
      echo "sa_offset: preset read left dout at $&held V, not 0"
      set valid = 0
      break
    end
    if $preset = 1 & held < 0.9*supply
      echo "sa_offset: preset read left dout at $&held V, not 1"
      set valid = 0
      break
    end

    let decision = -1
    if output > 0.9*supply & left < 0.1*supply & right > 0.9*supply
      let decision = 1
    end
    if output < 0.1*supply & right < 0.1*supply & left > 0.9*supply
      let decision = 0
    end

    * time to resolve: the latch nodes' difference crosses half the supply,
    * interpolated between the two points either side
    let resolved_at = 0
    if decision > -1
      let apart = abs(v(xamplifier.latch_left) - v(xamplifier.latch_right))
      let after = (time gt 5.85e-9)*(apart gt 0.5*supply)
      let first = length(time) - floor(mean(after)*length(time) + 0.5)
      if first > 0
        let resolved_at = time[first - 1] + (0.5*supply - apart[first - 1])/(apart[first] - apart[first - 1])*(time[first] - time[first - 1])
      end
    end
    echo "sa_offset trial: after a $preset, split $trial V, measured $&measured V, decision $&decision, resolved at $&resolved_at s"
    if decision < 0
      if $known_low = 1 & $known_high = 1
        echo "sa_offset: no clean decision at split $&measured V after a $preset, taken as the offset"
        set low_measured = "$&measured"
        set high_measured = "$&measured"
        set settled = 1
      else
        echo "sa_offset: no clean decision at $trial V, before the offset was bracketed after a $preset"
        set valid = 0
      end
      break
    end

    if decision = 1
      set high = $trial
      set high_measured = "$&measured"
      set high_time = "$&resolved_at"
      set known_high = 1
    else
      set low = $trial
      set low_measured = "$&measured"
      set low_time = "$&resolved_at"
      set known_low = 1
    end

    if $known_low = 1 & $known_high = 1
      let width = abs($high_measured - $low_measured)
      if width < 0.5e-3
        set settled = 1
        break
      end
      let span = $high - $low
      let inside = 0
      if $pending = 1
        if straddle_upper > $low & straddle_upper < $high
          let inside = 1
        end
      end
      set pending = 0
      if inside = 1
        * the other side of the straddle, while it is still inside the bracket
        let next = straddle_upper
      else
        if rounds < 6 & $low_time > 0 & $high_time > 0
          let rho = exp(($high_time - $low_time)/tau)
          let estimate = ($low + rho*$high)/(1 + rho)
          if estimate < $low + 0.05*span
            let estimate = $low + 0.05*span
          end
          if estimate > $high - 0.05*span
            let estimate = $high - 0.05*span
          end
          let next = estimate - straddle
          let above = estimate + straddle
          if next <= $low
            let next = above
            if above >= $high
              let next = ($low + $high)/2
            end
          else
            if above < $high
              let straddle_upper = above
              set pending = 1
            end
          end
          let rounds = rounds + 1
        else
          let next = ($low + $high)/2
        end
      end
    else
      * one side still unknown: step out, up to 1 V
      if abs($trial) > 0.999
        echo "sa_offset: split $trial V still reads $&decision after a $preset, offset out of range"
        set valid = 0
        break
      end
      let direction = 1 - 2*decision
      let guess = 0
      if $preset = 0 & resolved_at > 0
        if have_previous = 1 & resolved_at > previous_time + 2e-12
          * two trials on one side: the offset at which both fit the latch's law
          let ratio = exp((resolved_at - previous_time)/tau)
          let guess = (previous_measured - ratio*measured)/(1 - ratio) + ($trial - measured)
          let guess = guess + direction*(0.25*abs(guess - $trial) + 0.5e-3)
        end
        if have_previous = 0
          * one trial: its distance from the time it took to resolve
          let guess = $trial + direction*(1.25*exp((resolve_origin - resolved_at)/tau) + 0.5e-3)
        end
      end
      let previous_time = resolved_at
      let previous_measured = measured
      let have_previous = 1
      if guess = 0 | (guess - $trial)*direction <= 0 | abs(guess - $trial) > 0.256
        if decision = 1
          let guess = $centre - reach
        else
          let guess = $centre + reach
        end
        let reach = 4*reach
      end
      let next = guess
      if next > 1
        let next = 1
      end
      if next < -1
        let next = -1
      end
    end
    set trial = "$&next"
    let trials = trials + 1
  end
  if $valid = 0
    break
  end
  if $settled = 0
    echo "sa_offset: the bracket did not close after a $preset"
    set valid = 0
    break
  end
  let offset_preset = 1000*($low_measured + $high_measured)/2
  set offset_$preset = "$&offset_preset"
  let middle = ($low + $high)/2
  set centre = "$&middle"
  set step = 0.0004
end

* FIGURES
* The figure is the worse of the two presets, with its sign.
if $valid = 1
  let offset_after_zero_mv = $offset_0
  let offset_after_one_mv = $offset_1
  let offset_mv = offset_after_zero_mv
  if abs(offset_after_one_mv) > abs(offset_after_zero_mv)
    let offset_mv = offset_after_one_mv
  end
  echo "offset_after_zero_mv = $&offset_after_zero_mv"
  echo "offset_after_one_mv = $&offset_after_one_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "sa_offset: search failed, no figure"
end
.endc

.end
