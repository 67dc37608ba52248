comparator_hold_cm: hold common mode started 150 mV off vcom, then 20 conversions

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* Each conversion is 16 cycles of 31.25 ns. Cycles 0 to 12 are idle with the
* comparator in precharge, and 13 to 15 refine. After 20 conversions, 13
* evaluations step the input with the loop at rest. Edges of 100 ps through 300 Ohm.
vclk clk_src 0 pwl(0 0 421.825n 0 421.925n {vddd} 437.45n {vddd} 437.55n 0
+ 453.075n 0 453.175n {vddd} 468.7n {vddd} 468.8n 0 484.325n 0 484.425n {vddd}
+ 499.95n {vddd} 500.05n 0 921.825n 0 921.925n {vddd} 937.45n {vddd} 937.55n 0
+ 953.075n 0 953.175n {vddd} 968.7n {vddd} 968.8n 0 984.325n 0 984.425n {vddd}
+ 999.95n {vddd} 1000.05n 0 1421.825n 0 1421.925n {vddd} 1437.45n {vddd} 1437.55n 0
+ 1453.075n 0 1453.175n {vddd} 1468.7n {vddd} 1468.8n 0 1484.325n 0 1484.425n {vddd}
+ 1499.95n {vddd} 1500.05n 0 1921.825n 0 1921.925n {vddd} 1937.45n {vddd} 1937.55n 0
+ 1953.075n 0 1953.175n {vddd} 1968.7n {vddd} 1968.8n 0 1984.325n 0 1984.425n {vddd}
+ 1999.95n {vddd} 2000.05n 0 2421.825n 0 2421.925n {vddd} 2437.45n {vddd} 2437.55n 0
+ 2453.075n 0 2453.175n {vddd} 2468.7n {vddd} 2468.8n 0 2484.325n 0 2484.425n {vddd}
+ 2499.95n {vddd} 2500.05n 0 2921.825n 0 2921.925n {vddd} 2937.45n {vddd} 2937.55n 0
+ 2953.075n 0 2953.175n {vddd} 2968.7n {vddd} 2968.8n 0 2984.325n 0 2984.425n {vddd}
+ 2999.95n {vddd} 3000.05n 0 3421.825n 0 3421.925n {vddd} 3437.45n {vddd} 3437.55n 0
+ 3453.075n 0 3453.175n {vddd} 3468.7n {vddd} 3468.8n 0 3484.325n 0 3484.425n {vddd}
+ 3499.95n {vddd} 3500.05n 0 3921.825n 0 3921.925n {vddd} 3937.45n {vddd} 3937.55n 0
+ 3953.075n 0 3953.175n {vddd} 3968.7n {vddd} 3968.8n 0 3984.325n 0 3984.425n {vddd}
+ 3999.95n {vddd} 4000.05n 0 4421.825n 0 4421.925n {vddd} 4437.45n {vddd} 4437.55n 0
+ 4453.075n 0 4453.175n {vddd} 4468.7n {vddd} 4468.8n 0 4484.325n 0 4484.425n {vddd}
+ 4499.95n {vddd} 4500.05n 0 4921.825n 0 4921.925n {vddd} 4937.45n {vddd} 4937.55n 0
+ 4953.075n 0 4953.175n {vddd} 4968.7n {vddd} 4968.8n 0 4984.325n 0 4984.425n {vddd}
+ 4999.95n {vddd} 5000.05n 0 5421.825n 0 5421.925n {vddd} 5437.45n {vddd} 5437.55n 0
+ 5453.075n 0 5453.175n {vddd} 5468.7n {vddd} 5468.8n 0 5484.325n 0 5484.425n {vddd}
+ 5499.95n {vddd} 5500.05n 0 5921.825n 0 5921.925n {vddd} 5937.45n {vddd} 5937.55n 0
+ 5953.075n 0 5953.175n {vddd} 5968.7n {vddd} 5968.8n 0 5984.325n 0 5984.425n {vddd}
+ 5999.95n {vddd} 6000.05n 0 6421.825n 0 6421.925n {vddd} 6437.45n {vddd} 6437.55n 0
+ 6453.075n 0 6453.175n {vddd} 6468.7n {vddd} 6468.8n 0 6484.325n 0 6484.425n {vddd}
+ 6499.95n {vddd} 6500.05n 0 6921.825n 0 6921.925n {vddd} 6937.45n {vddd} 6937.55n 0
+ 6953.075n 0 6953.175n {vddd} 6968.7n {vddd} 6968.8n 0 6984.325n 0 6984.425n {vddd}
+ 6999.95n {vddd} 7000.05n 0 7421.825n 0 7421.925n {vddd} 7437.45n {vddd} 7437.55n 0
+ 7453.075n 0 7453.175n {vddd} 7468.7n {vddd} 7468.8n 0 7484.325n 0 7484.425n {vddd}
+ 7499.95n {vddd} 7500.05n 0 7921.825n 0 7921.925n {vddd} 7937.45n {vddd} 7937.55n 0
+ 7953.075n 0 7953.175n {vddd} 7968.7n {vddd} 7968.8n 0 7984.325n 0 7984.425n {vddd}
+ 7999.95n {vddd} 8000.05n 0 8421.825n 0 8421.925n {vddd} 8437.45n {vddd} 8437.55n 0
+ 8453.075n 0 8453.175n {vddd} 8468.7n {vddd} 8468.8n 0 8484.325n 0 8484.425n {vddd}
+ 8499.95n {vddd} 8500.05n 0 8921.825n 0 8921.925n {vddd} 8937.45n {vddd} 8937.55n 0
+ 8953.075n 0 8953.175n {vddd} 8968.7n {vddd} 8968.8n 0 8984.325n 0 8984.425n {vddd}
+ 8999.95n {vddd} 9000.05n 0 9421.825n 0 9421.925n {vddd} 9437.45n {vddd} 9437.55n 0
+ 9453.075n 0 9453.175n {vddd} 9468.7n {vddd} 9468.8n 0 9484.325n 0 9484.425n {vddd}
+ 9499.95n {vddd} 9500.05n 0 9921.825n 0 9921.925n {vddd} 9937.45n {vddd} 9937.55n 0
+ 9953.075n 0 9953.175n {vddd} 9968.7n {vddd} 9968.8n 0 9984.325n 0 9984.425n {vddd}
+ 9999.95n {vddd} 10000.05n 0 10015.575n 0 10015.675n {vddd} 10031.2n {vddd} 10031.3n 0
+ 10046.825n 0 10046.925n {vddd} 10062.45n {vddd} 10062.55n 0 10078.075n 0 10078.175n {vddd}
+ 10093.7n {vddd} 10093.8n 0 10109.325n 0 10109.425n {vddd} 10124.95n {vddd} 10125.05n 0
+ 10140.575n 0 10140.675n {vddd} 10156.2n {vddd} 10156.3n 0 10171.825n 0 10171.925n {vddd}
+ 10187.45n {vddd} 10187.55n 0 10203.075n 0 10203.175n {vddd} 10218.7n {vddd} 10218.8n 0
+ 10234.325n 0 10234.425n {vddd} 10249.95n {vddd} 10250.05n 0 10265.575n 0 10265.675n {vddd}
+ 10281.2n {vddd} 10281.3n 0 10296.825n 0 10296.925n {vddd} 10312.45n {vddd} 10312.55n 0
+ 10328.075n 0 10328.175n {vddd} 10343.7n {vddd} 10343.8n 0 10359.325n 0 10359.425n {vddd}
+ 10374.95n {vddd} 10375.05n 0 10390.575n 0 10390.675n {vddd} 10406.2n {vddd} 10406.3n 0)
rclk clk_src clk_cmp 300
vref refine_src 0 pwl(0 0 406.2n 0 406.3n {vddd} 499.95n {vddd} 500.05n 0 906.2n 0 906.3n {vddd}
+ 999.95n {vddd} 1000.05n 0 1406.2n 0 1406.3n {vddd} 1499.95n {vddd} 1500.05n 0
+ 1906.2n 0 1906.3n {vddd} 1999.95n {vddd} 2000.05n 0 2406.2n 0 2406.3n {vddd}
+ 2499.95n {vddd} 2500.05n 0 2906.2n 0 2906.3n {vddd} 2999.95n {vddd} 3000.05n 0
+ 3406.2n 0 3406.3n {vddd} 3499.95n {vddd} 3500.05n 0 3906.2n 0 3906.3n {vddd}
+ 3999.95n {vddd} 4000.05n 0 4406.2n 0 4406.3n {vddd} 4499.95n {vddd} 4500.05n 0
+ 4906.2n 0 4906.3n {vddd} 4999.95n {vddd} 5000.05n 0 5406.2n 0 5406.3n {vddd}
+ 5499.95n {vddd} 5500.05n 0 5906.2n 0 5906.3n {vddd} 5999.95n {vddd} 6000.05n 0
+ 6406.2n 0 6406.3n {vddd} 6499.95n {vddd} 6500.05n 0 6906.2n 0 6906.3n {vddd}
+ 6999.95n {vddd} 7000.05n 0 7406.2n 0 7406.3n {vddd} 7499.95n {vddd} 7500.05n 0
+ 7906.2n 0 7906.3n {vddd} 7999.95n {vddd} 8000.05n 0 8406.2n 0 8406.3n {vddd}
+ 8499.95n {vddd} 8500.05n 0 8906.2n 0 8906.3n {vddd} 8999.95n {vddd} 9000.05n 0
+ 9406.2n 0 9406.3n {vddd} 9499.95n {vddd} 9500.05n 0 9906.2n 0 9906.3n {vddd}
+ 9999.95n {vddd} 10000.05n 0)
rref refine_src refine 300
vrst hold_rst_src 0 0
rrst hold_rst_src hold_rst 300
vcoarse coarse_src 0 0
rcoarse coarse_src coarse 300

