comparator_decision: full-scale decisions, refinement, 1.2 mV decisions of both signs, then one conversion's current

.param fs=0.6 sm=0.6m

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* Evaluation k rises at 20 ns + k * 31.25 ns. Edges of 100 ps through 300 Ohm.
vclk clk_src 0 pulse(0 {vddd} 19.95n 0.1n 0.1n 15.525n 31.25n)
rclk clk_src clk_cmp 300
vref refine_src 0 pwl(0 0 66.825n 0 66.925n {vddd} 1566.825n {vddd} 1566.925n 0
+ 2191.825n 0 2191.925n {vddd} 2285.575n {vddd} 2285.675n 0)
rref refine_src refine 300
vrst hold_rst_src 0 pwl(0 {vddd} 9.95n {vddd} 10.05n 0)
rrst hold_rst_src hold_rst 300

* coarse is high through the first 32 of the 48 refinements and falls with the
* clock edge that ends the 32nd, as the controller drives it.
vcoarse coarse_src 0 pwl(0 {vddd} 1066.825n {vddd} 1066.925n 0)
rcoarse coarse_src coarse 300

* INPUTS
* Evaluations 0 and 1 full scale, 2 to 49 refinement at vcom (32 coarse, 16
* fine), 50 full scale
* negative so that every small decision after it must toggle dec. Evaluations
* 57 to 72 form one conversion for the supply current, 13 decisions on the
* last small input and 3 refinement cycles at vcom.
vinp inp_src 0 pwl(0 {vcom+fs} 36.75n {vcom+fs} 37.75n {vcom-fs} 68n {vcom-fs} 69n {vcom}
+ 1568n {vcom} 1569n {vcom-fs} 1599.25n {vcom-fs} 1600.25n {vcom+sm} 1630.5n {vcom+sm} 1631.5n {vcom-sm}
+ 1661.75n {vcom-sm} 1662.75n {vcom+sm} 1693n {vcom+sm} 1694n {vcom-sm} 1724.25n {vcom-sm}
+ 1725.25n {vcom+sm} 1755.5n {vcom+sm} 1756.5n {vcom-sm} 2191.375n {vcom-sm} 2192.375n {vcom})
vinn inn_src 0 pwl(0 {vcom-fs} 36.75n {vcom-fs} 37.75n {vcom+fs} 68n {vcom+fs} 69n {vcom}
+ 1568n {vcom} 1569n {vcom+fs} 1599.25n {vcom+fs} 1600.25n {vcom-sm} 1630.5n {vcom-sm} 1631.5n {vcom+sm}
+ 1661.75n {vcom+sm} 1662.75n {vcom-sm} 1693n {vcom-sm} 1694n {vcom+sm} 1724.25n {vcom+sm}
+ 1725.25n {vcom-sm} 1755.5n {vcom-sm} 1756.5n {vcom+sm} 2191.375n {vcom+sm} 2192.375n {vcom})
rinp inp_src inp 1k
rinn inn_src inn 1k
carrp inp 0 0.85p                                                  $ array estimate
carrn inn 0 0.85p                                                  $ array estimate

* DEVICE UNDER TEST
xdut inp inn vcom clk_cmp refine coarse hold_rst dec vdda 0 comparator_core
cdec dec 0 10f                                                     $ controller input and wire estimate

* TAIL THRESHOLD PROBE
* A copy of the tail device at 10 nA a unit sits near its threshold, so the
* tail gate less its gate gives the tail overdrive.
iprobe 0 vthprobe dc 290n
xprobe vthprobe vthprobe 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=29 m=29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdda) i(vdda) v(clk_cmp) v(dec) v(xdut.tp) v(xdut.tn) v(xdut.xv2t.tdrain) v(xdut.xv2t.nbias) v(vthprobe)

* Tight tolerances, because the defaults leave a few ps of jitter on each
* edge. A relative tolerance of 2e-4 moves the time gain by 1 % against 1e-5,
* and KLU factors the matrix about a fifth faster. The step then follows the
* edges, so the quiet part of each cycle may take steps of up to 1 ns.
option reltol=2e-4 trtol=1 klu
tran 50p 2302n 0 1n
let hv = v(vdda)[0] / 2

