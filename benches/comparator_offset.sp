comparator_offset: raw offset by an input staircase, 48 refinement cycles, then the residual

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* Evaluation k rises at 20 ns + k * 31.25 ns. Edges of 100 ps through 300 Ohm.
vclk clk_src 0 pulse(0 {vddd} 19.95n 0.1n 0.1n 15.525n 31.25n)
rclk clk_src clk_cmp 300
vref refine_src 0 pwl(0 0 660.575n 0 660.675n {vddd} 2160.575n {vddd} 2160.675n 0)
rref refine_src refine 300
vrst hold_rst_src 0 pwl(0 {vddd} 660.575n {vddd} 660.675n 0)
rrst hold_rst_src hold_rst 300

* INPUTS
* Evaluations 0 to 20 step from -40 mV to +40 mV in 4 mV with the hold
* capacitors preset, 21 to 68 refine at vcom, and 69 to 81 step from -6 mV to
* +6 mV in 1 mV with the loop at rest. Each step settles for 14 ns.
vinp inp_src 0 pwl(0 {vcom-20m} 36.75n {vcom-20m} 37.75n {vcom-18m} 68n {vcom-18m} 69n {vcom-16m}
+ 99.25n {vcom-16m} 100.25n {vcom-14m} 130.5n {vcom-14m} 131.5n {vcom-12m}
+ 161.75n {vcom-12m} 162.75n {vcom-10m} 193n {vcom-10m} 194n {vcom-8m}
+ 224.25n {vcom-8m} 225.25n {vcom-6m} 255.5n {vcom-6m} 256.5n {vcom-4m}
+ 286.75n {vcom-4m} 287.75n {vcom-2m} 318n {vcom-2m} 319n {vcom}
+ 349.25n {vcom} 350.25n {vcom+2m} 380.5n {vcom+2m} 381.5n {vcom+4m}
+ 411.75n {vcom+4m} 412.75n {vcom+6m} 443n {vcom+6m} 444n {vcom+8m}
+ 474.25n {vcom+8m} 475.25n {vcom+10m} 505.5n {vcom+10m} 506.5n {vcom+12m}
+ 536.75n {vcom+12m} 537.75n {vcom+14m} 568n {vcom+14m} 569n {vcom+16m}
+ 599.25n {vcom+16m} 600.25n {vcom+18m} 630.5n {vcom+18m} 631.5n {vcom+20m}
+ 661.75n {vcom+20m} 662.75n {vcom} 2161.75n {vcom} 2162.75n {vcom-3m}
+ 2193n {vcom-3m} 2194n {vcom-2.5m} 2224.25n {vcom-2.5m} 2225.25n {vcom-2m}
+ 2255.5n {vcom-2m} 2256.5n {vcom-1.5m} 2286.75n {vcom-1.5m} 2287.75n {vcom-1m}
+ 2318n {vcom-1m} 2319n {vcom-0.5m} 2349.25n {vcom-0.5m} 2350.25n {vcom}
+ 2380.5n {vcom} 2381.5n {vcom+0.5m} 2411.75n {vcom+0.5m} 2412.75n {vcom+1m}
+ 2443n {vcom+1m} 2444n {vcom+1.5m} 2474.25n {vcom+1.5m} 2475.25n {vcom+2m}
+ 2505.5n {vcom+2m} 2506.5n {vcom+2.5m} 2536.75n {vcom+2.5m} 2537.75n {vcom+3m})
vinn inn_src 0 pwl(0 {vcom+20m} 36.75n {vcom+20m} 37.75n {vcom+18m} 68n {vcom+18m} 69n {vcom+16m}
+ 99.25n {vcom+16m} 100.25n {vcom+14m} 130.5n {vcom+14m} 131.5n {vcom+12m}
+ 161.75n {vcom+12m} 162.75n {vcom+10m} 193n {vcom+10m} 194n {vcom+8m}
+ 224.25n {vcom+8m} 225.25n {vcom+6m} 255.5n {vcom+6m} 256.5n {vcom+4m}
+ 286.75n {vcom+4m} 287.75n {vcom+2m} 318n {vcom+2m} 319n {vcom}
+ 349.25n {vcom} 350.25n {vcom-2m} 380.5n {vcom-2m} 381.5n {vcom-4m}
+ 411.75n {vcom-4m} 412.75n {vcom-6m} 443n {vcom-6m} 444n {vcom-8m}
+ 474.25n {vcom-8m} 475.25n {vcom-10m} 505.5n {vcom-10m} 506.5n {vcom-12m}
+ 536.75n {vcom-12m} 537.75n {vcom-14m} 568n {vcom-14m} 569n {vcom-16m}
+ 599.25n {vcom-16m} 600.25n {vcom-18m} 630.5n {vcom-18m} 631.5n {vcom-20m}
+ 661.75n {vcom-20m} 662.75n {vcom} 2161.75n {vcom} 2162.75n {vcom+3m}
+ 2193n {vcom+3m} 2194n {vcom+2.5m} 2224.25n {vcom+2.5m} 2225.25n {vcom+2m}
+ 2255.5n {vcom+2m} 2256.5n {vcom+1.5m} 2286.75n {vcom+1.5m} 2287.75n {vcom+1m}
+ 2318n {vcom+1m} 2319n {vcom+0.5m} 2349.25n {vcom+0.5m} 2350.25n {vcom}
+ 2380.5n {vcom} 2381.5n {vcom-0.5m} 2411.75n {vcom-0.5m} 2412.75n {vcom-1m}
+ 2443n {vcom-1m} 2444n {vcom-1.5m} 2474.25n {vcom-1.5m} 2475.25n {vcom-2m}
+ 2505.5n {vcom-2m} 2506.5n {vcom-2.5m} 2536.75n {vcom-2.5m} 2537.75n {vcom-3m})
rinp inp_src inp 2k
rinn inn_src inn 2k
xarrp inp 0 sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6                   $ array top plate, 0.85 pF
xarrn inn 0 sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

