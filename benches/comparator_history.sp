comparator_history: residual after refinement bursts that follow signal decisions of either sign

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
* +2 and -2 mV with the loop at rest for the time gain.
vinp inp_src 0 pwl(0 {vcom} 755.5n {vcom} 756.5n {vcom+10m} 786.75n {vcom+10m} 787.75n {vcom} 880.5n {vcom}
+ 881.5n {vcom+10m} 911.75n {vcom+10m} 912.75n {vcom} 1005.5n {vcom} 1006.5n {vcom+10m}
+ 1036.75n {vcom+10m} 1037.75n {vcom} 1130.5n {vcom} 1131.5n {vcom+10m}
+ 1161.75n {vcom+10m} 1162.75n {vcom} 1255.5n {vcom} 1256.5n {vcom+10m}
+ 1286.75n {vcom+10m} 1287.75n {vcom} 1380.5n {vcom} 1381.5n {vcom+10m}
+ 1411.75n {vcom+10m} 1412.75n {vcom} 1505.5n {vcom} 1506.5n {vcom-10m}
+ 1536.75n {vcom-10m} 1537.75n {vcom} 1630.5n {vcom} 1631.5n {vcom-10m}
+ 1661.75n {vcom-10m} 1662.75n {vcom} 1755.5n {vcom} 1756.5n {vcom-10m}
+ 1786.75n {vcom-10m} 1787.75n {vcom} 1880.5n {vcom} 1881.5n {vcom-10m}
+ 1911.75n {vcom-10m} 1912.75n {vcom} 2005.5n {vcom} 2006.5n {vcom-10m}
+ 2036.75n {vcom-10m} 2037.75n {vcom} 2130.5n {vcom} 2131.5n {vcom-10m}
+ 2161.75n {vcom-10m} 2162.75n {vcom} 2255.5n {vcom} 2256.5n {vcom+1m} 2286.75n {vcom+1m}
+ 2287.75n {vcom-1m})
vinn inn_src 0 pwl(0 {vcom} 755.5n {vcom} 756.5n {vcom-10m} 786.75n {vcom-10m} 787.75n {vcom} 880.5n {vcom}
+ 881.5n {vcom-10m} 911.75n {vcom-10m} 912.75n {vcom} 1005.5n {vcom} 1006.5n {vcom-10m}
+ 1036.75n {vcom-10m} 1037.75n {vcom} 1130.5n {vcom} 1131.5n {vcom-10m}
+ 1161.75n {vcom-10m} 1162.75n {vcom} 1255.5n {vcom} 1256.5n {vcom-10m}
+ 1286.75n {vcom-10m} 1287.75n {vcom} 1380.5n {vcom} 1381.5n {vcom-10m}
+ 1411.75n {vcom-10m} 1412.75n {vcom} 1505.5n {vcom} 1506.5n {vcom+10m}
+ 1536.75n {vcom+10m} 1537.75n {vcom} 1630.5n {vcom} 1631.5n {vcom+10m}
+ 1661.75n {vcom+10m} 1662.75n {vcom} 1755.5n {vcom} 1756.5n {vcom+10m}
+ 1786.75n {vcom+10m} 1787.75n {vcom} 1880.5n {vcom} 1881.5n {vcom+10m}
+ 1911.75n {vcom+10m} 1912.75n {vcom} 2005.5n {vcom} 2006.5n {vcom+10m}
+ 2036.75n {vcom+10m} 2037.75n {vcom} 2130.5n {vcom} 2131.5n {vcom+10m}
+ 2161.75n {vcom+10m} 2162.75n {vcom} 2255.5n {vcom} 2256.5n {vcom-1m} 2286.75n {vcom-1m}
+ 2287.75n {vcom+1m})
rinp inp_src inp 2k
rinn inn_src inn 2k
carrp inp 0 0.85p                                                  $ array estimate
carrn inn 0 0.85p                                                  $ array estimate

* DEVICE UNDER TEST
xdut inp inn vcom clk_cmp refine coarse hold_rst dec vdda 0 comparator_core
cdec dec 0 10f                                                     $ controller input and wire estimate

.control
set num_threads=1
save v(vdda) v(clk_cmp) v(xdut.up) v(xdut.dn) v(xdut.holdcp) v(xdut.holdcn) v(xdut.holdfp) v(xdut.holdfn)

* Tight tolerances, because the defaults leave a few ps of jitter on each
* edge, while a fine step moves the skew by only a few ps. A relative
* tolerance of 2e-4 moves the time gain by 1 % against 1e-5, and KLU factors
* the matrix about a fifth faster.
* Device bypass reuses the model evaluation of a device whose terminals have
* not moved. It saves a quarter of the run time and moves no edge by more
* than 1 ps (the staircase of comparator_offset, 350 ns at tt).
option reltol=2e-4 trtol=1 klu bypass=1
tran 50p 2333n 0 1n
let hv = v(vdda)[0] / 2

* SKEW AND EARLY HOLD MOVEMENT PER EVALUATION
* dn minus up, positive when the p side wins. The hold differences are read
* just before the rising clk_cmp and 1 ns after it.
let count = 74
let skew = vector(count)
let movement = vector(count)
let k = 0
while k < count
  let start = (20 + 31.25 * k - 1) * 1e-9
  let before = (20 + 31.25 * k - 0.1) * 1e-9
  let after = (20 + 31.25 * k + 1) * 1e-9
  let tup = 1
  let tdn = 1
  meas tran tup trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xdut.up) val=$&hv rise=1 td=$&start
  meas tran tdn trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xdut.dn) val=$&hv rise=1 td=$&start
  if tup > 15e-9 | tdn > 15e-9
    echo missing edge in evaluation $&k
    quit 1
  end
  let skew[k] = tdn - tup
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

* OFFSET DURING THE BURSTS
* Each refinement at vcom reads the offset as its skew over the time gain.
* The mean over the refinements of the last 5 bursts of each sign averages
* the dither of the loop out.
let gain = (skew[72] - skew[73]) / 4e-3
if gain le 0
  echo no time gain
  quit 1
end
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

let residual_after_positive_mv = means[0]
let residual_after_negative_mv = means[1]
let history_difference_mv = abs(means[0] - means[1])
let early_hold_movement_mv = vecmax(movement) * 1e3
print residual_after_positive_mv residual_after_negative_mv history_difference_mv early_hold_movement_mv
.endc

.end
