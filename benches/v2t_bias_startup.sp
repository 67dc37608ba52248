v2t_bias_startup: VDDA ramped from 0, then the settled bias current of the comparator core

* SUPPLY RAMP
* 10 us from 0 V, slow enough that nothing is kicked on by the edge.
vdda vdda 0 pwl(0 0 10u {vdd})
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* The comparator stays in precharge, so the supply carries the bias alone.
vclk clk_src 0 0
rclk clk_src clk_cmp 300
vref refine_src 0 0
rref refine_src refine 300
vcoarse coarse_src 0 0
rcoarse coarse_src coarse 300
vrst hold_rst_src 0 0
rrst hold_rst_src hold_rst 300

* INPUTS
vinp inp_src 0 {vcom}
vinn inn_src 0 {vcom}
rinp inp_src inp 2k
rinn inn_src inn 2k
carrp inp 0 0.85p                                                  $ array estimate
carrn inn 0 0.85p                                                  $ array estimate

* DEVICE UNDER TEST
xdut inp inn vcom clk_cmp refine coarse hold_rst dec vdda 0 comparator_core
cdec dec 0 10f                                                     $ controller input and wire estimate

.control
set num_threads=1
save v(vdda) i(vdda) v(xdut.xv2t.nbias)

* The transient starts from 0 V everywhere, not from an operating point, so
* the bias has to find its own way up.
tran 10n 15u 0 20n uic

let iavg = 1
meas tran iavg avg i(vdda) from=14u to=15u
meas tran gate find v(xdut.xv2t.nbias) at=15u
if iavg ge 1
  echo no supply current measured
  quit 1
end
let bias_current_ua = -iavg * 1e6
let tail_gate_mv = gate * 1e3
print bias_current_ua tail_gate_mv
.endc

.end
