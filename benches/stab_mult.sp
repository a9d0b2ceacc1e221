mcore current loop through the divider, loop gain at the transconductor gate
.options method=gear reltol=1e-4

* supply, bias reference and the cmul fixture
Vdd vdd 0 {vdd}
I1 vdd ib 10u
Vout src 0 dc {vdd/3}
Rs src out 100
Vn nfix 0 {vdd/3}
Vx1b n nfix 0
XM out n ib vdd 0 mcore

* Injection across the sense resistor from z to the gate of the transconductor input. z and the
* gate are both capacitive, so neither side is negligible, and Middlebrook's double injection
* (one voltage run, one current run) gives the loop gain exactly. The resistor is shorted only in
* the current run, where it carries no signal anyway.
Vi xm.xa.zg xm.xa.z dc 0 ac 1
Ii 0 xm.xa.zg dc 0 ac 0

.control
ac dec 40 10 1g
let tv = -v(xm.xa.z) / v(xm.xa.zg)
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 10 1g
let ti = i(vi) / (1 - i(vi))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac ugf_hz when loop_db = 0 fall = 1
meas ac phase_at_ugf find loop_deg when loop_db = 0 fall = 1
meas ac gain_200_db find loop_db at = 200
let pm = 180 + phase_at_ugf
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm"
.endc
.end
