comparator_hold_cm: hold common mode started 150 mV off vcom, then 20 conversions

* STEP LIMIT
* As in comparator_offset: the step is held to twice fine_step in a close race
* from the lower timing node nearing gref until both phase-detector edges are
* in, and to twice coarse_step from there until done, on whichever core needs
* the finer step. step_scale=0.5 halves both.
.param step_scale=1
.param fine_step={step_scale*5p} coarse_step={step_scale*100p}
.param step_margin=0.09 step_race=0.06

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* Each conversion is shortened to its 3 refinement cycles of 31.25 ns. The 13
* other cycles of a real conversion are left out, because the loop does not
* step in them, but refine still falls at the end of each conversion and
* rises again 7.8 ns later, in the same low half of the clock. Evaluation k
* rises at 20 ns + k * 31.25 ns: 1 to 60 refine, and 61 to 71 search each
* core's residual with the loop at rest. Edges of 100 ps through 300 Ohm.
vclk clk_src 0 pulse(0 {vddd} 51.2n 0.1n 0.1n 15.525n 31.25n)
rclk clk_src clk_cmp 300
vref refine_src 0 pwl(0 0 35.575n 0 35.675n {vddd} 129.325n {vddd} 129.425n 0 137.125n 0 137.225n
+ {vddd} 223.075n {vddd} 223.175n 0 230.875n 0 230.975n {vddd} 316.825n {vddd} 316.925n 0 324.625n 0
+ 324.725n {vddd} 410.575n {vddd} 410.675n 0 418.375n 0 418.475n {vddd} 504.325n {vddd} 504.425n 0
+ 512.125n 0 512.225n {vddd} 598.075n {vddd} 598.175n 0 605.875n 0 605.975n {vddd} 691.825n {vddd}
+ 691.925n 0 699.625n 0 699.725n {vddd} 785.575n {vddd} 785.675n 0 793.375n 0 793.475n {vddd}
+ 879.325n {vddd} 879.425n 0 887.125n 0 887.225n {vddd} 973.075n {vddd} 973.175n 0 980.875n 0
+ 980.975n {vddd} 1066.825n {vddd} 1066.925n 0 1074.625n 0 1074.725n {vddd} 1160.575n {vddd}
+ 1160.675n 0 1168.375n 0 1168.475n {vddd} 1254.325n {vddd} 1254.425n 0 1262.125n 0 1262.225n {vddd}
+ 1348.075n {vddd} 1348.175n 0 1355.875n 0 1355.975n {vddd} 1441.825n {vddd} 1441.925n 0 1449.625n 0
+ 1449.725n {vddd} 1535.575n {vddd} 1535.675n 0 1543.375n 0 1543.475n {vddd} 1629.325n {vddd}
+ 1629.425n 0 1637.125n 0 1637.225n {vddd} 1723.075n {vddd} 1723.175n 0 1730.875n 0 1730.975n {vddd}
+ 1816.825n {vddd} 1816.925n 0 1824.625n 0 1824.725n {vddd} 1910.575n {vddd} 1910.675n 0)
rref refine_src refine 300
vrst hold_rst_src 0 0
rrst hold_rst_src hold_rst 300
vcoarse coarse_src 0 0
rcoarse coarse_src coarse 300

* RESIDUAL SEARCH
* A bisection on each core's decisions, as in comparator_offset, from 2 mV
* down to 1.95 uV, so it reads residuals up to 4 mV. dec is read from 14.8 to
* 15 ns after each rising clock, late in the evaluation, because a decision
* this close to the threshold resolves later than a 1.2 mV one (11.4 ns at
* ss_cold on the extracted core), and a latch read too early still holds the
* decision before.
vgate gate 0 pulse(0 1 34.8n 10p 10p 190p 31.25n)
vamount amount 0 pwl(0 0 1915n 0 1915.1n 2000u 1946.25n 2000u 1946.35n 1000u 1977.5n 1000u 1977.6n
+ 500u 2008.75n 500u 2008.85n 250u 2040n 250u 2040.1n 125u 2071.25n 125u 2071.35n 62.5u 2102.5n
+ 62.5u 2102.6n 31.25u 2133.75n 31.25u 2133.85n 15.625u 2165n 15.625u 2165.1n 7.8125u 2196.25n
+ 7.8125u 2196.35n 3.90625u 2227.5n 3.90625u 2227.6n 1.953125u)
bsearchh 0 searchh i = v(gate) * v(amount) * 5m * (v(dech) > {0.5*vdd} ? -1 : 1)
csearchh searchh 0 1p
rsearchh searchh 0 1e12
bsearchl 0 searchl i = v(gate) * v(amount) * 5m * (v(decl) > {0.5*vdd} ? -1 : 1)
csearchl searchl 0 1p
rsearchl searchl 0 1e12

