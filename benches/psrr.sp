RUDBIQ supply rejection, ripple on VDD
.include netlist/rudbiq.spice

Vdd vdd 0 dc {vdd} ac 1
Iref vdd iref 10u
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* The preceding stage holds IN at VCM with a gate and returns its current to its own supply,
* so IN follows V(VCM) through an ideal buffer. A source returned to the VCM pin itself would
* drive current into the unbuffered divider.
Ebuf src 0 vcm 0 1
Rsrc src in 1k
xdut in out vcm iref trim0 trim1 trim2 vdd 0 rudbiq
Cload out 0 5p
Rload out 0 100k
* the preceding stage's reference gate and its wire on the VCM pin
Cvcm vcm 0 1p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 2meg
let rejection = -db((v(out) - v(vcm)) / v(vdd))
wrdata psrr_curve.txt rejection
meas ac psrr_db min rejection from=100 to=20k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1meg_db find rejection at=1meg
.endc
.end
