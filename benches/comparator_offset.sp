comparator_offset: raw offset, 48 power-up refinements, residual, steps and 1.2 mV decisions

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* Evaluation k rises at 20 ns + k * 31.25 ns. Edges of 100 ps through 300 Ohm.
* coarse falls with the clock edge that ends the 32nd refinement, as the
* controller drives it.
vclk clk_src 0 pulse(0 {vddd} 19.95n 0.1n 0.1n 15.525n 31.25n)
rclk clk_src clk_cmp 300
vref refine_src 0 pwl(0 0 160.575n 0 160.675n {vddd} 1660.575n {vddd} 1660.675n 0)
rref refine_src refine 300
vcoarse coarse_src 0 pwl(0 {vddd} 1160.575n {vddd} 1160.675n 0)
rcoarse coarse_src coarse 300
vrst hold_rst_src 0 pwl(0 {vddd} 160.575n {vddd} 160.675n 0)
rrst hold_rst_src hold_rst 300

* INPUTS
* Evaluations 0 to 4 step from -40 mV to +40 mV in 20 mV with the holds
* preset, 5 to 52 refine at vcom (32 coarse, 16 fine), 53 to 59 step through
* -10, -5, -2.5, 0, 2.5, 5 and 10 mV with the loop at rest, so that any
* residual up to 10 mV is read, and 60 to 63 decide +1.2, -1.2, +1.2 and
* -1.2 mV. Each step settles for 14 ns.
vinp inp_src 0 pwl(0 {vcom-20m} 36.75n {vcom-20m} 37.75n {vcom-10m} 68n {vcom-10m} 69n {vcom}
+ 99.25n {vcom} 100.25n {vcom+10m} 130.5n {vcom+10m} 131.5n {vcom+20m} 161.75n {vcom+20m}
+ 162.75n {vcom} 1661.75n {vcom} 1662.75n {vcom-5m} 1693n {vcom-5m} 1694n {vcom-2.5m}
+ 1724.25n {vcom-2.5m} 1725.25n {vcom-1.25m} 1755.5n {vcom-1.25m} 1756.5n {vcom} 1786.75n {vcom}
+ 1787.75n {vcom+1.25m} 1818n {vcom+1.25m} 1819n {vcom+2.5m} 1849.25n {vcom+2.5m} 1850.25n {vcom+5m}
+ 1880.5n {vcom+5m} 1881.5n {vcom+0.6m} 1911.75n {vcom+0.6m} 1912.75n {vcom-0.6m} 1943n {vcom-0.6m}
+ 1944n {vcom+0.6m} 1974.25n {vcom+0.6m} 1975.25n {vcom-0.6m})
vinn inn_src 0 pwl(0 {vcom+20m} 36.75n {vcom+20m} 37.75n {vcom+10m} 68n {vcom+10m} 69n {vcom}
+ 99.25n {vcom} 100.25n {vcom-10m} 130.5n {vcom-10m} 131.5n {vcom-20m} 161.75n {vcom-20m}
+ 162.75n {vcom} 1661.75n {vcom} 1662.75n {vcom+5m} 1693n {vcom+5m} 1694n {vcom+2.5m}
+ 1724.25n {vcom+2.5m} 1725.25n {vcom+1.25m} 1755.5n {vcom+1.25m} 1756.5n {vcom} 1786.75n {vcom}
+ 1787.75n {vcom-1.25m} 1818n {vcom-1.25m} 1819n {vcom-2.5m} 1849.25n {vcom-2.5m} 1850.25n {vcom-5m}
+ 1880.5n {vcom-5m} 1881.5n {vcom-0.6m} 1911.75n {vcom-0.6m} 1912.75n {vcom+0.6m} 1943n {vcom+0.6m}
+ 1944n {vcom-0.6m} 1974.25n {vcom-0.6m} 1975.25n {vcom+0.6m})
rinp inp_src inp 2k
rinn inn_src inn 2k
xarrp inp 0 sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6                   $ array top plate, 0.85 pF
xarrn inn 0 sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

* DEVICE UNDER TEST
xdut inp inn vcom clk_cmp refine coarse hold_rst dec vdda 0 comparator_core
cdec dec 0 10f                                                     $ controller input and wire estimate

.control
set num_threads=1
save v(vdda) v(clk_cmp) v(dec) v(xdut.up) v(xdut.dn)

