RUDBIQ THD, 0.8 Vpp output at 2 kHz
.include netlist/rudbiq.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* |H(2 kHz)| is within 0.1 % of one, so 0.8 Vpp in gives 0.8 Vpp out
Vsrc src 0 dc {vdd/3} sin({vdd/3} 0.4 2k)
Rsrc src in 1k
xdut in out vcm iref trim0 trim1 trim2 vdd 0 rudbiq
Cload out 0 5p
Rload out 0 100k

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran 0.25u 1.5m 0 0.25u
wrdata thd_out.txt v(in) v(out)
.endc
.end