* INPUTS
* Each core has its own inputs, at vcom until the search.
binph inph_src 0 v = {vcom} + 0.5 * v(searchh)
binnh innh_src 0 v = {vcom} - 0.5 * v(searchh)
rinph inph_src inph 2k
rinnh innh_src innh 2k
carrph inph 0 0.85p                                                $ array estimate
carrnh innh 0 0.85p                                                $ array estimate
binpl inpl_src 0 v = {vcom} + 0.5 * v(searchl)
binnl innl_src 0 v = {vcom} - 0.5 * v(searchl)
rinpl inpl_src inpl 2k
rinnl innl_src innl 2k
carrpl inpl 0 0.85p                                                $ array estimate
carrnl innl 0 0.85p                                                $ array estimate

* DEVICES UNDER TEST
* One core with all four holds started 150 mV above vcom and one 150 mV below.
xhigh inph innh vcom clk_cmp refine coarse hold_rst dech vdda 0 comparator_core
xlow inpl innl vcom clk_cmp refine coarse hold_rst decl vdda 0 comparator_core
cdech dech 0 10f                                                   $ controller input and wire estimate
cdecl decl 0 10f                                                   $ controller input and wire estimate
.ic v(xhigh.holdcp)={vcom+0.15} v(xhigh.holdcn)={vcom+0.15} v(xhigh.holdfp)={vcom+0.15} v(xhigh.holdfn)={vcom+0.15}
.ic v(xlow.holdcp)={vcom-0.15} v(xlow.holdcn)={vcom-0.15} v(xlow.holdfp)={vcom-0.15} v(xlow.holdfn)={vcom-0.15}

* STEP GRID
* One window per core, and the grid follows the finer of the two. The
* triangle sets one temporary breakpoint a period, which holds the step
* without the order and step cuts of a permanent breakpoint.
bwindowh windowh 0 v = v(clk_cmp) > {0.5*vddd} && min(v(xhigh.ap), v(xhigh.an)) < v(xhigh.gref) - {step_margin} ?
+ ((v(xhigh.up) < {0.5*vdd} || v(xhigh.dn) < {0.5*vdd}) && v(xhigh.done) < {0.5*vdd} && abs(v(xhigh.ap) - v(xhigh.an)) < {step_race} ? 1 :
+ (v(xhigh.done) < {0.5*vdd} ? 0.5 : 0)) : 0
bwindowl windowl 0 v = v(clk_cmp) > {0.5*vddd} && min(v(xlow.ap), v(xlow.an)) < v(xlow.gref) - {step_margin} ?
+ ((v(xlow.up) < {0.5*vdd} || v(xlow.dn) < {0.5*vdd}) && v(xlow.done) < {0.5*vdd} && abs(v(xlow.ap) - v(xlow.an)) < {step_race} ? 1 :
+ (v(xlow.done) < {0.5*vdd} ? 0.5 : 0)) : 0
bwindow window 0 v = max(v(windowh), v(windowl))
agrid window grid step_grid
.model step_grid triangle(cntl_array=[-1 0 0.5 1] freq_array=[1 1 {0.5/coarse_step} {0.5/fine_step}] out_low=0 out_high=1 duty_cycle=0.5)
rgrid grid 0 1meg

.control
set num_threads=1
save v(vdda) v(vcom) v(clk_cmp) v(dech) v(decl) v(searchh) v(searchl)
save v(xhigh.tp) v(xhigh.tn) v(xhigh.up) v(xhigh.dn) v(xlow.tp) v(xlow.tn) v(xlow.up) v(xlow.dn)
save v(xhigh.holdcp) v(xhigh.holdcn) v(xhigh.holdfp) v(xhigh.holdfn) v(xlow.holdcp) v(xlow.holdcn) v(xlow.holdfp) v(xlow.holdfn)

