v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD input inverter} 40 -120 0 0 0.4 0.4 {}
T {DVDD latch} 300 -120 0 0 0.4 0.4 {}
T {DVDD driver} 660 -120 0 0 0.4 0.4 {}
T {hv gates stand 3.6 V} 130 80 0 0 0.2 0.2 {}
T {full VDD gate drive
beats the lv PMOS at 1.08 V} 330 300 0 0 0.2 0.2 {}
T {minimum lv PMOS
so the hv pull-down wins} 330 30 0 0 0.2 0.2 {}
T {drives the standard-cell input} 740 220 0 0 0.2 0.2 {}
N 40 0 120 0 {lab=VDD}
N 120 0 160 0 {lab=VDD}
N 260 0 320 0 {lab=DVDD}
N 320 0 360 0 {lab=DVDD}
N 360 0 520 0 {lab=DVDD}
N 520 0 560 0 {lab=DVDD}
N 560 0 720 0 {lab=DVDD}
N 720 0 760 0 {lab=DVDD}
N 40 400 120 400 {lab=VSS}
N 120 400 160 400 {lab=VSS}
N 160 400 320 400 {lab=VSS}
N 320 400 360 400 {lab=VSS}
N 360 400 520 400 {lab=VSS}
N 520 400 560 400 {lab=VSS}
N 560 400 720 400 {lab=VSS}
N 720 400 760 400 {lab=VSS}
N 120 0 120 70 {lab=VDD}
N 120 100 160 100 {lab=VDD}
N 160 100 160 0 {lab=VDD}
N 120 290 120 400 {lab=VSS}
N 120 260 160 260 {lab=VSS}
N 160 260 160 400 {lab=VSS}
N 40 180 80 180 {lab=A}
N 80 100 100 100 {lab=A}
N 80 100 80 180 {lab=A}
N 80 180 80 260 {lab=A}
N 80 260 100 260 {lab=A}
N 80 180 280 180 {lab=A}
N 280 180 280 260 {lab=A}
N 120 130 120 200 {lab=AB}
N 120 200 120 230 {lab=AB}
N 120 200 460 200 {lab=AB}
N 460 200 460 260 {lab=AB}
N 460 260 480 260 {lab=AB}
N 320 0 320 70 {lab=DVDD}
N 320 100 360 100 {lab=DVDD}
N 360 100 360 0 {lab=DVDD}
N 520 0 520 70 {lab=DVDD}
N 520 100 560 100 {lab=DVDD}
N 560 100 560 0 {lab=DVDD}
N 320 130 320 150 {lab=X}
N 320 150 320 210 {lab=X}
N 320 210 320 230 {lab=X}
N 320 150 440 150 {lab=X}
N 440 150 440 100 {lab=X}
N 440 100 480 100 {lab=X}
N 520 130 520 170 {lab=XB}
N 520 170 520 230 {lab=XB}
N 520 170 260 170 {lab=XB}
N 260 170 260 100 {lab=XB}
N 260 100 280 100 {lab=XB}
N 320 290 320 400 {lab=VSS}
N 320 260 360 260 {lab=VSS}
N 360 260 360 400 {lab=VSS}
N 520 290 520 400 {lab=VSS}
N 520 260 560 260 {lab=VSS}
N 560 260 560 400 {lab=VSS}
N 320 210 640 210 {lab=X}
N 640 210 640 180 {lab=X}
N 640 180 680 180 {lab=X}
N 680 100 700 100 {lab=X}
N 680 100 680 180 {lab=X}
N 680 180 680 260 {lab=X}
N 680 260 700 260 {lab=X}
N 720 0 720 70 {lab=DVDD}
N 720 100 760 100 {lab=DVDD}
N 760 100 760 0 {lab=DVDD}
N 720 130 720 180 {lab=Y}
N 720 180 720 230 {lab=Y}
N 720 180 800 180 {lab=Y}
N 720 290 720 400 {lab=VSS}
N 720 260 760 260 {lab=VSS}
N 760 260 760 400 {lab=VSS}
C {ipin.sym} 40 180 0 0 {name=p1 lab=A}
C {opin.sym} 800 180 0 0 {name=p2 lab=Y}
C {iopin.sym} 40 0 0 1 {name=p3 lab=VDD}
C {iopin.sym} 260 0 0 1 {name=p4 lab=DVDD}
C {iopin.sym} 40 400 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MI2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 260 0 0 {name=MI1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=MN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 260 0 0 {name=MN2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MY2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=MY1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 400 150 0 0 {name=l1 lab=X}
C {lab_wire.sym} 400 170 0 0 {name=l2 lab=XB}
C {lab_wire.sym} 200 200 0 0 {name=l3 lab=AB}
