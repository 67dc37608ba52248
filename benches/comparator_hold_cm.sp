comparator_hold_cm: hold common mode started 150 mV off vcom, then 20 conversions

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* Each conversion is shortened to 4 cycles of 31.25 ns. Cycle 0 is idle with
* the comparator in precharge, and 1 to 3 refine. The 12 idle cycles of a real
* conversion are left out, because nothing moves the holds while the clock is
* low. After 20 conversions, 5 evaluations step the input with the loop at
* rest. Edges of 100 ps through 300 Ohm.
vclk clk_src 0 pwl(0 0 51.2n 0 51.3n {vddd} 66.825n {vddd} 66.925n 0 82.45n 0 82.55n {vddd}
+ 98.075n {vddd} 98.175n 0 113.7n 0 113.8n {vddd} 129.325n {vddd} 129.425n 0 176.2n 0
+ 176.3n {vddd} 191.825n {vddd} 191.925n 0 207.45n 0 207.55n {vddd} 223.075n {vddd}
+ 223.175n 0 238.7n 0 238.8n {vddd} 254.325n {vddd} 254.425n 0 301.2n 0 301.3n {vddd}
+ 316.825n {vddd} 316.925n 0 332.45n 0 332.55n {vddd} 348.075n {vddd} 348.175n 0 363.7n 0
+ 363.8n {vddd} 379.325n {vddd} 379.425n 0 426.2n 0 426.3n {vddd} 441.825n {vddd} 441.925n 0
+ 457.45n 0 457.55n {vddd} 473.075n {vddd} 473.175n 0 488.7n 0 488.8n {vddd} 504.325n {vddd}
+ 504.425n 0 551.2n 0 551.3n {vddd} 566.825n {vddd} 566.925n 0 582.45n 0 582.55n {vddd}
+ 598.075n {vddd} 598.175n 0 613.7n 0 613.8n {vddd} 629.325n {vddd} 629.425n 0 676.2n 0
+ 676.3n {vddd} 691.825n {vddd} 691.925n 0 707.45n 0 707.55n {vddd} 723.075n {vddd}
+ 723.175n 0 738.7n 0 738.8n {vddd} 754.325n {vddd} 754.425n 0 801.2n 0 801.3n {vddd}
+ 816.825n {vddd} 816.925n 0 832.45n 0 832.55n {vddd} 848.075n {vddd} 848.175n 0 863.7n 0
+ 863.8n {vddd} 879.325n {vddd} 879.425n 0 926.2n 0 926.3n {vddd} 941.825n {vddd} 941.925n 0
+ 957.45n 0 957.55n {vddd} 973.075n {vddd} 973.175n 0 988.7n 0 988.8n {vddd}
+ 1004.325n {vddd} 1004.425n 0 1051.2n 0 1051.3n {vddd} 1066.825n {vddd} 1066.925n 0
+ 1082.45n 0 1082.55n {vddd} 1098.075n {vddd} 1098.175n 0 1113.7n 0 1113.8n {vddd}
+ 1129.325n {vddd} 1129.425n 0 1176.2n 0 1176.3n {vddd} 1191.825n {vddd} 1191.925n 0
+ 1207.45n 0 1207.55n {vddd} 1223.075n {vddd} 1223.175n 0 1238.7n 0 1238.8n {vddd}
+ 1254.325n {vddd} 1254.425n 0 1301.2n 0 1301.3n {vddd} 1316.825n {vddd} 1316.925n 0
+ 1332.45n 0 1332.55n {vddd} 1348.075n {vddd} 1348.175n 0 1363.7n 0 1363.8n {vddd}
+ 1379.325n {vddd} 1379.425n 0 1426.2n 0 1426.3n {vddd} 1441.825n {vddd} 1441.925n 0
+ 1457.45n 0 1457.55n {vddd} 1473.075n {vddd} 1473.175n 0 1488.7n 0 1488.8n {vddd}
+ 1504.325n {vddd} 1504.425n 0 1551.2n 0 1551.3n {vddd} 1566.825n {vddd} 1566.925n 0
+ 1582.45n 0 1582.55n {vddd} 1598.075n {vddd} 1598.175n 0 1613.7n 0 1613.8n {vddd}
+ 1629.325n {vddd} 1629.425n 0 1676.2n 0 1676.3n {vddd} 1691.825n {vddd} 1691.925n 0
+ 1707.45n 0 1707.55n {vddd} 1723.075n {vddd} 1723.175n 0 1738.7n 0 1738.8n {vddd}
+ 1754.325n {vddd} 1754.425n 0 1801.2n 0 1801.3n {vddd} 1816.825n {vddd} 1816.925n 0
+ 1832.45n 0 1832.55n {vddd} 1848.075n {vddd} 1848.175n 0 1863.7n 0 1863.8n {vddd}
+ 1879.325n {vddd} 1879.425n 0 1926.2n 0 1926.3n {vddd} 1941.825n {vddd} 1941.925n 0
+ 1957.45n 0 1957.55n {vddd} 1973.075n {vddd} 1973.175n 0 1988.7n 0 1988.8n {vddd}
+ 2004.325n {vddd} 2004.425n 0 2051.2n 0 2051.3n {vddd} 2066.825n {vddd} 2066.925n 0
+ 2082.45n 0 2082.55n {vddd} 2098.075n {vddd} 2098.175n 0 2113.7n 0 2113.8n {vddd}
+ 2129.325n {vddd} 2129.425n 0 2176.2n 0 2176.3n {vddd} 2191.825n {vddd} 2191.925n 0
+ 2207.45n 0 2207.55n {vddd} 2223.075n {vddd} 2223.175n 0 2238.7n 0 2238.8n {vddd}
+ 2254.325n {vddd} 2254.425n 0 2301.2n 0 2301.3n {vddd} 2316.825n {vddd} 2316.925n 0
+ 2332.45n 0 2332.55n {vddd} 2348.075n {vddd} 2348.175n 0 2363.7n 0 2363.8n {vddd}
+ 2379.325n {vddd} 2379.425n 0 2426.2n 0 2426.3n {vddd} 2441.825n {vddd} 2441.925n 0
+ 2457.45n 0 2457.55n {vddd} 2473.075n {vddd} 2473.175n 0 2488.7n 0 2488.8n {vddd}
+ 2504.325n {vddd} 2504.425n 0 2519.95n 0 2520.05n {vddd} 2535.575n {vddd} 2535.675n 0
+ 2551.2n 0 2551.3n {vddd} 2566.825n {vddd} 2566.925n 0 2582.45n 0 2582.55n {vddd}
+ 2598.075n {vddd} 2598.175n 0 2613.7n 0 2613.8n {vddd} 2629.325n {vddd} 2629.425n 0
+ 2644.95n 0 2645.05n {vddd} 2660.575n {vddd} 2660.675n 0)
rclk clk_src clk_cmp 300
vref refine_src 0 pwl(0 0 35.575n 0 35.675n {vddd} 129.325n {vddd} 129.425n 0 160.575n 0
+ 160.675n {vddd} 254.325n {vddd} 254.425n 0 285.575n 0 285.675n {vddd} 379.325n {vddd}
+ 379.425n 0 410.575n 0 410.675n {vddd} 504.325n {vddd} 504.425n 0 535.575n 0
+ 535.675n {vddd} 629.325n {vddd} 629.425n 0 660.575n 0 660.675n {vddd} 754.325n {vddd}
+ 754.425n 0 785.575n 0 785.675n {vddd} 879.325n {vddd} 879.425n 0 910.575n 0
+ 910.675n {vddd} 1004.325n {vddd} 1004.425n 0 1035.575n 0 1035.675n {vddd} 1129.325n {vddd}
+ 1129.425n 0 1160.575n 0 1160.675n {vddd} 1254.325n {vddd} 1254.425n 0 1285.575n 0
+ 1285.675n {vddd} 1379.325n {vddd} 1379.425n 0 1410.575n 0 1410.675n {vddd}
+ 1504.325n {vddd} 1504.425n 0 1535.575n 0 1535.675n {vddd} 1629.325n {vddd} 1629.425n 0
+ 1660.575n 0 1660.675n {vddd} 1754.325n {vddd} 1754.425n 0 1785.575n 0 1785.675n {vddd}
+ 1879.325n {vddd} 1879.425n 0 1910.575n 0 1910.675n {vddd} 2004.325n {vddd} 2004.425n 0
+ 2035.575n 0 2035.675n {vddd} 2129.325n {vddd} 2129.425n 0 2160.575n 0 2160.675n {vddd}
+ 2254.325n {vddd} 2254.425n 0 2285.575n 0 2285.675n {vddd} 2379.325n {vddd} 2379.425n 0
+ 2410.575n 0 2410.675n {vddd} 2504.325n {vddd} 2504.425n 0)
rref refine_src refine 300
vrst hold_rst_src 0 0
rrst hold_rst_src hold_rst 300
vcoarse coarse_src 0 0
rcoarse coarse_src coarse 300

