* Level shifters between the DVDD logic and the VDD channels

.subckt shift D_TRIM0 D_TRIM1 D_TRIM2 D_SELI0 D_SELI1 D_SELQ0 D_SELQ1 D_OFSI0 D_OFSI1 D_OFSI2
+ D_OFSI3 D_OFSI4 D_OFSI5 D_OFSQ0 D_OFSQ1 D_OFSQ2 D_OFSQ3 D_OFSQ4 D_OFSQ5 D_EN D_MODE D_SAMPLE
+ D_STROBE D_DECI D_DECQ D_OK TRIM0 TRIM1 TRIM2 SELI0 SELI1 SELQ0 SELQ1 OFSI0 OFSI1 OFSI2 OFSI3
+ OFSI4 OFSI5 OFSQ0 OFSQ1 OFSQ2 OFSQ3 OFSQ4 OFSQ5 EN MODE SAMPLE STROBE DECI DECQ VDD DVDD VSS

* DVDD good, also the logic's power-good reset
xgood DVDD OK VDD VSS dvddgood
xok OK D_OK VDD DVDD VSS leveldown

* trim code, 4 while OK is low
xtrim0 D_TRIM0 TRIM0 trim0_b OK VDD DVDD VSS levelup
xtrim1 D_TRIM1 TRIM1 trim1_b OK VDD DVDD VSS levelup
xinv2 trim2_n D_TRIM2 DVDD VSS sg13g2_inv_1
xtrim2 trim2_n trim2_y TRIM2 OK VDD DVDD VSS levelup

* input selects
xseli0 D_SELI0 SELI0 seli0_b OK VDD DVDD VSS levelup
xseli1 D_SELI1 SELI1 seli1_b OK VDD DVDD VSS levelup
xselq0 D_SELQ0 SELQ0 selq0_b OK VDD DVDD VSS levelup
xselq1 D_SELQ1 SELQ1 selq1_b OK VDD DVDD VSS levelup

* offset DAC codes
xofsi0 D_OFSI0 OFSI0 ofsi0_b OK VDD DVDD VSS levelup
xofsi1 D_OFSI1 OFSI1 ofsi1_b OK VDD DVDD VSS levelup
xofsi2 D_OFSI2 OFSI2 ofsi2_b OK VDD DVDD VSS levelup
xofsi3 D_OFSI3 OFSI3 ofsi3_b OK VDD DVDD VSS levelup
xofsi4 D_OFSI4 OFSI4 ofsi4_b OK VDD DVDD VSS levelup
xofsi5 D_OFSI5 OFSI5 ofsi5_b OK VDD DVDD VSS levelup
xofsq0 D_OFSQ0 OFSQ0 ofsq0_b OK VDD DVDD VSS levelup
xofsq1 D_OFSQ1 OFSQ1 ofsq1_b OK VDD DVDD VSS levelup
xofsq2 D_OFSQ2 OFSQ2 ofsq2_b OK VDD DVDD VSS levelup
xofsq3 D_OFSQ3 OFSQ3 ofsq3_b OK VDD DVDD VSS levelup
xofsq4 D_OFSQ4 OFSQ4 ofsq4_b OK VDD DVDD VSS levelup
xofsq5 D_OFSQ5 OFSQ5 ofsq5_b OK VDD DVDD VSS levelup

* comparator controls
xen D_EN EN en_b OK VDD DVDD VSS levelup
xmode D_MODE MODE mode_b OK VDD DVDD VSS levelup
xsample D_SAMPLE SAMPLE sample_b OK VDD DVDD VSS levelup
xstrobe D_STROBE STROBE strobe_b OK VDD DVDD VSS levelup

* decisions
xdeci DECI D_DECI VDD DVDD VSS leveldown
xdecq DECQ D_DECQ VDD DVDD VSS leveldown

.ends shift