* Device bypass stays off, because it moves the edges by about a picosecond,
* which is a third of a fine step.
option klu bypass=0
tran 50p 2255.5n 0 1n
let hv = v(vdda)[0] / 2

* HOLD COMMON MODE AFTER EACH CONVERSION
* Mean of the fine pair, where the loop steps during conversion.
let k = 1
while k <= 20
  let at = (20 + 31.25 * (3 * k + 1) - 2) * 1e-9
  meas tran hp find v(xhigh.holdfp) at=$&at
  meas tran hn find v(xhigh.holdfn) at=$&at
  meas tran lp find v(xlow.holdfp) at=$&at
  meas tran ln find v(xlow.holdfn) at=$&at
  meas tran vc find v(vcom) at=$&at
  let high = ((hp + hn) / 2 - vc) * 1e3
  let low = ((lp + ln) / 2 - vc) * 1e3
  echo conversion $&k fine hold mean high $&high mV low $&low mV from vcom
  let k = k + 1
end

* HOLD COMMON MODE AT THE END
* The larger of the coarse and fine pair deviations, 1 ns before the search.
meas tran hcp find v(xhigh.holdcp) at=1925.25n
meas tran hcn find v(xhigh.holdcn) at=1925.25n
meas tran hfp find v(xhigh.holdfp) at=1925.25n
meas tran hfn find v(xhigh.holdfn) at=1925.25n
meas tran lcp find v(xlow.holdcp) at=1925.25n
meas tran lcn find v(xlow.holdcn) at=1925.25n
meas tran lfp find v(xlow.holdfp) at=1925.25n
meas tran lfn find v(xlow.holdfn) at=1925.25n
meas tran vcm find v(vcom) at=1925.25n
let cmh = abs((hcp + hcn) / 2 - vcm)
if abs((hfp + hfn) / 2 - vcm) > cmh
  let cmh = abs((hfp + hfn) / 2 - vcm)
end
let cml = abs((lcp + lcn) / 2 - vcm)
if abs((lfp + lfn) / 2 - vcm) > cml
  let cml = abs((lfp + lfn) / 2 - vcm)
end

* SKEW PER EVALUATION
* dn minus up of each core, positive when the p side wins, in every refinement
* and search evaluation. Each value starts as a sentinel, so a failed measure
* cannot reuse the one before.
let search = 61
let searches = 11
let count = search - 1 + searches
let skewh = vector(count)
let skewl = vector(count)
let firsth = vector(count)
let firstl = vector(count)
let lasth = vector(count)
let lastl = vector(count)
let k = 1
while k < search + searches
  let j = k - 1
  let start = (20 + 31.25 * k - 1) * 1e-9
  let tuh = 1
  let tdh = 1
  let tph = 1
  let tnh = 1
  let tul = 1
  let tdl = 1
  let tpl = 1
  let tnl = 1
  meas tran tuh trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xhigh.up) val=$&hv rise=1 td=$&start
  meas tran tdh trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xhigh.dn) val=$&hv rise=1 td=$&start
  meas tran tul trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xlow.up) val=$&hv rise=1 td=$&start
  meas tran tdl trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xlow.dn) val=$&hv rise=1 td=$&start
  meas tran tph when v(xhigh.tp)=$&hv rise=1 td=$&start
  meas tran tnh when v(xhigh.tn)=$&hv rise=1 td=$&start
  meas tran tpl when v(xlow.tp)=$&hv rise=1 td=$&start
  meas tran tnl when v(xlow.tn)=$&hv rise=1 td=$&start
  if tuh > 15e-9 | tdh > 15e-9 | tul > 15e-9 | tdl > 15e-9 | tph > start + 16e-9 | tnh > start + 16e-9 | tpl > start + 16e-9 | tnl > start + 16e-9
    echo missing edge in evaluation $&k
    quit 1
  end
  let skewh[j] = tdh - tuh
  let skewl[j] = tdl - tul
  let firsth[j] = tph
  if tnh lt tph
    let firsth[j] = tnh
  end
  let firstl[j] = tpl
  if tnl lt tpl
    let firstl[j] = tnl
  end
  let lasth[j] = start + 1e-9 + tuh
  if tdh gt tuh
    let lasth[j] = start + 1e-9 + tdh
  end
  let lastl[j] = start + 1e-9 + tul
  if tdl gt tul
    let lastl[j] = start + 1e-9 + tdl
  end
  let k = k + 1
