comparator_history: residual after refinement bursts that follow signal decisions of either sign

* STEP LIMIT
* As in comparator_offset: the step is held to twice fine_step in a close race
* from the lower timing node nearing gref until both phase-detector edges are
* in, and to twice coarse_step from there until done. step_scale=0.5 halves
* both.
.param step_scale=1
.param fine_step={step_scale*5p} coarse_step={step_scale*100p}
.param step_margin=0.09 step_race=0.06

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* Evaluation k rises at 20 ns + k * 31.25 ns. Edges of 100 ps through 300 Ohm.
* refine and coarse change with the falling clk_cmp, as the controller drives them.
vclk clk_src 0 pulse(0 {vddd} 19.95n 0.1n 0.1n 15.525n 31.25n)
rclk clk_src clk_cmp 300
vref refine_src 0 pwl(0 {vddd} 754.325n {vddd} 754.425n 0 785.575n 0 785.675n {vddd} 879.325n {vddd} 879.425n 0
+ 910.575n 0 910.675n {vddd} 1004.325n {vddd} 1004.425n 0 1035.575n 0 1035.675n {vddd}
+ 1129.325n {vddd} 1129.425n 0 1160.575n 0 1160.675n {vddd} 1254.325n {vddd} 1254.425n 0
+ 1285.575n 0 1285.675n {vddd} 1379.325n {vddd} 1379.425n 0 1410.575n 0 1410.675n {vddd}
+ 1504.325n {vddd} 1504.425n 0 1535.575n 0 1535.675n {vddd} 1629.325n {vddd} 1629.425n 0
+ 1660.575n 0 1660.675n {vddd} 1754.325n {vddd} 1754.425n 0 1785.575n 0 1785.675n {vddd}
+ 1879.325n {vddd} 1879.425n 0 1910.575n 0 1910.675n {vddd} 2004.325n {vddd} 2004.425n 0
+ 2035.575n 0 2035.675n {vddd} 2129.325n {vddd} 2129.425n 0 2160.575n 0 2160.675n {vddd}
+ 2254.325n {vddd} 2254.425n 0)
rref refine_src refine 300
vcoarse coarse_src 0 pwl(0 {vddd} 254.325n {vddd} 254.425n 0)
rcoarse coarse_src coarse 300
vrst hold_rst_src 0 pwl(0 {vddd} 4.95n {vddd} 5.05n 0)
rrst hold_rst_src hold_rst 300

* INPUTS
* Evaluations 0 to 23 refine at vcom (8 coarse). Then 6 bursts of one
* +20 mV decision and three refinements at vcom, 6 bursts with -20 mV, and
* +2, -2, +1 and -1 mV with the loop at rest for the time gain. Each step
* settles for 13.5 ns.
vsignal signal 0 pwl(0 0 755.5n 0 756.5n 20m 786.75n 20m 787.75n 0 880.5n 0 881.5n 20m 911.75n 20m
+ 912.75n 0 1005.5n 0 1006.5n 20m 1036.75n 20m 1037.75n 0 1130.5n 0 1131.5n 20m 1161.75n 20m
+ 1162.75n 0 1255.5n 0 1256.5n 20m 1286.75n 20m 1287.75n 0 1380.5n 0 1381.5n 20m 1411.75n 20m
+ 1412.75n 0 1505.5n 0 1506.5n -20m 1536.75n -20m 1537.75n 0 1630.5n 0 1631.5n -20m 1661.75n -20m
+ 1662.75n 0 1755.5n 0 1756.5n -20m 1786.75n -20m 1787.75n 0 1880.5n 0 1881.5n -20m 1911.75n -20m
+ 1912.75n 0 2005.5n 0 2006.5n -20m 2036.75n -20m 2037.75n 0 2130.5n 0 2131.5n -20m 2161.75n -20m
+ 2162.75n 0 2255.5n 0 2256.5n 2m 2286.75n 2m 2287.75n -2m 2318n -2m 2319n 1m 2349.25n 1m 2350.25n
+ -1m)
binp inp_src 0 v = {vcom} + 0.5 * v(signal)
binn inn_src 0 v = {vcom} - 0.5 * v(signal)
rinp inp_src inp 2k
rinn inn_src inn 2k
carrp inp 0 0.85p                                                  $ array estimate
carrn inn 0 0.85p                                                  $ array estimate

