RUDBIQ start-up from a supply ramp
.include netlist/rudbiq.spice

.param iref=10u iref_delay=0 vdd_ramp=10u
* settle_us counts from the start of the last 10 us of the later of the two ramps
.param t_start={max(iref_delay, vdd_ramp - 10u)}
.param t_stop={t_start + 1m}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

Vdd vdd 0 pwl(0 0 {vdd_ramp} {vdd})
Iref vdd iref pwl(0 0 {iref_delay} 0 {iref_delay + 10u} {iref})
* ammeter for the filter's own supply current
Vidd vdd vdd_dut 0
Vtrim2 trim2 0 pwl(0 0 {vdd_ramp} {vdd})
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vsrc src 0 pwl(0 0 {vdd_ramp} {vdd/3})
Rsrc src in 1k
xdut in out vcm iref trim0 trim1 trim2 vdd_dut 0 rudbiq
Cload out 0 5p
Rload out 0 100k

.control
save v(out) v(in) i(vidd)
tran 0.1u $&t_stop 0 1u
meas tran out_final find v(out) at=$&t_stop
let t_early = t_stop - 0.2m
let t_idd = t_stop - 0.1m
meas tran out_early find v(out) at=$&t_early
let deviation = abs(v(out) - out_final)
meas tran settle_s when deviation=0.01 fall=last
meas tran idd avg i(vidd) from=$&t_idd to=$&t_stop
meas tran in_final find v(in) at=$&t_stop
let settle_us = (settle_s - t_start) * 1e6
let idd_ua = idd * 1e6
let offset_mv = (out_final - in_final) * 1e3
let drift_uv = (out_final - out_early) * 1e6
echo "settle_us = $&settle_us"
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "drift_uv = $&drift_uv"
.endc
.end