* INPUTS
* From -4 mV to +4 mV in 2 mV steps at the end, vcom before.
vinp inp_src 0 pwl(0 {vcom} 2505.5n {vcom} 2506.5n {vcom-2m} 2536.75n {vcom-2m}
+ 2537.75n {vcom-1m} 2568n {vcom-1m} 2569n {vcom} 2599.25n {vcom} 2600.25n {vcom+1m}
+ 2630.5n {vcom+1m} 2631.5n {vcom+2m})
vinn inn_src 0 pwl(0 {vcom} 2505.5n {vcom} 2506.5n {vcom+2m} 2536.75n {vcom+2m}
+ 2537.75n {vcom+1m} 2568n {vcom+1m} 2569n {vcom} 2599.25n {vcom} 2600.25n {vcom-1m}
+ 2630.5n {vcom-1m} 2631.5n {vcom-2m})
rinp inp_src inp 2k
rinn inn_src inn 2k
carrp inp 0 0.85p                                                  $ array estimate
carrn inn 0 0.85p                                                  $ array estimate

* DEVICES UNDER TEST
* Two copies on the same inputs, one with all four holds started 150 mV above
* vcom and one 150 mV below.
xhigh inp inn vcom clk_cmp refine coarse hold_rst dech vdda 0 comparator_core
xlow inp inn vcom clk_cmp refine coarse hold_rst decl vdda 0 comparator_core
cdech dech 0 10f                                                   $ controller input and wire estimate
cdecl decl 0 10f                                                   $ controller input and wire estimate
.ic v(xhigh.holdcp)={vcom+0.15} v(xhigh.holdcn)={vcom+0.15} v(xhigh.holdfp)={vcom+0.15} v(xhigh.holdfn)={vcom+0.15}
.ic v(xlow.holdcp)={vcom-0.15} v(xlow.holdcn)={vcom-0.15} v(xlow.holdfp)={vcom-0.15} v(xlow.holdfn)={vcom-0.15}