* DEVICE UNDER TEST
xdut inp inn vcom clk_cmp refine coarse hold_rst dec vdda 0 comparator_core
cdec dec 0 10f                                                     $ controller input and wire estimate

* STEP GRID
* The signal decisions are far from the threshold and no figure reads them,
* so decide drops their close race to the coarse step. Its edges sit on the
* clock's own breakpoints. The triangle sets one temporary breakpoint a
* period, which holds the step without the order and step cuts of a permanent
* breakpoint.
vdecide decide 0 pwl(0 1 754.325n 1 754.425n 0 785.575n 0 785.675n 1 879.325n 1 879.425n 0 910.575n
+ 0 910.675n 1 1004.325n 1 1004.425n 0 1035.575n 0 1035.675n 1 1129.325n 1 1129.425n 0 1160.575n 0
+ 1160.675n 1 1254.325n 1 1254.425n 0 1285.575n 0 1285.675n 1 1379.325n 1 1379.425n 0 1410.575n 0
+ 1410.675n 1 1504.325n 1 1504.425n 0 1535.575n 0 1535.675n 1 1629.325n 1 1629.425n 0 1660.575n 0
+ 1660.675n 1 1754.325n 1 1754.425n 0 1785.575n 0 1785.675n 1 1879.325n 1 1879.425n 0 1910.575n 0
+ 1910.675n 1 2004.325n 1 2004.425n 0 2035.575n 0 2035.675n 1 2129.325n 1 2129.425n 0 2160.575n 0
+ 2160.675n 1)
bwindow window 0 v = v(clk_cmp) > {0.5*vddd} && min(v(xdut.ap), v(xdut.an)) < v(xdut.gref) - {step_margin} ?
+ ((v(xdut.up) < {0.5*vdd} || v(xdut.dn) < {0.5*vdd}) && v(xdut.done) < {0.5*vdd} && abs(v(xdut.ap) - v(xdut.an)) < {step_race} ?
+ (v(decide) > 0.5 ? 1 : 0.5) : (v(xdut.done) < {0.5*vdd} ? 0.5 : 0)) : 0
agrid window grid step_grid
.model step_grid triangle(cntl_array=[-1 0 0.5 1] freq_array=[1 1 {0.5/coarse_step} {0.5/fine_step}] out_low=0 out_high=1 duty_cycle=0.5)
rgrid grid 0 1meg

.control
set num_threads=1
save v(vdda) v(clk_cmp) v(xdut.tp) v(xdut.tn) v(xdut.up) v(xdut.dn) v(xdut.holdcp) v(xdut.holdcn) v(xdut.holdfp) v(xdut.holdfn)

* Device bypass stays off, because it moves the edges by about a picosecond,
* which is a third of a fine step.
option klu bypass=0
tran 50p 2380n 0 1n
let hv = v(vdda)[0] / 2

