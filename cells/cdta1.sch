v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference and bias lines} 160 -150 0 0 0.5 0.5 {}
T {rppd resistors with one end on VDD sit in an N-well tied to VDD
and take body=VDD, so their body capacitance follows VDD.} 160 -90 0 0 0.2 0.2 {}
T {IB diode, 10 uA
tail L for corner tracking} 200 790 0 1 0.2 0.2 {}
T {unit copy 10 uA} 680 790 0 0 0.2 0.2 {}
T {pref diode, 10 uA} 480 230 0 1 0.2 0.2 {}
T {0.25 V, as the
fold sources} 730 90 0 0 0.2 0.2 {}
T {5 uA for vbpc, MB0 L} 1040 790 0 0 0.2 0.2 {}
T {fold cascode bias diode} 1040 230 0 0 0.2 0.2 {}
T {tracks fold
degeneration} 1090 90 0 0 0.2 0.2 {}
T {5 uA into vbnc} 1400 230 0 0 0.2 0.2 {}
T {half-unit
degeneration} 1450 90 0 0 0.2 0.2 {}
T {sink cascode bias diode} 1400 790 0 0 0.2 0.2 {}
T {sets sink
cascode headroom} 1450 930 0 0 0.2 0.2 {}
T {5 uA into vbnd} 1760 230 0 0 0.2 0.2 {}
T {half-unit
degeneration} 1810 90 0 0 0.2 0.2 {}
T {sink reference, 5 units
12u/12u unit, W/L 1
for headroom at slow} 1740 830 0 0 0.2 0.2 {}
T {same drop as p1 sink
3 um wide for matching} 1810 930 0 0 0.2 0.2 {}
T {12 units of 12u/12u, three
times MZ1 to cut its noise} 2140 790 0 0 0.2 0.2 {}
T {unit degeneration / 12
3 um wide for matching} 2190 930 0 0 0.2 0.2 {}
T {z source reference 12 uA
12 units, three times MZ1} 2140 230 0 0 0.2 0.2 {}
T {same drop as RZ1
3 um wide for matching} 2190 90 0 0 0.2 0.2 {}
T {4 uA from vbt,
no degeneration
for headroom} 2440 740 0 0 0.2 0.2 {}
T {z cascode diode,
narrow for MZ1
headroom} 2440 300 0 0 0.2 0.2 {}
T {tracks
RZ1 drop} 2440 140 0 0 0.2 0.2 {}
T {VDD/2 for MT3} 2890 390 0 0 0.2 0.2 {}
T {high value, gate load only} 2890 630 0 0 0.2 0.2 {}
T {p1 regulated input} 3000 -150 0 0 0.5 0.5 {}
T {p1 regulation amplifier} 3160 -70 0 0 0.3 0.3 {}
T {mirror load} 3100 230 0 1 0.2 0.2 {}
T {mirror load} 3540 230 0 0 0.2 0.2 {}
T {matches MP3} 3140 560 0 1 0.2 0.2 {}
T {tail 10 uA, 2 x MB15} 3420 790 0 0 0.2 0.2 {}
T {gm for 10 MHz loop
L 1.5u for PSRR} 3460 520 0 0 0.2 0.2 {}
T {common gate, weak inversion} 4200 590 0 0 0.2 0.2 {}
T {p1 sink, 5 units of 12u/12u
large for noise, W/L 1
for headroom at slow} 4200 790 0 0 0.2 0.2 {}
T {0.55 V degeneration
3 um wide for matching} 4250 930 0 0 0.2 0.2 {}
T {sets loop
crossover} 3580 470 0 1 0.2 0.2 {}
T {zero well below
crossover} 3740 590 0 0 0.2 0.2 {}
T {1 kOhm sense, loop gain test point} 3700 670 0 0 0.2 0.2 {}
T {n1 regulated input} 4500 -150 0 0 0.5 0.5 {}
T {n1 regulation amplifier} 4520 -70 0 0 0.3 0.3 {}
T {mirror load} 4460 230 0 1 0.2 0.2 {}
T {mirror load} 4900 230 0 0 0.2 0.2 {}
T {matches MN3} 4490 560 0 1 0.2 0.2 {}
T {tail 2.5 uA, MB15 / 2} 4780 790 0 0 0.2 0.2 {}
T {amp pair} 4820 530 0 0 0.2 0.2 {}
T {mirror diode 1 uA, W/L 4 keeps
MN2 saturated, large for noise} 5360 230 0 1 0.2 0.2 {}
T {0.5 V degeneration} 5440 90 0 1 0.2 0.2 {}
T {common gate} 5560 590 0 0 0.2 0.2 {}
T {sink 1 uA
one 12u/12u unit} 5560 790 0 0 0.2 0.2 {}
T {0.55 V degeneration} 5610 930 0 0 0.2 0.2 {}
T {sets loop
crossover} 4940 470 0 1 0.2 0.2 {}
T {zero well below
crossover} 5100 590 0 0 0.2 0.2 {}
T {loop gain test point} 5060 670 0 0 0.2 0.2 {}
T {n1 mirror into z} 5720 -70 0 0 0.3 0.3 {}
T {0.5 V degeneration} 5930 90 0 0 0.2 0.2 {}
T {copy into z} 5880 230 0 0 0.2 0.2 {}
T {cascode for R_z} 5680 370 0 1 0.2 0.2 {}
T {z node} 6100 -150 0 0 0.5 0.5 {}
T {0.5 V degeneration
3 um wide for matching} 6330 90 0 0 0.2 0.2 {}
T {z source 4 uA, p1 minus n1 bias
W/L 4, stays saturated at slow
and with 12 uA of reference} 6280 230 0 0 0.2 0.2 {}
T {cascode for R_z
wide for MZ1 headroom} 6280 370 0 0 0.2 0.2 {}
T {C_z to VSS, sets f_U} 6670 590 0 0 0.2 0.2 {}
T {loop gain test point} 6940 440 0 0 0.2 0.2 {}
T {Keep the z, zg, sp and sn labels.
The loop gain decks reach them by name.} 6600 120 0 0 0.2 0.2 {}
T {C_z is split between the rails. z follows VDD/2 through
the vzr reference of the transconductor, and a C_z to VSS
alone would turn supply ripple into current at z.} 6600 220 0 0 0.2 0.2 {}
T {C_z to VDD, same size} 6670 390 0 0 0.2 0.2 {}
T {Folded transconductor} 7300 -150 0 0 0.5 0.5 {}
T {0.25 V degeneration
3 um wide for matching} 7550 90 0 0 0.2 0.2 {}
T {fold source 75 uA
long L, MR1 fingers} 7500 230 0 0 0.2 0.2 {}
T {fold cascode 45 uA} 7500 370 0 0 0.2 0.2 {}
T {sink cascode, low Vdsat} 7500 590 0 0 0.2 0.2 {}
T {class A sink 45 uA
long L, MR5 fingers} 7500 790 0 0 0.2 0.2 {}
T {0.25 V degeneration
3 um wide for matching} 8430 90 0 1 0.2 0.2 {}
T {fold source 75 uA
long L, MR1 fingers} 8360 230 0 1 0.2 0.2 {}
T {fold cascode 45 uA} 8360 370 0 1 0.2 0.2 {}
T {sink cascode, low Vdsat} 8360 590 0 1 0.2 0.2 {}
T {class A sink 45 uA
long L, MR5 fingers} 8360 790 0 1 0.2 0.2 {}
T {pair, 30 uA each} 7790 400 0 1 0.2 0.2 {}
T {matches MT2} 8070 400 0 0 0.2 0.2 {}
T {steadies gm1} 7780 590 0 1 0.2 0.2 {}
T {steadies gm1} 8080 650 0 0 0.2 0.2 {}
T {tail 60 uA, 15 MR3 fingers} 8020 790 0 0 0.2 0.2 {}
T {Sink replica} 8760 -150 0 0 0.5 0.5 {}
T {same drop as fold source
3 um wide for matching} 9010 90 0 0 0.2 0.2 {}
T {8 of 15 fold fingers, 40 uA
long L for noise} 8960 230 0 0 0.2 0.2 {}
T {fold cascode replica, 40 uA} 8960 370 0 0 0.2 0.2 {}
T {sink cascode replica, 24 uA} 8960 590 0 0 0.2 0.2 {}
T {sink diode, 8 of 15 fingers
long L for noise} 8960 790 0 0 0.2 0.2 {}
T {tail cascode replica, keeps
MR3 drain at the tail level} 9420 590 0 0 0.2 0.2 {}
T {half-tail replica, 4 of 15
long L for noise} 9420 790 0 0 0.2 0.2 {}
N 160 680 300 680 {lab=IB}
N 300 680 300 740 {lab=IB}
N 300 740 300 770 {lab=IB}
N 300 740 360 740 {lab=IB}
N 360 740 360 800 {lab=IB}
N 340 800 360 800 {lab=IB}
N 360 800 520 800 {lab=IB}
N 520 800 540 800 {lab=IB}
N 300 830 300 1080 {lab=VSS}
N 580 0 580 70 {lab=VDD}
N 580 130 580 210 {lab=spref}
N 580 270 580 300 {lab=pref}
N 580 300 580 520 {lab=pref}
N 580 520 580 770 {lab=pref}
N 580 300 640 300 {lab=pref}
N 640 240 640 300 {lab=pref}
N 620 240 640 240 {lab=pref}
N 640 170 640 240 {lab=pref}
N 580 520 620 520 {lab=pref}
N 580 830 580 1080 {lab=VSS}
N 940 0 940 70 {lab=VDD}
N 940 130 940 210 {lab=sb6}
N 940 270 940 300 {lab=vbpc}
N 940 300 940 520 {lab=vbpc}
N 940 520 940 770 {lab=vbpc}
N 880 300 940 300 {lab=vbpc}
N 880 240 880 300 {lab=vbpc}
N 880 240 900 240 {lab=vbpc}
N 940 520 980 520 {lab=vbpc}
N 520 800 520 860 {lab=IB}
N 520 860 880 860 {lab=IB}
N 880 800 880 860 {lab=IB}
N 880 800 900 800 {lab=IB}
N 940 830 940 1080 {lab=VSS}
N 1300 0 1300 70 {lab=VDD}
N 1300 130 1300 210 {lab=sbnc}
N 1300 270 1300 520 {lab=vbnc}
N 1300 520 1300 740 {lab=vbnc}
N 1300 740 1300 770 {lab=vbnc}
N 1240 740 1300 740 {lab=vbnc}
N 1240 740 1240 800 {lab=vbnc}
N 1240 800 1260 800 {lab=vbnc}
N 1300 520 1340 520 {lab=vbnc}
N 1300 830 1300 910 {lab=sb4}
N 1300 970 1300 1080 {lab=VSS}
N 640 170 1240 170 {lab=pref}
N 1240 170 1240 240 {lab=pref}
N 1240 240 1260 240 {lab=pref}
N 1240 170 1600 170 {lab=pref}
N 1600 170 1600 240 {lab=pref}
N 1600 240 1620 240 {lab=pref}
N 1660 0 1660 70 {lab=VDD}
N 1660 130 1660 210 {lab=sb7}
N 1660 270 1660 520 {lab=vbnd}
N 1660 520 1660 740 {lab=vbnd}
N 1660 740 1660 770 {lab=vbnd}
N 1660 740 1720 740 {lab=vbnd}
N 1720 740 1720 800 {lab=vbnd}
N 1700 800 1720 800 {lab=vbnd}
N 1720 800 1980 800 {lab=vbnd}
N 1980 800 2000 800 {lab=vbnd}
N 1660 520 1700 520 {lab=vbnd}
N 1660 830 1660 910 {lab=sb8}
N 1660 970 1660 1080 {lab=VSS}
N 2040 0 2040 70 {lab=VDD}
N 2040 130 2040 210 {lab=sb10}
N 2040 270 2040 300 {lab=vbpz}
N 2040 300 2040 520 {lab=vbpz}
N 2040 520 2040 770 {lab=vbpz}
N 1980 300 2040 300 {lab=vbpz}
N 1980 240 1980 300 {lab=vbpz}
N 1980 240 2000 240 {lab=vbpz}
N 2040 520 2080 520 {lab=vbpz}
N 2040 830 2040 910 {lab=sb9}
N 2040 970 2040 1080 {lab=VSS}
N 2400 0 2400 70 {lab=VDD}
N 2400 130 2400 210 {lab=sb14}
N 2400 270 2400 300 {lab=vbpk}
N 2400 300 2400 520 {lab=vbpk}
N 2400 520 2400 770 {lab=vbpk}
N 2340 300 2400 300 {lab=vbpk}
N 2340 240 2340 300 {lab=vbpk}
N 2340 240 2360 240 {lab=vbpk}
N 2400 520 2440 520 {lab=vbpk}
N 2340 800 2360 800 {lab=vbt}
N 2400 830 2400 1080 {lab=VSS}
N 2740 0 2740 370 {lab=VDD}
N 2740 430 2740 520 {lab=vzr}
N 2740 520 2740 610 {lab=vzr}
N 2700 520 2740 520 {lab=vzr}
N 2740 670 2740 1080 {lab=VSS}
N 3200 0 3200 210 {lab=VDD}
N 3440 0 3440 210 {lab=VDD}
N 3200 270 3200 300 {lab=dp}
N 3200 300 3200 570 {lab=dp}
N 3200 300 3260 300 {lab=dp}
N 3260 240 3260 300 {lab=dp}
N 3240 240 3260 240 {lab=dp}
N 3260 240 3400 240 {lab=dp}
N 3200 630 3200 660 {lab=tp}
N 3200 660 3320 660 {lab=tp}
N 3320 660 3440 660 {lab=tp}
N 3440 630 3440 660 {lab=tp}
N 3320 660 3320 770 {lab=tp}
N 3320 830 3320 1080 {lab=VSS}
N 3260 800 3280 800 {lab=vbt}
N 3440 270 3440 420 {lab=gp}
N 3440 420 3440 570 {lab=gp}
N 3060 600 3160 600 {lab=VREF}
N 4100 500 4100 570 {lab=z}
N 4100 630 4100 700 {lab=P}
N 4100 700 4100 770 {lab=P}
N 4100 830 4100 910 {lab=sp1}
N 4100 970 4100 1080 {lab=VSS}
N 4040 800 4060 800 {lab=vbnd}
N 4100 700 4240 700 {lab=P}
N 3440 420 3600 420 {lab=gp}
N 3600 420 3860 420 {lab=gp}
N 3860 420 4040 420 {lab=gp}
N 4040 420 4040 600 {lab=gp}
N 4040 600 4060 600 {lab=gp}
N 3600 420 3600 460 {lab=gp}
N 3600 520 3600 560 {lab=cp}
N 3600 620 3600 640 {lab=VSS}
N 3480 600 3500 600 {lab=sp}
N 3500 600 3500 700 {lab=sp}
N 3500 700 3770 700 {lab=sp}
N 3830 700 4100 700 {lab=P}
N 4560 0 4560 210 {lab=VDD}
N 4800 0 4800 210 {lab=VDD}
N 4560 270 4560 300 {lab=dn}
N 4560 300 4560 570 {lab=dn}
N 4560 300 4620 300 {lab=dn}
N 4620 240 4620 300 {lab=dn}
N 4600 240 4620 240 {lab=dn}
N 4620 240 4760 240 {lab=dn}
N 4560 630 4560 660 {lab=tn}
N 4560 660 4680 660 {lab=tn}
N 4680 660 4800 660 {lab=tn}
N 4800 630 4800 660 {lab=tn}
N 4680 660 4680 770 {lab=tn}
N 4680 830 4680 1080 {lab=VSS}
N 4620 800 4640 800 {lab=vbt}
N 4800 270 4800 420 {lab=gn}
N 4800 420 4800 570 {lab=gn}
N 4500 600 4520 600 {lab=VREF}
N 5460 0 5460 70 {lab=VDD}
N 5460 130 5460 210 {lab=snd}
N 5460 270 5460 300 {lab=nd}
N 5460 300 5460 570 {lab=nd}
N 5460 300 5520 300 {lab=nd}
N 5520 240 5520 300 {lab=nd}
N 5460 630 5460 700 {lab=N}
N 5460 700 5460 770 {lab=N}
N 5460 830 5460 910 {lab=sn1}
N 5460 970 5460 1080 {lab=VSS}
N 5400 800 5420 800 {lab=vbnd}
N 4800 420 4960 420 {lab=gn}
N 4960 420 5220 420 {lab=gn}
N 5220 420 5400 420 {lab=gn}
N 5400 420 5400 600 {lab=gn}
N 5400 600 5420 600 {lab=gn}
N 4960 420 4960 460 {lab=gn}
N 4960 520 4960 560 {lab=cn}
N 4960 620 4960 640 {lab=VSS}
N 4840 600 4860 600 {lab=sn}
N 4860 600 4860 700 {lab=sn}
N 4860 700 5130 700 {lab=sn}
N 5190 700 5460 700 {lab=N}
N 5460 700 5680 700 {lab=N}
N 5680 700 5860 700 {lab=N}
N 5780 0 5780 70 {lab=VDD}
N 5780 130 5780 210 {lab=snz}
N 5500 240 5520 240 {lab=nd}
N 5520 240 5740 240 {lab=nd}
N 5780 270 5780 350 {lab=cnz}
N 6180 0 6180 70 {lab=VDD}
N 6180 130 6180 210 {lab=szt}
N 6180 270 6180 350 {lab=czt}
N 6120 240 6140 240 {lab=vbpz}
N 5820 380 5980 380 {lab=vbpk}
N 5980 380 6140 380 {lab=vbpk}
N 5980 380 5980 430 {lab=vbpk}
N 5780 410 5780 480 {lab=z}
N 5780 480 6180 480 {lab=z}
N 6180 480 6520 480 {lab=z}
N 6520 480 6820 480 {lab=z}
N 6820 480 6970 480 {lab=z}
N 6180 410 6180 480 {lab=z}
N 6520 480 6520 570 {lab=z}
N 6520 630 6520 1080 {lab=VSS}
N 6520 0 6520 370 {lab=VDD}
N 6520 430 6520 480 {lab=z}
N 7030 480 7090 480 {lab=zg}
N 7400 0 7400 70 {lab=VDD}
N 7400 130 7400 210 {lab=sfa}
N 7400 270 7400 310 {lab=fa}
N 7400 310 7400 350 {lab=fa}
N 7400 410 7400 470 {lab=X1A}
N 7400 470 7400 570 {lab=X1A}
N 7400 630 7400 770 {lab=ca}
N 7400 830 7400 1080 {lab=VSS}
N 8460 0 8460 70 {lab=VDD}
N 8460 130 8460 210 {lab=sfb}
N 8460 270 8460 310 {lab=fb}
N 8460 310 8460 350 {lab=fb}
N 8460 410 8460 470 {lab=X1B}
N 8460 470 8460 570 {lab=X1B}
N 8460 630 8460 770 {lab=cb}
N 8460 830 8460 1080 {lab=VSS}
N 7300 470 7400 470 {lab=X1A}
N 8460 470 8560 470 {lab=X1B}
N 7340 240 7360 240 {lab=pref}
N 7340 380 7360 380 {lab=vbpc}
N 7340 600 7360 600 {lab=vbnc}
N 7340 800 7360 800 {lab=vbns}
N 7800 310 7800 450 {lab=fa}
N 7400 310 7800 310 {lab=fa}
N 8060 310 8060 450 {lab=fb}
N 8060 310 8460 310 {lab=fb}
N 7800 510 7800 570 {lab=sa}
N 8060 510 8060 570 {lab=sb}
N 7800 630 7800 690 {lab=tail}
N 7800 690 7930 690 {lab=tail}
N 7930 690 8060 690 {lab=tail}
N 8060 630 8060 690 {lab=tail}
N 7930 690 7930 770 {lab=tail}
N 7930 830 7930 1080 {lab=VSS}
N 7740 480 7760 480 {lab=zg}
N 8100 480 8120 480 {lab=vzr}
N 7870 800 7890 800 {lab=IB}
N 8860 0 8860 70 {lab=VDD}
N 8860 130 8860 210 {lab=sr1}
N 8860 270 8860 350 {lab=rc}
N 8860 410 8860 530 {lab=vbns}
N 8860 530 8860 570 {lab=vbns}
N 8860 630 8860 770 {lab=rs}
N 8860 830 8860 1080 {lab=VSS}
N 8700 530 8860 530 {lab=vbns}
N 8700 530 8700 800 {lab=vbns}
N 8500 800 8700 800 {lab=vbns}
N 8700 800 8820 800 {lab=vbns}
N 8860 530 9300 530 {lab=vbns}
N 9300 530 9300 570 {lab=vbns}
N 9300 630 9300 770 {lab=rt}
N 9340 600 9360 600 {lab=vbnc}
N 9300 830 9300 1080 {lab=VSS}
N 9340 800 9360 800 {lab=IB}
N 8500 240 8660 240 {lab=pref}
N 8660 240 8820 240 {lab=pref}
N 8660 200 8660 240 {lab=pref}
N 8500 380 8660 380 {lab=vbpc}
N 8660 380 8820 380 {lab=vbpc}
N 8660 340 8660 380 {lab=vbpc}
N 8500 600 8520 600 {lab=vbnc}
N 8800 600 8820 600 {lab=vbnc}
N 100 0 580 0 {lab=VDD}
N 580 0 940 0 {lab=VDD}
N 940 0 1300 0 {lab=VDD}
N 1300 0 1660 0 {lab=VDD}
N 1660 0 2040 0 {lab=VDD}
N 2040 0 2400 0 {lab=VDD}
N 2400 0 2660 0 {lab=VDD}
N 2660 0 2740 0 {lab=VDD}
N 2740 0 3200 0 {lab=VDD}
N 3200 0 3440 0 {lab=VDD}
N 3440 0 4560 0 {lab=VDD}
N 4560 0 4800 0 {lab=VDD}
N 4800 0 5460 0 {lab=VDD}
N 5460 0 5780 0 {lab=VDD}
N 5780 0 6180 0 {lab=VDD}
N 6180 0 6520 0 {lab=VDD}
N 6520 0 7400 0 {lab=VDD}
N 7400 0 8460 0 {lab=VDD}
N 8460 0 8860 0 {lab=VDD}
N 100 1080 300 1080 {lab=VSS}
N 300 1080 580 1080 {lab=VSS}
N 580 1080 940 1080 {lab=VSS}
N 940 1080 1300 1080 {lab=VSS}
N 1300 1080 1660 1080 {lab=VSS}
N 1660 1080 2040 1080 {lab=VSS}
N 2040 1080 2400 1080 {lab=VSS}
N 2400 1080 2660 1080 {lab=VSS}
N 2660 1080 2740 1080 {lab=VSS}
N 2740 1080 3320 1080 {lab=VSS}
N 3320 1080 4100 1080 {lab=VSS}
N 4100 1080 4680 1080 {lab=VSS}
N 4680 1080 5460 1080 {lab=VSS}
N 5460 1080 5680 1080 {lab=VSS}
N 5680 1080 6520 1080 {lab=VSS}
N 6520 1080 6820 1080 {lab=VSS}
N 6820 1080 7400 1080 {lab=VSS}
N 7400 1080 7930 1080 {lab=VSS}
N 7930 1080 8460 1080 {lab=VSS}
N 8460 1080 8860 1080 {lab=VSS}
N 8860 1080 9300 1080 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 800 0 1 {name=MB0 l=12u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 800 0 0 {name=MB1 l=12u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 240 0 1 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 100 0 0 {name=RB2 w=5e-07 l=48.38u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 800 0 0 {name=MB5 l=12u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 240 0 0 {name=MB6 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 940 100 0 0 {name=RB6 w=5e-07 l=291.65u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 240 0 0 {name=MB3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RB3 w=5e-07 l=97.04u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 800 0 0 {name=MB4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 940 0 0 {name=RB4 w=5e-07 l=170u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 240 0 0 {name=MB7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1660 100 0 0 {name=RB7 w=5e-07 l=97.04u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 1 {name=MB8 l=12u w=60u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1660 940 0 0 {name=RB8 w=3e-06 l=1259.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 800 0 0 {name=MB9 l=12u w=144u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2040 940 0 0 {name=RB9 w=3e-06 l=524.49u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 240 0 0 {name=MB10 l=12u w=144u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2040 100 0 0 {name=RB10 w=3e-06 l=476.78u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 800 0 0 {name=MB13 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 240 0 0 {name=MB14 l=4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=RB14 w=5e-07 l=243u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2740 400 0 0 {name=RB11 w=5e-07 l=169.01u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2740 640 0 0 {name=RB12 w=5e-07 l=169.01u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 240 0 1 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 240 0 0 {name=MP6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 600 0 0 {name=MP4 l=1.5u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 600 0 1 {name=MP3 l=1.5u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 800 0 0 {name=MP7 l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 600 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 800 0 0 {name=MP1 l=12u w=60u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4100 940 0 0 {name=RP1 w=3e-06 l=1259.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3600 490 0 0 {name=RP2 w=5e-07 l=291.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3600 590 0 0 {name=CP1 w=3.16e-05 l=3.16e-05 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3800 700 1 0 {name=RP3 w=5e-07 l=1.67u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4580 240 0 1 {name=MN5 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4780 240 0 0 {name=MN6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4540 600 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4820 600 0 1 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4660 800 0 0 {name=MN7 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5460 100 0 0 {name=RN3 w=5e-07 l=972.8u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5480 240 0 1 {name=MN8 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5440 600 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5440 800 0 0 {name=MN1 l=12u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5460 940 0 0 {name=RN1 w=5e-07 l=1070.11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4960 490 0 0 {name=RN2 w=5e-07 l=58.11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4960 590 0 0 {name=CN1 w=3.16e-05 l=3.16e-05 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5160 700 1 0 {name=RN5 w=5e-07 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 5780 100 0 0 {name=RN4 w=5e-07 l=972.8u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5760 240 0 0 {name=MN9 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 380 0 1 {name=MN10 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6180 100 0 0 {name=RZ1 w=3e-06 l=1430.86u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 6160 240 0 0 {name=MZ1 l=12u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6160 380 0 0 {name=MZ2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6520 600 0 0 {name=CZ1 w=11.67e-06 l=11.67e-06 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6520 400 2 1 {name=CZ2 w=11.67e-06 l=11.67e-06 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7000 480 3 1 {name=RT5 w=5e-07 l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7400 100 0 0 {name=RT3 w=3e-06 l=37.91u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 7380 240 0 0 {name=MT4 l=4u w=120u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 7380 380 0 0 {name=MT6 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7380 600 0 0 {name=MT8 l=1u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7380 800 0 0 {name=MT10 l=12u w=144u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8460 100 0 0 {name=RT4 w=3e-06 l=37.91u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 8480 240 0 1 {name=MT5 l=4u w=120u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 8480 380 0 1 {name=MT7 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8480 600 0 1 {name=MT9 l=1u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8480 800 0 1 {name=MT11 l=12u w=144u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7780 480 0 0 {name=MT2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8080 480 0 1 {name=MT3 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7800 600 0 0 {name=RT1 w=5e-07 l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 8060 600 0 0 {name=RT2 w=5e-07 l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 7910 800 0 0 {name=MT1 l=12u w=144u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8860 100 0 0 {name=RR1 w=3e-06 l=71.3u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 8840 240 0 0 {name=MR1 l=4u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 8840 380 0 0 {name=MR2 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8840 600 0 0 {name=MR4 l=1u w=9.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8840 800 0 0 {name=MR5 l=12u w=76.8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 9320 600 0 1 {name=MR6 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 9320 800 0 1 {name=MR3 l=12u w=38.4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} 4240 700 0 1 {name=p1 lab=P}
C {ipin.sym} 5860 700 0 1 {name=p2 lab=N}
C {opin.sym} 7300 470 0 1 {name=p3 lab=X1A}
C {opin.sym} 8560 470 0 0 {name=p4 lab=X1B}
C {ipin.sym} 3060 600 0 0 {name=p5 lab=VREF}
C {ipin.sym} 160 680 0 0 {name=p6 lab=IB}
C {iopin.sym} 100 0 0 1 {name=p7 lab=VDD}
C {iopin.sym} 100 1080 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 300 800 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 580 800 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 580 240 0 0 {name=l3 lab=VDD}
C {lab_wire.sym} 580 180 0 0 {name=l4 lab=spref}
C {lab_pin.sym} 620 520 0 1 {name=l5 lab=pref}
C {lab_pin.sym} 940 800 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 940 240 0 1 {name=l7 lab=VDD}
C {lab_wire.sym} 940 190 0 0 {name=l8 lab=sb6}
C {lab_pin.sym} 980 520 0 1 {name=l9 lab=vbpc}
C {lab_pin.sym} 1300 240 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1300 800 0 1 {name=l11 lab=VSS}
C {lab_wire.sym} 1300 200 0 0 {name=l12 lab=sbnc}
C {lab_pin.sym} 1340 520 0 1 {name=l13 lab=vbnc}
C {lab_wire.sym} 1300 880 0 0 {name=l14 lab=sb4}
C {lab_pin.sym} 1660 240 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1660 800 0 0 {name=l16 lab=VSS}
C {lab_wire.sym} 1660 200 0 0 {name=l17 lab=sb7}
C {lab_pin.sym} 1700 520 0 1 {name=l18 lab=vbnd}
C {lab_wire.sym} 1660 880 0 0 {name=l19 lab=sb8}
C {lab_pin.sym} 2040 800 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 2040 240 0 1 {name=l21 lab=VDD}
C {lab_wire.sym} 2040 200 0 0 {name=l22 lab=sb10}
C {lab_pin.sym} 2080 520 0 1 {name=l23 lab=vbpz}
C {lab_wire.sym} 2040 900 0 0 {name=l24 lab=sb9}
C {lab_pin.sym} 2400 800 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 2400 240 0 1 {name=l26 lab=VDD}
C {lab_wire.sym} 2400 200 0 0 {name=l27 lab=sb14}
C {lab_pin.sym} 2440 520 0 1 {name=l28 lab=vbpk}
C {lab_pin.sym} 2700 520 0 0 {name=l30 lab=vzr}
C {lab_pin.sym} 3200 240 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 3440 240 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 3200 600 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 3440 600 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 3320 800 0 1 {name=l35 lab=VSS}
C {lab_wire.sym} 3200 460 0 0 {name=l36 lab=dp}
C {lab_wire.sym} 3280 660 0 0 {name=l37 lab=tp}
C {lab_pin.sym} 3260 800 0 0 {name=l38 lab=vbt}
C {lab_pin.sym} 4100 600 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 4100 800 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 4100 500 0 1 {name=l41 lab=z}
C {lab_wire.sym} 4100 880 0 0 {name=l42 lab=sp1}
C {lab_pin.sym} 4040 800 0 0 {name=l43 lab=vbnd}
C {lab_wire.sym} 3560 420 0 0 {name=l44 lab=gp}
C {lab_wire.sym} 3600 540 0 0 {name=l45 lab=cp}
C {lab_pin.sym} 3600 640 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 3860 550 0 0 {name=l47 lab=VSS}
C {lab_wire.sym} 3580 700 0 0 {name=l48 lab=sp}
C {lab_pin.sym} 4560 240 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 4800 240 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 4560 600 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 4800 600 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 4680 800 0 1 {name=l53 lab=VSS}
C {lab_wire.sym} 4560 460 0 0 {name=l54 lab=dn}
C {lab_wire.sym} 4640 660 0 0 {name=l55 lab=tn}
C {lab_pin.sym} 4620 800 0 0 {name=l56 lab=vbt}
C {lab_pin.sym} 4500 600 0 0 {name=l57 lab=VREF}
C {lab_pin.sym} 5460 240 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 5460 600 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 5460 800 0 1 {name=l60 lab=VSS}
C {lab_wire.sym} 5460 180 0 0 {name=l61 lab=snd}
C {lab_wire.sym} 5460 460 0 0 {name=l62 lab=nd}
C {lab_wire.sym} 5460 880 0 0 {name=l63 lab=sn1}
C {lab_pin.sym} 5400 800 0 0 {name=l64 lab=vbnd}
C {lab_wire.sym} 4920 420 0 0 {name=l65 lab=gn}
C {lab_wire.sym} 4960 540 0 0 {name=l66 lab=cn}
C {lab_pin.sym} 4960 640 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 5220 550 0 0 {name=l68 lab=VSS}
C {lab_wire.sym} 4940 700 0 0 {name=l69 lab=sn}
C {lab_pin.sym} 5780 240 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 5780 380 0 0 {name=l71 lab=VDD}
C {lab_wire.sym} 5780 180 0 0 {name=l72 lab=snz}
C {lab_wire.sym} 5780 320 0 0 {name=l73 lab=cnz}
C {lab_pin.sym} 6180 240 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 6180 380 0 1 {name=l75 lab=VDD}
C {lab_wire.sym} 6180 180 0 0 {name=l76 lab=szt}
C {lab_wire.sym} 6180 320 0 0 {name=l77 lab=czt}
C {lab_pin.sym} 6120 240 0 0 {name=l78 lab=vbpz}
C {lab_pin.sym} 5980 430 0 1 {name=l79 lab=vbpk}
C {lab_wire.sym} 6340 480 0 0 {name=l80 lab=z}
C {lab_pin.sym} 7090 480 0 1 {name=l81 lab=zg}
C {lab_pin.sym} 7400 240 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 7400 380 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 7400 600 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 7400 800 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 8460 240 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 8460 380 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 8460 600 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 8460 800 0 0 {name=l89 lab=VSS}
C {lab_wire.sym} 7400 180 0 0 {name=l90 lab=sfa}
C {lab_wire.sym} 7400 720 0 0 {name=l91 lab=ca}
C {lab_wire.sym} 8460 180 0 1 {name=l92 lab=sfb}
C {lab_wire.sym} 8460 720 0 1 {name=l93 lab=cb}
C {lab_pin.sym} 7340 240 0 0 {name=l94 lab=pref}
C {lab_pin.sym} 7340 380 0 0 {name=l95 lab=vbpc}
C {lab_pin.sym} 7340 600 0 0 {name=l96 lab=vbnc}
C {lab_pin.sym} 7340 800 0 0 {name=l97 lab=vbns}
C {lab_pin.sym} 7800 480 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 8060 480 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 7930 800 0 1 {name=l100 lab=VSS}
C {lab_wire.sym} 7620 310 0 0 {name=l101 lab=fa}
C {lab_wire.sym} 8300 310 0 0 {name=l102 lab=fb}
C {lab_wire.sym} 7800 550 0 0 {name=l103 lab=sa}
C {lab_wire.sym} 8060 550 0 1 {name=l104 lab=sb}
C {lab_wire.sym} 7890 690 0 0 {name=l105 lab=tail}
C {lab_pin.sym} 7740 480 0 0 {name=l106 lab=zg}
C {lab_pin.sym} 8120 480 0 1 {name=l107 lab=vzr}
C {lab_pin.sym} 7870 800 0 0 {name=l108 lab=IB}
C {lab_pin.sym} 8860 240 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 8860 380 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 8860 600 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 8860 800 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 9300 800 0 0 {name=l113 lab=VSS}
C {lab_wire.sym} 8860 180 0 0 {name=l114 lab=sr1}
C {lab_wire.sym} 8860 320 0 0 {name=l115 lab=rc}
C {lab_wire.sym} 8860 720 0 0 {name=l116 lab=rs}
C {lab_wire.sym} 8700 660 0 0 {name=l117 lab=vbns}
C {lab_pin.sym} 9360 800 0 1 {name=l118 lab=IB}
C {lab_pin.sym} 8660 200 0 1 {name=l119 lab=pref}
C {lab_pin.sym} 8660 340 0 1 {name=l120 lab=vbpc}
C {lab_pin.sym} 8520 600 0 1 {name=l121 lab=vbnc}
C {lab_pin.sym} 8800 600 0 0 {name=l122 lab=vbnc}
C {lab_pin.sym} 9300 600 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 9360 600 0 1 {name=l124 lab=vbnc}
C {lab_wire.sym} 9300 700 0 0 {name=l125 lab=rt}
N 2660 0 2660 70 {lab=VDD}
N 2660 130 2660 210 {lab=sb16}
N 2660 270 2660 700 {lab=vbt}
N 2660 700 2660 770 {lab=vbt}
N 2600 700 2660 700 {lab=vbt}
N 2600 700 2600 800 {lab=vbt}
N 2600 800 2620 800 {lab=vbt}
N 2660 830 2660 1080 {lab=VSS}
C {sg13g2_pr/rppd.sym} 2660 100 0 0 {name=RB16 w=5e-07 l=97.04u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 240 0 0 {name=MB16 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 800 0 0 {name=MB15 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 240 0 0 {name=l200 lab=pref}
C {lab_pin.sym} 2660 240 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 2660 800 0 1 {name=l202 lab=VSS}
C {lab_wire.sym} 2660 500 0 0 {name=l203 lab=vbt}
C {lab_wire.sym} 2660 180 0 0 {name=l204 lab=sb16}
T {5 uA copy of MB3} 2680 300 0 0 0.2 0.2 {}
T {tail diode, W/L 20 at 5 uA
keeps the tails' Vdsat near 0.1 V cold} 2680 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 800 0 0 {name=l205 lab=vbt}
