RUDBIQ filter loop gain, broken where OUT drives the multiplier
.include netlist/rudbiq.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vsrc src 0 dc {vdd/3}
Rsrc src in 1k
xdut in out vcm iref trim0 trim1 trim2 vdd 0 n n outmul vcm vcm vcm 0 0 0 0 0 0 0 0 ina ibcmp
+ rudbiq_core
Cload out 0 5p
Rload out 0 100k

* The break is at the DDA output rather than at its N gate, because N also returns to the
* DDA through Cf and the source impedance at IN; only here does every path through the
* multiplier open. Neither side is negligible against the other, so Middlebrook's double
* injection (one voltage run, one current run) is used.
Vinj outmul out dc 0 ac 1
Iinj 0 outmul dc 0 ac 0

.control
ac dec 50 1k 1g
let tv = -v(out) / v(outmul)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 1k 1g
let ti = i(vinj) / (1 - i(vinj))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
print loop_db loop_deg > loop.txt
meas ac ugf_hz when loop_db=0 cross=last
meas ac phase_at_ugf find loop_deg at=ugf_hz
let pm_deg = 180 + phase_at_ugf
echo "pm_deg = $&pm_deg"
meas ac f180_hz when loop_deg=-180 cross=1
meas ac gain_at_f180 find loop_db at=f180_hz
let gm_db = -gain_at_f180
echo "gm_db = $&gm_db"
.endc
.end
