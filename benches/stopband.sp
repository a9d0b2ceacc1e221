RUDBIQ stopband attenuation, AC
.include netlist/rudbiq.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vsrc src 0 dc {vdd/3} ac 1
Rsrc src in 1k
xdut in out vcm iref trim0 trim1 trim2 vdd 0 rudbiq
Cload out 0 5p
Rload out 0 100k

.control
ac dec 50 100 2meg
let gain = db(v(out)/v(in))
meas ac g1k find gain at=1k
meas ac peak_low max gain from=100k to=300k
meas ac peak_high max gain from=300k to=1meg
let att_low_db = g1k - peak_low
let att_high_db = g1k - peak_high
echo "att_low_db = $&att_low_db"
echo "att_high_db = $&att_high_db"
.endc
.end