end

* RESIDUALS AND SKEW ZEROS
* Each residual is the search input after the last step, where that core's
* decision changes sign. A line through each core's search skews against its
* inputs gives its skew zero. The decision must be the same at the read and
* 0.5 ns later, or the read took a latch that was still moving.
let inputh = vector(searches)
let inputl = vector(searches)
let sh = vector(searches)
let sl = vector(searches)
let k = 0
while k < searches
  let clock_edge = (20 + 31.25 * (search + k)) * 1e-9
  let start = clock_edge - 1e-9
  let read = clock_edge + 14.8e-9
  let later = clock_edge + 15.3e-9
  let ih = 1
  let il = 1
  let dh0 = -1
  let dh1 = -1
  let dl0 = -1
  let dl1 = -1
  meas tran ih find v(searchh) at=$&start
  meas tran il find v(searchl) at=$&start
  meas tran dh0 find v(dech) at=$&read
  meas tran dh1 find v(dech) at=$&later
  meas tran dl0 find v(decl) at=$&read
  meas tran dl1 find v(decl) at=$&later
  if ih > 0.5 | il > 0.5 | dh0 < -0.5 | dl0 < -0.5 | dh1 < -0.5 | dl1 < -0.5
    echo no input or decision in search evaluation $&k
    quit 1
  end
  if (dh0 gt hv) ne (dh1 gt hv) | (dl0 gt hv) ne (dl1 gt hv)
    echo late decision in search evaluation $&k
    quit 1
  end
  let inputh[k] = ih
  let inputl[k] = il
  let sh[k] = skewh[count - searches + k]
  let sl[k] = skewl[count - searches + k]
  let k = k + 1
end
let final = (20 + 31.25 * count + 16) * 1e-9
meas tran resh find v(searchh) at=$&final
meas tran resl find v(searchl) at=$&final
if abs(resh) gt 3.99e-3 | abs(resl) gt 3.99e-3
  echo residual offset outside the search
  quit 1
end
let gainh = (mean(inputh * sh) - mean(inputh) * mean(sh)) / (mean(inputh * inputh) - mean(inputh) * mean(inputh))
let gainl = (mean(inputl * sl) - mean(inputl) * mean(sl)) / (mean(inputl * inputl) - mean(inputl) * mean(inputl))
if gainh le 0 | gainl le 0
  echo the skew does not rise with the input
  quit 1
end
let zeroh = mean(inputh) - mean(sh) / gainh
let zerol = mean(inputl) - mean(sl) / gainl

* STEP ACROSS EACH DECISION
* The largest time step from the first detector edge to the later phase
* detector edge, over the evaluations of either core whose skew is under
* 100 ps.
let points = length(time)
let steps_taken = time[1,points-1] - time[0,points-2]
let step_ends = time[1,points-1]
let step_starts = time[0,points-2]
let close_decisions = 0
let largest = 0
let j = 0
while j < count
  if abs(skewh[j]) lt 100e-12
    let across = (step_ends gt firsth[j]) * (step_starts lt lasth[j])
    let span = vecmax(steps_taken * across)
    if span gt largest
      let largest = span
    end
    let close_decisions = close_decisions + 1
  end
  if abs(skewl[j]) lt 100e-12
    let across = (step_ends gt firstl[j]) * (step_starts lt lastl[j])
    let span = vecmax(steps_taken * across)
    if span gt largest
      let largest = span
    end
    let close_decisions = close_decisions + 1
  end
  let j = j + 1
end

let residual_high_mv = abs(resh) * 1e3
let residual_low_mv = abs(resl) * 1e3
let skew_zero_high_mv = abs(zeroh) * 1e3
let skew_zero_low_mv = abs(zerol) * 1e3
let hold_cm_high_mv = cmh * 1e3
let hold_cm_low_mv = cml * 1e3
let decision_step_max_ps = largest * 1e12
print residual_high_mv residual_low_mv skew_zero_high_mv skew_zero_low_mv hold_cm_high_mv hold_cm_low_mv
print decision_step_max_ps close_decisions points
.endc

.end
