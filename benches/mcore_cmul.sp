mcore capacitance multiplier, C_eff and phase of x1b
.options method=gear reltol=1e-4

* supply and bias reference
Vdd vdd 0 {vdd}
I1 vdd ib 10u

* OUT driven through 100 Ohm, N held at VDD/3
Vout src 0 dc {vdd/3} ac 1
Rs src out 100
Vn nfix 0 {vdd/3}
* ammeter reads the current leaving x1b into N
Vx1b n nfix 0

XM out n ib vdd 0 mcore

* reference plates, the same four MIM as C, so the error is read against 100 C at this corner
XR1 out cref cap_cmim w=40.8e-6 l=40.8e-6 m=1
XR2 out cref cap_cmim w=40.8e-6 l=40.8e-6 m=1
XR3 out cref cap_cmim w=40.8e-6 l=40.8e-6 m=1
XR4 out cref cap_cmim w=40.8e-6 l=40.8e-6 m=1
Vref cref 0 0

.control
ac dec 40 100 100k
let zx = (v(out) - v(n)) / i(vx1b)
let ceff = 1 / (2 * pi * frequency * mag(zx))
let c100 = 100 * mag(i(vref) / (v(out) * 2 * pi * frequency))
let err = abs(ceff / c100 - 1) * 100
let phase_err = abs(cph(zx) * 180 / pi + 90)
meas ac error_pct max err from=200 to=20k
meas ac phase_error_deg max phase_err from=200 to=20k
meas ac ceff_1k find ceff at=1k
meas ac c100_1k find c100 at=1k
echo "error_pct = $&error_pct"
echo "phase_error_deg = $&phase_error_deg"
.endc
.end
