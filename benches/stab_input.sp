RUDBIQ regulated inputs p1, n1, p2, n2 and the V-I follower, local loop gains
.include netlist/rudbiq.spice

* supply, bias reference and the cmul fixture, p1 carrying C and n1 open as in mcore
Vdd vdd 0 {vdd}
I1 vdd ib 10u
Vout src 0 dc {vdd/3}
Rs src out 100
Vn nfix 0 {vdd/3}
Vx1b n nfix 0
XM out n ib vdd 0 mcore

* Injection across each input's sense resistor, from the input node to its amplifier gate.
* Middlebrook's double injection (one voltage run, one current run) makes the result exact.
Vp xm.xa.sp xm.p1 dc 0 ac 0
Ip 0 xm.xa.sp dc 0 ac 0
Vq xm.xa.sn xm.n1 dc 0 ac 0
Iq 0 xm.xa.sn dc 0 ac 0

* Without a starting guess at z the operating point of both fixtures together fails at
* slow, though each alone converges; z settles near 1.5 V.
.nodeset v(xm.xa.z)=1.5 v(xm.p1)={vdd/3} v(xm.d)={vdd/3}


* inductor CDTA fixture, code 4
.param an=0 acm=0
I2 vdd ibl 10u
Vcm vcm_src 0 dc {vdd/3} ac {acm}
Rcm vcm_src vcm 10k
Vnl nl 0 dc {vdd/3} ac {an}
Xcdta nl x n2 rdt rdv vcm ibl vdd 0 cdta2
Xtrim x n2 rdt rdv 0 0 vdd vdd 0 trim
Xca x vdd 0 ca

* Each of these loops is a unity-gain follower of a pin (N for the V-I stage, VCM for p2 and n2),
* so its loop gain is T = H/(1 - H) with H the closed-loop response.
.control
* p1 loop
alter vp acmag = 1
ac dec 40 1k 2g
let tv = -v(xm.p1) / v(xm.xa.sp)
alter vp acmag = 0
alter ip acmag = 1
ac dec 40 1k 2g
let ti = i(vp) / (1 - i(vp))
let loop_p = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let lp_db = db(loop_p)
let lp_deg = cph(loop_p) * 180 / pi
meas ac ugf_p1_hz when lp_db = 0 fall = 1
meas ac ph_p1 find lp_deg when lp_db = 0 fall = 1
let pm_p1 = 180 + ph_p1
echo "pm_deg = $&pm_p1"

* n1 loop
alter ip acmag = 0
alter vq acmag = 1
ac dec 40 1k 2g
let tvn = -v(xm.n1) / v(xm.xa.sn)
alter vq acmag = 0
alter iq acmag = 1
ac dec 40 1k 2g
let tin = i(vq) / (1 - i(vq))
let loop_n = (ac3.tvn * tin - 1) / (ac3.tvn + tin + 2)
let ln_db = db(loop_n)
let ln_deg = cph(loop_n) * 180 / pi
meas ac ugf_n1_hz when ln_db = 0 fall = 1
meas ac ph_n1 find ln_deg when ln_db = 0 fall = 1
let pm_n1 = 180 + ph_n1
echo "pm_deg = $&pm_n1"

alterparam an=1
reset
ac dec 20 1e3 1e9
let h = v(rdt)/v(nl)
let t = h/(1 - h)
let tdb = db(t)
let ph = 180 + 180/pi*cph(t)
meas ac fu_vi_hz when tdb=0 fall=1
meas ac pm_vi find ph at=fu_vi_hz
echo "pm_deg = $&pm_vi"

alterparam an=0
alterparam acm=1
reset
ac dec 20 1e3 1e9
let h = v(rdv)/v(vcm)
let t = h/(1 - h)
let tdb = db(t)
let ph = 180 + 180/pi*cph(t)
meas ac fu_p2_hz when tdb=0 fall=1
meas ac pm_p2 find ph at=fu_p2_hz
echo "pm_deg = $&pm_p2"

let h = v(n2)/v(vcm)
let t = h/(1 - h)
let tdb = db(t)
let ph = 180 + 180/pi*cph(t)
meas ac fu_n2_hz when tdb=0 fall=1
meas ac pm_n2 find ph at=fu_n2_hz
echo "pm_deg = $&pm_n2"
.endc
.end