* DEVICE UNDER TEST
xdut inp inn vcom clk_cmp refine coarse hold_rst dec vdda 0 comparator_core
cdec dec 0 10f                                                     $ controller input and wire estimate

.control
set num_threads=1
save v(vdda) v(clk_cmp) v(xdut.up) v(xdut.dn)

* Tight tolerances, because the defaults leave a few ps of jitter on each
* edge, about 0.2 mV at the input. The step then follows the edges, so the
* quiet part of each cycle may take steps of up to 1 ns.
option reltol=1e-4 trtol=1
tran 50p 2568n 0 1n
let hv = v(vdda)[0] / 2

* PHASE SKEW PER EVALUATION
* dn minus up, positive when the p side wins. Each value starts as a
* sentinel, so a failed measure cannot reuse the one before.
let skew = vector(34)
let volts = vector(34)
let k = 0
while k < 34
  let index = k
  let step = 4e-3
  let first = -40e-3
  if k > 20
    let index = k + 48
    let step = 1e-3
    let first = -6e-3 - 21 * step
  end
  let volts[k] = first + k * step
  let start = (20 + 31.25 * index - 1) * 1e-9
  let tup = 1
  let tdn = 1
  meas tran tup trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xdut.up) val=$&hv rise=1 td=$&start
  meas tran tdn trig v(clk_cmp) val=$&hv rise=1 td=$&start targ v(xdut.dn) val=$&hv rise=1 td=$&start
  if tup > 20e-9
    echo missing edge in evaluation $&index
    quit 1
  end
  if tdn > 20e-9
    echo missing edge in evaluation $&index
    quit 1
  end
  let skew[k] = tdn - tup
  let k = k + 1
end

* ZERO CROSSINGS
* The offset is the input where the skew changes sign, interpolated between
* the two steps around it.
let raw = 1
let residual = 1
let k = 0
while k < 20
  if skew[k] le 0
    if skew[k+1] gt 0
      let raw = volts[k] - skew[k] * (volts[k+1] - volts[k]) / (skew[k+1] - skew[k])
    end
  end
  let k = k + 1
end
let k = 21
while k < 33
  if skew[k] le 0
    if skew[k+1] gt 0
      let residual = volts[k] - skew[k] * (volts[k+1] - volts[k]) / (skew[k+1] - skew[k])
    end
  end
  let k = k + 1
end
if raw eq 1
  echo raw offset outside the staircase
  quit 1
end
if residual eq 1
  echo residual offset outside the staircase
  quit 1
end

let raw_mv = abs(raw) * 1e3
let residual_mv = abs(residual) * 1e3
print raw_mv residual_mv
.endc

.end
