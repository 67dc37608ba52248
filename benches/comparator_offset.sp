comparator_offset: raw offset, 48 power-up refinements, residual, steps and 1.2 mV decisions

* STEP LIMIT
* A fine step moves the detector skew by only 2 to 10 ps, so the step is held
* to twice fine_step from the moment the lower timing node falls step_margin
* below gref (the gate of the detector's reference device, 0.10 V above the
* level at which a detector fires at ff_hot and 0.13 V at tt) until both
* phase-detector edges are in, while the two timing nodes are closer than
* step_race. From there until done the step is held to twice coarse_step, so
* that a far detector edge does not reach a dynamic flip-flop in one jump.
* The window follows the circuit, so one deck serves every corner, sample and
* the extracted core. step_scale=0.5 halves both steps.
.param step_scale=1
.param fine_step={step_scale*5p} coarse_step={step_scale*100p}
.param step_margin=0.05 step_race=0.06

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* Evaluation k rises at 20 ns + k * 31.25 ns. Edges of 100 ps through 300 Ohm.
* Evaluations 0 to 6 read the raw offset with the holds preset, 7 to 54
* refine (32 coarse, 16 fine), 55 to 63 read the residual with the loop at
* rest, 64 sets dec low and 65 to 68 decide +1.2, -1.2, +1.2 and -1.2 mV.
* Each control changes with the falling clock, as the controller drives it.
vclk clk_src 0 pulse(0 {vddd} 19.95n 0.1n 0.1n 15.525n 31.25n)
rclk clk_src clk_cmp 300
vref refine_src 0 pwl(0 0 223.075n 0 223.175n {vddd} 1723.075n {vddd} 1723.175n 0)
rref refine_src refine 300
vcoarse coarse_src 0 pwl(0 {vddd} 1223.075n {vddd} 1223.175n 0)
rcoarse coarse_src coarse 300
vrst hold_rst_src 0 pwl(0 {vddd} 223.075n {vddd} 223.175n 0)
rrst hold_rst_src hold_rst 300

* OFFSET SEARCH
* A bisection on the decisions: dec is read from 11.8 to 12 ns after each
* rising clock, and the search input steps down after a 1 and up after a 0 by
* a halving amount. The input is then the offset within the last step. The
* raw search starts with 32 mV and the residual search with 8 mV, so they
* read offsets up to 64 and 16 mV. clear returns the search to zero after each.
vgate gate 0 pulse(0 1 31.8n 10p 10p 190p 31.25n)
vamount amount 0 pwl(0 0 8.75n 0 8.85n 32m 40n 32m 40.1n 16m 71.25n 16m 71.35n 8m 102.5n 8m
+ 102.6n 4m 133.75n 4m 133.85n 2m 165n 2m 165.1n 1m 196.25n 1m 196.35n 0.5m 227.5n 0.5m 227.6n 0
+ 1727.5n 0 1727.6n 8m 1758.75n 8m 1758.85n 4m 1790n 4m 1790.1n 2m 1821.25n 2m 1821.35n 1m
+ 1852.5n 1m 1852.6n 0.5m 1883.75n 0.5m 1883.85n 0.25m 1915n 0.25m 1915.1n 0.125m 1946.25n 0.125m
+ 1946.35n 0.0625m 1977.5n 0.0625m 1977.6n 0.03125m 2008.75n 0.03125m 2008.85n 0)
vclear clear 0 pwl(0 0 221n 0 221.1n 1 226n 1 226.1n 0 2003n 0 2003.1n 1 2008n 1 2008.1n 0)
bsearch 0 search i = v(gate) * v(amount) * 5m * (v(dec) > {0.5*vdd} ? -1 : 1) - v(clear) * 10m * v(search)
csearch search 0 1p
rsearch search 0 1e12

* INPUTS
* The fixed inputs step 1 ns after the decision and settle for 14 ns.
vfixed fixed 0 pwl(0 0 2005.5n 0 2006.5n -20m 2036.75n -20m 2037.75n 1.2m 2068n 1.2m 2069n -1.2m
+ 2099.25n -1.2m 2100.25n 1.2m 2130.5n 1.2m 2131.5n -1.2m)
binp inp_src 0 v = {vcom} + 0.5 * (v(search) + v(fixed))
binn inn_src 0 v = {vcom} - 0.5 * (v(search) + v(fixed))
rinp inp_src inp 2k
rinn inn_src inn 2k
xarrp inp 0 sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6                   $ array top plate, 0.85 pF
xarrn inn 0 sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

