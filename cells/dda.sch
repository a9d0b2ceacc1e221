v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference} 200 -80 0 0 0.4 0.4 {}
T {Pair 1 (INP, INN)} 660 -80 0 0 0.4 0.4 {}
T {Pair 2 (FBN, FBP)} 1380 -80 0 0 0.4 0.4 {}
T {Output stage} 2380 -80 0 0 0.4 0.4 {}
T {Mirror load} 700 750 0 0 0.4 0.4 {}
T {Miller compensation} 1940 600 0 0 0.4 0.4 {}
T {wire load} 350 350 0 0 0.2 0.2 {}
T {wire load} 610 320 0 0 0.2 0.2 {}
T {wire load} 1130 320 0 0 0.2 0.2 {}
T {wire load} 1330 320 0 0 0.2 0.2 {}
T {wire load} 1930 320 0 0 0.2 0.2 {}
T {wire load} 970 750 0 0 0.2 0.2 {}
T {wire load} 1770 780 0 0 0.2 0.2 {}
T {wire load} 2190 780 0 0 0.2 0.2 {}
T {IB diode, 10 uA
long L to match MNR} 110 860 0 0 0.2 0.2 {}
T {copies IB to the PMOS side} 440 860 0 0 0.2 0.2 {}
T {10 uA reference
same L as the tails} 460 140 0 0 0.2 0.2 {}
T {10k, 0.1 V drop} 490 60 0 0 0.2 0.2 {}
T {20 uA tail (2x ref)
long L for 1/f noise} 780 160 0 0 0.2 0.2 {}
T {5k, same 0.1 V drop} 780 60 0 0 0.2 0.2 {}
T {20 uA tail (2x ref)
long L for 1/f noise} 1140 160 0 0 0.2 0.2 {}
T {5k, same 0.1 V drop} 1140 60 0 0 0.2 0.2 {}
T {20 uA tail (2x ref)
long L for 1/f noise} 1500 160 0 0 0.2 0.2 {}
T {5k, same 0.1 V drop} 1500 60 0 0 0.2 0.2 {}
T {20 uA tail (2x ref)
long L for 1/f noise} 1860 160 0 0 0.2 0.2 {}
T {5k, same 0.1 V drop} 1860 60 0 0 0.2 0.2 {}
T {W/L 40, Vsg 0.9 V at slow
bulk on own source} 690 430 0 0 0.2 0.2 {}
T {twin of M1A} 1050 430 0 0 0.2 0.2 {}
T {matches pair 1
to cancel distortion} 1410 430 0 0 0.2 0.2 {}
T {twin of M2A} 1770 430 0 0 0.2 0.2 {}
T {43k, cutoff near 1 V differential} 780 260 0 0 0.2 0.2 {}
T {twin of RS1} 1540 260 0 0 0.2 0.2 {}
T {40 uA load, large area for 1/f
X under 1.02 V at slow} 690 810 0 0 0.2 0.2 {}
T {3.7k, 0.15 V, 4 um wide for matching} 1140 870 0 0 0.2 0.2 {}
T {twin of MLX} 1500 790 0 0 0.2 0.2 {}
T {twin of RLX} 1500 870 0 0 0.2 0.2 {}
T {130 uA, gm for the
output pole with 15 pF} 2540 790 0 0 0.2 0.2 {}
T {130 uA (13x ref)
sources the 100k load} 2540 160 0 0 0.2 0.2 {}
T {770 ohm, 0.1 V drop} 2530 60 0 0 0.2 0.2 {}
T {39k, LHP zero near
crossover, margin at ff} 1990 650 0 0 0.2 0.2 {}
T {0.49 pF Miller
UGF near 9 MHz} 2250 650 0 0 0.2 0.2 {}
N 100 0 380 0 {lab=VDD}
N 380 0 400 0 {lab=VDD}
N 400 0 680 0 {lab=VDD}
N 680 0 700 0 {lab=VDD}
N 700 0 1040 0 {lab=VDD}
N 1040 0 1060 0 {lab=VDD}
N 1060 0 1400 0 {lab=VDD}
N 1400 0 1420 0 {lab=VDD}
N 1420 0 1760 0 {lab=VDD}
N 1760 0 1780 0 {lab=VDD}
N 1780 0 2440 0 {lab=VDD}
N 2440 0 2460 0 {lab=VDD}
N 100 1020 220 1020 {lab=VSS}
N 220 1020 240 1020 {lab=VSS}
N 240 1020 400 1020 {lab=VSS}
N 400 1020 420 1020 {lab=VSS}
N 420 1020 1020 1020 {lab=VSS}
N 1020 1020 1040 1020 {lab=VSS}
N 1040 1020 1400 1020 {lab=VSS}
N 1400 1020 1420 1020 {lab=VSS}
N 1420 1020 2440 1020 {lab=VSS}
N 2440 1020 2460 1020 {lab=VSS}
N 100 740 240 740 {lab=IB}
N 240 740 320 740 {lab=IB}
N 240 740 240 770 {lab=IB}
N 320 740 320 800 {lab=IB}
N 280 800 320 800 {lab=IB}
N 320 800 360 800 {lab=IB}
N 240 830 240 1020 {lab=VSS}
N 240 800 220 800 {lab=VSS}
N 220 800 220 1020 {lab=VSS}
N 400 830 400 1020 {lab=VSS}
N 400 800 420 800 {lab=VSS}
N 420 800 420 1020 {lab=VSS}
N 400 0 400 50 {lab=VDD}
N 400 110 400 150 {lab=SB}
N 400 180 380 180 {lab=VDD}
N 380 180 380 0 {lab=VDD}
N 400 210 400 230 {lab=PB}
N 400 230 400 250 {lab=PB}
N 400 250 400 300 {lab=PB}
N 400 300 400 770 {lab=PB}
N 400 300 340 300 {lab=PB}
N 340 230 400 230 {lab=PB}
N 400 250 440 250 {lab=PB}
N 440 180 440 250 {lab=PB}
N 440 250 640 250 {lab=PB}
N 640 250 1000 250 {lab=PB}
N 1000 250 1360 250 {lab=PB}
N 1360 250 1720 250 {lab=PB}
N 1720 250 2400 250 {lab=PB}
N 640 250 640 180 {lab=PB}
N 1000 250 1000 180 {lab=PB}
N 1360 250 1360 180 {lab=PB}
N 1720 250 1720 180 {lab=PB}
N 2400 250 2400 180 {lab=PB}
N 680 0 680 50 {lab=VDD}
N 680 110 680 150 {lab=T1A}
N 680 180 700 180 {lab=VDD}
N 700 180 700 0 {lab=VDD}
N 680 210 680 270 {lab=S1A}
N 680 270 680 300 {lab=S1A}
N 680 300 680 330 {lab=S1A}
N 680 330 680 350 {lab=S1A}
N 680 380 700 380 {lab=S1A}
N 700 380 700 330 {lab=S1A}
N 700 330 680 330 {lab=S1A}
N 680 270 600 270 {lab=S1A}
N 680 300 830 300 {lab=S1A}
N 1040 0 1040 50 {lab=VDD}
N 1040 110 1040 150 {lab=T1B}
N 1040 180 1060 180 {lab=VDD}
N 1060 180 1060 0 {lab=VDD}
N 1040 210 1040 270 {lab=S1B}
N 1040 270 1040 300 {lab=S1B}
N 1040 300 1040 330 {lab=S1B}
N 1040 330 1040 350 {lab=S1B}
N 1040 380 1060 380 {lab=S1B}
N 1060 380 1060 330 {lab=S1B}
N 1060 330 1040 330 {lab=S1B}
N 1040 270 1120 270 {lab=S1B}
N 890 300 1040 300 {lab=S1B}
N 1400 0 1400 50 {lab=VDD}
N 1400 110 1400 150 {lab=T2A}
N 1400 180 1420 180 {lab=VDD}
N 1420 180 1420 0 {lab=VDD}
N 1400 210 1400 270 {lab=S2A}
N 1400 270 1400 300 {lab=S2A}
N 1400 300 1400 330 {lab=S2A}
N 1400 330 1400 350 {lab=S2A}
N 1400 380 1420 380 {lab=S2A}
N 1420 380 1420 330 {lab=S2A}
N 1420 330 1400 330 {lab=S2A}
N 1400 270 1320 270 {lab=S2A}
N 1400 300 1550 300 {lab=S2A}
N 1760 0 1760 50 {lab=VDD}
N 1760 110 1760 150 {lab=T2B}
N 1760 180 1780 180 {lab=VDD}
N 1780 180 1780 0 {lab=VDD}
N 1760 210 1760 270 {lab=S2B}
N 1760 270 1760 300 {lab=S2B}
N 1760 300 1760 330 {lab=S2B}
N 1760 330 1760 350 {lab=S2B}
N 1760 380 1780 380 {lab=S2B}
N 1780 380 1780 330 {lab=S2B}
N 1780 330 1760 330 {lab=S2B}
N 1760 270 1920 270 {lab=S2B}
N 1610 300 1760 300 {lab=S2B}
N 100 380 640 380 {lab=INP}
N 100 500 980 500 {lab=INN}
N 980 500 980 380 {lab=INN}
N 980 380 1000 380 {lab=INN}
N 100 540 1340 540 {lab=FBN}
N 1340 540 1340 380 {lab=FBN}
N 1340 380 1360 380 {lab=FBN}
N 100 580 1700 580 {lab=FBP}
N 1700 580 1700 380 {lab=FBP}
N 1700 380 1720 380 {lab=FBP}
N 680 410 680 680 {lab=Y}
N 680 680 1400 680 {lab=Y}
N 1400 410 1400 680 {lab=Y}
N 1400 680 1400 700 {lab=Y}
N 1400 700 1400 770 {lab=Y}
N 1400 700 1760 700 {lab=Y}
N 1760 700 1920 700 {lab=Y}
N 1760 700 1760 730 {lab=Y}
N 1040 410 1040 640 {lab=X}
N 1040 640 1040 700 {lab=X}
N 1040 700 1040 720 {lab=X}
N 1040 720 1040 770 {lab=X}
N 1040 640 1760 640 {lab=X}
N 1760 410 1760 640 {lab=X}
N 1040 700 960 700 {lab=X}
N 1040 720 1180 720 {lab=X}
N 1180 720 1180 800 {lab=X}
N 1080 800 1180 800 {lab=X}
N 1180 800 1360 800 {lab=X}
N 1040 830 1040 870 {lab=LX}
N 1040 930 1040 1020 {lab=VSS}
N 1040 800 1020 800 {lab=VSS}
N 1020 800 1020 1020 {lab=VSS}
N 1400 830 1400 870 {lab=LY}
N 1400 930 1400 1020 {lab=VSS}
N 1400 800 1420 800 {lab=VSS}
N 1420 800 1420 1020 {lab=VSS}
N 2440 0 2440 50 {lab=VDD}
N 2440 110 2440 150 {lab=S7}
N 2440 180 2460 180 {lab=VDD}
N 2460 180 2460 0 {lab=VDD}
N 2440 210 2440 510 {lab=OUT}
N 2440 510 2440 700 {lab=OUT}
N 2440 700 2440 770 {lab=OUT}
N 2440 510 2580 510 {lab=OUT}
N 2440 830 2440 1020 {lab=VSS}
N 2440 800 2460 800 {lab=VSS}
N 2460 800 2460 1020 {lab=VSS}
N 1920 700 1920 800 {lab=Y}
N 1920 800 2400 800 {lab=Y}
N 1920 700 2010 700 {lab=Y}
N 2070 700 2180 700 {lab=CZ}
N 2180 700 2270 700 {lab=CZ}
N 2180 700 2180 730 {lab=CZ}
N 2330 700 2440 700 {lab=OUT}
C {ipin.sym} 100 380 0 0 {name=p1 lab=INP}
C {ipin.sym} 100 500 0 0 {name=p2 lab=INN}
C {ipin.sym} 100 580 0 0 {name=p3 lab=FBP}
C {ipin.sym} 100 540 0 0 {name=p4 lab=FBN}
C {opin.sym} 2580 510 0 0 {name=p5 lab=OUT}
C {ipin.sym} 100 740 0 0 {name=p6 lab=IB}
C {iopin.sym} 100 0 0 1 {name=p7 lab=VDD}
C {iopin.sym} 100 1020 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 1 {name=MNB l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 800 0 0 {name=MNR l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 180 0 1 {name=MPB l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 80 0 0 {name=RPB w=1e-6 l=38u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 180 0 0 {name=MT1A l=8u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 680 80 0 0 {name=RT1A w=1e-6 l=19u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 180 0 0 {name=MT1B l=8u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1040 80 0 0 {name=RT1B w=1e-6 l=19u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 180 0 0 {name=MT2A l=8u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1400 80 0 0 {name=RT2A w=1e-6 l=19u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 180 0 0 {name=MT2B l=8u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1760 80 0 0 {name=RT2B w=1e-6 l=19u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 380 0 0 {name=M1A l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 380 0 0 {name=M1B l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 860 300 3 0 {name=RS1 w=1e-6 l=165u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 380 0 0 {name=M2A l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 380 0 0 {name=M2B l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1580 300 3 0 {name=RS2 w=1e-6 l=165u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 800 0 1 {name=MLX l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1040 900 0 0 {name=RLX w=4e-6 l=57.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 800 0 0 {name=MLY l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=RLY w=4e-6 l=57.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 800 0 0 {name=M6 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 180 0 0 {name=M7 l=8u w=520u ng=52 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2440 80 0 0 {name=R7 w=2e-6 l=5.5u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2040 700 3 0 {name=RZ w=1e-6 l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2300 700 3 0 {name=CC w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 730 0 0 {name=CP1 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 760 0 0 {name=CP2 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 330 0 0 {name=CP3 C=30f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CP4 C=10f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1120 300 0 0 {name=CP5 C=10f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 300 0 0 {name=CP6 C=10f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1920 300 0 0 {name=CP7 C=10f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2180 760 0 0 {name=CP8 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 340 360 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 340 230 0 0 {name=l2 lab=PB}
C {lab_wire.sym} 400 130 0 0 {name=l3 lab=SB}
C {lab_pin.sym} 600 330 0 0 {name=l4 lab=VSS}
C {lab_wire.sym} 680 130 0 0 {name=l5 lab=T1A}
C {lab_wire.sym} 630 270 0 0 {name=l6 lab=S1A}
C {lab_pin.sym} 1120 330 0 0 {name=l7 lab=VSS}
C {lab_wire.sym} 1040 130 0 0 {name=l8 lab=T1B}
C {lab_wire.sym} 1080 270 0 0 {name=l9 lab=S1B}
C {lab_pin.sym} 1320 330 0 0 {name=l10 lab=VSS}
C {lab_wire.sym} 1400 130 0 0 {name=l11 lab=T2A}
C {lab_wire.sym} 1350 270 0 0 {name=l12 lab=S2A}
C {lab_pin.sym} 1920 330 0 0 {name=l13 lab=VSS}
C {lab_wire.sym} 1760 130 0 0 {name=l14 lab=T2B}
C {lab_wire.sym} 1800 270 0 0 {name=l15 lab=S2B}
C {lab_pin.sym} 960 760 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1760 790 0 0 {name=l17 lab=VSS}
C {lab_wire.sym} 1180 640 0 0 {name=l18 lab=X}
C {lab_wire.sym} 860 680 0 0 {name=l19 lab=Y}
C {lab_wire.sym} 1040 850 0 0 {name=l20 lab=LX}
C {lab_wire.sym} 1400 850 0 0 {name=l21 lab=LY}
C {lab_wire.sym} 2440 130 0 0 {name=l22 lab=S7}
C {lab_pin.sym} 2180 790 0 0 {name=l23 lab=VSS}
C {lab_wire.sym} 2150 700 0 0 {name=l24 lab=CZ}
