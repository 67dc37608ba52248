sampler_switch: gate resistance, top-plate load, pedestal and terminal voltages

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
* One purge cycle, two sampling cycles and the start of the hold.
vsamp samp_src 0 dc 0 pwl(0 0 31.25n 0 31.45n {vddd} 93.75n {vddd} 93.95n 0)
vrst rst_src 0 dc 0 pwl(0 {vddd} 31.25n {vddd} 31.45n 0)
vpurge purge_src 0 dc 0 pwl(0 {vddd} 31.25n {vddd} 31.45n 0)
xbs samp_src 0 0 vddd vddd samp sky130_fd_sc_hd__buf_4
xbr rst_src 0 0 vddd vddd rst_top sky130_fd_sc_hd__buf_4
xbp purge_src 0 0 vddd vddd purge sky130_fd_sc_hd__buf_4

* SAMPLER
xdut vinp vinn topp topn vcom samp rst_top vdda 0 sampler

* LOADS
* The tracking plates stay at Vcom, so the pedestal is the sampler's own.
xarrayp topp vcom vrefp vrefn vcom 0 purge 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 cdac
xarrayn topn vcom vrefp vrefn vcom 0 purge 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 cdac
ccmpp topp 0 20f   $ wire estimate, comparator input pair
ccmpn topn 0 20f   $ wire estimate, comparator input pair

* REFERENCE LOAD
* Same array and comparator load without the sampler, so the difference of the
* two top-plate capacitances is the sampler's own.
xarrayq topq vcom vrefp vrefn vcom 0 purge 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 cdac
ccmpq topq 0 20f   $ wire estimate, comparator input pair

* SWITCH PROBES
* The boosted gate holds its charge only in a transient, so the resistance is
* read while two more samplers track an input that ramps from 0 to 1.2 V. Their
* top plates are light and carry opposite test currents, so the difference of
* the two top plates is twice the test current through the switch, with no
* displacement current in it.
vprobe probe_in 0 dc 0 pwl(0 0 36n 0 91n 1.2)
xprobea probe_in vcom probe_a probe_an vcom samp rst_top vdda 0 sampler
xprobeb probe_in vcom probe_b probe_bn vcom samp rst_top vdda 0 sampler
cprobea probe_a 0 20f
cprobeb probe_b 0 20f
iprobea 0 probe_a dc 0 pwl(0 0 34n 0 35n 50u 92n 50u 93n 0)
iprobeb probe_b 0 dc 0 pwl(0 0 34n 0 35n 50u 92n 50u 93n 0)

* TEST SOURCES
* The 1 GOhm bleeds only set the operating point of the floating top plates
* for the capacitance check.
itest 0 topp dc 0 ac 0
iref 0 topq dc 0 ac 0
rbleedp topp vcom 1g
rbleedq topq vcom 1g
rbleeda probe_a vcom 1g
rbleedb probe_b vcom 1g
rbleedan probe_an vcom 1g
rbleedbn probe_bn vcom 1g

.csparam vddd_level={vddd}

.control
set num_threads=1
save rst_top samp topn topp vcom vdda vinn vinp xdut.hold xdut.rb xdut.rst xdut.sb xdut.trk
save xdut.xsiden.cap_bot xdut.xsiden.cap_top xdut.xsiden.drive xdut.xsiden.dstart xdut.xsiden.gate
save xdut.xsiden.ground xdut.xsiden.ground_p xdut.xsiden.low xdut.xsiden.mid xdut.xsiden.pwell
save xdut.xsiden.sense xdut.xsidep.cap_bot xdut.xsidep.cap_top xdut.xsidep.drive xdut.xsidep.dstart
save xdut.xsidep.gate xdut.xsidep.ground xdut.xsidep.ground_p xdut.xsidep.low xdut.xsidep.mid
save xdut.xsidep.pwell xdut.xsidep.sense
save topq vinp_src vinn_src probe_in probe_a probe_b

* TOP-PLATE LOAD IN HOLD
alter itest acmag=1
alter iref acmag=1
ac lin 1 1meg 1meg
let ctop = imag(1/v(topp))/(2*pi*1e6)
let cref = imag(1/v(topq))/(2*pi*1e6)
let sampler_cap_ff = (ctop - cref)*1e15
let top_load_ff = cref*1e15
print sampler_cap_ff top_load_ff
alter itest acmag=0
alter iref acmag=0

