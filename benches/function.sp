RUDBIQ function, transient at the nominal trim code
.include netlist/rudbiq.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* stimulus: DC level plus one source a test, others held at zero
Vdc s0 0 {vdd/3}
Vlow s1 s0 sin(0 0.1 1k)
Vhigh s2 s1 sin(0 0.1 40k)
Vband s3 s2 sin(0 0 13k)
Vstep src s3 pulse(0 0 0 1u 1u 0.499m 1m)
Rsrc src in 1k
xdut in out vcm iref trim0 trim1 trim2 vdd 0 rudbiq
Cload out 0 5p
Rload out 0 100k

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out)

* 0.2 Vpp at 1 kHz and 40 kHz together
tran 0.5u 3m 0 0.5u
wrdata function_tones.txt v(in) v(out)

* 1.0 Vpp at 13 kHz
alter @vlow[sin] = [ 0 0 1k ]
alter @vhigh[sin] = [ 0 0 40k ]
alter @vband[sin] = [ 0 0.5 13k ]
tran 0.5u 2m 0 0.5u
wrdata function_band.txt v(in) v(out)

* 0.8 Vpp square at 1 kHz, 1 us edges
alter @vband[sin] = [ 0 0 13k ]
alter @vstep[pulse] = [ -0.4 0.4 0 1u 1u 0.499m 1m ]
tran 0.5u 3m 0 0.5u
wrdata function_step.txt v(in) v(out)
.endc
.end
