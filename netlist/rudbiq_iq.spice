* RUDBIQ I/Q pair with on-chip f0 and offset calibration

.subckt rudbiq_iq INI INQ OUTI OUTQ VCM IREFI IREFQ VDD VSS DVDD CLK RST_N CAL
+ RATIO0 RATIO1 RATIO2 RATIO3 RATIO4 RATIO5 RATIO6 RATIO7 RATIO8 DONE
xanalog INI INQ OUTI OUTQ VCM IREFI IREFQ VDD VSS DVDD
+ D_TRIM0 D_TRIM1 D_TRIM2 D_SELI0 D_SELI1 D_SELQ0 D_SELQ1
+ D_OFSI0 D_OFSI1 D_OFSI2 D_OFSI3 D_OFSI4 D_OFSI5 D_OFSQ0 D_OFSQ1 D_OFSQ2 D_OFSQ3 D_OFSQ4 D_OFSQ5
+ D_EN D_MODE D_SAMPLE D_STROBE D_DECI D_DECQ D_OK iq_analog
xtune CLK RST_N D_OK CAL D_DECI D_DECQ
+ RATIO0 RATIO1 RATIO2 RATIO3 RATIO4 RATIO5 RATIO6 RATIO7 RATIO8
+ D_TRIM0 D_TRIM1 D_TRIM2 D_OFSI0 D_OFSI1 D_OFSI2 D_OFSI3 D_OFSI4 D_OFSI5
+ D_OFSQ0 D_OFSQ1 D_OFSQ2 D_OFSQ3 D_OFSQ4 D_OFSQ5 D_SELI0 D_SELI1 D_SELQ0 D_SELQ1
+ D_SAMPLE D_STROBE D_EN D_MODE DONE DVDD VSS tune_cells
.ends rudbiq_iq

* Everything of the pair that runs from VDD, with the level shifters. The D_ ports are the
* logic's side, at DVDD levels.
.subckt iq_analog INI INQ OUTI OUTQ VCM IREFI IREFQ VDD VSS DVDD
+ D_TRIM0 D_TRIM1 D_TRIM2 D_SELI0 D_SELI1 D_SELQ0 D_SELQ1
+ D_OFSI0 D_OFSI1 D_OFSI2 D_OFSI3 D_OFSI4 D_OFSI5 D_OFSQ0 D_OFSQ1 D_OFSQ2 D_OFSQ3 D_OFSQ4 D_OFSQ5
+ D_EN D_MODE D_SAMPLE D_STROBE D_DECI D_DECQ D_OK

* channels; both VCM dividers drive the one pin
xi INI OUTI VCM IREFI TRIM0 TRIM1 TRIM2 VDD VSS NI NI OUTI LADP LAD0 LADN SELI0 SELI1
+ OFSI0 OFSI1 OFSI2 OFSI3 OFSI4 OFSI5 INAI IBCMPI rudbiq_core
xq INQ OUTQ VCM IREFQ TRIM0 TRIM1 TRIM2 VDD VSS NQ NQ OUTQ LADP LAD0 LADN SELQ0 SELQ1
+ OFSQ0 OFSQ1 OFSQ2 OFSQ3 OFSQ4 OFSQ5 INAQ IBCMPQ rudbiq_core

* reference ladder and comparators
xladder LADP LAD0 LADN EN VDD VSS ladder
xcmpi OUTI INAI SAMPLE STROBE MODE EN DECI IBCMPI VDD VSS cmp
xcmpq OUTQ INAQ SAMPLE STROBE MODE EN DECQ IBCMPQ VDD VSS cmp

* level shifters and the DVDD-good detector
xshift D_TRIM0 D_TRIM1 D_TRIM2 D_SELI0 D_SELI1 D_SELQ0 D_SELQ1
+ D_OFSI0 D_OFSI1 D_OFSI2 D_OFSI3 D_OFSI4 D_OFSI5 D_OFSQ0 D_OFSQ1 D_OFSQ2 D_OFSQ3 D_OFSQ4 D_OFSQ5
+ D_EN D_MODE D_SAMPLE D_STROBE D_DECI D_DECQ D_OK
+ TRIM0 TRIM1 TRIM2 SELI0 SELI1 SELQ0 SELQ1
+ OFSI0 OFSI1 OFSI2 OFSI3 OFSI4 OFSI5 OFSQ0 OFSQ1 OFSQ2 OFSQ3 OFSQ4 OFSQ5
+ EN MODE SAMPLE STROBE DECI DECQ VDD DVDD VSS shift
.ends iq_analog