* GATE RESISTANCE AND PEDESTAL
* The operating point takes the dc values, so they are set to the start of
* the waveforms first.
alter vrst dc=$&vddd_level
alter vpurge dc=$&vddd_level
tran 0.05n 115n
let ron = (v(probe_a) - v(probe_b))/100u
meas tran ron_peak_ohm max ron from=36.5n to=91n
meas tran ron_min_ohm min ron from=36.5n to=91n
meas tran ron_0v85_ohm find ron when v(probe_in)=0.85
let ron_spread_ohm = ron_peak_ohm - ron_min_ohm
print ron_spread_ohm
let vdiff_top = v(topp) - v(topn)
let vdiff_in = v(vinp_src) - v(vinn_src)
let err = (vdiff_top - vdiff_in)*1000
meas tran pedestal_mv find err at=113n

alterparam vdiff=1.0
reset
alter vrst dc=$&vddd_level
alter vpurge dc=$&vddd_level
tran 0.05n 115n
let err = (v(topp) - v(topn) - v(vinp_src) + v(vinn_src))*1000
meas tran pedestal_large_mv find err at=113n

alterparam vdiff=-1.0
reset
alter vrst dc=$&vddd_level
alter vpurge dc=$&vddd_level
tran 0.05n 115n
let err = (v(topp) - v(topn) - v(vinp_src) + v(vinn_src))*1000
meas tran pedestal_neg_mv find err at=113n

* TERMINAL VOLTAGES
* The p side samples 1.2 V and the n side 0 V, each from a top plate purged
* to vcom. The list names every pair of terminals that one sampler device
* joins, so it must follow the netlist.
alterparam vdiff=1.2
reset
alter vrst dc=$&vddd_level
alter vpurge dc=$&vddd_level
tran 0.05n 115n
let boost_high = v(xdut.xsidep.gate) - v(vinp)
let boost_low = v(xdut.xsiden.gate) - v(vinn)
meas tran boost_high_v find boost_high at=93n
meas tran boost_low_v find boost_low at=93n

