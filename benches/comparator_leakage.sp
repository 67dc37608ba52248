comparator_leakage: hold leakage after power-up, the offset drift it causes, and how long the fine loop absorbs it

* STEP LIMIT
* As in comparator_offset: the step is held to twice fine_step in a close race
* from the lower timing node nearing gref until both phase-detector edges are
* in, and to twice coarse_step from there until done. step_scale=0.5 halves
* both.
.param step_scale=1
.param fine_step={step_scale*5p} coarse_step={step_scale*100p}
.param step_margin=0.05 step_race=0.06

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* Evaluation k rises at 20 ns + k * 31.25 ns with the loop idle. Edges of
* 100 ps through 300 Ohm.
vclk clk_src 0 dc 0 pulse(0 {vddd} 19.95n 0.1n 0.1n 15.525n 31.25n)
rclk clk_src clk_cmp 300
vref refine_src 0 0
rref refine_src refine 300
vcoarse coarse_src 0 0
rcoarse coarse_src coarse 300
vrst hold_rst_src 0 0
rrst hold_rst_src hold_rst 300

* INPUTS
* Evaluation 1 decides +5 mV, the others 0 mV. Each step settles for 14 ns.
vinp inp_src 0 dc {vcom} pwl(0 {vcom} 36.75n {vcom} 37.75n {vcom+2.5m} 68n {vcom+2.5m} 69n {vcom})
vinn inn_src 0 dc {vcom} pwl(0 {vcom} 36.75n {vcom} 37.75n {vcom-2.5m} 68n {vcom-2.5m} 69n {vcom})
rinp inp_src inp 2k
rinn inn_src inn 2k
carrp inp 0 0.85p                                                  $ array estimate
carrn inn 0 0.85p                                                  $ array estimate

* DEVICE UNDER TEST
xdut inp inn vcom clk_cmp refine coarse hold_rst dec vdda 0 comparator_core
cdec dec 0 10f                                                     $ controller input and wire estimate

* HOLDS
* All four holds are driven. In the transient they set the coarse pair 40 mV
* apart in evaluation 2 and the fine pair 0.24 V apart either way in 3 and 4.
* The operating point then holds them at their settled values and reads the
* current that each one takes from the devices around it.
vholdcp xdut.holdcp 0 dc {vcom} pwl(0 {vcom} 68n {vcom} 69n {vcom+20m} 99.25n {vcom+20m} 100.25n {vcom})
vholdcn xdut.holdcn 0 dc {vcom} pwl(0 {vcom} 68n {vcom} 69n {vcom-20m} 99.25n {vcom-20m} 100.25n {vcom})
vholdfp xdut.holdfp 0 dc {vcom} pwl(0 {vcom} 99.25n {vcom} 100.25n {vcom+0.12} 130.5n {vcom+0.12} 131.5n {vcom-0.12})
vholdfn xdut.holdfn 0 dc {vcom} pwl(0 {vcom} 99.25n {vcom} 100.25n {vcom-0.12} 130.5n {vcom-0.12} 131.5n {vcom+0.12})

* CAPACITORS OF THE STEP
* Taken from the kit's MIM model at this corner, because the extracted core
* renames its devices. A mismatch sample's own draw is left out, which is
* about 0.3 % of the step capacitor.
.csparam step_cap={sw_cap_mim_ca*(1.4+sw_cap_mim_dw*1e6)*(1.4+sw_cap_mim_dw*1e6)}
.csparam hold_cap={sw_cap_mim_ca*(22+sw_cap_mim_dw*1e6)*(22+sw_cap_mim_dw*1e6)}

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
save v(vdda) v(vcom) v(clk_cmp) v(xdut.tp) v(xdut.tn) v(xdut.up) v(xdut.dn) i(vholdcp) i(vholdcn) i(vholdfp) i(vholdfn)

* Device bypass stays off, because it moves the edges by about a picosecond,
* which is a third of a fine step. The gains come from skews of 80 to 260 ps,
* whose two edges do not share their errors, so the relative tolerance is
* 2e-4. At the default the fine and coarse steps at ff_hot moved by 5 %
* between the full and the half step, at 2e-4 by under 1 %.
option klu bypass=0 reltol=2e-4
tran 50p 161.5n 0 1n
let hv = v(vdda)[0] / 2
let vcm = v(vcom)[0]

* SKEW PER EVALUATION
* dn minus up, positive when the p side wins. Each value starts as a
* sentinel, so a failed measure cannot reuse the one before.
let skew = vector(5)
let first = vector(5)
let last = vector(5)
let k = 0
while k < 5
  let start = (20 + 31.25 * k - 1) * 1e-9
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
while k < 5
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
let step_max = largest * 1e12
set decision_step_max = $&step_max
set close_decisions = $&close_decisions
set points = $&points

