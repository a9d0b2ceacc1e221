RUDBIQ calibration ladder: tap levels, source resistance, current and start-up

Vdd vdd 0 {vdd}

* EN rises at 20 us through 1k with a 5 ns edge
Ven en_src 0 pulse(0 {vdd} 20u 5n 5n 1 2)
Ren en_src en 1k

* one channel's Cf on each tap
Vidd vdd vdd_lad 0
xlad ladp lad0 ladn en vdd_lad 0 ladder
Cp ladp 0 200p
C0 lad0 0 200p
Cn ladn 0 200p

* taps with wiring and the switches' off-capacitance only
xbare ladp_b lad0_b ladn_b en vdd 0 ladder
Cpb ladp_b 0 2p
C0b lad0_b 0 2p
Cnb ladn_b 0 2p

* 1 uA steps into one tap at a time for the source resistance
xprobe ladp_r lad0_r ladn_r vdd vdd 0 ladder
Cpr ladp_r 0 2p
C0r lad0_r 0 2p
Cnr ladn_r 0 2p
Ip 0 ladp_r pulse(0 1u 100u 5n 5n 20u 1)
I0 0 lad0_r pulse(0 1u 130u 5n 5n 20u 1)
In 0 ladn_r pulse(0 1u 160u 5n 5n 20u 1)

.control
save v(ladp) v(lad0) v(ladn) v(ladp_b) v(lad0_b) v(ladn_b) v(ladp_r) v(lad0_r) v(ladn_r) i(vidd) v(vdd)
tran 0.01u 190u 0 0.1u

* levels once settled
meas tran vp find v(ladp) at=95u
meas tran v0 find v(lad0) at=95u
meas tran vn find v(ladn) at=95u
meas tran supply find v(vdd) at=95u
let third = supply/3
let ladp_mv = (vp - third)*1e3
let lad0_mv = (v0 - third)*1e3
let ladn_mv = (vn - third)*1e3
let a_mv = (vp - vn)/2*1e3
let a_asym_mv = ((vp + vn)/2 - v0)*1e3
echo "ladp_mv = $&ladp_mv"
echo "lad0_mv = $&lad0_mv"
echo "ladn_mv = $&ladn_mv"
echo "a_mv = $&a_mv"
echo "a_asym_mv = $&a_asym_mv"

* supply current with EN low and high
meas tran idd_off avg i(vidd) from=10u to=19u
meas tran idd_on avg i(vidd) from=90u to=95u
let idd_off_na = idd_off*1e9
let idd_on_ua = idd_on*1e6
echo "idd_off_na = $&idd_off_na"
echo "idd_on_ua = $&idd_on_ua"

* source resistance of each tap
meas tran p_before find v(ladp_r) at=99u
meas tran p_after find v(ladp_r) at=119u
meas tran z_before find v(lad0_r) at=129u
meas tran z_after find v(lad0_r) at=149u
meas tran n_before find v(ladn_r) at=159u
meas tran n_after find v(ladn_r) at=179u
let r_ladp_kohm = (p_after - p_before)/1e-6/1e3
let r_lad0_kohm = (z_after - z_before)/1e-6/1e3
let r_ladn_kohm = (n_after - n_before)/1e-6/1e3
let r_tap_kohm = max(r_ladp_kohm, max(r_lad0_kohm, r_ladn_kohm))
echo "r_ladp_kohm = $&r_ladp_kohm"
echo "r_lad0_kohm = $&r_lad0_kohm"
echo "r_ladn_kohm = $&r_ladn_kohm"
echo "r_tap_kohm = $&r_tap_kohm"

* time from EN until every tap stays within 0.1 % of its level
let dev_p = abs(v(ladp) - vp)/vp
let dev_0 = abs(v(lad0) - v0)/v0
let dev_n = abs(v(ladn) - vn)/vn
meas tran tp when dev_p=1e-3 fall=last
meas tran t0 when dev_0=1e-3 fall=last
meas tran tn when dev_n=1e-3 fall=last
let settle_us = (max(tp, max(t0, tn)) - 20e-6)*1e6
echo "settle_us = $&settle_us"

meas tran vpb find v(ladp_b) at=95u
meas tran v0b find v(lad0_b) at=95u
meas tran vnb find v(ladn_b) at=95u
let dev_pb = abs(v(ladp_b) - vpb)/vpb
let dev_0b = abs(v(lad0_b) - v0b)/v0b
let dev_nb = abs(v(ladn_b) - vnb)/vnb
meas tran tpb when dev_pb=1e-3 fall=last
meas tran t0b when dev_0b=1e-3 fall=last
meas tran tnb when dev_nb=1e-3 fall=last
let start_us = (max(tpb, max(t0b, tnb)) - 20e-6)*1e6
echo "start_us = $&start_us"
.endc
.end
