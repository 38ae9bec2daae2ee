Read static noise margin of the bitcell

vsupply vdd 0 {vdd}
vground vss 0 0

* CELLS UNDER TEST
* Both bitlines and the word line sit at vdd, the read condition.
xleft vdd vdd vdd vdd vss bitcell
xright vdd vdd vdd vdd vss bitcell

* LOOP BREAKING
* One storage node of each cell is forced, so the other node traces one half
* cell's transfer curve with its access device on. The forcing sources sweep
* the butterfly along its 45-degree diagonal (Seevinck's rotated frame), where
* u is the distance across the diagonal.
vsweep s 0 0
eforce_left xleft.q 0 vol='v(xleft.qb) + 2*{vdd}*v(s)'
eforce_right xright.qb 0 vol='v(xright.q) - 2*{vdd}*v(s)'

.dc vsweep -0.5 0.5 0.0005

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* CURVES
* Each half cell's transfer curve, for the datasheet's butterfly plot
wrdata butterfly.txt v(xleft.q) v(xleft.qb) v(xright.q) v(xright.qb)

* ROTATED FRAME
let u = sqrt(2)*{vdd}*v(s)
let gap = sqrt(2)*(v(xright.q) - v(xleft.qb)) - 2*u
let points = length(gap)

* CURVE CHECK
let supply = v(vdd)[0]
let swing_left = vecmax(v(xleft.qb)) - vecmin(v(xleft.qb))
let swing_right = vecmax(v(xright.q)) - vecmin(v(xright.q))
let valid = 1
if swing_left < 0.5*supply
  let valid = 0
end
if swing_right < 0.5*supply
  let valid = 0
end

* LOBES
* Inside the sweep the lobe with q high lies at positive u, where the right
* cell's curve is above the left one's, and the other lobe mirrors it. Beyond
* the outer crossings (the stable points) the sign turns, and those tails must
* be seen, or else the butterfly did not close within the sweep.
if gap[0] <= 0
  let valid = 0
end
if gap[points - 1] >= 0
  let valid = 0
end
let upper = 0
let lower = 0
let i = 0
while i < points
  if u[i] >= 0
    if gap[i] > upper
      let upper = gap[i]
    end
  end
  if u[i] <= 0
    if -gap[i] > lower
      let lower = -gap[i]
    end
  end
  let i = i + 1
end

if valid > 0
  let smaller = upper
  if lower < upper
    let smaller = lower
  end
  let snm_mv = 1000*smaller/sqrt(2)
  echo "read_snm_mv = $&snm_mv"
else
  echo "read_snm: butterfly incomplete, no figure"
end
.endc

.end
