dda unity-gain loop gain by voltage injection at FBP
Vdd VDD 0 {vdd}
I1 VDD ib 10u

* common mode and inputs
Vcm vcm0 0 {vdd/3}
Rcm vcm0 vcm 10k
Rinp vcm inp 1k
Rinn vcm inn 1k

X1 inp inn fbp vcm out ib VDD 0 dda

* loop break
Vinj fbp out dc 0 ac 1

* multiplier input through C, output pin load
Vp1 p1src 0 {vdd/3}
Rp1 p1src p1 2k
Cp1 out p1 10p
Cout out 0 5p
Rout out 0 100k

.options method=gear reltol=1e-4
.control
save out fbp
ac dec 40 10 1g

* the amplifier drives OUT from the FBP gate, so T = -v(out)/v(fbp)
let tloop = -v(out)/v(fbp)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)

meas ac ugf_hz when mag=0 fall=1
meas ac ph_ugf find ph at=ugf_hz
let pm_deg = 180 + ph_ugf

* the gain margin is printed only where the phase reaches -180 deg
let phmin = vecmin(ph)
if phmin < -180
  meas ac f180 when ph=-180 fall=1
  meas ac mag180 find mag at=f180
  let gm_db = -mag180
  echo "gm_db = $&gm_db"
end

echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
