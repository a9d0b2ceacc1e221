v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Select decoder} 260 -80 0 0 0.4 0.4 {}
T {S_sig and ladder switches} 1200 -80 0 0 0.4 0.4 {}
T {DAC reference} 2200 -80 0 0 0.4 0.4 {}
T {Bit 5 sinks 32 LSB} 2660 -80 0 0 0.4 0.4 {}
T {Bits 0 to 4 source 1 to 16 LSB} 3200 -80 0 0 0.4 0.4 {}
T {SIG high only for SEL = 00,
the receiving state} 700 300 0 0 0.2 0.2 {}
T {24u and 45u, under 190 ohm
at slow over VCM +-0.65 V.
Odd finger counts keep
drain and source alike} 1160 460 0 0 0.2 0.2 {}
T {two 10u in series a tap,
so each path decodes itself
and the three paths match;
Gray order: 01 LADP, 11 LAD0,
10 LADN, one bit a step} 1580 480 0 0 0.2 0.2 {}
T {16 fingers of 2u/40u
625 nA each, long L for flicker} 2200 720 0 0 0.2 0.2 {}
T {6 fingers, 3.75 uA
into the PMOS diode} 2400 580 0 0 0.2 0.2 {}
T {32 fingers of 1u/40u
117 nA each} 2560 130 0 0 0.2 0.2 {}
T {pass IB or hold
the gate at VSS} 2940 580 0 0 0.2 0.2 {}
T {6 fingers, 32 LSB
Vdsat under 0.3 V} 3050 660 0 0 0.2 0.2 {}
T {Each unit is switched at its gate, with its drain left on N.
A series switch lets the unit's drain float to Vds = 0, where the
even finger counts stall ngspice with "timestep too small".} 3200 860 0 0 0.2 0.2 {}
T {gate to VDD or to GP} 3320 170 0 0 0.2 0.2 {}
T {1 finger of 1u/40u} 3580 430 0 0 0.2 0.2 {}
T {2 fingers} 4060 430 0 0 0.2 0.2 {}
T {4 fingers} 4540 430 0 0 0.2 0.2 {}
T {8 fingers} 5020 430 0 0 0.2 0.2 {}
T {16 fingers} 5500 430 0 0 0.2 0.2 {}
N 100 0 5600 0 {lab=VDD}
N 100 800 5600 800 {lab=VSS}
N 320 0 320 90 {lab=VDD}
N 320 120 340 120 {lab=VDD}
N 340 120 340 0 {lab=VDD}
N 320 150 320 650 {lab=SELB0}
N 320 710 320 800 {lab=VSS}
N 320 680 340 680 {lab=VSS}
N 340 680 340 800 {lab=VSS}
N 280 120 280 680 {lab=SEL0}
N 240 400 280 400 {lab=SEL0}
N 320 560 1700 560 {lab=SELB0}
N 1700 560 1700 300 {lab=SELB0}
N 1700 300 1740 300 {lab=SELB0}
N 520 0 520 90 {lab=VDD}
N 520 120 540 120 {lab=VDD}
N 540 120 540 0 {lab=VDD}
N 520 150 520 650 {lab=SELB1}
N 520 710 520 800 {lab=VSS}
N 520 680 540 680 {lab=VSS}
N 540 680 540 800 {lab=VSS}
N 480 120 480 680 {lab=SEL1}
N 440 400 480 400 {lab=SEL1}
N 520 340 1560 340 {lab=SELB1}
N 1560 340 1560 400 {lab=SELB1}
N 1560 400 1580 400 {lab=SELB1}
N 780 0 780 90 {lab=VDD}
N 780 120 800 120 {lab=VDD}
N 800 120 800 0 {lab=VDD}
N 780 150 780 210 {lab=NORM}
N 780 240 800 240 {lab=VDD}
N 800 240 800 120 {lab=VDD}
N 780 270 780 620 {lab=SIG}
N 780 620 780 650 {lab=SIG}
N 780 620 920 620 {lab=SIG}
N 920 620 920 650 {lab=SIG}
N 780 710 780 800 {lab=VSS}
N 780 680 800 680 {lab=VSS}
N 800 680 800 800 {lab=VSS}
N 920 710 920 800 {lab=VSS}
N 920 680 940 680 {lab=VSS}
N 940 680 940 800 {lab=VSS}
N 700 120 740 120 {lab=SEL0}
N 700 240 740 240 {lab=SEL1}
N 700 680 740 680 {lab=SEL0}
N 850 680 880 680 {lab=SEL1}
N 780 400 1040 400 {lab=SIG}
N 1080 0 1080 90 {lab=VDD}
N 1080 120 1100 120 {lab=VDD}
N 1100 120 1100 0 {lab=VDD}
N 1080 150 1080 650 {lab=SIGB}
N 1080 710 1080 800 {lab=VSS}
N 1080 680 1100 680 {lab=VSS}
N 1100 680 1100 800 {lab=VSS}
N 1040 120 1040 680 {lab=SIG}
N 1040 500 1260 500 {lab=SIG}
N 1260 500 1260 380 {lab=SIG}
N 1260 380 1280 380 {lab=SIG}
N 1080 260 1380 260 {lab=SIGB}
N 1380 260 1380 380 {lab=SIGB}
N 1380 380 1400 380 {lab=SIGB}
N 1200 320 1320 320 {lab=INX}
N 1320 320 1320 350 {lab=INX}
N 1320 320 1440 320 {lab=INX}
N 1440 320 1440 350 {lab=INX}
N 1320 410 1320 440 {lab=INA}
N 1440 410 1440 440 {lab=INA}
N 1320 440 2040 440 {lab=INA}
N 1320 380 1340 380 {lab=VSS}
N 1440 380 1460 380 {lab=VDD}
N 1620 200 1620 270 {lab=LADP}
N 1620 330 1620 370 {lab=MIDP}
N 1620 430 1620 440 {lab=INA}
N 1620 300 1640 300 {lab=VSS}
N 1620 400 1640 400 {lab=VSS}
N 1560 300 1580 300 {lab=SEL0}
N 1780 200 1780 270 {lab=LADN}
N 1780 330 1780 370 {lab=MIDN}
N 1780 430 1780 440 {lab=INA}
N 1780 300 1800 300 {lab=VSS}
N 1780 400 1800 400 {lab=VSS}
N 1720 400 1740 400 {lab=SEL1}
N 1940 200 1940 270 {lab=LAD0}
N 1940 330 1940 370 {lab=MID0}
N 1940 430 1940 440 {lab=INA}
N 1940 300 1960 300 {lab=VSS}
N 1940 400 1960 400 {lab=VSS}
N 1880 300 1900 300 {lab=SEL0}
N 1880 400 1900 400 {lab=SEL1}
N 2200 520 2900 520 {lab=IB}
N 2280 520 2280 680 {lab=IB}
N 2320 520 2320 650 {lab=IB}
N 2320 710 2320 800 {lab=VSS}
N 2320 680 2340 680 {lab=VSS}
N 2340 680 2340 800 {lab=VSS}
N 2460 520 2460 680 {lab=IB}
N 2460 680 2480 680 {lab=IB}
N 2520 710 2520 800 {lab=VSS}
N 2520 680 2540 680 {lab=VSS}
N 2540 680 2540 800 {lab=VSS}
N 2520 0 2520 90 {lab=VDD}
N 2520 120 2540 120 {lab=VDD}
N 2540 120 2540 0 {lab=VDD}
N 2520 150 2520 650 {lab=GP}
N 2480 120 2480 200 {lab=GP}
N 2480 200 2520 200 {lab=GP}
N 2520 240 5400 240 {lab=GP}
N 2720 0 2720 90 {lab=VDD}
N 2720 120 2740 120 {lab=VDD}
N 2740 120 2740 0 {lab=VDD}
N 2720 150 2720 650 {lab=OFSB5}
N 2720 710 2720 800 {lab=VSS}
N 2720 680 2740 680 {lab=VSS}
N 2740 680 2740 800 {lab=VSS}
N 2680 120 2680 680 {lab=OFS5}
N 2640 400 2680 400 {lab=OFS5}
N 2900 520 2900 570 {lab=IB}
N 2820 600 2860 600 {lab=OFS5}
N 2900 600 2920 600 {lab=VSS}
N 2900 630 2900 710 {lab=G5}
N 2900 770 2900 800 {lab=VSS}
N 2900 740 2920 740 {lab=VSS}
N 2920 740 2920 800 {lab=VSS}
N 2720 640 2840 640 {lab=OFSB5}
N 2840 640 2840 740 {lab=OFSB5}
N 2840 740 2860 740 {lab=OFSB5}
N 2900 680 2980 680 {lab=G5}
N 3020 560 3020 650 {lab=N}
N 3020 710 3020 800 {lab=VSS}
N 3020 680 3040 680 {lab=VSS}
N 3040 680 3040 800 {lab=VSS}
N 3020 560 5600 560 {lab=N}
N 3220 0 3220 90 {lab=VDD}
N 3220 120 3240 120 {lab=VDD}
N 3240 120 3240 0 {lab=VDD}
N 3220 150 3220 650 {lab=OFSB0}
N 3220 710 3220 800 {lab=VSS}
N 3220 680 3240 680 {lab=VSS}
N 3240 680 3240 800 {lab=VSS}
N 3180 120 3180 680 {lab=OFS0}
N 3140 400 3180 400 {lab=OFS0}
N 3380 0 3380 90 {lab=VDD}
N 3380 120 3400 120 {lab=VDD}
N 3400 120 3400 0 {lab=VDD}
N 3300 120 3340 120 {lab=OFS0}
N 3380 150 3380 380 {lab=G0}
N 3480 240 3480 270 {lab=GP}
N 3220 300 3440 300 {lab=OFSB0}
N 3480 300 3500 300 {lab=VDD}
N 3480 330 3480 380 {lab=G0}
N 3380 380 3480 380 {lab=G0}
N 3480 380 3480 480 {lab=G0}
N 3480 480 3520 480 {lab=G0}
N 3560 0 3560 450 {lab=VDD}
N 3560 480 3580 480 {lab=VDD}
N 3560 510 3560 560 {lab=N}
N 3700 0 3700 90 {lab=VDD}
N 3700 120 3720 120 {lab=VDD}
N 3720 120 3720 0 {lab=VDD}
N 3700 150 3700 650 {lab=OFSB1}
N 3700 710 3700 800 {lab=VSS}
N 3700 680 3720 680 {lab=VSS}
N 3720 680 3720 800 {lab=VSS}
N 3660 120 3660 680 {lab=OFS1}
N 3620 400 3660 400 {lab=OFS1}
N 3860 0 3860 90 {lab=VDD}
N 3860 120 3880 120 {lab=VDD}
N 3880 120 3880 0 {lab=VDD}
N 3780 120 3820 120 {lab=OFS1}
N 3860 150 3860 380 {lab=G1}
N 3960 240 3960 270 {lab=GP}
N 3700 300 3920 300 {lab=OFSB1}
N 3960 300 3980 300 {lab=VDD}
N 3960 330 3960 380 {lab=G1}
N 3860 380 3960 380 {lab=G1}
N 3960 380 3960 480 {lab=G1}
N 3960 480 4000 480 {lab=G1}
N 4040 0 4040 450 {lab=VDD}
N 4040 480 4060 480 {lab=VDD}
N 4040 510 4040 560 {lab=N}
N 4180 0 4180 90 {lab=VDD}
N 4180 120 4200 120 {lab=VDD}
N 4200 120 4200 0 {lab=VDD}
N 4180 150 4180 650 {lab=OFSB2}
N 4180 710 4180 800 {lab=VSS}
N 4180 680 4200 680 {lab=VSS}
N 4200 680 4200 800 {lab=VSS}
N 4140 120 4140 680 {lab=OFS2}
N 4100 400 4140 400 {lab=OFS2}
N 4340 0 4340 90 {lab=VDD}
N 4340 120 4360 120 {lab=VDD}
N 4360 120 4360 0 {lab=VDD}
N 4260 120 4300 120 {lab=OFS2}
N 4340 150 4340 380 {lab=G2}
N 4440 240 4440 270 {lab=GP}
N 4180 300 4400 300 {lab=OFSB2}
N 4440 300 4460 300 {lab=VDD}
N 4440 330 4440 380 {lab=G2}
N 4340 380 4440 380 {lab=G2}
N 4440 380 4440 480 {lab=G2}
N 4440 480 4480 480 {lab=G2}
N 4520 0 4520 450 {lab=VDD}
N 4520 480 4540 480 {lab=VDD}
N 4520 510 4520 560 {lab=N}
N 4660 0 4660 90 {lab=VDD}
N 4660 120 4680 120 {lab=VDD}
N 4680 120 4680 0 {lab=VDD}
N 4660 150 4660 650 {lab=OFSB3}
N 4660 710 4660 800 {lab=VSS}
N 4660 680 4680 680 {lab=VSS}
N 4680 680 4680 800 {lab=VSS}
N 4620 120 4620 680 {lab=OFS3}
N 4580 400 4620 400 {lab=OFS3}
N 4820 0 4820 90 {lab=VDD}
N 4820 120 4840 120 {lab=VDD}
N 4840 120 4840 0 {lab=VDD}
N 4740 120 4780 120 {lab=OFS3}
N 4820 150 4820 380 {lab=G3}
N 4920 240 4920 270 {lab=GP}
N 4660 300 4880 300 {lab=OFSB3}
N 4920 300 4940 300 {lab=VDD}
N 4920 330 4920 380 {lab=G3}
N 4820 380 4920 380 {lab=G3}
N 4920 380 4920 480 {lab=G3}
N 4920 480 4960 480 {lab=G3}
N 5000 0 5000 450 {lab=VDD}
N 5000 480 5020 480 {lab=VDD}
N 5000 510 5000 560 {lab=N}
N 5140 0 5140 90 {lab=VDD}
N 5140 120 5160 120 {lab=VDD}
N 5160 120 5160 0 {lab=VDD}
N 5140 150 5140 650 {lab=OFSB4}
N 5140 710 5140 800 {lab=VSS}
N 5140 680 5160 680 {lab=VSS}
N 5160 680 5160 800 {lab=VSS}
N 5100 120 5100 680 {lab=OFS4}
N 5060 400 5100 400 {lab=OFS4}
N 5300 0 5300 90 {lab=VDD}
N 5300 120 5320 120 {lab=VDD}
N 5320 120 5320 0 {lab=VDD}
N 5220 120 5260 120 {lab=OFS4}
N 5300 150 5300 380 {lab=G4}
N 5400 240 5400 270 {lab=GP}
N 5140 300 5360 300 {lab=OFSB4}
N 5400 300 5420 300 {lab=VDD}
N 5400 330 5400 380 {lab=G4}
N 5300 380 5400 380 {lab=G4}
N 5400 380 5400 480 {lab=G4}
N 5400 480 5440 480 {lab=G4}
N 5480 0 5480 450 {lab=VDD}
N 5480 480 5500 480 {lab=VDD}
N 5480 510 5480 560 {lab=N}
C {iopin.sym} 100 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1200 320 0 0 {name=p3 lab=INX}
C {opin.sym} 2040 440 0 0 {name=p4 lab=INA}
C {iopin.sym} 5600 560 0 0 {name=p5 lab=N}
C {ipin.sym} 1620 200 0 0 {name=p6 lab=LADP}
C {ipin.sym} 1780 200 0 0 {name=p7 lab=LADN}
C {ipin.sym} 1940 200 0 0 {name=p8 lab=LAD0}
C {ipin.sym} 2200 520 0 0 {name=p9 lab=IB}
C {ipin.sym} 240 400 0 0 {name=p10 lab=SEL0}
C {ipin.sym} 440 400 0 0 {name=p11 lab=SEL1}
C {lab_pin.sym} 700 120 0 0 {name=l3 lab=SEL0}
C {lab_pin.sym} 700 240 0 0 {name=l4 lab=SEL1}
C {lab_pin.sym} 700 680 0 0 {name=l5 lab=SEL0}
C {lab_pin.sym} 850 680 0 0 {name=l6 lab=SEL1}
C {lab_pin.sym} 1340 380 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1460 380 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 1640 300 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1640 400 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1560 300 0 0 {name=l11 lab=SEL0}
C {lab_pin.sym} 1800 300 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1800 400 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1720 400 0 0 {name=l14 lab=SEL1}
C {lab_pin.sym} 1960 300 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1960 400 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1880 300 0 0 {name=l17 lab=SEL0}
C {lab_pin.sym} 1880 400 0 0 {name=l18 lab=SEL1}
C {lab_wire.sym} 2600 240 0 0 {name=l19 lab=GP}
C {lab_wire.sym} 780 500 0 0 {name=l44 lab=SIG}
C {ipin.sym} 2640 400 0 0 {name=p17 lab=OFS5}
C {lab_pin.sym} 2820 600 0 0 {name=l21 lab=OFS5}
C {lab_pin.sym} 2920 600 0 1 {name=l22 lab=VSS}
C {lab_wire.sym} 2900 660 0 0 {name=l23 lab=G5}
C {ipin.sym} 3140 400 0 0 {name=p12 lab=OFS0}
C {lab_pin.sym} 3300 120 0 0 {name=l25 lab=OFS0}
C {lab_pin.sym} 3500 300 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 3580 480 0 1 {name=l27 lab=VDD}
C {ipin.sym} 3620 400 0 0 {name=p13 lab=OFS1}
C {lab_pin.sym} 3780 120 0 0 {name=l29 lab=OFS1}
C {lab_pin.sym} 3980 300 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 4060 480 0 1 {name=l31 lab=VDD}
C {ipin.sym} 4100 400 0 0 {name=p14 lab=OFS2}
C {lab_pin.sym} 4260 120 0 0 {name=l33 lab=OFS2}
C {lab_pin.sym} 4460 300 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 4540 480 0 1 {name=l35 lab=VDD}
C {ipin.sym} 4580 400 0 0 {name=p15 lab=OFS3}
C {lab_pin.sym} 4740 120 0 0 {name=l37 lab=OFS3}
C {lab_pin.sym} 4940 300 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 5020 480 0 1 {name=l39 lab=VDD}
C {ipin.sym} 5060 400 0 0 {name=p16 lab=OFS4}
C {lab_pin.sym} 5220 120 0 0 {name=l41 lab=OFS4}
C {lab_pin.sym} 5420 300 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 5500 480 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=MI0P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 680 0 0 {name=MI0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 120 0 0 {name=MI1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 680 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 120 0 0 {name=MGP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 240 0 0 {name=MGP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 680 0 0 {name=MGN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 680 0 0 {name=MGN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 120 0 0 {name=MISP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 680 0 0 {name=MISN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 380 0 0 {name=MSSN l=0.45u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 380 0 0 {name=MSSP l=0.45u w=45u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MLP1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MLP2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 300 0 0 {name=MLN1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 400 0 0 {name=MLN2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 300 0 0 {name=ML01 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 400 0 0 {name=ML02 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 680 0 0 {name=MNB l=40u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 680 0 0 {name=MNF l=40u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 120 0 0 {name=MPB l=40u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 120 0 0 {name=MB5P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 680 0 0 {name=MB5N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 600 0 0 {name=MT5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 740 0 0 {name=MK5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 680 0 0 {name=MN5 l=40u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 120 0 0 {name=MB0P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 680 0 0 {name=MB0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 120 0 0 {name=MK0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 300 0 0 {name=MT0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 480 0 0 {name=MP0 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 120 0 0 {name=MB1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 680 0 0 {name=MB1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 120 0 0 {name=MK1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 300 0 0 {name=MT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4020 480 0 0 {name=MP1 l=40u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 120 0 0 {name=MB2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 680 0 0 {name=MB2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 120 0 0 {name=MK2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 300 0 0 {name=MT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 480 0 0 {name=MP2 l=40u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 120 0 0 {name=MB3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 680 0 0 {name=MB3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 120 0 0 {name=MK3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 300 0 0 {name=MT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4980 480 0 0 {name=MP3 l=40u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 120 0 0 {name=MB4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 680 0 0 {name=MB4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 120 0 0 {name=MK4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5380 300 0 0 {name=MT4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 480 0 0 {name=MP4 l=40u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
