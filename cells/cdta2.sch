v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines} 100 -100 0 0 0.4 0.4 {}
T {IB diode
1 uA per finger} 270 765 0 0 0.2 0.2 {}
T {2 uA into the
VBP diode} 530 765 0 0 0.2 0.2 {}
T {VBP diode
0.5 uA per finger} 530 85 0 0 0.2 0.2 {}
T {1 uA for VBC} 790 765 0 0 0.2 0.2 {}
T {weak diode, VBC
about 0.3 V
below VBP} 790 85 0 0 0.2 0.2 {}
T {2 uA into the
VBL diode} 1050 765 0 0 0.2 0.2 {}
T {same L as the
sources on VBL} 1050 85 0 0 0.2 0.2 {}
T {V-I follower} 1240 -100 0 0 0.4 0.4 {}
T {2 uA tail} 1470 85 0 0 0.2 0.2 {}
T {wide, weak inversion
for headroom at N max} 1550 265 0 0 0.2 0.2 {}
T {wide pair
bulk on source} 1170 270 0 0 0.2 0.2 {}
T {mirror load
long L} 1190 740 0 0 0.2 0.2 {}
T {long L} 1520 725 0 0 0.2 0.2 {}
T {wire load} 1635 655 0 0 0.2 0.2 {}
T {nulling R, above
1/gm of MV5} 1600 370 0 0 0.2 0.2 {}
T {Miller C
PM above 55 deg} 1630 460 0 0 0.2 0.2 {}
T {class A source} 1960 85 0 0 0.2 0.2 {}
T {sink at the current
density of MV3} 1960 765 0 0 0.2 0.2 {}
T {p2 regulation} 2140 -100 0 0 0.4 0.4 {}
T {1 uA tail} 2440 85 0 0 0.2 0.2 {}
T {wide, weak
inversion} 2130 270 0 0 0.2 0.2 {}
T {wide, weak
inversion} 2510 265 0 0 0.2 0.2 {}
T {long L against
amplifier offset} 2140 740 0 0 0.2 0.2 {}
T {same L as MP3} 2480 725 0 0 0.2 0.2 {}
T {wire load} 2595 655 0 0 0.2 0.2 {}
T {nulling R, LHP zero
400 kOhm like RN0} 2550 370 0 0 0.2 0.2 {}
T {Miller C
PM above 55 deg} 2600 460 0 0 0.2 0.2 {}
T {p2 input and copy to X} 2800 -100 0 0 0.4 0.4 {}
T {p2 bias above 1.2 uA peak
long L for low flicker} 2910 85 0 0 0.2 0.2 {}
T {p2 sink, long L
its flicker reaches X} 2910 665 0 0 0.2 0.2 {}
T {copy of MP6} 3230 665 0 0 0.2 0.2 {}
T {holds D7 near VCM
like RDV} 3230 525 0 0 0.2 0.2 {}
T {2 uA diode, one narrow
finger keeps the DM
pole high} 3210 245 0 0 0.2 0.2 {}
T {short cascode
of MP8} 3010 375 0 0 0.2 0.2 {}
T {output to X
same size as MP8} 3500 215 0 0 0.2 0.2 {}
T {cascode, same drain
voltage as MP8} 3500 355 0 0 0.2 0.2 {}
T {degeneration, 75 kOhm
matching set by R} 2690 815 0 0 0.2 0.2 {}
T {same as RP6} 3060 800 0 0 0.2 0.2 {}
T {degeneration, 75 kOhm
matching set by R} 3010 130 0 0 0.2 0.2 {}
T {same as RP8} 3330 100 0 0 0.2 0.2 {}
T {cancels the p2 bias
at X, long L for high
ro against Ra} 3470 800 0 0 0.2 0.2 {}
T {replica of MP5} 3790 85 0 0 0.2 0.2 {}
T {diode for MP10
long L, Vdsat kept} 3790 765 0 0 0.2 0.2 {}
T {n2 regulation} 3920 -100 0 0 0.4 0.4 {}
T {1 uA tail} 4220 85 0 0 0.2 0.2 {}
T {wide, weak
inversion} 3910 270 0 0 0.2 0.2 {}
T {wide, weak
inversion} 4290 265 0 0 0.2 0.2 {}
T {long L against
amplifier offset} 3920 740 0 0 0.2 0.2 {}
T {same L as MN3} 4260 725 0 0 0.2 0.2 {}
T {wire load} 4375 655 0 0 0.2 0.2 {}
T {nulling R, LHP zero
for the long sinks} 4330 370 0 0 0.2 0.2 {}
T {Miller C
PM above 55 deg} 4380 460 0 0 0.2 0.2 {}
T {n2 input and z2} 4580 -100 0 0 0.4 0.4 {}
T {n2 bias, 1.5 uA, long L
its noise is multiplied
by alpha} 4690 85 0 0 0.2 0.2 {}
T {n2 sink, unit of z2
narrow and long, its
mismatch reaches N 31 times} 4690 765 0 0 0.2 0.2 {}
T {class A, 31 times MN5
VBL noise cancels} 5010 85 0 0 0.2 0.2 {}
T {z2, 31 units of MN6
mirror mismatch
falls as 1/L} 5010 765 0 0 0.2 0.2 {}
N 200 780 210 780 {lab=VSS}
N 210 780 210 810 {lab=VSS}
N 200 810 210 810 {lab=VSS}
N 200 810 200 880 {lab=VSS}
N 140 780 160 780 {lab=IB}
N 140 700 140 780 {lab=IB}
N 140 700 200 700 {lab=IB}
N 200 700 200 750 {lab=IB}
N 200 640 200 700 {lab=IB}
N 100 640 200 640 {lab=IB}
N 140 780 140 840 {lab=IB}
N 460 780 470 780 {lab=VSS}
N 470 780 470 810 {lab=VSS}
N 460 810 470 810 {lab=VSS}
N 460 810 460 880 {lab=VSS}
N 400 780 420 780 {lab=IB}
N 400 780 400 840 {lab=IB}
N 140 840 400 840 {lab=IB}
N 460 100 470 100 {lab=VDD}
N 470 70 470 100 {lab=VDD}
N 460 70 470 70 {lab=VDD}
N 460 0 460 70 {lab=VDD}
N 400 100 420 100 {lab=VBP}
N 400 100 400 180 {lab=VBP}
N 400 180 460 180 {lab=VBP}
N 460 130 460 180 {lab=VBP}
N 460 180 460 420 {lab=VBP}
N 460 420 460 750 {lab=VBP}
N 460 420 510 420 {lab=VBP}
N 720 780 730 780 {lab=VSS}
N 730 780 730 810 {lab=VSS}
N 720 810 730 810 {lab=VSS}
N 720 810 720 880 {lab=VSS}
N 660 780 680 780 {lab=IB}
N 660 780 660 840 {lab=IB}
N 400 840 660 840 {lab=IB}
N 720 100 730 100 {lab=VDD}
N 730 70 730 100 {lab=VDD}
N 720 70 730 70 {lab=VDD}
N 720 0 720 70 {lab=VDD}
N 660 100 680 100 {lab=VBC}
N 660 100 660 180 {lab=VBC}
N 660 180 720 180 {lab=VBC}
N 720 130 720 180 {lab=VBC}
N 720 180 720 420 {lab=VBC}
N 720 420 720 750 {lab=VBC}
N 720 420 770 420 {lab=VBC}
N 980 780 990 780 {lab=VSS}
N 990 780 990 810 {lab=VSS}
N 980 810 990 810 {lab=VSS}
N 980 810 980 880 {lab=VSS}
N 920 780 940 780 {lab=IB}
N 920 780 920 840 {lab=IB}
N 660 840 920 840 {lab=IB}
N 980 100 990 100 {lab=VDD}
N 990 70 990 100 {lab=VDD}
N 980 70 990 70 {lab=VDD}
N 980 0 980 70 {lab=VDD}
N 920 100 940 100 {lab=VBL}
N 920 100 920 180 {lab=VBL}
N 920 180 980 180 {lab=VBL}
N 980 130 980 180 {lab=VBL}
N 980 180 980 420 {lab=VBL}
N 980 420 980 750 {lab=VBL}
N 980 420 1030 420 {lab=VBL}
N 1320 240 1330 240 {lab=TV}
N 1330 210 1330 240 {lab=TV}
N 1320 210 1330 210 {lab=TV}
N 1490 240 1500 240 {lab=TV}
N 1490 210 1490 240 {lab=TV}
N 1490 210 1500 210 {lab=TV}
N 1410 100 1420 100 {lab=VDD}
N 1420 70 1420 100 {lab=VDD}
N 1410 70 1420 70 {lab=VDD}
N 1410 0 1410 70 {lab=VDD}
N 1350 100 1370 100 {lab=VBP}
N 1410 130 1410 170 {lab=TV}
N 1320 170 1410 170 {lab=TV}
N 1410 170 1500 170 {lab=TV}
N 1320 170 1320 210 {lab=TV}
N 1500 170 1500 210 {lab=TV}
N 1240 240 1280 240 {lab=RDT}
N 1540 240 1580 240 {lab=N}
N 1310 780 1320 780 {lab=VSS}
N 1310 780 1310 810 {lab=VSS}
N 1310 810 1320 810 {lab=VSS}
N 1500 780 1510 780 {lab=VSS}
N 1510 780 1510 810 {lab=VSS}
N 1500 810 1510 810 {lab=VSS}
N 1320 810 1320 880 {lab=VSS}
N 1500 810 1500 880 {lab=VSS}
N 1360 780 1410 780 {lab=DV}
N 1410 780 1460 780 {lab=DV}
N 1410 700 1410 780 {lab=DV}
N 1320 700 1410 700 {lab=DV}
N 1320 270 1320 700 {lab=DV}
N 1320 700 1320 750 {lab=DV}
N 1500 270 1500 560 {lab=O1}
N 1500 560 1500 750 {lab=O1}
N 1500 560 1620 560 {lab=O1}
N 1620 560 1740 560 {lab=O1}
N 1740 560 1780 560 {lab=O1}
N 1620 560 1620 600 {lab=O1}
N 1620 660 1620 880 {lab=VSS}
N 1740 320 1900 320 {lab=RDT}
N 1740 320 1740 350 {lab=RDT}
N 1740 410 1740 470 {lab=CV}
N 1740 530 1740 560 {lab=O1}
N 1900 780 1910 780 {lab=VSS}
N 1910 780 1910 810 {lab=VSS}
N 1900 810 1910 810 {lab=VSS}
N 1900 100 1910 100 {lab=VDD}
N 1910 70 1910 100 {lab=VDD}
N 1900 70 1910 70 {lab=VDD}
N 1900 810 1900 880 {lab=VSS}
N 1900 0 1900 70 {lab=VDD}
N 1840 100 1860 100 {lab=VBP}
N 1780 560 1780 780 {lab=O1}
N 1780 780 1860 780 {lab=O1}
N 1900 130 1900 320 {lab=RDT}
N 1900 320 1900 440 {lab=RDT}
N 1900 440 1900 750 {lab=RDT}
N 1900 440 1960 440 {lab=RDT}
N 2280 240 2290 240 {lab=TP}
N 2290 210 2290 240 {lab=TP}
N 2280 210 2290 210 {lab=TP}
N 2450 240 2460 240 {lab=TP}
N 2450 210 2450 240 {lab=TP}
N 2450 210 2460 210 {lab=TP}
N 2370 100 2380 100 {lab=VDD}
N 2380 70 2380 100 {lab=VDD}
N 2370 70 2380 70 {lab=VDD}
N 2370 0 2370 70 {lab=VDD}
N 2310 100 2330 100 {lab=VBP}
N 2370 130 2370 170 {lab=TP}
N 2280 170 2370 170 {lab=TP}
N 2370 170 2460 170 {lab=TP}
N 2280 170 2280 210 {lab=TP}
N 2460 170 2460 210 {lab=TP}
N 2200 240 2240 240 {lab=RDV}
N 2500 240 2540 240 {lab=VCM}
N 2270 780 2280 780 {lab=VSS}
N 2270 780 2270 810 {lab=VSS}
N 2270 810 2280 810 {lab=VSS}
N 2460 780 2470 780 {lab=VSS}
N 2470 780 2470 810 {lab=VSS}
N 2460 810 2470 810 {lab=VSS}
N 2280 810 2280 880 {lab=VSS}
N 2460 810 2460 880 {lab=VSS}
N 2320 780 2370 780 {lab=DP}
N 2370 780 2420 780 {lab=DP}
N 2370 700 2370 780 {lab=DP}
N 2280 700 2370 700 {lab=DP}
N 2280 270 2280 700 {lab=DP}
N 2280 700 2280 750 {lab=DP}
N 2460 270 2460 560 {lab=G1}
N 2460 560 2460 750 {lab=G1}
N 2460 560 2580 560 {lab=G1}
N 2580 560 2700 560 {lab=G1}
N 2700 560 2740 560 {lab=G1}
N 2580 560 2580 600 {lab=G1}
N 2580 660 2580 880 {lab=VSS}
N 2700 320 2840 320 {lab=RDV}
N 2700 320 2700 350 {lab=RDV}
N 2700 410 2700 470 {lab=CP}
N 2700 530 2700 560 {lab=G1}
N 2840 100 2850 100 {lab=VDD}
N 2850 70 2850 100 {lab=VDD}
N 2840 70 2850 70 {lab=VDD}
N 2840 680 2850 680 {lab=VSS}
N 2850 680 2850 880 {lab=VSS}
N 2840 0 2840 70 {lab=VDD}
N 2840 710 2840 800 {lab=S6}
N 2840 860 2840 880 {lab=VSS}
N 2780 100 2800 100 {lab=VBL}
N 2840 130 2840 320 {lab=RDV}
N 2840 320 2840 440 {lab=RDV}
N 2840 440 2840 650 {lab=RDV}
N 2840 440 2900 440 {lab=RDV}
N 2740 560 2740 600 {lab=G1}
N 2740 600 2740 680 {lab=G1}
N 2740 680 2800 680 {lab=G1}
N 3160 680 3170 680 {lab=VSS}
N 3170 680 3170 880 {lab=VSS}
N 3160 710 3160 780 {lab=S7}
N 3160 840 3160 880 {lab=VSS}
N 2740 600 3100 600 {lab=G1}
N 3100 600 3100 680 {lab=G1}
N 3100 680 3120 680 {lab=G1}
N 3160 540 3170 540 {lab=VSS}
N 3170 540 3170 680 {lab=VSS}
N 3160 570 3160 650 {lab=D7}
N 3100 540 3120 540 {lab=TP}
N 3150 230 3160 230 {lab=VDD}
N 3150 0 3150 230 {lab=VDD}
N 3420 230 3430 230 {lab=VDD}
N 3430 0 3430 230 {lab=VDD}
N 3160 0 3160 100 {lab=VDD}
N 3420 0 3420 80 {lab=VDD}
N 3160 160 3160 200 {lab=S8}
N 3420 140 3420 200 {lab=S9}
N 3150 370 3160 370 {lab=VDD}
N 3150 230 3150 370 {lab=VDD}
N 3420 370 3430 370 {lab=VDD}
N 3430 230 3430 370 {lab=VDD}
N 3200 230 3360 230 {lab=DM}
N 3360 230 3380 230 {lab=DM}
N 3360 230 3360 450 {lab=DM}
N 3160 450 3360 450 {lab=DM}
N 3160 400 3160 450 {lab=DM}
N 3160 450 3160 510 {lab=DM}
N 3160 260 3160 340 {lab=D8}
N 3420 260 3420 340 {lab=D9}
N 3200 370 3280 370 {lab=VBC}
N 3280 370 3380 370 {lab=VBC}
N 3280 370 3280 390 {lab=VBC}
N 3410 780 3420 780 {lab=VSS}
N 3410 780 3410 810 {lab=VSS}
N 3410 810 3420 810 {lab=VSS}
N 3420 810 3420 880 {lab=VSS}
N 3420 400 3420 440 {lab=X}
N 3420 440 3420 750 {lab=X}
N 3420 440 3480 440 {lab=X}
N 3720 100 3730 100 {lab=VDD}
N 3730 70 3730 100 {lab=VDD}
N 3720 70 3730 70 {lab=VDD}
N 3720 780 3730 780 {lab=VSS}
N 3730 780 3730 810 {lab=VSS}
N 3720 810 3730 810 {lab=VSS}
N 3720 0 3720 70 {lab=VDD}
N 3720 810 3720 880 {lab=VSS}
N 3640 100 3680 100 {lab=VBL}
N 3460 780 3550 780 {lab=DR}
N 3550 780 3680 780 {lab=DR}
N 3550 700 3550 780 {lab=DR}
N 3550 700 3720 700 {lab=DR}
N 3720 130 3720 700 {lab=DR}
N 3720 700 3720 750 {lab=DR}
N 4060 240 4070 240 {lab=TN}
N 4070 210 4070 240 {lab=TN}
N 4060 210 4070 210 {lab=TN}
N 4230 240 4240 240 {lab=TN}
N 4230 210 4230 240 {lab=TN}
N 4230 210 4240 210 {lab=TN}
N 4150 100 4160 100 {lab=VDD}
N 4160 70 4160 100 {lab=VDD}
N 4150 70 4160 70 {lab=VDD}
N 4150 0 4150 70 {lab=VDD}
N 4090 100 4110 100 {lab=VBP}
N 4150 130 4150 170 {lab=TN}
N 4060 170 4150 170 {lab=TN}
N 4150 170 4240 170 {lab=TN}
N 4060 170 4060 210 {lab=TN}
N 4240 170 4240 210 {lab=TN}
N 3980 240 4020 240 {lab=N2}
N 4280 240 4320 240 {lab=VCM}
N 4050 780 4060 780 {lab=VSS}
N 4050 780 4050 810 {lab=VSS}
N 4050 810 4060 810 {lab=VSS}
N 4240 780 4250 780 {lab=VSS}
N 4250 780 4250 810 {lab=VSS}
N 4240 810 4250 810 {lab=VSS}
N 4060 810 4060 880 {lab=VSS}
N 4240 810 4240 880 {lab=VSS}
N 4100 780 4150 780 {lab=DN}
N 4150 780 4200 780 {lab=DN}
N 4150 700 4150 780 {lab=DN}
N 4060 700 4150 700 {lab=DN}
N 4060 270 4060 700 {lab=DN}
N 4060 700 4060 750 {lab=DN}
N 4240 270 4240 560 {lab=G2}
N 4240 560 4240 750 {lab=G2}
N 4240 560 4360 560 {lab=G2}
N 4360 560 4480 560 {lab=G2}
N 4480 560 4520 560 {lab=G2}
N 4360 560 4360 600 {lab=G2}
N 4360 660 4360 880 {lab=VSS}
N 4480 320 4620 320 {lab=N2}
N 4480 320 4480 350 {lab=N2}
N 4480 410 4480 470 {lab=CN}
N 4480 530 4480 560 {lab=G2}
N 4620 100 4630 100 {lab=VDD}
N 4630 70 4630 100 {lab=VDD}
N 4620 70 4630 70 {lab=VDD}
N 4620 780 4630 780 {lab=VSS}
N 4630 780 4630 810 {lab=VSS}
N 4620 810 4630 810 {lab=VSS}
N 4620 0 4620 70 {lab=VDD}
N 4620 810 4620 880 {lab=VSS}
N 4560 100 4580 100 {lab=VBL}
N 4620 130 4620 320 {lab=N2}
N 4620 320 4620 440 {lab=N2}
N 4620 440 4620 750 {lab=N2}
N 4620 440 4680 440 {lab=N2}
N 4520 560 4520 780 {lab=G2}
N 4520 780 4580 780 {lab=G2}
N 4520 780 4520 840 {lab=G2}
N 4940 780 4950 780 {lab=VSS}
N 4950 780 4950 810 {lab=VSS}
N 4940 810 4950 810 {lab=VSS}
N 4940 100 4950 100 {lab=VDD}
N 4950 70 4950 100 {lab=VDD}
N 4940 70 4950 70 {lab=VDD}
N 4940 810 4940 880 {lab=VSS}
N 4940 0 4940 70 {lab=VDD}
N 4520 840 4880 840 {lab=G2}
N 4880 780 4880 840 {lab=G2}
N 4880 780 4900 780 {lab=G2}
N 4880 100 4900 100 {lab=VBL}
N 4940 130 4940 440 {lab=N}
N 4940 440 4940 750 {lab=N}
N 4940 440 5000 440 {lab=N}
N 40 0 460 0 {lab=VDD}
N 460 0 720 0 {lab=VDD}
N 720 0 980 0 {lab=VDD}
N 980 0 1410 0 {lab=VDD}
N 1410 0 1900 0 {lab=VDD}
N 1900 0 2370 0 {lab=VDD}
N 2370 0 2840 0 {lab=VDD}
N 2840 0 3150 0 {lab=VDD}
N 3150 0 3160 0 {lab=VDD}
N 3160 0 3420 0 {lab=VDD}
N 3420 0 3430 0 {lab=VDD}
N 3430 0 3720 0 {lab=VDD}
N 3720 0 4150 0 {lab=VDD}
N 4150 0 4620 0 {lab=VDD}
N 4620 0 4940 0 {lab=VDD}
N 4940 0 5140 0 {lab=VDD}
N 40 880 200 880 {lab=VSS}
N 200 880 460 880 {lab=VSS}
N 460 880 720 880 {lab=VSS}
N 720 880 980 880 {lab=VSS}
N 980 880 1320 880 {lab=VSS}
N 1320 880 1500 880 {lab=VSS}
N 1500 880 1620 880 {lab=VSS}
N 1620 880 1900 880 {lab=VSS}
N 1900 880 2280 880 {lab=VSS}
N 2280 880 2460 880 {lab=VSS}
N 2460 880 2580 880 {lab=VSS}
N 2580 880 2840 880 {lab=VSS}
N 2840 880 2850 880 {lab=VSS}
N 2850 880 3160 880 {lab=VSS}
N 3160 880 3170 880 {lab=VSS}
N 3170 880 3420 880 {lab=VSS}
N 3420 880 3720 880 {lab=VSS}
N 3720 880 4060 880 {lab=VSS}
N 4060 880 4240 880 {lab=VSS}
N 4240 880 4360 880 {lab=VSS}
N 4360 880 4620 880 {lab=VSS}
N 4620 880 4940 880 {lab=VSS}
N 4940 880 5140 880 {lab=VSS}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 880 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 640 0 0 {name=p3 lab=IB}
C {ipin.sym} 1580 240 0 1 {name=p4 lab=N}
C {opin.sym} 1960 440 0 0 {name=p5 lab=RDT}
C {ipin.sym} 2540 240 0 1 {name=p6 lab=VCM}
C {iopin.sym} 2900 440 0 0 {name=p7 lab=RDV}
C {opin.sym} 3480 440 0 0 {name=p8 lab=X}
C {iopin.sym} 4680 440 0 0 {name=p9 lab=N2}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 780 0 0 {name=MB0 l=4u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 780 0 0 {name=MB1 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MB2 l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 510 420 0 1 {name=l1 lab=VBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 780 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MB4 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 420 0 1 {name=l2 lab=VBC}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=MB5 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 100 0 0 {name=MB6 l=24u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 420 0 1 {name=l3 lab=VBL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 240 0 0 {name=MV2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 240 0 1 {name=MV1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1390 100 0 0 {name=MV0 l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1350 100 0 0 {name=l4 lab=VBP}
C {lab_wire.sym} 1460 170 0 0 {name=l5 sig_type=std_logic lab=TV}
C {lab_pin.sym} 1240 240 0 0 {name=l6 lab=RDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 780 0 1 {name=MV3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 780 0 0 {name=MV4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1320 470 0 0 {name=l7 sig_type=std_logic lab=DV}
C {lab_wire.sym} 1570 560 0 0 {name=l8 sig_type=std_logic lab=O1}
C {sg13g2_pr/cap_cpara.sym} 1620 630 0 0 {name=CW0 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1740 380 0 0 {name=RV0 w=0.5u l=38.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1740 500 0 0 {name=CV0 w=26u l=26u model=cap_cmim m=1 spiceprefix=X}
C {lab_wire.sym} 1740 440 0 0 {name=l9 sig_type=std_logic lab=CV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 780 0 0 {name=MV5 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 100 0 0 {name=MV6 l=4u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 100 0 0 {name=l10 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 240 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 240 0 1 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2350 100 0 0 {name=MP0 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2310 100 0 0 {name=l11 lab=VBP}
C {lab_wire.sym} 2420 170 0 0 {name=l12 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2200 240 0 0 {name=l13 lab=RDV}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 780 0 1 {name=MP3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 780 0 0 {name=MP4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 2280 470 0 0 {name=l14 sig_type=std_logic lab=DP}
C {lab_wire.sym} 2530 560 0 0 {name=l15 sig_type=std_logic lab=G1}
C {sg13g2_pr/cap_cpara.sym} 2580 630 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 380 0 0 {name=RP0 w=0.5u l=778.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2700 500 0 0 {name=CP0 w=18u l=18u model=cap_cmim m=1 spiceprefix=X}
C {lab_wire.sym} 2700 440 0 0 {name=l16 sig_type=std_logic lab=CP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 100 0 0 {name=MP5 l=24u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 680 0 0 {name=MP6 l=24u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 100 0 0 {name=l17 lab=VBL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 680 0 0 {name=MP7 l=24u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 540 0 0 {name=MP11 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 3160 610 0 0 {name=l18 sig_type=std_logic lab=D7}
C {lab_pin.sym} 3100 540 0 0 {name=l19 lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 230 0 1 {name=MP8 l=6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 230 0 0 {name=MP9 l=6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 370 0 1 {name=MP12 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 370 0 0 {name=MP13 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 3160 490 0 0 {name=l20 sig_type=std_logic lab=DM}
C {lab_wire.sym} 3160 310 0 1 {name=l21 sig_type=std_logic lab=D8}
C {lab_wire.sym} 3420 310 0 0 {name=l22 sig_type=std_logic lab=D9}
C {lab_pin.sym} 3280 390 0 1 {name=l23 lab=VBC}
C {sg13g2_pr/rppd.sym} 2840 830 0 0 {name=RP6 w=2.0u l=573.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2840 750 0 0 {name=l36 sig_type=std_logic lab=S6}
C {sg13g2_pr/rppd.sym} 3160 810 0 0 {name=RP7 w=2.0u l=573.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3160 750 0 0 {name=l37 sig_type=std_logic lab=S7}
C {sg13g2_pr/rppd.sym} 3160 130 0 0 {name=RP8 w=2.0u l=573.3u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3160 190 0 1 {name=l38 sig_type=std_logic lab=S8}
C {sg13g2_pr/rppd.sym} 3420 110 0 0 {name=RP9 w=2.0u l=573.3u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3420 190 0 0 {name=l39 sig_type=std_logic lab=S9}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 780 0 1 {name=MP10 l=24u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 100 0 0 {name=MP14 l=24u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 780 0 0 {name=MP15 l=24u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 100 0 0 {name=l24 lab=VBL}
C {lab_wire.sym} 3720 470 0 0 {name=l25 sig_type=std_logic lab=DR}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 240 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 240 0 1 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4130 100 0 0 {name=MN0 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4090 100 0 0 {name=l26 lab=VBP}
C {lab_wire.sym} 4200 170 0 0 {name=l27 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3980 240 0 0 {name=l28 lab=N2}
C {lab_pin.sym} 4320 240 0 1 {name=l29 lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 780 0 1 {name=MN3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4220 780 0 0 {name=MN4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 4060 470 0 0 {name=l30 sig_type=std_logic lab=DN}
C {lab_wire.sym} 4310 560 0 0 {name=l31 sig_type=std_logic lab=G2}
C {sg13g2_pr/cap_cpara.sym} 4360 630 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4480 380 0 0 {name=RN0 w=0.5u l=778.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4480 500 0 0 {name=CN0 w=26u l=26u model=cap_cmim m=1 spiceprefix=X}
C {lab_wire.sym} 4480 440 0 0 {name=l32 sig_type=std_logic lab=CN}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 100 0 0 {name=MN5 l=24u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 780 0 0 {name=MN6 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 100 0 0 {name=l33 lab=VBL}
C {sg13g2_pr/sg13_hv_nmos.sym} 4920 780 0 0 {name=MN7 l=20u w=62u ng=31 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4920 100 0 0 {name=MN8 l=24u w=186u ng=93 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 100 0 0 {name=l34 lab=VBL}
C {lab_pin.sym} 5000 440 0 1 {name=l35 lab=N}
