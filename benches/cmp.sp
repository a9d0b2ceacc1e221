cmp: decisions at +-1 mV, residual offset, compare-path delay and supply current
* lev is the stored level near VDD/3, k the slope of OUT at its zero crossing (12 mV/us)
.param lev={vdd/3} k=12e3

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Iref vdd iref 10u
xbias iref vcm ib1 ib2 ib3 vdd 0 ib4 ib5 bias

* OUT and INA through 1 kOhm
Vina inas 0 {lev}
Rina inas ina 1k
Vout outs 0 pwl(0 {lev-0.3} 20u {lev-0.3} 24u {lev+1m} 35u {lev+1m} 39u {lev-1m} 50u {lev-1m}
+ 60u {lev-4m} 140u {lev+4m}
+ 150u {lev-0.05} 165u {lev-0.05} '165u+0.1/k' {lev+0.05} '166u+0.1/k' {lev+0.05} '166u+0.2/k' {lev-0.05}
+ 190u {lev+0.1} 200u {lev+0.1} 204u {lev+0.101} 215u {lev+0.101} 219u {lev+0.099} 240u {lev+0.099})
Rout outs out 1k

* controls at VDD level with 5 ns edges
Ven en 0 pwl(0 0 10u 0 10.005u {vdd})
Vmode mode 0 pwl(0 {vdd} 188u {vdd} 188.005u 0)
Vs sample 0 pwl(0 0 12u 0 12.005u {vdd} 20u {vdd} 20.005u 0 150u 0 150.005u {vdd} 160u {vdd} 160.005u 0
+ 192u 0 192.005u {vdd} 200u {vdd} 200.005u 0)
Vsa sa 0 pwl(0 0 30u 0 30.005u {vdd} 31u {vdd} 31.005u 0 45u 0 45.005u {vdd} 46u {vdd} 46.005u 0
+ 210u 0 210.005u {vdd} 211u {vdd} 211.005u 0 226u 0 226.005u {vdd} 227u {vdd} 227.005u 0)
Vtr tr 0 pulse(0 {vdd} 60u 5n 5n 0.5u 1u)
Vwin win 0 pwl(0 0 59.9u 0 59.91u 1 140.5u 1 140.51u 0)
Bst strobe 0 v = max(v(sa), v(tr)*v(win))

x1 out ina sample strobe mode en dec ib5 vddc 0 cmp
Cdec dec 0 10f

.control
save v(out) v(ina) v(dec) v(vdd) v(x1.po) v(x1.vref) i(vddc)
tran 2n 240u 0 10n
meas tran vddm find v(vdd) at=1u

* supply current with EN low and with EN high between events
meas tran idd_off avg i(vddc) from=5u to=9u
meas tran idd_on avg i(vddc) from=26u to=29u
let idd_on_ua = -1e6*idd_on
let idd_off_ua = -1e6*idd_off

* MODE high: INA stored, OUT 1 mV above and below it, DEC read 7 us after the strobe
meas tran dp find v(dec) at=38u
meas tran dm find v(dec) at=53u
let dec_plus = dp gt vddm/2
let dec_minus = dm gt vddm/2

* residual offset: OUT climbs 0.1 mV a strobe, and the first DEC high marks the flip
meas tran tflip when v(dec)=1 rise=1 from=60u
meas tran vflip find v(out) at=tflip
meas tran vstored find v(ina) at=tflip
let offset_mv = 1000*(vflip-vstored)

* compare-path delay: lag of the preamplifier output (PO crossing VREF, the latch threshold)
* behind OUT crossing the stored level at 12 mV/us, averaged over a rising and a falling
* ramp so that the residual offset cancels
meas tran tor when v(out)=v(ina) rise=1 from=165u
meas tran tpr when v(x1.po)=v(x1.vref) fall=1 from=165u
meas tran tof when v(out)=v(ina) fall=1 from=170u
meas tran tpf when v(x1.po)=v(x1.vref) rise=1 from=170u
let delay_ns = 1e9*((tpr-tor)+(tpf-tof))/2

* MODE low: OUT stored, then moved 1 mV up and down
meas tran fp find v(dec) at=218u
meas tran fm find v(dec) at=234u
let dec_plus_f0 = fp gt vddm/2
let dec_minus_f0 = fm gt vddm/2

echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "dec_plus = $&dec_plus"
echo "dec_minus = $&dec_minus"
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "dec_plus_f0 = $&dec_plus_f0"
echo "dec_minus_f0 = $&dec_minus_f0"
.endc
.end
