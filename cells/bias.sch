v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF mirror and cascode bias} 40 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {IREF diode, long L for match} 130 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 270 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 80 300 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 120 330 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 300 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MN1, feeds PMOS master} 330 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 280 300 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MN3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MN1, cascode bias branch} 530 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 270 0 0 {name=l9 lab=PC}
C {lab_pin.sym} 480 300 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 520 330 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 300 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master, same W/L as every output} 330 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=PM0}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 130 0 0 {name=MPC0 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low-voltage cascode, bulk on source} 330 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 100 0 0 {name=l17 lab=PM0}
C {lab_pin.sym} 280 130 0 0 {name=l18 lab=PC}
C {lab_pin.sym} 320 160 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 320 130 0 0 {name=l20 lab=PM0}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 130 0 0 {name=MPB l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L ten times below MP1, sets cascode headroom} 530 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 100 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 480 130 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 520 160 0 0 {name=l23 lab=PC}
C {lab_pin.sym} 520 130 0 0 {name=l24 lab=VDD}
T {10 uA outputs} 740 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP2 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {DDA bias} 830 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=PM1}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 130 0 0 {name=MPC1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 830 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 100 0 0 {name=l29 lab=PM1}
C {lab_pin.sym} 780 130 0 0 {name=l30 lab=PC}
C {lab_pin.sym} 820 160 0 0 {name=l31 lab=IB1}
C {lab_pin.sym} 820 130 0 0 {name=l32 lab=PM1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP3 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {multiplier core bias} 1030 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=PM2}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 130 0 0 {name=MPC2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 1030 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 100 0 0 {name=l37 lab=PM2}
C {lab_pin.sym} 980 130 0 0 {name=l38 lab=PC}
C {lab_pin.sym} 1020 160 0 0 {name=l39 lab=IB2}
C {lab_pin.sym} 1020 130 0 0 {name=l40 lab=PM2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP4 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inductor CDTA bias} 1230 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=PM3}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 130 0 0 {name=MPC3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 1230 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 100 0 0 {name=l45 lab=PM3}
C {lab_pin.sym} 1180 130 0 0 {name=l46 lab=PC}
C {lab_pin.sym} 1220 160 0 0 {name=l47 lab=IB3}
C {lab_pin.sym} 1220 130 0 0 {name=l48 lab=PM3}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
T {wire load, PB runs to every block} 720 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 270 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 700 330 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
T {wire load, PC} 920 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 0 {name=l51 lab=PC}
C {lab_pin.sym} 900 330 0 0 {name=l52 lab=VSS}
T {VCM divider} 40 470 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 560 0 0 {name=R1 w=0.5e-6 l=194.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {100 kOhm unit, 11 uA through the string} 120 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 530 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 100 590 0 0 {name=l54 lab=VCMT}
C {sg13g2_pr/rppd.sym} 100 680 0 0 {name=R2 w=0.5e-6 l=194.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {same unit} 120 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 650 0 0 {name=l55 lab=VCMT}
C {lab_pin.sym} 100 710 0 0 {name=l56 lab=VCM}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=R3 w=0.5e-6 l=194.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {same unit, VCM = VDD/3} 120 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 770 0 0 {name=l57 lab=VCM}
C {lab_pin.sym} 100 830 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF of the 20 pF VCM filter} 420 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 670 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 400 730 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=C4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF} 620 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 670 0 0 {name=l61 lab=VCM}
C {lab_pin.sym} 600 730 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=C5 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF} 820 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 670 0 0 {name=l63 lab=VCM}
C {lab_pin.sym} 800 730 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=C6 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF} 1020 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 670 0 0 {name=l65 lab=VCM}
C {lab_pin.sym} 1000 730 0 0 {name=l66 lab=VSS}
C {ipin.sym} 40 960 0 0 {name=p1 lab=IREF}
C {opin.sym} 40 1000 0 0 {name=p2 lab=VCM}
C {opin.sym} 40 1040 0 0 {name=p3 lab=IB1}
C {opin.sym} 40 1080 0 0 {name=p4 lab=IB2}
C {opin.sym} 40 1120 0 0 {name=p5 lab=IB3}
C {iopin.sym} 40 1160 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 1200 0 0 {name=p7 lab=VSS}