* p side
set pairs = ( v(xdut.xsidep.cap_bot) v(xdut.xsidep.drive) v(xdut.xsidep.dstart) v(xdut.xsidep.ground)
+ v(xdut.xsidep.low) v(xdut.xsidep.mid) v(xdut.xsidep.pwell) v(xdut.xsidep.sense)
+ v(samp)-v(xdut.xsidep.drive) v(samp)-v(xdut.xsidep.dstart) v(topp)-v(xdut.xsidep.gate)
+ v(topp)-v(xdut.xsidep.pwell) v(vdda)-v(xdut.xsidep.cap_top) v(vdda)-v(xdut.xsidep.drive)
+ v(vdda)-v(xdut.xsidep.gate) v(vdda)-v(xdut.xsidep.ground) v(vdda)-v(xdut.xsidep.ground_p)
+ v(vdda)-v(xdut.xsidep.low) v(vdda)-v(xdut.xsidep.mid) v(vdda)-v(xdut.xsidep.pwell)
+ v(vdda)-v(xdut.xsidep.sense) v(vinp)-v(xdut.xsidep.cap_bot) v(vinp)-v(xdut.xsidep.gate)
+ v(vinp)-v(xdut.xsidep.pwell) v(xdut.hold)-v(xdut.xsidep.mid) v(xdut.trk)-v(xdut.xsidep.ground)
+ v(xdut.trk)-v(xdut.xsidep.ground_p) v(xdut.xsidep.cap_bot)-v(xdut.xsidep.cap_top)
+ v(xdut.xsidep.cap_bot)-v(xdut.xsidep.drive) v(xdut.xsidep.cap_bot)-v(xdut.xsidep.gate)
+ v(xdut.xsidep.cap_bot)-v(xdut.xsidep.ground) v(xdut.xsidep.cap_bot)-v(xdut.xsidep.pwell)
+ v(xdut.xsidep.cap_top)-v(xdut.xsidep.drive) v(xdut.xsidep.cap_top)-v(xdut.xsidep.gate)
+ v(xdut.xsidep.drive)-v(xdut.xsidep.dstart) v(xdut.xsidep.drive)-v(xdut.xsidep.gate)
+ v(xdut.xsidep.drive)-v(xdut.xsidep.pwell) v(xdut.xsidep.dstart)-v(xdut.xsidep.low)
+ v(xdut.xsidep.gate)-v(xdut.xsidep.mid) v(xdut.xsidep.gate)-v(xdut.xsidep.pwell)
+ v(xdut.xsidep.gate)-v(xdut.xsidep.sense) v(xdut.xsidep.ground)-v(xdut.xsidep.ground_p)
+ v(xdut.xsidep.ground)-v(xdut.xsidep.pwell) v(xdut.xsidep.ground)-v(xdut.xsidep.sense)
+ v(xdut.xsidep.ground_p)-v(xdut.xsidep.sense) v(xdut.xsidep.low)-v(xdut.xsidep.sense)
+ v(xdut.xsidep.mid)-v(xdut.xsidep.pwell) v(xdut.xsidep.pwell)-v(xdut.xsidep.sense) )
* n side
set pairs = ( $pairs v(xdut.xsiden.cap_bot) v(xdut.xsiden.drive) v(xdut.xsiden.dstart) v(xdut.xsiden.ground)
+ v(xdut.xsiden.low) v(xdut.xsiden.mid) v(xdut.xsiden.pwell) v(xdut.xsiden.sense)
+ v(samp)-v(xdut.xsiden.drive) v(samp)-v(xdut.xsiden.dstart) v(topn)-v(xdut.xsiden.gate)
+ v(topn)-v(xdut.xsiden.pwell) v(vdda)-v(xdut.xsiden.cap_top) v(vdda)-v(xdut.xsiden.drive)
+ v(vdda)-v(xdut.xsiden.gate) v(vdda)-v(xdut.xsiden.ground) v(vdda)-v(xdut.xsiden.ground_p)
+ v(vdda)-v(xdut.xsiden.low) v(vdda)-v(xdut.xsiden.mid) v(vdda)-v(xdut.xsiden.pwell)
+ v(vdda)-v(xdut.xsiden.sense) v(vinn)-v(xdut.xsiden.cap_bot) v(vinn)-v(xdut.xsiden.gate)
+ v(vinn)-v(xdut.xsiden.pwell) v(xdut.hold)-v(xdut.xsiden.mid) v(xdut.trk)-v(xdut.xsiden.ground)
+ v(xdut.trk)-v(xdut.xsiden.ground_p) v(xdut.xsiden.cap_bot)-v(xdut.xsiden.cap_top)
+ v(xdut.xsiden.cap_bot)-v(xdut.xsiden.drive) v(xdut.xsiden.cap_bot)-v(xdut.xsiden.gate)
+ v(xdut.xsiden.cap_bot)-v(xdut.xsiden.ground) v(xdut.xsiden.cap_bot)-v(xdut.xsiden.pwell)
+ v(xdut.xsiden.cap_top)-v(xdut.xsiden.drive) v(xdut.xsiden.cap_top)-v(xdut.xsiden.gate)
+ v(xdut.xsiden.drive)-v(xdut.xsiden.dstart) v(xdut.xsiden.drive)-v(xdut.xsiden.gate)
+ v(xdut.xsiden.drive)-v(xdut.xsiden.pwell) v(xdut.xsiden.dstart)-v(xdut.xsiden.low)
+ v(xdut.xsiden.gate)-v(xdut.xsiden.mid) v(xdut.xsiden.gate)-v(xdut.xsiden.pwell)
+ v(xdut.xsiden.gate)-v(xdut.xsiden.sense) v(xdut.xsiden.ground)-v(xdut.xsiden.ground_p)
+ v(xdut.xsiden.ground)-v(xdut.xsiden.pwell) v(xdut.xsiden.ground)-v(xdut.xsiden.sense)
+ v(xdut.xsiden.ground_p)-v(xdut.xsiden.sense) v(xdut.xsiden.low)-v(xdut.xsiden.sense)
+ v(xdut.xsiden.mid)-v(xdut.xsiden.pwell) v(xdut.xsiden.pwell)-v(xdut.xsiden.sense) )
* drivers and reset
set pairs = ( $pairs v(rst_top) v(samp) v(topn) v(topp) v(vcom) v(xdut.hold) v(xdut.rb) v(xdut.rst) v(xdut.sb)
+ v(xdut.trk) v(rst_top)-v(vdda) v(rst_top)-v(xdut.rb) v(samp)-v(vdda) v(samp)-v(xdut.sb)
+ v(topn)-v(vcom) v(topn)-v(vinn) v(topn)-v(xdut.rst) v(topp)-v(vcom) v(topp)-v(vinp)
+ v(topp)-v(xdut.rst) v(vcom)-v(xdut.rst) v(vdda)-v(xdut.hold) v(vdda)-v(xdut.rb) v(vdda)-v(xdut.rst)
+ v(vdda)-v(xdut.sb) v(vdda)-v(xdut.trk) v(xdut.hold)-v(xdut.trk) v(xdut.rb)-v(xdut.rst)
+ v(xdut.sb)-v(xdut.trk) )
let terminal_max_v = 0
set terminal_pair = none
foreach pair $pairs
  let across = vecmax(abs($pair))
  if across > terminal_max_v
    let terminal_max_v = across
    set terminal_pair = "$pair"
  end
end
print terminal_max_v
echo largest across $terminal_pair
.endc

.end
