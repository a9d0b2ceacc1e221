v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS master and cascode bias} 420 -80 0 0 0.4 0.4 {}
T {10 uA outputs} 1040 -80 0 0 0.4 0.4 {}
T {VCM divider and filter} 2560 -80 0 0 0.4 0.4 {}
T {IREF mirror} 100 310 0 0 0.4 0.4 {}
T {IREF diode
long L for matching} 250 470 0 0 0.2 0.2 {}
T {copy of MN1
feeds the master} 580 440 0 0 0.2 0.2 {}
T {copy of MN1
for the cascode bias} 900 440 0 0 0.2 0.2 {}
T {master, same W/L
as every output} 580 60 0 0 0.2 0.2 {}
T {low-voltage cascode
bulk on own source} 580 180 0 0 0.2 0.2 {}
T {W/L ten times below MP1
sets the cascode headroom} 900 180 0 0 0.2 0.2 {}
T {wire load
PB runs to every block} 150 230 0 0 0.2 0.2 {}
T {wire load} 870 370 0 0 0.2 0.2 {}
T {DDA bias} 1200 60 0 0 0.2 0.2 {}
T {multiplier core bias} 1500 60 0 0 0.2 0.2 {}
T {inductor CDTA bias} 1800 60 0 0 0.2 0.2 {}
T {cascode} 1200 180 0 0 0.2 0.2 {}
T {cascode} 1500 180 0 0 0.2 0.2 {}
T {cascode} 1800 180 0 0 0.2 0.2 {}
T {100k unit
11 uA through the string} 3530 80 0 0 0.2 0.2 {}
T {same unit} 3530 220 0 0 0.2 0.2 {}
T {same unit, VCM = VDD/3} 3530 360 0 0 0.2 0.2 {}
T {5 pF to VDD, a third of the filter
so VCM stays VDD/3 at every frequency} 2650 30 0 0 0.2 0.2 {}
T {10 pF to VSS} 2790 410 0 0 0.2 0.2 {}
N 100 0 480 0 {lab=VDD}
N 480 0 500 0 {lab=VDD}
N 500 0 800 0 {lab=VDD}
N 800 0 1100 0 {lab=VDD}
N 1100 0 1120 0 {lab=VDD}
N 1120 0 1400 0 {lab=VDD}
N 1400 0 1420 0 {lab=VDD}
N 1420 0 1700 0 {lab=VDD}
N 1700 0 1720 0 {lab=VDD}
N 1720 0 2000 0 {lab=VDD}
N 2000 0 2020 0 {lab=VDD}
N 2020 0 2300 0 {lab=VDD}
N 2300 0 2320 0 {lab=VDD}
N 2320 0 3380 0 {lab=VDD}
N 100 600 180 600 {lab=VSS}
N 180 600 200 600 {lab=VSS}
N 200 600 480 600 {lab=VSS}
N 480 600 500 600 {lab=VSS}
N 500 600 800 600 {lab=VSS}
N 800 600 820 600 {lab=VSS}
N 820 600 2580 600 {lab=VSS}
N 2580 600 2780 600 {lab=VSS}
N 2780 600 2980 600 {lab=VSS}
N 2980 600 3180 600 {lab=VSS}
N 3180 600 3380 600 {lab=VSS}
N 100 380 200 380 {lab=IREF}
N 200 380 260 380 {lab=IREF}
N 200 380 200 410 {lab=IREF}
N 260 380 260 440 {lab=IREF}
N 240 440 260 440 {lab=IREF}
N 260 440 300 440 {lab=IREF}
N 300 440 440 440 {lab=IREF}
N 300 440 300 360 {lab=IREF}
N 300 360 740 360 {lab=IREF}
N 740 360 740 440 {lab=IREF}
N 740 440 760 440 {lab=IREF}
N 200 470 200 600 {lab=VSS}
N 200 440 180 440 {lab=VSS}
N 180 440 180 600 {lab=VSS}
N 480 470 480 600 {lab=VSS}
N 480 440 500 440 {lab=VSS}
N 500 440 500 600 {lab=VSS}
N 800 470 800 600 {lab=VSS}
N 800 440 820 440 {lab=VSS}
N 820 440 820 600 {lab=VSS}
N 480 0 480 50 {lab=VDD}
N 480 80 500 80 {lab=VDD}
N 500 80 500 0 {lab=VDD}
N 480 110 480 150 {lab=PM0}
N 480 150 480 170 {lab=PM0}
N 480 200 500 200 {lab=PM0}
N 500 200 500 150 {lab=PM0}
N 500 150 480 150 {lab=PM0}
N 480 230 480 330 {lab=PB}
N 480 330 480 410 {lab=PB}
N 480 330 420 330 {lab=PB}
N 420 330 420 220 {lab=PB}
N 420 220 420 130 {lab=PB}
N 420 220 320 220 {lab=PB}
N 420 130 380 130 {lab=PB}
N 420 130 440 130 {lab=PB}
N 440 130 440 80 {lab=PB}
N 440 130 1060 130 {lab=PB}
N 1060 130 1360 130 {lab=PB}
N 1360 130 1660 130 {lab=PB}
N 1060 130 1060 80 {lab=PB}
N 1360 130 1360 80 {lab=PB}
N 1660 130 1660 80 {lab=PB}
N 440 290 760 290 {lab=PC}
N 760 290 800 290 {lab=PC}
N 800 260 950 260 {lab=PC}
N 950 260 1060 260 {lab=PC}
N 1060 260 1360 260 {lab=PC}
N 1360 260 1660 260 {lab=PC}
N 950 260 950 290 {lab=PC}
N 440 290 440 200 {lab=PC}
N 760 290 760 200 {lab=PC}
N 1060 260 1060 200 {lab=PC}
N 1360 260 1360 200 {lab=PC}
N 1660 260 1660 200 {lab=PC}
N 800 0 800 150 {lab=VDD}
N 800 150 800 170 {lab=VDD}
N 800 200 820 200 {lab=VDD}
N 820 200 820 150 {lab=VDD}
N 820 150 800 150 {lab=VDD}
N 800 230 800 260 {lab=PC}
N 800 260 800 290 {lab=PC}
N 800 290 800 320 {lab=PC}
N 800 320 800 410 {lab=PC}
N 800 320 860 320 {lab=PC}
N 1100 0 1100 50 {lab=VDD}
N 1100 80 1120 80 {lab=VDD}
N 1120 80 1120 0 {lab=VDD}
N 1100 110 1100 150 {lab=PM1}
N 1100 150 1100 170 {lab=PM1}
N 1100 200 1120 200 {lab=PM1}
N 1120 200 1120 150 {lab=PM1}
N 1120 150 1100 150 {lab=PM1}
N 1100 230 1100 340 {lab=IB1}
N 1100 340 1160 340 {lab=IB1}
N 1400 0 1400 50 {lab=VDD}
N 1400 80 1420 80 {lab=VDD}
N 1420 80 1420 0 {lab=VDD}
N 1400 110 1400 150 {lab=PM2}
N 1400 150 1400 170 {lab=PM2}
N 1400 200 1420 200 {lab=PM2}
N 1420 200 1420 150 {lab=PM2}
N 1420 150 1400 150 {lab=PM2}
N 1400 230 1400 340 {lab=IB2}
N 1400 340 1460 340 {lab=IB2}
N 1700 0 1700 50 {lab=VDD}
N 1700 80 1720 80 {lab=VDD}
N 1720 80 1720 0 {lab=VDD}
N 1700 110 1700 150 {lab=PM3}
N 1700 150 1700 170 {lab=PM3}
N 1700 200 1720 200 {lab=PM3}
N 1720 200 1720 150 {lab=PM3}
N 1720 150 1700 150 {lab=PM3}
N 1700 230 1700 340 {lab=IB3}
N 1700 340 1760 340 {lab=IB3}
N 3380 0 3380 70 {lab=VDD}
N 3380 130 3380 210 {lab=VCMT}
N 3380 270 3380 300 {lab=VCM}
N 3380 300 3380 320 {lab=VCM}
N 3380 320 3380 350 {lab=VCM}
N 3380 410 3380 600 {lab=VSS}
N 3380 320 3480 320 {lab=VCM}
N 3180 300 3380 300 {lab=VCM}
N 2980 300 3180 300 {lab=VCM}
N 2780 300 2980 300 {lab=VCM}
N 2580 300 2780 300 {lab=VCM}
N 2580 180 2580 300 {lab=VCM}
N 2580 0 2580 120 {lab=VDD}
N 2780 300 2780 350 {lab=VCM}
N 2980 300 2980 350 {lab=VCM}
N 2780 410 2780 600 {lab=VSS}
N 2980 410 2980 600 {lab=VSS}
C {ipin.sym} 100 380 0 0 {name=p1 lab=IREF}
C {opin.sym} 3480 320 0 0 {name=p2 lab=VCM}
C {opin.sym} 1160 340 0 0 {name=p3 lab=IB1}
C {opin.sym} 1460 340 0 0 {name=p4 lab=IB2}
C {opin.sym} 1760 340 0 0 {name=p5 lab=IB3}
C {iopin.sym} 100 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} 100 600 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 440 0 1 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 440 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 440 0 0 {name=MN3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 80 0 0 {name=MP1 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 200 0 0 {name=MPC0 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=MPB l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 80 0 0 {name=MP2 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 200 0 0 {name=MPC1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 80 0 0 {name=MP3 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 200 0 0 {name=MPC2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 80 0 0 {name=MP4 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MPC3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 250 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 350 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3380 100 0 0 {name=R1 w=0.5e-6 l=194.4u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3380 240 0 0 {name=R2 w=0.5e-6 l=194.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3380 380 0 0 {name=R3 w=0.5e-6 l=194.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2580 150 0 0 {name=C3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2780 380 0 0 {name=C4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2980 380 0 0 {name=C5 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 860 380 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 380 130 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 950 290 0 0 {name=l4 lab=PC}
C {lab_wire.sym} 480 160 0 0 {name=l5 lab=PM0}
C {lab_wire.sym} 1100 160 0 0 {name=l6 lab=PM1}
C {lab_wire.sym} 1400 160 0 0 {name=l7 lab=PM2}
C {lab_wire.sym} 1700 160 0 0 {name=l8 lab=PM3}
C {lab_wire.sym} 3380 170 0 0 {name=l9 lab=VCMT}
N 1660 130 1960 130 {lab=PB}
N 1960 130 2260 130 {lab=PB}
N 1660 260 1960 260 {lab=PC}
N 1960 260 2260 260 {lab=PC}
N 2000 0 2000 50 {lab=VDD}
N 2000 80 2020 80 {lab=VDD}
N 2020 80 2020 0 {lab=VDD}
N 2000 110 2000 150 {lab=PM4}
N 2000 150 2000 170 {lab=PM4}
N 2000 200 2020 200 {lab=PM4}
N 2020 200 2020 150 {lab=PM4}
N 2020 150 2000 150 {lab=PM4}
N 2000 230 2000 340 {lab=IB4}
N 2000 340 2060 340 {lab=IB4}
N 1960 130 1960 80 {lab=PB}
N 1960 260 1960 200 {lab=PC}
C {opin.sym} 2060 340 0 0 {name=p8 lab=IB4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 80 0 0 {name=MP5 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 200 0 0 {name=MPC4 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 2000 160 0 0 {name=l10 lab=PM4}
T {offset DAC bias} 2100 60 0 0 0.2 0.2 {}
T {cascode} 2100 180 0 0 0.2 0.2 {}
N 2300 0 2300 50 {lab=VDD}
N 2300 80 2320 80 {lab=VDD}
N 2320 80 2320 0 {lab=VDD}
N 2300 110 2300 150 {lab=PM5}
N 2300 150 2300 170 {lab=PM5}
N 2300 200 2320 200 {lab=PM5}
N 2320 200 2320 150 {lab=PM5}
N 2320 150 2300 150 {lab=PM5}
N 2300 230 2300 340 {lab=IB5}
N 2300 340 2360 340 {lab=IB5}
N 2260 130 2260 80 {lab=PB}
N 2260 260 2260 200 {lab=PC}
C {opin.sym} 2360 340 0 0 {name=p9 lab=IB5}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 80 0 0 {name=MP6 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 200 0 0 {name=MPC5 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 2300 160 0 0 {name=l11 lab=PM5}
T {comparator bias} 2400 60 0 0 0.2 0.2 {}
T {cascode} 2400 180 0 0 0.2 0.2 {}