.control
set num_threads=1
save v(vdda) v(vcom) v(clk_cmp) v(xhigh.up) v(xhigh.dn) v(xlow.up) v(xlow.dn)
save v(xhigh.holdcp) v(xhigh.holdcn) v(xhigh.holdfp) v(xhigh.holdfn) v(xlow.holdcp) v(xlow.holdcn) v(xlow.holdfp) v(xlow.holdfn)

* Tight tolerances, because the defaults leave a few ps of jitter on each
* edge. A relative tolerance of 2e-4 moves the time gain by 1 % against 1e-5,
* and KLU factors the matrix about a fifth faster.
* Device bypass reuses the model evaluation of a device whose terminals have
* not moved. It saves a quarter of the run time and moves no edge by more
* than 1 ps (the staircase of comparator_offset, 350 ns at tt).
option reltol=2e-4 trtol=1 klu bypass=1
tran 50p 2677n 0 1n
let hv = v(vdda)[0] / 2

* HOLD COMMON MODE AFTER EACH CONVERSION
* Mean of the fine pair, where the loop steps during conversion.
let k = 1
while k <= 20
  let at = (20 + 125 * k) * 1e-9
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
* The larger of the coarse and fine pair deviations.
meas tran hcp find v(xhigh.holdcp) at=2520n
meas tran hcn find v(xhigh.holdcn) at=2520n
meas tran hfp find v(xhigh.holdfp) at=2520n
meas tran hfn find v(xhigh.holdfn) at=2520n
meas tran lcp find v(xlow.holdcp) at=2520n
meas tran lcn find v(xlow.holdcn) at=2520n
meas tran lfp find v(xlow.holdfp) at=2520n
meas tran lfn find v(xlow.holdfn) at=2520n
meas tran vcm find v(vcom) at=2520n
let cmh = abs((hcp + hcn) / 2 - vcm)
if abs((hfp + hfn) / 2 - vcm) > cmh
  let cmh = abs((hfp + hfn) / 2 - vcm)
end
let cml = abs((lcp + lcn) / 2 - vcm)
if abs((lfp + lfn) / 2 - vcm) > cml
  let cml = abs((lfp + lfn) / 2 - vcm)
end

* PHASE SKEW PER EVALUATION
* dn minus up, positive when the p side wins. Each value starts as a
* sentinel, so a failed measure cannot reuse the one before.
let skewh = vector(5)
let skewl = vector(5)
let volts = vector(5)
let k = 0
while k < 5
  let volts[k] = (2 * k - 4) * 1e-3
  let start = (20 + 31.25 * (80 + k) - 1) * 1e-9
  let tuh = 1
  let tdh = 1
  let tul = 1
  let tdl = 1
  meas tran tuh trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xhigh.up) val=$&hv rise=1 td=$&start
  meas tran tdh trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xhigh.dn) val=$&hv rise=1 td=$&start
  meas tran tul trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xlow.up) val=$&hv rise=1 td=$&start
  meas tran tdl trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xlow.dn) val=$&hv rise=1 td=$&start
  if tuh > 20e-9 | tdh > 20e-9 | tul > 20e-9 | tdl > 20e-9
    echo missing edge in evaluation $&k of the staircase
    quit 1
  end
  let skewh[k] = tdh - tuh
  let skewl[k] = tdl - tul
  let k = k + 1
end

* ZERO CROSSINGS
let resh = 1
let resl = 1
let k = 0
while k < 4
  if skewh[k] le 0 & skewh[k+1] gt 0
    let resh = volts[k] - skewh[k] * 2e-3 / (skewh[k+1] - skewh[k])
  end
  if skewl[k] le 0 & skewl[k+1] gt 0
    let resl = volts[k] - skewl[k] * 2e-3 / (skewl[k+1] - skewl[k])
  end
  let k = k + 1
end
if resh eq 1 | resl eq 1
  echo residual offset outside the staircase
  quit 1
end

let residual_high_mv = abs(resh) * 1e3
let residual_low_mv = abs(resl) * 1e3
let hold_cm_high_mv = cmh * 1e3
let hold_cm_low_mv = cml * 1e3
print residual_high_mv residual_low_mv hold_cm_high_mv hold_cm_low_mv
.endc

.end