* SKEW AND EARLY HOLD MOVEMENT PER EVALUATION
* dn minus up, positive when the p side wins. Each value starts as a
* sentinel, so a failed measure cannot reuse the one before. The hold
* differences are read just before the rising clk_cmp and 1 ns after it.
let count = 76
let skew = vector(count)
let movement = vector(count)
let first = vector(count)
let last = vector(count)
let k = 0
while k < count
  let start = (20 + 31.25 * k - 1) * 1e-9
  let before = (20 + 31.25 * k - 0.1) * 1e-9
  let after = (20 + 31.25 * k + 1) * 1e-9
  let tup = 1
  let tdn = 1
  let ttp = 1
  let ttn = 1
  meas tran tup trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xdut.up) val=$&hv rise=1 td=$&start
  meas tran tdn trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xdut.dn) val=$&hv rise=1 td=$&start
  meas tran ttp when v(xdut.tp)=$&hv rise=1 td=$&start
  meas tran ttn when v(xdut.tn)=$&hv rise=1 td=$&start
  if tup > 15e-9 | tdn > 15e-9 | ttp > start + 16e-9 | ttn > start + 16e-9
    echo missing edge in evaluation $&k
    quit 1
  end
  let skew[k] = tdn - tup
  let first[k] = ttp
  if ttn lt ttp
    let first[k] = ttn
  end
  let last[k] = start + 1e-9 + tup
  if tdn gt tup
    let last[k] = start + 1e-9 + tdn
  end
  meas tran cp0 find v(xdut.holdcp) at=$&before
  meas tran cn0 find v(xdut.holdcn) at=$&before
  meas tran fp0 find v(xdut.holdfp) at=$&before
  meas tran fn0 find v(xdut.holdfn) at=$&before
  meas tran cp1 find v(xdut.holdcp) at=$&after
  meas tran cn1 find v(xdut.holdcn) at=$&after
  meas tran fp1 find v(xdut.holdfp) at=$&after
  meas tran fn1 find v(xdut.holdfn) at=$&after
  let moved_coarse = abs((cp1 - cn1) - (cp0 - cn0))
  let moved_fine = abs((fp1 - fn1) - (fp0 - fn0))
  let movement[k] = moved_coarse
  if moved_fine > moved_coarse
    let movement[k] = moved_fine
  end
  let k = k + 1
end

* TIME GAIN
* A line through the skews of the last four evaluations against their inputs.
let volts = vector(4)
let volts[0] = 2e-3
let volts[1] = -2e-3
let volts[2] = 1e-3
let volts[3] = -1e-3
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < 4
  let sx = sx + volts[k]
  let sy = sy + skew[72+k]
  let sxx = sxx + volts[k] * volts[k]
  let sxy = sxy + volts[k] * skew[72+k]
  let k = k + 1
end
let gain = (4 * sxy - sx * sy) / (4 * sxx - sx * sx)
if gain le 0
  echo no time gain
  quit 1
end

* OFFSET DURING THE BURSTS
* Each refinement at vcom reads the offset as its skew over the time gain.
* The mean over the refinements of the last 5 bursts of each sign averages
* the dither of the loop out.
let sums = vector(2) * 0
let k = 0
while k < 5
  let j = 1
  while j < 4
    let sums[0] = sums[0] + skew[28 + 4 * k + j]
    let sums[1] = sums[1] + skew[52 + 4 * k + j]
    let j = j + 1
  end
  let k = k + 1
end
let means = sums / 15 / gain * 1e3

* STEP ACROSS EACH DECISION
* The largest time step from the first detector edge to the later phase
* detector edge, over the evaluations whose skew is under 100 ps.
let points = length(time)
let steps_taken = time[1,points-1] - time[0,points-2]
let step_ends = time[1,points-1]
let step_starts = time[0,points-2]
let close_decisions = 0
let largest = 0
let k = 0
while k < count
  if abs(skew[k]) lt 100e-12
    let across = (step_ends gt first[k]) * (step_starts lt last[k])
    let span = vecmax(steps_taken * across)
    if span gt largest
      let largest = span
    end
    let close_decisions = close_decisions + 1
  end
  let k = k + 1
end

let residual_after_positive_mv = means[0]
let residual_after_negative_mv = means[1]
let history_difference_mv = abs(means[0] - means[1])
let early_hold_movement_mv = vecmax(movement) * 1e3
let k_t_ps_per_mv = gain * 1e9
let decision_step_max_ps = largest * 1e12
print residual_after_positive_mv residual_after_negative_mv history_difference_mv early_hold_movement_mv k_t_ps_per_mv
print decision_step_max_ps close_decisions points
.endc

.end
