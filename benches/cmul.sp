RUDBIQ capacitance multiplier in the filter, AC
.include netlist/rudbiq.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vsrc src 0 dc {vdd/3} ac 1
Rsrc src in 1k
xdut in out vcm iref trim0 trim1 trim2 vdd 0 n nmul out vcm vcm vcm 0 0 0 0 0 0 0 0 ina ibcmp
+ rudbiq_core
* ammeter in the multiplier's branch, positive for current out of x1b into N
Vx1b nmul n 0
Cload out 0 5p
Rload out 0 100k

* reference plates, the same four MIM as C, so C_eff is read against 100 C at this corner
xref1 cref out cap_cmim w=40.8u l=40.8u
xref2 cref out cap_cmim w=40.8u l=40.8u
xref3 cref out cap_cmim w=40.8u l=40.8u
xref4 cref out cap_cmim w=40.8u l=40.8u
Vref cref 0 0

.control
ac dec 40 100 100k
let z = (v(in) - v(n)) / i(vx1b)
let ceff = 1 / (2 * pi * frequency * mag(z))
let c100 = 100 * mag(i(vref) / (2 * pi * frequency * v(out)))
let error = abs(ceff / c100 - 1) * 100
let phase_error = abs(cph(z) * 180 / pi + 90)
meas ac error_pct max error from=200 to=20k
meas ac phase_error_deg max phase_error from=200 to=20k
meas ac ceff_1k find ceff at=1k
meas ac c100_1k find c100 at=1k
.endc
.end