* GAINS
* Time gain of the input, of the coarse pair difference and of the fine pair
* difference, all in seconds per volt. The fine gain is the mean over the
* two signs of the fine difference.
let gain_input = (skew[1] - skew[0]) / 5e-3
let gain_coarse = (skew[2] - skew[0]) / 40e-3
let gain_fine = (skew[3] - skew[4]) / 0.48
if gain_input le 0 | gain_coarse le 0 | gain_fine le 0
  echo no time gain
  quit 1
end

* FINE LOOP
* The up and down steps of a hold at d from vcom scale with vcom - d and
* vcom + d. At d = 0.12 V their ratio reaches 1.5, the most that the loop
* allows, so that is taken as the end of the fine range, in the direction
* with less room. Power-up leaves up to one coarse step on the fine pair,
* which is taken off the range. The loop corrects three fine steps a
* conversion of 500 ns, and each step is the charge of a step capacitor swung
* by vcom, shared into both holds of the pair.
let range = (skew[3] - skew[0]) / gain_input
if (skew[0] - skew[4]) / gain_input < range
  let range = (skew[0] - skew[4]) / gain_input
end
let hold_coarse = hold_cap
let hold_fine = hold_cap
let fine_step = 2 * vcm * step_cap / (hold_fine + step_cap) * gain_fine / gain_input
let coarse_step = 2 * vcm * step_cap / (hold_coarse + step_cap) * gain_coarse / gain_input

* SETTLED HOLDS
* Power-up leaves the coarse pair where it cancels the raw offset, centred on
* vcom by its common-mode correction, and the fine pair near vcom.
let coarse_difference = -skew[0] / gain_coarse
let settled_cp = vcm + coarse_difference / 2
let settled_cn = vcm - coarse_difference / 2
alter vholdcp dc = $&settled_cp
alter vholdcn dc = $&settled_cn

* Values that the operating point needs, kept past the change of plot
let raw_skew = skew[0]
set raw = $&raw_skew
set gain_input = $&gain_input
set gain_coarse = $&gain_coarse
set gain_fine = $&gain_fine
set coarse_difference = $&coarse_difference
set range = $&range
set fine_step = $&fine_step
set coarse_step = $&coarse_step
set hold_coarse = $&hold_coarse
set hold_fine = $&hold_fine

* LEAKAGE
* The kit's junction models put gmin across every junction, about 1 pA a hold
* at the default of 1e-12 S, and below 1e-15 S the operating point fails at
* ss_cold. Its share of each current is linear in gmin, so the currents are
* read at 2e-15 and 1e-15 S and taken back to none.
option gmin=2e-15
op
let leak_cp = i(vholdcp)
let leak_cn = i(vholdcn)
let leak_fp = i(vholdfp)
let leak_fn = i(vholdfn)
set leak_cp = $&leak_cp
set leak_cn = $&leak_cn
set leak_fp = $&leak_fp
set leak_fn = $&leak_fn
option gmin=1e-15
op
let leak_cp = 2 * i(vholdcp) - $leak_cp
let leak_cn = 2 * i(vholdcn) - $leak_cn
let leak_fp = 2 * i(vholdfp) - $leak_fp
let leak_fn = 2 * i(vholdfn) - $leak_fn

* DRIFT
* A current out of a driven hold would charge the free hold upward.
let offset_rate = (leak_cp - leak_cn) / $hold_coarse * $gain_coarse / $gain_input
let common_rate = (leak_cp + leak_cn) / 2 / $hold_coarse
let fine_drift = (leak_fp - leak_fn) / $hold_fine * 500e-9 * $gain_fine / $gain_input

let coarse_p_leak_fa = leak_cp * 1e15
let coarse_n_leak_fa = leak_cn * 1e15
let fine_p_leak_fa = leak_fp * 1e15
let fine_n_leak_fa = leak_fn * 1e15
let raw_mv = -$raw / $gain_input * 1e3
let coarse_difference_mv = $coarse_difference * 1e3
let offset_drift_10ms_mv = abs(offset_rate) * 10e-3 * 1e3
let offset_drift_100ms_mv = abs(offset_rate) * 100e-3 * 1e3
let coarse_common_drift_100ms_mv = common_rate * 100e-3 * 1e3
let fine_range_mv = $range * 1e3
let coarse_step_mv = $coarse_step * 1e3
let fine_step_mv = $fine_step * 1e3
let fine_rate_mv_per_us = 3 * $fine_step / 500e-9 * 1e-3
let fine_drift_uv_per_conversion = abs(fine_drift) * 1e6
let drift_limit_ms = ($range - $coarse_step) / (abs(offset_rate) + 1e-12) * 1e3
print coarse_p_leak_fa coarse_n_leak_fa fine_p_leak_fa fine_n_leak_fa
print raw_mv coarse_difference_mv offset_drift_10ms_mv offset_drift_100ms_mv coarse_common_drift_100ms_mv
print fine_range_mv coarse_step_mv fine_step_mv fine_rate_mv_per_us fine_drift_uv_per_conversion drift_limit_ms
let decision_step_max_ps = $decision_step_max
let close_decisions = $close_decisions
let points = $points
print decision_step_max_ps close_decisions points
.endc

.end
