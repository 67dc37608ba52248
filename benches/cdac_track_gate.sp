cdac_track_gate: resistance of the input gate of a tracking plate over the input range
.include ../circuit/cdac.spice

* SUPPLY AND GATE DRIVE
vdda vdda 0 {vdd}
vpass pass 0 {vdd}
vpassb passb 0 0

* INPUT AND PLATE
* The plate sits 10 mV above the input, so the current through the gate gives
* its resistance at that input.
vin vin 0 {vcom}
vplate plate vin 10m

* DEVICE UNDER TEST
xdut plate vin pass passb vdda 0 cdac_track_gate

.control
set num_threads=1
dc vin 0 1.2 0.01
let ron = 10m/abs(i(vplate))
meas dc gate_ohm_max max ron
meas dc gate_ohm_min min ron
meas dc gate_ohm_0v85 find ron at=0.85
let gate_kohm_max = gate_ohm_max/1000
print gate_kohm_max
.endc

.end