* Tight tolerances, because the defaults leave a few ps of jitter on each
* edge, while a fine step moves the skew by only a few ps. A relative
* tolerance of 2e-4 moves the time gain by 1 % against 1e-5, and KLU factors
* the matrix about a fifth faster.
* Device bypass reuses the model evaluation of a device whose terminals have
* not moved. It saves a quarter of the run time and moves no edge by more
* than 1 ps (the staircase of comparator_offset, 350 ns at tt).
option reltol=2e-4 trtol=1 klu bypass=1
tran 50p 2020.5n 0 1n
let hv = v(vdda)[0] / 2

* SKEW AND DECISION PER EVALUATION
* dn minus up, positive when the p side wins. Each value starts as a
* sentinel, so a failed measure cannot reuse the one before.
let count = 64
let skew = vector(count)
let decision = vector(count)
let k = 0
while k < count
  let start = (20 + 31.25 * k - 1) * 1e-9
  let late = (20 + 31.25 * k + 15) * 1e-9
  let tup = 1
  let tdn = 1
  let level = -1
  meas tran tup trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xdut.up) val=$&hv rise=1 td=$&start
  meas tran tdn trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xdut.dn) val=$&hv rise=1 td=$&start
  meas tran level find v(dec) at=$&late
  if tup > 15e-9 | tdn > 15e-9 | level < -0.5
    echo missing edge in evaluation $&k
    quit 1
  end
  let skew[k] = tdn - tup
  let decision[k] = level gt hv
  let k = k + 1
end

* RAW OFFSET AND RESIDUAL
* The offset is the input where the skew changes sign, interpolated between
* the two steps around it. The time gain is the slope there.
let raw = 1
let k = 0
while k < 4
  if skew[k] le 0 & skew[k+1] gt 0
    let raw = (-40 + 20 * k) * 1e-3 - skew[k] * 20e-3 / (skew[k+1] - skew[k])
  end
  let k = k + 1
end
* Inputs of evaluations 53 to 59.
let stair = vector(7)
let stair[0] = -10e-3
let stair[1] = -5e-3
let stair[2] = -2.5e-3
let stair[3] = 0
let stair[4] = 2.5e-3
let stair[5] = 5e-3
let stair[6] = 10e-3
let residual = 1
let gain = 0
let k = 53
while k < 59
  let j = k - 53
  if skew[k] le 0 & skew[k+1] gt 0
    let width = stair[j+1] - stair[j]
    let residual = stair[j] - skew[k] * width / (skew[k+1] - skew[k])
    let gain = (skew[k+1] - skew[k]) / width
  end
  let k = k + 1
end
if raw eq 1 | residual eq 1
  echo offset outside its staircase
  quit 1
end

* STEPS
* The step taken in refinement k shows as the skew change to k + 1. Steps
* within 8 mV of the null are used, where the time gain is the one measured
* above, and all steps of a kind that never came that close. Evaluations 5
* to 36 step the coarse holds.
let sums = vector(4) * 0
let counts = vector(4) * 0
let allsums = vector(4) * 0
let allcounts = vector(4) * 0
let k = 5
while k < 52
  let change = skew[k+1] - skew[k]
  let near = abs(skew[k]) lt 8e-3 * gain & abs(skew[k+1]) lt 8e-3 * gain
  let slot = 2 * (k gt 36) + decision[k]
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
if vecmin(counts) lt 1
  echo a step kind never occurred
  quit 1
end
let steps = sums / counts / gain * 1e3

* DECISIONS AFTER REFINEMENT
let wrong = (decision[60] eq 0) + (decision[61] eq 1) + (decision[62] eq 0) + (decision[63] eq 1)

let raw_mv = abs(raw) * 1e3
let residual_mv = abs(residual) * 1e3
let k_t_ps_per_mv = gain * 1e9
let coarse_up_mv = steps[0]
let coarse_down_mv = steps[1]
let fine_up_mv = steps[2]
let fine_down_mv = steps[3]
let coarse_fine_ratio = (steps[0] + steps[1]) / (steps[2] + steps[3])
let ratios = vector(4)
let ratios[0] = steps[0] / steps[1]
let ratios[1] = steps[1] / steps[0]
let ratios[2] = steps[2] / steps[3]
let ratios[3] = steps[3] / steps[2]
let up_down_ratio = vecmax(ratios)
let step_over_imbalance = (steps[2] + steps[3]) / 2 / abs(steps[2] - steps[3])
let wrong_decisions = wrong
print raw_mv residual_mv k_t_ps_per_mv coarse_up_mv coarse_down_mv fine_up_mv fine_down_mv
print coarse_fine_ratio up_down_ratio step_over_imbalance wrong_decisions
.endc

.end