* DEVICE UNDER TEST
xdut inp inn vcom clk_cmp refine coarse hold_rst dec vdda 0 comparator_core
cdec dec 0 10f                                                     $ controller input and wire estimate

* STEP GRID
* The triangle sets one temporary breakpoint a period, which holds the step
* without the order and step cuts of a permanent breakpoint.
bwindow window 0 v = v(clk_cmp) > {0.5*vddd} && min(v(xdut.ap), v(xdut.an)) < v(xdut.gref) - {step_margin} ?
+ ((v(xdut.up) < {0.5*vdd} || v(xdut.dn) < {0.5*vdd}) && v(xdut.done) < {0.5*vdd} && abs(v(xdut.ap) - v(xdut.an)) < {step_race} ? 1 :
+ (v(xdut.done) < {0.5*vdd} ? 0.5 : 0)) : 0
agrid window grid step_grid
.model step_grid triangle(cntl_array=[-1 0 0.5 1] freq_array=[1 1 {0.5/coarse_step} {0.5/fine_step}] out_low=0 out_high=1 duty_cycle=0.5)
rgrid grid 0 1meg

.control
set num_threads=1
save v(vdda) v(clk_cmp) v(dec) v(search) v(xdut.up) v(xdut.dn) v(xdut.tp) v(xdut.tn)

* Device bypass stays off, because it moves the edges by about a picosecond,
* which is a third of a fine step. The XSPICE grid makes ngspice lower trtol
* to 1, which is kept, because with the usual 7 and steps of at most 0.2 ns
* the coarse steps came out 4 % smaller.
option klu bypass=0
tran 50p 2165n 0 1n
let hv = v(vdda)[0] / 2

* SKEW, DECISION AND INPUT PER EVALUATION
* dn minus up, positive when the p side wins. Each value starts as a
* sentinel, so a failed measure cannot reuse the one before. The raw search
* may leave one side without an edge, the other evaluations may not.
let count = 69
let skew = vector(count)
let edged = vector(count)
let decision = vector(count)
let input = vector(count)
let first = vector(count)
let last = vector(count)
let k = 0
while k < count
  let start = (20 + 31.25 * k - 1) * 1e-9
  let late = (20 + 31.25 * k + 12) * 1e-9
  let tup = 1
  let tdn = 1
  let ttp = 1
  let ttn = 1
  let level = -1
  let searched = 1
  meas tran tup trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xdut.up) val=$&hv rise=1 td=$&start
  meas tran tdn trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xdut.dn) val=$&hv rise=1 td=$&start
  meas tran ttp when v(xdut.tp)=$&hv rise=1 td=$&start
  meas tran ttn when v(xdut.tn)=$&hv rise=1 td=$&start
  meas tran level find v(dec) at=$&late
  meas tran searched find v(search) at=$&start
  if level < -0.5 | searched > 0.5
    echo no decision or input in evaluation $&k
    quit 1
  end
  let edged[k] = (tup lt 15e-9) & (tdn lt 15e-9) & (ttp lt start + 16e-9) & (ttn lt start + 16e-9)
  if edged[k] eq 0 & k > 6
    echo missing edge in evaluation $&k
    quit 1
  end
  let skew[k] = tdn - tup
  let decision[k] = level gt hv
  let input[k] = searched
  let first[k] = ttp
  if ttn lt ttp
    let first[k] = ttn
  end
  let last[k] = start + 1e-9 + tup
  if tdn gt tup
    let last[k] = start + 1e-9 + tdn
  end
  let k = k + 1
end

* RAW OFFSET AND RESIDUAL
* The search input after the last step, where the decision changes sign.
meas tran rawend find v(search) at=220.5n
meas tran residualend find v(search) at=2001.75n

* TIME GAIN AND SKEW ZERO
* A line through the skews of the residual search against its inputs.
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 55
while k < 64
  let sx = sx + input[k]
  let sy = sy + skew[k]
  let sxx = sxx + input[k] * input[k]
  let sxy = sxy + input[k] * skew[k]
  let k = k + 1
end
let gain = (9 * sxy - sx * sy) / (9 * sxx - sx * sx)
let skew_zero = (gain * sx - sy) / 9 / gain
if gain le 0
  echo the skew does not rise with the input
  quit 1
