v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias, off with EN} 40 -120 0 0 0.4 0.4 {}
T {References} 560 -120 0 0 0.4 0.4 {}
T {Input switches and sampling capacitor} 960 -160 0 0 0.4 0.4 {}
T {Preamplifier} 1580 -120 0 0 0.4 0.4 {}
T {Isolation stage} 1900 -120 0 0 0.4 0.4 {}
T {Latch} 2200 -120 0 0 0.4 0.4 {}
T {Decision hold} 2740 -120 0 0 0.4 0.4 {}
T {Switch and clock control} 40 720 0 0 0.4 0.4 {}
T {opens the IB line,
so no current with EN low} 250 200 0 0 0.2 0.2 {}
T {10 uA diode
long L to match the copies} 80 580 0 0 0.2 0.2 {}
T {50 fF, keeps clock
kickback off NB} 460 460 0 0 0.2 0.2 {}
T {2.5 uA, same density as
the load, so PO = VREF balances} 520 200 0 0 0.2 0.2 {}
T {0.2 pF, needed for
stability and noise} 710 340 0 0 0.2 0.2 {}
T {own reference for the isolation
stage, keeps its kickback off VREF} 760 200 0 0 0.2 0.2 {}
T {small TGs, under 2 fF off} 1040 20 0 0 0.2 0.2 {}
T {1 pF, 25.8 x 25.8 um} 1320 450 0 0 0.2 0.2 {}
T {minimum TG, injection
cancels to 0.5 mV} 1360 150 0 0 0.2 0.2 {}
T {W/L 8, weak inversion
gain near 80} 1590 330 0 0 0.2 0.2 {}
T {10 uA tail} 1700 560 0 0 0.2 0.2 {}
T {long L loads, 2 um} 1650 20 0 0 0.2 0.2 {}
T {diode loads, gain 4
and low impedance for kickback} 1980 200 0 0 0.2 0.2 {}
T {2.5 uA} 2050 560 0 0 0.2 0.2 {}
T {StrongARM, no static current} 2260 620 0 0 0.2 0.2 {}
T {NAND latch holds DEC
until the next strobe} 2760 620 0 0 0.2 0.2 {}
T {DEC low with EN low} 3200 520 0 0 0.2 0.2 {}
T {weak 10 um PMOS holds SD high
about 20 ns after SAMPLE falls} 1200 1340 0 0 0.2 0.2 {}
T {strong driver for the latch clock} 520 1340 0 0 0.2 0.2 {}
N 40 0 620 0 {lab=VDD}
N 620 0 820 0 {lab=VDD}
N 820 0 1620 0 {lab=VDD}
N 1620 0 1760 0 {lab=VDD}
N 1760 0 1960 0 {lab=VDD}
N 1960 0 2100 0 {lab=VDD}
N 2100 0 2220 0 {lab=VDD}
N 2220 0 2320 0 {lab=VDD}
N 2320 0 2500 0 {lab=VDD}
N 2500 0 2620 0 {lab=VDD}
N 2620 0 2780 0 {lab=VDD}
N 2780 0 2880 0 {lab=VDD}
N 2880 0 2980 0 {lab=VDD}
N 2980 0 3080 0 {lab=VDD}
N 3080 0 3220 0 {lab=VDD}
N 3220 0 3460 0 {lab=VDD}
N 40 600 220 600 {lab=VSS}
N 220 600 340 600 {lab=VSS}
N 340 600 440 600 {lab=VSS}
N 440 600 620 600 {lab=VSS}
N 620 600 700 600 {lab=VSS}
N 700 600 820 600 {lab=VSS}
N 820 600 1690 600 {lab=VSS}
N 1690 600 2030 600 {lab=VSS}
N 2030 600 2410 600 {lab=VSS}
N 2410 600 2780 600 {lab=VSS}
N 2780 600 2980 600 {lab=VSS}
N 2980 600 3220 600 {lab=VSS}
N 3220 600 3360 600 {lab=VSS}
N 3360 600 3460 600 {lab=VSS}
N 40 160 220 160 {lab=IB}
N 220 160 220 210 {lab=IB}
N 140 240 180 240 {lab=EN}
N 220 240 240 240 {lab=VSS}
N 220 270 220 420 {lab=NB}
N 220 420 220 490 {lab=NB}
N 180 520 180 420 {lab=NB}
N 180 420 220 420 {lab=NB}
N 220 520 240 520 {lab=VSS}
N 220 550 220 600 {lab=VSS}
N 220 420 340 420 {lab=NB}
N 340 420 440 420 {lab=NB}
N 440 420 500 420 {lab=NB}
N 340 420 340 490 {lab=NB}
N 280 520 300 520 {lab=ENB}
N 340 520 360 520 {lab=VSS}
N 340 550 340 600 {lab=VSS}
N 440 420 440 450 {lab=NB}
N 440 510 440 600 {lab=VSS}
N 620 0 620 70 {lab=VDD}
N 620 100 640 100 {lab=VDD}
N 580 100 580 160 {lab=VREF}
N 580 160 620 160 {lab=VREF}
N 620 130 620 160 {lab=VREF}
N 620 160 620 300 {lab=VREF}
N 620 300 620 490 {lab=VREF}
N 620 300 700 300 {lab=VREF}
N 560 520 580 520 {lab=NB}
N 620 520 640 520 {lab=VSS}
N 620 550 620 600 {lab=VSS}
N 700 360 700 600 {lab=VSS}
N 820 0 820 70 {lab=VDD}
N 820 100 840 100 {lab=VDD}
N 780 100 780 160 {lab=VRJ}
N 780 160 820 160 {lab=VRJ}
N 820 130 820 160 {lab=VRJ}
N 820 160 820 490 {lab=VRJ}
N 760 520 780 520 {lab=NB}
N 820 520 840 520 {lab=VSS}
N 820 550 820 600 {lab=VSS}
N 980 80 1080 80 {lab=OUT}
N 1080 80 1220 80 {lab=OUT}
N 1080 80 1080 110 {lab=OUT}
N 1220 80 1220 110 {lab=OUT}
N 1020 140 1040 140 {lab=SO}
N 1080 140 1100 140 {lab=VSS}
N 1160 140 1180 140 {lab=SOB}
N 1220 140 1240 140 {lab=VDD}
N 1080 170 1080 200 {lab=P}
N 1080 200 1220 200 {lab=P}
N 1220 170 1220 200 {lab=P}
N 1220 200 1300 200 {lab=P}
N 980 270 1080 270 {lab=INA}
N 1080 270 1220 270 {lab=INA}
N 1080 270 1080 300 {lab=INA}
N 1220 270 1220 300 {lab=INA}
N 1020 330 1040 330 {lab=SI}
N 1080 330 1100 330 {lab=VSS}
N 1160 330 1180 330 {lab=SIB}
N 1220 330 1240 330 {lab=VDD}
N 1080 360 1080 390 {lab=P}
N 1080 390 1220 390 {lab=P}
N 1220 360 1220 390 {lab=P}
N 1220 390 1300 390 {lab=P}
N 1300 200 1300 390 {lab=P}
N 1300 390 1300 420 {lab=P}
N 1300 480 1300 500 {lab=VG}
N 1300 500 1540 500 {lab=VG}
N 1340 250 1360 250 {lab=AZ}
N 1400 250 1420 250 {lab=VSS}
N 1460 250 1480 250 {lab=AZB}
N 1520 250 1540 250 {lab=VDD}
N 1400 220 1400 190 {lab=PO}
N 1400 190 1520 190 {lab=PO}
N 1520 190 1520 220 {lab=PO}
N 1520 190 1620 190 {lab=PO}
N 1400 280 1400 310 {lab=VG}
N 1400 310 1520 310 {lab=VG}
N 1520 280 1520 310 {lab=VG}
N 1520 310 1540 310 {lab=VG}
N 1540 310 1540 400 {lab=VG}
N 1540 400 1580 400 {lab=VG}
N 1540 400 1540 500 {lab=VG}
N 1620 0 1620 70 {lab=VDD}
N 1620 100 1640 100 {lab=VDD}
N 1760 0 1760 70 {lab=VDD}
N 1760 100 1780 100 {lab=VDD}
N 1580 100 1580 160 {lab=PM}
N 1580 160 1720 160 {lab=PM}
N 1720 100 1720 160 {lab=PM}
N 1720 160 1760 160 {lab=PM}
N 1760 130 1760 160 {lab=PM}
N 1760 160 1760 370 {lab=PM}
N 1620 130 1620 190 {lab=PO}
N 1620 190 1620 250 {lab=PO}
N 1620 250 1620 370 {lab=PO}
N 1620 400 1640 400 {lab=VSS}
N 1700 400 1720 400 {lab=VREF}
N 1760 400 1780 400 {lab=VSS}
N 1620 430 1620 460 {lab=TAIL}
N 1620 460 1690 460 {lab=TAIL}
N 1690 460 1760 460 {lab=TAIL}
N 1760 430 1760 460 {lab=TAIL}
N 1690 460 1690 490 {lab=TAIL}
N 1630 520 1650 520 {lab=NB}
N 1690 520 1710 520 {lab=VSS}
N 1690 550 1690 600 {lab=VSS}
N 1620 250 1900 250 {lab=PO}
N 1900 250 1900 400 {lab=PO}
N 1900 400 1920 400 {lab=PO}
N 1960 0 1960 70 {lab=VDD}
N 1960 100 1980 100 {lab=VDD}
N 1920 100 1920 160 {lab=KA}
N 1920 160 1960 160 {lab=KA}
N 1960 130 1960 160 {lab=KA}
N 1960 160 1960 300 {lab=KA}
N 1960 300 1960 370 {lab=KA}
N 2100 0 2100 70 {lab=VDD}
N 2100 100 2120 100 {lab=VDD}
N 2060 100 2060 160 {lab=KB}
N 2060 160 2100 160 {lab=KB}
N 2100 130 2100 160 {lab=KB}
N 2100 160 2100 330 {lab=KB}
N 2100 330 2100 370 {lab=KB}
N 1960 400 1980 400 {lab=VSS}
N 2040 400 2060 400 {lab=VRJ}
N 2100 400 2120 400 {lab=VSS}
N 1960 430 1960 460 {lab=TJ}
N 1960 460 2030 460 {lab=TJ}
N 2030 460 2100 460 {lab=TJ}
N 2100 430 2100 460 {lab=TJ}
N 2030 460 2030 490 {lab=TJ}
N 1970 520 1990 520 {lab=NB}
N 2030 520 2050 520 {lab=VSS}
N 2030 550 2030 600 {lab=VSS}
N 1960 300 2140 300 {lab=KA}
N 2140 300 2140 500 {lab=KA}
N 2140 500 2440 500 {lab=KA}
N 2440 500 2440 420 {lab=KA}
N 2440 420 2460 420 {lab=KA}
N 2100 330 2160 330 {lab=KB}
N 2160 330 2160 420 {lab=KB}
N 2160 420 2280 420 {lab=KB}
N 2220 0 2220 110 {lab=VDD}
N 2320 0 2320 110 {lab=VDD}
N 2500 0 2500 110 {lab=VDD}
N 2620 0 2620 110 {lab=VDD}
N 2160 140 2180 140 {lab=CLK}
N 2220 140 2240 140 {lab=VDD}
N 2320 140 2340 140 {lab=VDD}
N 2500 140 2520 140 {lab=VDD}
N 2560 140 2580 140 {lab=CLK}
N 2620 140 2640 140 {lab=VDD}
N 2320 170 2320 190 {lab=LA}
N 2320 190 2320 210 {lab=LA}
N 2320 210 2320 270 {lab=LA}
N 2220 170 2220 190 {lab=LA}
N 2220 190 2320 190 {lab=LA}
N 2320 210 2460 210 {lab=LA}
N 2500 170 2500 190 {lab=LB}
N 2500 190 2500 230 {lab=LB}
N 2500 230 2500 270 {lab=LB}
N 2620 170 2620 190 {lab=LB}
N 2620 190 2500 190 {lab=LB}
N 2500 230 2280 230 {lab=LB}
N 2280 140 2280 230 {lab=LB}
N 2280 230 2280 300 {lab=LB}
N 2460 140 2460 210 {lab=LA}
N 2460 210 2460 300 {lab=LA}
N 2320 300 2340 300 {lab=VSS}
N 2500 300 2520 300 {lab=VSS}
N 2320 330 2320 360 {lab=XA}
N 2320 360 2320 390 {lab=XA}
N 2220 360 2320 360 {lab=XA}
N 2500 330 2500 360 {lab=XB}
N 2500 360 2500 390 {lab=XB}
N 2620 360 2500 360 {lab=XB}
N 2220 330 2240 330 {lab=VDD}
N 2620 330 2640 330 {lab=VDD}
N 2320 420 2340 420 {lab=VSS}
N 2500 420 2520 420 {lab=VSS}
N 2320 450 2320 480 {lab=XT}
N 2320 480 2410 480 {lab=XT}
N 2410 480 2500 480 {lab=XT}
N 2500 450 2500 480 {lab=XT}
N 2410 480 2410 510 {lab=XT}
N 2350 540 2370 540 {lab=CLK}
N 2410 540 2430 540 {lab=VSS}
N 2410 570 2410 600 {lab=VSS}
N 2780 0 2780 70 {lab=VDD}
N 2880 0 2880 70 {lab=VDD}
N 2980 0 2980 70 {lab=VDD}
N 3080 0 3080 70 {lab=VDD}
N 2780 100 2800 100 {lab=VDD}
N 2880 100 2900 100 {lab=VDD}
N 2980 100 3000 100 {lab=VDD}
N 3080 100 3100 100 {lab=VDD}
N 2780 360 2800 360 {lab=VSS}
N 2780 460 2800 460 {lab=VSS}
N 2980 360 3000 360 {lab=VSS}
N 2980 460 3000 460 {lab=VSS}
N 2780 490 2780 600 {lab=VSS}
N 2980 490 2980 600 {lab=VSS}
N 2780 130 2780 180 {lab=Q}
N 2880 130 2880 180 {lab=Q}
N 2780 180 2880 180 {lab=Q}
N 2780 180 2780 260 {lab=Q}
N 2780 260 2780 330 {lab=Q}
N 2780 260 2900 260 {lab=Q}
N 2900 260 2900 460 {lab=Q}
N 2900 460 2940 460 {lab=Q}
N 2900 260 3020 260 {lab=Q}
N 3020 260 3020 100 {lab=Q}
N 3020 100 3040 100 {lab=Q}
N 2780 390 2780 430 {lab=QN}
N 2980 390 2980 430 {lab=QBN}
N 2980 130 2980 180 {lab=QB}
N 3080 130 3080 180 {lab=QB}
N 2980 180 3080 180 {lab=QB}
N 2980 180 2980 300 {lab=QB}
N 2980 300 2980 330 {lab=QB}
N 2980 300 2820 300 {lab=QB}
N 2820 300 2820 100 {lab=QB}
N 2820 100 2840 100 {lab=QB}
N 2820 300 2820 540 {lab=QB}
N 2820 540 2720 540 {lab=QB}
N 2720 540 2720 460 {lab=QB}
N 2720 460 2740 460 {lab=QB}
N 3080 180 3140 180 {lab=QB}
N 3140 100 3140 180 {lab=QB}
N 3140 180 3140 460 {lab=QB}
N 3140 100 3180 100 {lab=QB}
N 3140 460 3180 460 {lab=QB}
N 2620 190 2740 190 {lab=LB}
N 2740 100 2740 190 {lab=LB}
N 2740 190 2740 360 {lab=LB}
N 2460 140 2460 40 {lab=LA}
N 2460 40 2920 40 {lab=LA}
N 2920 40 2920 230 {lab=LA}
N 2920 230 2940 230 {lab=LA}
N 2940 100 2940 230 {lab=LA}
N 2940 230 2940 360 {lab=LA}
N 3220 0 3220 70 {lab=VDD}
N 3220 100 3240 100 {lab=VDD}
N 3220 130 3220 190 {lab=#net3}
N 3160 220 3180 220 {lab=ENB}
N 3220 220 3240 220 {lab=VDD}
N 3220 250 3220 340 {lab=DEC}
N 3220 340 3220 430 {lab=DEC}
N 3220 340 3360 340 {lab=DEC}
N 3360 340 3360 430 {lab=DEC}
N 3360 340 3440 340 {lab=DEC}
N 3220 460 3240 460 {lab=VSS}
N 3220 490 3220 600 {lab=VSS}
N 3300 460 3320 460 {lab=ENB}
N 3360 460 3380 460 {lab=VSS}
N 3360 490 3360 600 {lab=VSS}
N 40 800 120 800 {lab=VDD}
N 120 800 320 800 {lab=VDD}
N 320 800 420 800 {lab=VDD}
N 420 800 580 800 {lab=VDD}
N 580 800 780 800 {lab=VDD}
N 780 800 880 800 {lab=VDD}
N 880 800 1040 800 {lab=VDD}
N 1040 800 1240 800 {lab=VDD}
N 1240 800 1420 800 {lab=VDD}
N 1420 800 1620 800 {lab=VDD}
N 1620 800 1720 800 {lab=VDD}
N 1720 800 1900 800 {lab=VDD}
N 1900 800 2000 800 {lab=VDD}
N 2000 800 2140 800 {lab=VDD}
N 2140 800 2360 800 {lab=VDD}
N 2360 800 2580 800 {lab=VDD}
N 2580 800 2700 800 {lab=VDD}
N 40 1300 120 1300 {lab=VSS}
N 120 1300 420 1300 {lab=VSS}
N 420 1300 580 1300 {lab=VSS}
N 580 1300 880 1300 {lab=VSS}
N 880 1300 1040 1300 {lab=VSS}
N 1040 1300 1240 1300 {lab=VSS}
N 1240 1300 1420 1300 {lab=VSS}
N 1420 1300 1720 1300 {lab=VSS}
N 1720 1300 2000 1300 {lab=VSS}
N 2000 1300 2140 1300 {lab=VSS}
N 2140 1300 2360 1300 {lab=VSS}
N 2360 1300 2460 1300 {lab=VSS}
N 2460 1300 2580 1300 {lab=VSS}
N 2580 1300 2700 1300 {lab=VSS}
N 120 800 120 870 {lab=VDD}
N 120 900 140 900 {lab=VDD}
N 120 1200 140 1200 {lab=VSS}
N 120 1230 120 1300 {lab=VSS}
N 120 930 120 1050 {lab=ENB}
N 120 1050 120 1170 {lab=ENB}
N 120 1050 180 1050 {lab=ENB}
N 80 900 80 1050 {lab=EN}
N 80 1050 80 1200 {lab=EN}
N 60 1050 80 1050 {lab=EN}
N 320 800 320 870 {lab=VDD}
N 420 800 420 870 {lab=VDD}
N 320 900 340 900 {lab=VDD}
N 420 900 440 900 {lab=VDD}
N 320 930 320 960 {lab=CLKB}
N 320 960 420 960 {lab=CLKB}
N 420 930 420 960 {lab=CLKB}
N 320 960 320 1010 {lab=CLKB}
N 320 1010 320 1070 {lab=CLKB}
N 320 1100 340 1100 {lab=VSS}
N 320 1130 320 1150 {lab=#net4}
N 320 1150 420 1150 {lab=#net4}
N 420 1150 420 1170 {lab=#net4}
N 420 1200 440 1200 {lab=VSS}
N 420 1230 420 1300 {lab=VSS}
N 280 900 280 1010 {lab=STROBE}
N 280 1010 280 1100 {lab=STROBE}
N 240 1010 280 1010 {lab=STROBE}
N 380 900 380 1200 {lab=EN}
N 380 1200 380 1250 {lab=EN}
N 320 1010 540 1010 {lab=CLKB}
N 580 800 580 870 {lab=VDD}
N 580 900 600 900 {lab=VDD}
N 580 1200 600 1200 {lab=VSS}
N 580 1230 580 1300 {lab=VSS}
N 540 900 540 1010 {lab=CLKB}
N 540 1010 540 1200 {lab=CLKB}
N 580 930 580 1050 {lab=CLK}
N 580 1050 580 1170 {lab=CLK}
N 580 1050 640 1050 {lab=CLK}
N 780 800 780 870 {lab=VDD}
N 880 800 880 870 {lab=VDD}
N 780 900 800 900 {lab=VDD}
N 880 900 900 900 {lab=VDD}
N 780 930 780 960 {lab=AZB}
N 780 960 880 960 {lab=AZB}
N 880 930 880 960 {lab=AZB}
N 780 960 780 1010 {lab=AZB}
N 780 1010 780 1070 {lab=AZB}
N 780 1100 800 1100 {lab=VSS}
N 780 1130 780 1150 {lab=#net5}
N 780 1150 880 1150 {lab=#net5}
N 880 1150 880 1170 {lab=#net5}
N 880 1200 900 1200 {lab=VSS}
N 880 1230 880 1300 {lab=VSS}
N 740 900 740 1010 {lab=SAMPLE}
N 740 1010 740 1100 {lab=SAMPLE}
N 700 1010 740 1010 {lab=SAMPLE}
N 840 900 840 1200 {lab=EN}
N 840 1200 840 1250 {lab=EN}
N 780 1010 1000 1010 {lab=AZB}
N 1040 800 1040 870 {lab=VDD}
N 1040 900 1060 900 {lab=VDD}
N 1040 1200 1060 1200 {lab=VSS}
N 1040 1230 1040 1300 {lab=VSS}
N 1000 900 1000 1010 {lab=AZB}
N 1000 1010 1000 1200 {lab=AZB}
N 1040 930 1040 1050 {lab=AZ}
N 1040 1050 1040 1170 {lab=AZ}
N 1040 1050 1100 1050 {lab=AZ}
N 1240 800 1240 870 {lab=VDD}
N 1240 900 1260 900 {lab=VDD}
N 1240 1200 1260 1200 {lab=VSS}
N 1240 1230 1240 1300 {lab=VSS}
N 1200 900 1200 1050 {lab=SAMPLE}
N 1200 1050 1200 1200 {lab=SAMPLE}
N 1160 1050 1200 1050 {lab=SAMPLE}
N 1240 930 1240 1050 {lab=S1}
N 1240 1050 1240 1170 {lab=S1}
N 1240 1050 1380 1050 {lab=S1}
N 1420 800 1420 870 {lab=VDD}
N 1420 900 1440 900 {lab=VDD}
N 1420 1200 1440 1200 {lab=VSS}
N 1420 1230 1420 1300 {lab=VSS}
N 1380 900 1380 1050 {lab=S1}
N 1380 1050 1380 1200 {lab=S1}
N 1420 930 1420 1050 {lab=SD}
N 1420 1050 1420 1170 {lab=SD}
N 1420 1050 1680 1050 {lab=SD}
N 1620 800 1620 870 {lab=VDD}
N 1720 800 1720 870 {lab=VDD}
N 1620 900 1640 900 {lab=VDD}
N 1720 900 1740 900 {lab=VDD}
N 1620 930 1620 960 {lab=M}
N 1620 960 1720 960 {lab=M}
N 1720 930 1720 960 {lab=M}
N 1620 960 1620 1010 {lab=M}
N 1620 1010 1620 1070 {lab=M}
N 1620 1100 1640 1100 {lab=VSS}
N 1620 1130 1620 1150 {lab=#net6}
N 1620 1150 1720 1150 {lab=#net6}
N 1720 1150 1720 1170 {lab=#net6}
N 1720 1200 1740 1200 {lab=VSS}
N 1720 1230 1720 1300 {lab=VSS}
N 1580 900 1580 1010 {lab=MODE}
N 1580 1010 1580 1100 {lab=MODE}
N 1540 1010 1580 1010 {lab=MODE}
N 1680 900 1680 1050 {lab=SD}
N 1680 1050 1680 1200 {lab=SD}
N 1620 1010 1860 1010 {lab=M}
N 1900 800 1900 870 {lab=VDD}
N 2000 800 2000 870 {lab=VDD}
N 1900 900 1920 900 {lab=VDD}
N 2000 900 2020 900 {lab=VDD}
N 1900 930 1900 960 {lab=SOB}
N 1900 960 2000 960 {lab=SOB}
N 2000 930 2000 960 {lab=SOB}
N 1900 960 1900 1010 {lab=SOB}
N 1900 1010 1900 1070 {lab=SOB}
N 1900 1100 1920 1100 {lab=VSS}
N 1900 1130 1900 1150 {lab=#net7}
N 1900 1150 2000 1150 {lab=#net7}
N 2000 1150 2000 1170 {lab=#net7}
N 2000 1200 2020 1200 {lab=VSS}
N 2000 1230 2000 1300 {lab=VSS}
N 1860 900 1860 1010 {lab=M}
N 1860 1010 1860 1100 {lab=M}
N 1960 900 1960 1200 {lab=EN}
N 1960 1200 1960 1250 {lab=EN}
N 1900 1010 2100 1010 {lab=SOB}
N 2140 800 2140 870 {lab=VDD}
N 2140 900 2160 900 {lab=VDD}
N 2140 1200 2160 1200 {lab=VSS}
N 2140 1230 2140 1300 {lab=VSS}
N 2100 900 2100 1010 {lab=SOB}
N 2100 1010 2100 1200 {lab=SOB}
N 2140 930 2140 1050 {lab=SO}
N 2140 1050 2140 1170 {lab=SO}
N 2140 1050 2200 1050 {lab=SO}
N 1860 900 1860 850 {lab=M}
N 1860 850 2320 850 {lab=M}
N 2320 850 2320 900 {lab=M}
N 2320 850 2420 850 {lab=M}
N 2420 850 2420 1200 {lab=M}
N 2360 800 2360 870 {lab=VDD}
N 2360 900 2380 900 {lab=VDD}
N 2360 930 2360 970 {lab=#net8}
N 2360 1000 2380 1000 {lab=VDD}
N 2320 1000 2320 1200 {lab=ENB}
N 2320 1200 2320 1250 {lab=ENB}
N 2360 1030 2360 1080 {lab=SI}
N 2360 1080 2360 1140 {lab=SI}
N 2360 1140 2360 1170 {lab=SI}
N 2360 1140 2460 1140 {lab=SI}
N 2460 1140 2460 1170 {lab=SI}
N 2360 1200 2380 1200 {lab=VSS}
N 2460 1200 2480 1200 {lab=VSS}
N 2360 1230 2360 1300 {lab=VSS}
N 2460 1230 2460 1300 {lab=VSS}
N 2360 1080 2540 1080 {lab=SI}
N 2580 800 2580 870 {lab=VDD}
N 2580 900 2600 900 {lab=VDD}
N 2580 1200 2600 1200 {lab=VSS}
N 2580 1230 2580 1300 {lab=VSS}
N 2540 900 2540 1080 {lab=SI}
N 2540 1080 2540 1200 {lab=SI}
N 2580 930 2580 1050 {lab=SIB}
N 2580 1050 2580 1170 {lab=SIB}
N 2580 1050 2640 1050 {lab=SIB}
C {ipin.sym} 980 80 0 0 {name=p1 lab=OUT}
C {ipin.sym} 980 270 0 0 {name=p2 lab=INA}
C {ipin.sym} 700 1010 0 0 {name=p3 lab=SAMPLE}
C {ipin.sym} 240 1010 0 0 {name=p4 lab=STROBE}
C {ipin.sym} 1540 1010 0 0 {name=p5 lab=MODE}
C {ipin.sym} 60 1050 0 0 {name=p6 lab=EN}
C {opin.sym} 3440 340 0 0 {name=p7 lab=DEC}
C {ipin.sym} 40 160 0 0 {name=p8 lab=IB}
C {iopin.sym} 40 0 0 1 {name=p9 lab=VDD}
C {iopin.sym} 40 600 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=MEN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=MB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=MBO l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 480 0 0 {name=CN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MRP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MR l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 330 0 0 {name=CR model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MRJP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MRJ l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 140 0 0 {name=MSON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 140 0 0 {name=MSOP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 330 0 0 {name=MSIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 330 0 0 {name=MSIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 450 0 0 {name=CS model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 250 0 0 {name=MSAN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MSAP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 100 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 400 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1670 520 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 100 0 0 {name=MJ3 l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 100 0 0 {name=MJ4 l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 400 0 0 {name=MJ1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 400 0 0 {name=MJ2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2010 520 0 0 {name=MJT l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 140 0 0 {name=ML7 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 140 0 0 {name=ML5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 140 0 0 {name=ML6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 140 0 0 {name=ML8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 300 0 0 {name=ML3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 300 0 0 {name=ML4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 330 0 0 {name=ML9 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 330 0 0 {name=ML10 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 420 0 0 {name=ML1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 420 0 0 {name=ML2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2390 540 0 0 {name=ML0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 100 0 0 {name=MQ1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 100 0 0 {name=MQ2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 360 0 0 {name=MQ3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 460 0 0 {name=MQ4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 100 0 0 {name=MQ5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 100 0 0 {name=MQ6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 360 0 0 {name=MQ7 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 460 0 0 {name=MQ8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 100 0 0 {name=MD1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 220 0 0 {name=MD2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 460 0 0 {name=MD3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 460 0 0 {name=MD4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 900 0 0 {name=ME1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1200 0 0 {name=ME2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MC1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MC2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=MC3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MC4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 900 0 0 {name=MC5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1200 0 0 {name=MC6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 900 0 0 {name=MA1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 900 0 0 {name=MA2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1100 0 0 {name=MA3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1200 0 0 {name=MA4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 900 0 0 {name=MA5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1200 0 0 {name=MA6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 900 0 0 {name=MS1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1200 0 0 {name=MS2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 900 0 0 {name=MS3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MS4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MG1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 900 0 0 {name=MG2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1100 0 0 {name=MG3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1200 0 0 {name=MG4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 900 0 0 {name=MO1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 900 0 0 {name=MO2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1100 0 0 {name=MO3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1200 0 0 {name=MO4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 900 0 0 {name=MO5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 1200 0 0 {name=MO6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 900 0 0 {name=MI2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1000 0 0 {name=MI1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1200 0 0 {name=MI3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 1200 0 0 {name=MI4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 900 0 0 {name=MI5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 1200 0 0 {name=MI6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 240 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 140 240 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 240 520 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 280 520 0 0 {name=l4 lab=ENB}
C {lab_pin.sym} 360 520 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 500 420 0 1 {name=l6 lab=NB}
C {lab_pin.sym} 640 100 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 560 520 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 640 520 0 1 {name=l9 lab=VSS}
C {lab_wire.sym} 660 300 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 840 100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 760 520 0 0 {name=l12 lab=NB}
C {lab_pin.sym} 840 520 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 820 300 0 0 {name=l14 lab=VRJ}
C {lab_pin.sym} 1020 140 0 0 {name=l15 lab=SO}
C {lab_pin.sym} 1100 140 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1160 140 0 0 {name=l17 lab=SOB}
C {lab_pin.sym} 1240 140 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1020 330 0 0 {name=l19 lab=SI}
C {lab_pin.sym} 1100 330 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1160 330 0 0 {name=l21 lab=SIB}
C {lab_pin.sym} 1240 330 0 1 {name=l22 lab=VDD}
C {lab_wire.sym} 1300 300 0 0 {name=l23 lab=P}
C {lab_wire.sym} 1440 500 0 0 {name=l24 lab=VG}
C {lab_pin.sym} 1340 250 0 0 {name=l25 lab=AZ}
C {lab_pin.sym} 1420 250 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1460 250 0 0 {name=l27 lab=AZB}
C {lab_pin.sym} 1540 250 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1640 100 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1780 100 0 1 {name=l30 lab=VDD}
C {lab_wire.sym} 1620 300 0 0 {name=l31 lab=PO}
C {lab_pin.sym} 1640 400 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1700 400 0 0 {name=l33 lab=VREF}
C {lab_pin.sym} 1780 400 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1630 520 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 1710 520 0 1 {name=l36 lab=VSS}
C {lab_wire.sym} 1760 320 0 0 {name=l37 lab=PM}
C {lab_pin.sym} 1980 100 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 2120 100 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1980 400 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 2040 400 0 0 {name=l41 lab=VRJ}
C {lab_pin.sym} 2120 400 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1970 520 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 2050 520 0 1 {name=l44 lab=VSS}
C {lab_wire.sym} 2300 500 0 0 {name=l45 lab=KA}
C {lab_wire.sym} 2220 420 0 0 {name=l46 lab=KB}
C {lab_pin.sym} 2160 140 0 0 {name=l47 lab=CLK}
C {lab_pin.sym} 2240 140 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 2340 140 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2520 140 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 2560 140 0 0 {name=l51 lab=CLK}
C {lab_pin.sym} 2640 140 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2340 300 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2520 300 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2180 330 0 0 {name=l55 lab=CLK}
C {lab_pin.sym} 2220 300 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 2240 330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2580 330 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 2620 300 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2640 330 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 2340 420 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2520 420 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2350 540 0 0 {name=l63 lab=CLK}
C {lab_pin.sym} 2430 540 0 1 {name=l64 lab=VSS}
C {lab_wire.sym} 2250 190 0 0 {name=l65 lab=LA}
C {lab_wire.sym} 2560 190 0 0 {name=l66 lab=LB}
C {lab_wire.sym} 2370 480 0 0 {name=l67 lab=XT}
C {lab_pin.sym} 2800 100 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 2900 100 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 3000 100 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 3100 100 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2800 360 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 2800 460 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 3000 360 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 3000 460 0 1 {name=l75 lab=VSS}
C {lab_wire.sym} 2840 260 0 0 {name=l76 lab=Q}
C {lab_wire.sym} 3110 180 0 0 {name=l77 lab=QB}
C {lab_pin.sym} 3240 100 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 3160 220 0 0 {name=l79 lab=ENB}
C {lab_pin.sym} 3240 220 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 3240 460 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 3300 460 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 3380 460 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 40 800 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 40 1300 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 140 900 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 140 1200 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 180 1050 0 1 {name=l88 lab=ENB}
C {lab_pin.sym} 340 900 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 440 900 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 340 1100 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 440 1200 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 380 1250 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 600 900 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 600 1200 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 640 1050 0 1 {name=l96 lab=CLK}
C {lab_pin.sym} 800 900 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 900 900 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 800 1100 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 900 1200 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 840 1250 0 0 {name=l101 lab=EN}
C {lab_wire.sym} 940 1010 0 0 {name=l102 lab=AZB}
C {lab_pin.sym} 1060 900 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1060 1200 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1100 1050 0 1 {name=l105 lab=AZ}
C {lab_pin.sym} 1260 900 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1260 1200 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1160 1050 0 0 {name=l108 lab=SAMPLE}
C {lab_wire.sym} 1320 1050 0 0 {name=l109 lab=S1}
C {lab_pin.sym} 1440 900 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1440 1200 0 1 {name=l111 lab=VSS}
C {lab_wire.sym} 1500 1050 0 0 {name=l112 lab=SD}
C {lab_pin.sym} 1640 900 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1740 900 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1640 1100 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1740 1200 0 1 {name=l116 lab=VSS}
C {lab_wire.sym} 1780 1010 0 0 {name=l117 lab=M}
C {lab_pin.sym} 1920 900 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 2020 900 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1920 1100 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1960 1250 0 0 {name=l122 lab=EN}
C {lab_wire.sym} 2060 1010 0 0 {name=l123 lab=SOB}
C {lab_pin.sym} 2160 900 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 2160 1200 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2200 1050 0 1 {name=l126 lab=SO}
C {lab_pin.sym} 2380 900 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2380 1000 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 2320 1250 0 0 {name=l129 lab=ENB}
C {lab_pin.sym} 2380 1200 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 2480 1200 0 1 {name=l131 lab=VSS}
C {lab_wire.sym} 2500 1080 0 0 {name=l132 lab=SI}
C {lab_pin.sym} 2600 900 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 2600 1200 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2640 1050 0 1 {name=l135 lab=SIB}