* INPUTS
* From -6 mV to +6 mV in 1 mV steps at the end, vcom before.
vinp inp_src 0 pwl(0 {vcom} 10001n {vcom} 10002n {vcom-3m} 10032.25n {vcom-3m} 10033.25n {vcom-2.5m}
+ 10063.5n {vcom-2.5m} 10064.5n {vcom-2m} 10094.75n {vcom-2m} 10095.75n {vcom-1.5m}
+ 10126n {vcom-1.5m} 10127n {vcom-1m} 10157.25n {vcom-1m} 10158.25n {vcom-0.5m}
+ 10188.5n {vcom-0.5m} 10189.5n {vcom} 10219.75n {vcom} 10220.75n {vcom+0.5m}
+ 10251n {vcom+0.5m} 10252n {vcom+1m} 10282.25n {vcom+1m} 10283.25n {vcom+1.5m}
+ 10313.5n {vcom+1.5m} 10314.5n {vcom+2m} 10344.75n {vcom+2m} 10345.75n {vcom+2.5m}
+ 10376n {vcom+2.5m} 10377n {vcom+3m})
vinn inn_src 0 pwl(0 {vcom} 10001n {vcom} 10002n {vcom+3m} 10032.25n {vcom+3m} 10033.25n {vcom+2.5m}
+ 10063.5n {vcom+2.5m} 10064.5n {vcom+2m} 10094.75n {vcom+2m} 10095.75n {vcom+1.5m}
+ 10126n {vcom+1.5m} 10127n {vcom+1m} 10157.25n {vcom+1m} 10158.25n {vcom+0.5m}
+ 10188.5n {vcom+0.5m} 10189.5n {vcom} 10219.75n {vcom} 10220.75n {vcom-0.5m}
+ 10251n {vcom-0.5m} 10252n {vcom-1m} 10282.25n {vcom-1m} 10283.25n {vcom-1.5m}
+ 10313.5n {vcom-1.5m} 10314.5n {vcom-2m} 10344.75n {vcom-2m} 10345.75n {vcom-2.5m}
+ 10376n {vcom-2.5m} 10377n {vcom-3m})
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
* and KLU factors the matrix about a fifth faster. The idle cycles are quiet,
* so they may take steps of up to 2 ns.
option reltol=2e-4 trtol=1 klu
tran 50p 10408n 0 2n
let hv = v(vdda)[0] / 2

