RUDBIQ difference amplifier loop gain, loaded by the whole filter
.include netlist/rudbiq.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vsrc src 0 dc {vdd/3}
Rsrc src in 1k

* rudbiq_core with the DDA's feedback gate FBP taken out of OUT, and its N gate on IN, so that
* the filter's loop through N stays open (stab_loop measures that one)
xbias iref vcm ib_dda ib_mcore ib_cdta2 vdd 0 ib_ofs ib_cmp bias
xdda in in fbp vcm out ib_dda vdd 0 dda
xmcore out n ib_mcore vdd 0 mcore
xcdta2 n x n2 rdt rdv vcm ib_cdta2 vdd 0 cdta2
xtrim x n2 rdt rdv trim0 trim1 trim2 vdd 0 trim
xca x vdd 0 ca
xcf n in cf
Cload out 0 5p
Rload out 0 100k

* FBP is a gate, so one voltage injection gives the loop gain. OUT drives C into the live p1
* input of the multiplier, and N carries x1b into Cf, the inductor and the trim network.
Vinj fbp out dc 0 ac 1

.control
save out fbp
ac dec 40 10 1g

let tloop = -v(out)/v(fbp)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)

meas ac ugf_hz when mag=0 fall=last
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
