dda follower transient, 2 kHz 0.8 Vpp
Vdd VDD 0 {vdd}
I1 VDD ib 10u

* common mode and signal
Vcm vcm0 0 {vdd/3}
Rcm vcm0 vcm 10k
Vsig sig 0 dc {vdd/3} sin({vdd/3} 0.4 2k)
Rinp sig inp 1k
Rinn vcm inn 1k

X1 inp inn out vcm out ib VDD 0 dda

* multiplier input through C, output pin load
Vp1 p1src 0 {vdd/3}
Rp1 p1src p1 2k
Cp1 out p1 10p
Cout out 0 5p
Rout out 0 100k

.options method=gear reltol=1e-4
.control
save out inp i(vdd)
tran 0.5u 1m 0 1u

* last full period
meas tran out_pp pp v(out) from=0.5m to=1m
meas tran in_pp pp v(inp) from=0.5m to=1m
meas tran idd_avg avg i(vdd) from=0.5m to=1m
let gain_db = 20*log10(out_pp/in_pp)
let idd_ua = -idd_avg*1e6

echo "gain_db = $&gain_db"
echo "idd_ua = $&idd_ua"
.endc
.end