* tune as the simulator sees it: the RTL in Icarus through d_cosim (model tune_model, which
* the deck defines with the path of its image), its pins through bridges at half DVDD, and
* every output driven by a standard-cell buffer on DVDD, as after synthesis. The buffers
* also let the outputs fall with DVDD, which the bridges alone would not.
.subckt tune_cells CLK RST_N POWER_OK CAL DEC_I DEC_Q
+ RATIO0 RATIO1 RATIO2 RATIO3 RATIO4 RATIO5 RATIO6 RATIO7 RATIO8
+ TRIM0 TRIM1 TRIM2 OFSI0 OFSI1 OFSI2 OFSI3 OFSI4 OFSI5 OFSQ0 OFSQ1 OFSQ2 OFSQ3 OFSQ4 OFSQ5
+ SELI0 SELI1 SELQ0 SELQ1 SAMPLE STROBE EN MODE DONE DVDD VSS

* a bridge with a band between its thresholds reports unknown there, and Icarus counts 0, X, 1
* as two rising edges, so both thresholds sit at half DVDD
.model tune_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
.model tune_out dac_bridge out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n

* no digital node may share a port name, because ngspice folds case
ain [RATIO8 RATIO7 RATIO6 RATIO5 RATIO4 RATIO3 RATIO2 RATIO1 RATIO0 DEC_Q DEC_I CAL POWER_OK RST_N CLK]
+ [r8 r7 r6 r5 r4 r3 r2 r1 r0 dq di cl ok rn ck] tune_in
atune [r8 r7 r6 r5 r4 r3 r2 r1 r0 dq di cl ok rn ck]
+ [dn md ena st sa sq1 sq0 si1 si0 oq5 oq4 oq3 oq2 oq1 oq0 oi5 oi4 oi3 oi2 oi1 oi0 t2 t1 t0] tune_model
aout [dn md ena st sa sq1 sq0 si1 si0 oq5 oq4 oq3 oq2 oq1 oq0 oi5 oi4 oi3 oi2 oi1 oi0 t2 t1 t0]
+ [bdn bmd ben bst bsa bsq1 bsq0 bsi1 bsi0 boq5 boq4 boq3 boq2 boq1 boq0
+ boi5 boi4 boi3 boi2 boi1 boi0 bt2 bt1 bt0] tune_out

* output buffers
xbdn DONE bdn DVDD VSS sg13g2_buf_2
xbmd MODE bmd DVDD VSS sg13g2_buf_2
xben EN ben DVDD VSS sg13g2_buf_2
xbst STROBE bst DVDD VSS sg13g2_buf_2
xbsa SAMPLE bsa DVDD VSS sg13g2_buf_2
xbsq1 SELQ1 bsq1 DVDD VSS sg13g2_buf_2
xbsq0 SELQ0 bsq0 DVDD VSS sg13g2_buf_2
xbsi1 SELI1 bsi1 DVDD VSS sg13g2_buf_2
xbsi0 SELI0 bsi0 DVDD VSS sg13g2_buf_2
xboq5 OFSQ5 boq5 DVDD VSS sg13g2_buf_2
xboq4 OFSQ4 boq4 DVDD VSS sg13g2_buf_2
xboq3 OFSQ3 boq3 DVDD VSS sg13g2_buf_2
xboq2 OFSQ2 boq2 DVDD VSS sg13g2_buf_2
xboq1 OFSQ1 boq1 DVDD VSS sg13g2_buf_2
xboq0 OFSQ0 boq0 DVDD VSS sg13g2_buf_2
xboi5 OFSI5 boi5 DVDD VSS sg13g2_buf_2
xboi4 OFSI4 boi4 DVDD VSS sg13g2_buf_2
xboi3 OFSI3 boi3 DVDD VSS sg13g2_buf_2
xboi2 OFSI2 boi2 DVDD VSS sg13g2_buf_2
xboi1 OFSI1 boi1 DVDD VSS sg13g2_buf_2
xboi0 OFSI0 boi0 DVDD VSS sg13g2_buf_2
xbt2 TRIM2 bt2 DVDD VSS sg13g2_buf_2
xbt1 TRIM1 bt1 DVDD VSS sg13g2_buf_2
xbt0 TRIM0 bt0 DVDD VSS sg13g2_buf_2
.ends tune_cells
