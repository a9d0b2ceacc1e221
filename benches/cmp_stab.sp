cmp: auto-zero loop gain and off capacitance of the switches
Vdd vdd 0 {vdd}
Iref vdd iref 10u
xbias iref vcm ib1 ib2 ib3 vdd 0 ib4 ib5 bias

Vina inas 0 {vdd/3} ac 0
Rina inas ina 1k
Vout outs 0 {vdd/3} ac 0
Rout outs out 1k
Ven en 0 {vdd}
Vmode mode 0 {vdd}
Vs sample 0 {vdd}
Vst strobe 0 0
x1 out ina sample strobe mode en dec ib5 vdd 0 cmp

* A current into VREF drives the preamplifier's non-inverting input. With the loop closed
* through the auto-zero switch, VG/VREF = T/(1+T), so T follows without opening the loop.
Iinj 0 x1.vref dc 0 ac 1u

.control
ac dec 40 1k 10g
let hcl = v(x1.vg)/v(x1.vref)
let tloop = hcl/(1-hcl)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)
meas ac ugf_hz when mag=0 fall=1
meas ac ph_ugf find ph at=ugf_hz
meas ac a0_db find mag at=1k
let pm_deg = 180 + ph_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "loop_gain_db = $&a0_db"

* EN low: the capacitance seen at OUT and at INA
alter ven dc=0
alter vs dc=0
alter iinj acmag=0
alter vout acmag=1
ac dec 10 10k 1meg
let cout = 1e15*abs(imag(i(vout)))/(2*pi*frequency)
meas ac coutoff find cout at=100k
echo "cout_off_ff = $&coutoff"
alter vout acmag=0
alter vina acmag=1
ac dec 10 10k 1meg
let cina = 1e15*abs(imag(i(vina)))/(2*pi*frequency)
meas ac cinaoff find cina at=100k
echo "cina_off_ff = $&cinaoff"
.endc
.end
