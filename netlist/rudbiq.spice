* RUDBIQ 10 kHz low-pass biquad, top level

.subckt rudbiq IN OUT VCM IREF TRIM0 TRIM1 TRIM2 VDD VSS
xcore IN OUT VCM IREF TRIM0 TRIM1 TRIM2 VDD VSS N N OUT VCM VCM VCM VSS VSS VSS VSS VSS VSS VSS VSS
+ INA IBCMP rudbiq_core
.ends rudbiq

* One channel of the pair, with its calibration front end at the input. The multiplier's two
* connections are brought out apart from N and OUT, so that benches can put an ammeter in the
* x1b branch (NMUL) or break the filter loop where OUT drives C (OUTMUL). The product ties
* them together, and the plain filter above holds the calibration controls low, which is the
* receiving state (S_sig on, offset DAC at zero).
.subckt rudbiq_core IN OUT VCM IREF TRIM0 TRIM1 TRIM2 VDD VSS N NMUL OUTMUL
+ LADP LAD0 LADN SEL0 SEL1 OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 INA IBCMP

* bias and VCM
xbias IREF VCM ib_dda ib_mcore ib_cdta2 VDD VSS ib_ofs IBCMP bias

* S_sig, ladder switches, offset DAC into N
xcalfe IN INA N LADP LAD0 LADN SEL0 SEL1 OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 ib_ofs VDD VSS calfe

* OUT - VCM = INA - N
xdda INA N OUT VCM OUT ib_dda VDD VSS dda

* 100 C from OUT, x1b into N
xmcore OUTMUL NMUL ib_mcore VDD VSS mcore

* inductor: V-I, Ra, Ca, z2 sinking from N
xcdta2 N X N2 RDT RDV VCM ib_cdta2 VDD VSS cdta2
xtrim X N2 RDT RDV TRIM0 TRIM1 TRIM2 VDD VSS trim

* Ca and Cf
xca X VDD VSS ca
xcf N INA cf

.ends rudbiq_core

* Ca, 3 x 7.13 pF. One plate returns to VDD and two to VSS, so Ca sees VDD/3 at every
* frequency, like the gyrator's references.
.subckt ca X VDD VSS
xca1 X VDD cap_cmim w=68.9u l=68.9u
xca2 X VSS cap_cmim w=68.9u l=68.9u
xca3 X VSS cap_cmim w=68.9u l=68.9u
.ends ca

* Cf, 25 x 8 pF, bottom plate on IN
.subckt cf N IN
xcf1 N IN cap_cmim w=73u l=73u
xcf2 N IN cap_cmim w=73u l=73u
xcf3 N IN cap_cmim w=73u l=73u
xcf4 N IN cap_cmim w=73u l=73u
xcf5 N IN cap_cmim w=73u l=73u
xcf6 N IN cap_cmim w=73u l=73u
xcf7 N IN cap_cmim w=73u l=73u
xcf8 N IN cap_cmim w=73u l=73u
xcf9 N IN cap_cmim w=73u l=73u
xcf10 N IN cap_cmim w=73u l=73u
xcf11 N IN cap_cmim w=73u l=73u
xcf12 N IN cap_cmim w=73u l=73u
xcf13 N IN cap_cmim w=73u l=73u
xcf14 N IN cap_cmim w=73u l=73u
xcf15 N IN cap_cmim w=73u l=73u
xcf16 N IN cap_cmim w=73u l=73u
xcf17 N IN cap_cmim w=73u l=73u
xcf18 N IN cap_cmim w=73u l=73u
xcf19 N IN cap_cmim w=73u l=73u
xcf20 N IN cap_cmim w=73u l=73u
xcf21 N IN cap_cmim w=73u l=73u
xcf22 N IN cap_cmim w=73u l=73u
xcf23 N IN cap_cmim w=73u l=73u
xcf24 N IN cap_cmim w=73u l=73u
xcf25 N IN cap_cmim w=73u l=73u
.ends cf