* DECISION TIMES
meas tran dt51 trig v(clk_cmp) val=$&hv rise=1 td=1612n targ v(dec) val=$&hv cross=1 td=1612n
meas tran dt52 trig v(clk_cmp) val=$&hv rise=1 td=1643n targ v(dec) val=$&hv cross=1 td=1643n
meas tran dt53 trig v(clk_cmp) val=$&hv rise=1 td=1675n targ v(dec) val=$&hv cross=1 td=1675n
meas tran dt54 trig v(clk_cmp) val=$&hv rise=1 td=1706n targ v(dec) val=$&hv cross=1 td=1706n
meas tran dt55 trig v(clk_cmp) val=$&hv rise=1 td=1737n targ v(dec) val=$&hv cross=1 td=1737n
meas tran dt56 trig v(clk_cmp) val=$&hv rise=1 td=1768n targ v(dec) val=$&hv cross=1 td=1768n
let times = vector(6)
let times[0] = dt51
let times[1] = dt52
let times[2] = dt53
let times[3] = dt54
let times[4] = dt55
let times[5] = dt56

* DECISIONS AT THE FALLING CLOCK
meas tran q50 find v(dec) at=1597.5n
meas tran q51 find v(dec) at=1628.75n
meas tran q52 find v(dec) at=1660n
meas tran q53 find v(dec) at=1691.25n
meas tran q54 find v(dec) at=1722.5n
meas tran q55 find v(dec) at=1753.75n
meas tran q56 find v(dec) at=1785n
let wrong = (q50 gt hv) + (q51 lt hv) + (q52 gt hv) + (q53 lt hv) + (q54 gt hv) + (q55 lt hv) + (q56 gt hv)

* DETECTION TIMES
meas tran tp51 trig v(clk_cmp) val=$&hv rise=1 td=1612n targ v(xdut.tp) val=$&hv rise=1 td=1612n
meas tran tn51 trig v(clk_cmp) val=$&hv rise=1 td=1612n targ v(xdut.tn) val=$&hv rise=1 td=1612n
meas tran tp52 trig v(clk_cmp) val=$&hv rise=1 td=1643n targ v(xdut.tp) val=$&hv rise=1 td=1643n
meas tran tn52 trig v(clk_cmp) val=$&hv rise=1 td=1643n targ v(xdut.tn) val=$&hv rise=1 td=1643n
meas tran tp53 trig v(clk_cmp) val=$&hv rise=1 td=1675n targ v(xdut.tp) val=$&hv rise=1 td=1675n
meas tran tn53 trig v(clk_cmp) val=$&hv rise=1 td=1675n targ v(xdut.tn) val=$&hv rise=1 td=1675n
meas tran tp54 trig v(clk_cmp) val=$&hv rise=1 td=1706n targ v(xdut.tp) val=$&hv rise=1 td=1706n
meas tran tn54 trig v(clk_cmp) val=$&hv rise=1 td=1706n targ v(xdut.tn) val=$&hv rise=1 td=1706n
let detect = vector(8)
let detect[0] = tp51
let detect[1] = tn51
let detect[2] = tp52
let detect[3] = tn52
let detect[4] = tp53
let detect[5] = tn53
let detect[6] = tp54
let detect[7] = tn54
let skew = ((tn51 - tp51) + (tn53 - tp53) - (tn52 - tp52) - (tn54 - tp54)) / 2

* TAIL HEADROOM
* Tail drain 1 ns into the +1.2 mV evaluation, less the saturation voltage,
* taken as the overdrive plus 0.1 V for moderate inversion.
meas tran vdrain find v(xdut.xv2t.tdrain) at=1614.75n
meas tran vgate find v(xdut.xv2t.nbias) at=1614.75n
meas tran vthreshold find v(vthprobe) at=1614.75n
let tail_headroom_mv = (vdrain - (vgate - vthreshold) - 0.1) * 1e3

* SUPPLY CURRENT OF ONE CONVERSION
let iavg = 1
meas tran iavg avg i(vdda) from=1801.25n to=2301.25n
if iavg ge 1
  echo no supply current measured
  quit 1
end

let decision_ns = vecmax(times) * 1e9
let wrong_decisions = wrong
let t_d_ns = vecmax(detect) * 1e9
let k_t_ps_per_mv = skew * 1e12 / 2.4
let core_current_ua = -iavg * 1e6
print decision_ns wrong_decisions t_d_ns k_t_ps_per_mv core_current_ua tail_headroom_mv
.endc

.end
