RUDBIQ out-of-band blockers, transient at the nominal trim code
.include netlist/rudbiq.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* a 50 mV probe at 3 kHz and two blockers whose third-order product falls at 5 kHz
Vprobe s0 0 dc {vdd/3} sin({vdd/3} 0.05 3k)
Vfirst s1 s0 sin(0 {level} 150k)
Vsecond src s1 sin(0 {level} 295k)
Rsrc src in 1k
xdut in out vcm iref trim0 trim1 trim2 vdd 0 rudbiq
Cload out 0 5p
Rload out 0 100k

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran 0.05u 2.5m 0 0.05u
wrdata blockers.txt v(in) v(out)
.endc
.end