end

* STEPS
* The step taken in refinement k shows as the skew change to k + 1. Steps
* within 8 mV of the null are used, where the time gain is the one measured
* above, and all steps of a kind that never came that close. Evaluations 7
* to 38 step the coarse holds.
let sums = vector(4) * 0
let counts = vector(4) * 0
let allsums = vector(4) * 0
let allcounts = vector(4) * 0
let k = 7
while k < 54
  let change = skew[k+1] - skew[k]
  let near = abs(skew[k]) lt 8e-3 * gain & abs(skew[k+1]) lt 8e-3 * gain
  let slot = 2 * (k gt 38) + decision[k]
  if near
    let sums[slot] = sums[slot] + change * (1 - 2 * decision[k])
    let counts[slot] = counts[slot] + 1
  end
  let allsums[slot] = allsums[slot] + change * (1 - 2 * decision[k])
  let allcounts[slot] = allcounts[slot] + 1
  let k = k + 1
end
let slot = 0
while slot < 4
  if counts[slot] lt 1
    echo step kind $&slot never came within 8 mV of the null
    let sums[slot] = allsums[slot]
    let counts[slot] = allcounts[slot]
  end
  let slot = slot + 1
end
let steps = sums / (counts + (counts lt 1)) / gain * 1e3

* DECISIONS AFTER REFINEMENT
* Read at 12 ns, so a late decision reads as the one before, which is wrong.
let wrong = 0
let k = 65
while k < 69
  let early = (20 + 31.25 * k + 12) * 1e-9
  let level = -1
  meas tran level find v(dec) at=$&early
  let wrong = wrong + ((level gt hv) ne (k eq 65 | k eq 67))
  let k = k + 1
end
let times = vector(4)
let k = 65
while k < 69
  let start = (20 + 31.25 * k - 1) * 1e-9
  let dt = 1
  meas tran dt trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(dec) val=$&hv cross=1 td=$&start
  if dt > 15e-9
    let dt = 15.6e-9
  end
  let times[k-65] = dt
  echo refined decision $&k at $&dt s
  let k = k + 1
end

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
  if edged[k] & abs(skew[k]) lt 100e-12
    let across = (step_ends gt first[k]) * (step_starts lt last[k])
    let span = vecmax(steps_taken * across)
    if span gt largest
      let largest = span
    end
    let close_decisions = close_decisions + 1
  end
  let k = k + 1
end

let raw_mv = abs(rawend) * 1e3
let residual_mv = abs(residualend) * 1e3
let skew_zero_mv = abs(skew_zero) * 1e3
let null_difference_mv = (residualend - skew_zero) * 1e3
let k_t_ps_per_mv = gain * 1e9
let wrong_decisions = wrong
let refined_decision_ns = vecmax(times) * 1e9
let decision_step_max_ps = largest * 1e12
print raw_mv residual_mv skew_zero_mv null_difference_mv k_t_ps_per_mv
print wrong_decisions refined_decision_ns decision_step_max_ps close_decisions points

* STEP FIGURES
* A step kind that never occurred has no figure, and neither has any ratio
* that needs it, so those rows read no value from this sample.
if counts[0] gt 0
  let coarse_up_mv = steps[0]
  print coarse_up_mv
end
if counts[1] gt 0
  let coarse_down_mv = steps[1]
  print coarse_down_mv
end
if counts[2] gt 0
  let fine_up_mv = steps[2]
  print fine_up_mv
end
if counts[3] gt 0
  let fine_down_mv = steps[3]
  print fine_down_mv
end
if vecmin(counts) gt 0
  let coarse_fine_ratio = (steps[0] + steps[1]) / (steps[2] + steps[3])
  let ratios = vector(4)
  let ratios[0] = steps[0] / steps[1]
  let ratios[1] = steps[1] / steps[0]
  let ratios[2] = steps[2] / steps[3]
  let ratios[3] = steps[3] / steps[2]
  let up_down_ratio = vecmax(ratios)
  let step_over_imbalance = (steps[2] + steps[3]) / 2 / abs(steps[2] - steps[3])
  print coarse_fine_ratio up_down_ratio step_over_imbalance
else
  echo a step kind never occurred, so the step ratios are left out
end
.endc

.end