* HOLD COMMON MODE AFTER EACH CONVERSION
* Mean of the fine pair, where the loop steps during conversion.
let k = 1
while k <= 20
  let at = k * 500e-9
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
meas tran hcp find v(xhigh.holdcp) at=10000n
meas tran hcn find v(xhigh.holdcn) at=10000n
meas tran hfp find v(xhigh.holdfp) at=10000n
meas tran hfn find v(xhigh.holdfn) at=10000n
meas tran lcp find v(xlow.holdcp) at=10000n
meas tran lcn find v(xlow.holdcn) at=10000n
meas tran lfp find v(xlow.holdfp) at=10000n
meas tran lfn find v(xlow.holdfn) at=10000n
meas tran vcm find v(vcom) at=10000n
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
let skewh = vector(13)
let skewl = vector(13)
let volts = vector(13)
let k = 0
while k < 13
  let volts[k] = (k - 6) * 1e-3
  let start = (10000 + 31.25 * k + 15) * 1e-9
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
while k < 12
  if skewh[k] le 0 & skewh[k+1] gt 0
    let resh = volts[k] - skewh[k] * 1e-3 / (skewh[k+1] - skewh[k])
  end
  if skewl[k] le 0 & skewl[k+1] gt 0
    let resl = volts[k] - skewl[k] * 1e-3 / (skewl[k+1] - skewl[k])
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
