sampler_switch: gate resistance over the input range, top-plate load and pedestal

.param vdiff=0

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 50
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 50
vcm vcom_src 0 {vcom}
rcm vcom_src vcom 50

* INPUTS
* Each side steps from vcom to its level 5 ns into the run, with a 1 ns edge.
vip vinp_src 0 dc {vcom} pwl(0 {vcom} 5n {vcom} 6n {vcom+vdiff/2})
rip vinp_src vinp 2k
vin vinn_src 0 dc {vcom} pwl(0 {vcom} 5n {vcom} 6n {vcom-vdiff/2})
rin vinn_src vinn 2k

* CONTROLS
* The dc values hold the gate on for the sweep, and the waveforms run one purge
* cycle, two sampling cycles and the hold.
vsamp samp_src 0 dc {vddd} pwl(0 0 31.25n 0 31.45n {vddd} 93.75n {vddd} 93.95n 0)
vrst rst_src 0 dc 0 pwl(0 {vddd} 31.25n {vddd} 31.45n 0)
vpurge purge_src 0 dc {vddd} pwl(0 {vddd} 31.25n {vddd} 31.45n 0)
xbs samp_src 0 0 vddd vddd samp sky130_fd_sc_hd__buf_4
xbr rst_src 0 0 vddd vddd rst_top sky130_fd_sc_hd__buf_4
xbp purge_src 0 0 vddd vddd purge sky130_fd_sc_hd__buf_4

* SAMPLER
xdut vinp vinn topp topn vcom samp rst_top vdda 0 sampler

* LOADS
xarrayp topp vrefp vrefn vcom purge 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 cdac
xarrayn topn vrefp vrefn vcom purge 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 cdac
ccmpp topp 0 20f   $ wire estimate, comparator input pair
ccmpn topn 0 20f   $ wire estimate, comparator input pair

* REFERENCE LOAD
* Same array and comparator load without the sampler, so the difference of the
* two top-plate capacitances is the sampler's own.
xarrayq topq vrefp vrefn vcom purge 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 cdac
ccmpq topq 0 20f   $ wire estimate, comparator input pair

* TEST SOURCES
* The 1 GOhm bleeds only set the operating point of the floating top plates
* for the capacitance check.
itest 0 topp dc 0 ac 0
iref 0 topq dc 0 ac 0
rbleedp topp vcom 1g
rbleedq topq vcom 1g

.csparam vddd_level={vddd}

.control
set num_threads=1
save topp topq topn vinp vinn vinp_src vinn_src

* GATE RESISTANCE
alter itest dc=1u
dc vip 0 1.2 0.01
let ron = (v(topp) - v(vinp))/1u
meas dc ron_peak_ohm max ron
meas dc ron_min_ohm min ron
meas dc ron_0v85_ohm find ron at=0.85
let ron_spread_ohm = ron_peak_ohm - ron_min_ohm
print ron_spread_ohm

* TOP-PLATE LOAD IN HOLD
alter itest dc=0
alter itest acmag=1
alter iref acmag=1
alter vsamp dc=0
alter vpurge dc=0
ac lin 1 1meg 1meg
let ctop = imag(1/v(topp))/(2*pi*1e6)
let cref = imag(1/v(topq))/(2*pi*1e6)
let sampler_cap_ff = (ctop - cref)*1e15
let top_load_ff = cref*1e15
print sampler_cap_ff top_load_ff
alter itest acmag=0
alter iref acmag=0

* PEDESTAL
* The operating point takes the dc values, so they are set to the start of
* the waveforms first.
alter vrst dc=$&vddd_level
alter vpurge dc=$&vddd_level
tran 0.05n 115n
let vdiff_top = v(topp) - v(topn)
let vdiff_in = v(vinp_src) - v(vinn_src)
let err = (vdiff_top - vdiff_in)*1000
meas tran pedestal_mv find err at=113n

alterparam vdiff=1.0
reset
alter vsamp dc=0
alter vrst dc=$&vddd_level
alter vpurge dc=$&vddd_level
tran 0.05n 115n
let err = (v(topp) - v(topn) - v(vinp_src) + v(vinn_src))*1000
meas tran pedestal_large_mv find err at=113n

alterparam vdiff=-1.0
reset
alter vsamp dc=0
alter vrst dc=$&vddd_level
alter vpurge dc=$&vddd_level
tran 0.05n 115n
let err = (v(topp) - v(topn) - v(vinp_src) + v(vinn_src))*1000
meas tran pedestal_neg_mv find err at=113n
.endc

.end
