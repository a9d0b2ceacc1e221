* mcore: capacitance multiplier core, C_mul = 100 C between OUT and N
.subckt mcore OUT N IB VDD VSS

* C = 10 pF as four 2.5 pF MIM plates, bottom plate on OUT
XC1 p1 OUT cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC2 p1 OUT cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC3 p1 OUT cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC4 p1 OUT cap_cmim w=40.8e-6 l=40.8e-6 m=1

* current op-amp, n1 left open
XA p1 n1 d N vref IB VDD VSS cdta1

* k = 1/100 divider and VREF replica
XK d p1 vref VDD VSS divider

.ends mcore
