v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DVDD inverter} 40 -120 0 0 0.4 0.4 {}
T {OK inverter} 260 -120 0 0 0.4 0.4 {}
T {Cross-coupled shifter} 480 -120 0 0 0.4 0.4 {}
T {Output drivers} 960 -120 0 0 0.4 0.4 {}
T {weak long PMOS, the hv NMOS
wins with 0.26 V overdrive at slow} 540 40 0 0 0.2 0.2 {}
T {4 um, pulls down from
DVDD = 1.08 V in 1 ns} 540 280 0 0 0.2 0.2 {}
T {cuts the A path
while OK is low} 540 410 0 0 0.2 0.2 {}
T {forces NB low, so Y low
and YB high while OK is low} 900 290 0 0 0.2 0.2 {}
T {50 fF in under 2 ns} 1040 420 0 0 0.2 0.2 {}
N 40 0 120 0 {lab=DVDD}
N 120 0 160 0 {lab=DVDD}
N 240 0 320 0 {lab=VDD}
N 320 0 360 0 {lab=VDD}
N 360 0 520 0 {lab=VDD}
N 520 0 560 0 {lab=VDD}
N 560 0 720 0 {lab=VDD}
N 720 0 760 0 {lab=VDD}
N 760 0 1020 0 {lab=VDD}
N 1020 0 1060 0 {lab=VDD}
N 1060 0 1200 0 {lab=VDD}
N 1200 0 1240 0 {lab=VDD}
N 40 500 120 500 {lab=VSS}
N 120 500 160 500 {lab=VSS}
N 160 500 320 500 {lab=VSS}
N 320 500 360 500 {lab=VSS}
N 360 500 520 500 {lab=VSS}
N 520 500 560 500 {lab=VSS}
N 560 500 720 500 {lab=VSS}
N 720 500 760 500 {lab=VSS}
N 760 500 880 500 {lab=VSS}
N 880 500 920 500 {lab=VSS}
N 920 500 1020 500 {lab=VSS}
N 1020 500 1060 500 {lab=VSS}
N 1060 500 1200 500 {lab=VSS}
N 1200 500 1240 500 {lab=VSS}
N 120 0 120 70 {lab=DVDD}
N 120 100 160 100 {lab=DVDD}
N 160 100 160 0 {lab=DVDD}
N 120 430 120 500 {lab=VSS}
N 120 400 160 400 {lab=VSS}
N 160 400 160 500 {lab=VSS}
N 40 200 80 200 {lab=A}
N 80 100 100 100 {lab=A}
N 80 100 80 200 {lab=A}
N 80 200 80 400 {lab=A}
N 80 400 100 400 {lab=A}
N 80 200 440 200 {lab=A}
N 440 200 440 300 {lab=A}
N 440 300 480 300 {lab=A}
N 120 130 120 340 {lab=AB}
N 120 340 120 370 {lab=AB}
N 120 340 660 340 {lab=AB}
N 660 340 660 300 {lab=AB}
N 660 300 680 300 {lab=AB}
N 320 0 320 70 {lab=VDD}
N 320 100 360 100 {lab=VDD}
N 360 100 360 0 {lab=VDD}
N 320 430 320 500 {lab=VSS}
N 320 400 360 400 {lab=VSS}
N 360 400 360 500 {lab=VSS}
N 40 470 280 470 {lab=OK}
N 280 100 300 100 {lab=OK}
N 280 100 280 400 {lab=OK}
N 280 400 300 400 {lab=OK}
N 280 400 280 470 {lab=OK}
N 280 470 460 470 {lab=OK}
N 460 470 460 400 {lab=OK}
N 460 400 480 400 {lab=OK}
N 320 130 320 250 {lab=OKB}
N 320 250 320 370 {lab=OKB}
N 320 250 380 250 {lab=OKB}
N 380 250 380 460 {lab=OKB}
N 380 460 840 460 {lab=OKB}
N 840 460 840 300 {lab=OKB}
N 840 300 860 300 {lab=OKB}
N 520 0 520 70 {lab=VDD}
N 520 100 560 100 {lab=VDD}
N 560 100 560 0 {lab=VDD}
N 720 0 720 70 {lab=VDD}
N 720 100 760 100 {lab=VDD}
N 760 100 760 0 {lab=VDD}
N 520 130 520 160 {lab=NA}
N 520 160 520 220 {lab=NA}
N 520 220 520 270 {lab=NA}
N 520 160 640 160 {lab=NA}
N 640 160 640 100 {lab=NA}
N 640 100 680 100 {lab=NA}
N 720 130 720 190 {lab=NB}
N 720 190 720 240 {lab=NB}
N 720 240 720 270 {lab=NB}
N 720 190 460 190 {lab=NB}
N 460 190 460 100 {lab=NB}
N 460 100 480 100 {lab=NB}
N 520 330 520 370 {lab=NS}
N 520 300 560 300 {lab=VSS}
N 560 300 560 400 {lab=VSS}
N 520 400 560 400 {lab=VSS}
N 560 400 560 500 {lab=VSS}
N 520 430 520 500 {lab=VSS}
N 720 330 720 500 {lab=VSS}
N 720 300 760 300 {lab=VSS}
N 760 300 760 500 {lab=VSS}
N 720 240 880 240 {lab=NB}
N 880 240 880 270 {lab=NB}
N 880 330 880 500 {lab=VSS}
N 880 300 920 300 {lab=VSS}
N 920 300 920 500 {lab=VSS}
N 520 220 980 220 {lab=NA}
N 980 100 1000 100 {lab=NA}
N 980 100 980 220 {lab=NA}
N 980 220 980 400 {lab=NA}
N 980 400 1000 400 {lab=NA}
N 1020 0 1020 70 {lab=VDD}
N 1020 100 1060 100 {lab=VDD}
N 1060 100 1060 0 {lab=VDD}
N 1020 430 1020 500 {lab=VSS}
N 1020 400 1060 400 {lab=VSS}
N 1060 400 1060 500 {lab=VSS}
N 1020 130 1020 300 {lab=Y}
N 1020 300 1020 370 {lab=Y}
N 1020 300 1100 300 {lab=Y}
N 880 240 1160 240 {lab=NB}
N 1160 100 1180 100 {lab=NB}
N 1160 100 1160 240 {lab=NB}
N 1160 240 1160 400 {lab=NB}
N 1160 400 1180 400 {lab=NB}
N 1200 0 1200 70 {lab=VDD}
N 1200 100 1240 100 {lab=VDD}
N 1240 100 1240 0 {lab=VDD}
N 1200 430 1200 500 {lab=VSS}
N 1200 400 1240 400 {lab=VSS}
N 1240 400 1240 500 {lab=VSS}
N 1200 130 1200 300 {lab=YB}
N 1200 300 1200 370 {lab=YB}
N 1200 300 1280 300 {lab=YB}
C {ipin.sym} 40 200 0 0 {name=p1 lab=A}
C {opin.sym} 1100 300 0 0 {name=p2 lab=Y}
C {opin.sym} 1280 300 0 0 {name=p3 lab=YB}
C {ipin.sym} 40 470 0 0 {name=p4 lab=OK}
C {iopin.sym} 240 0 0 1 {name=p5 lab=VDD}
C {iopin.sym} 40 0 0 1 {name=p6 lab=DVDD}
C {iopin.sym} 40 500 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MO2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MO1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MNS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 300 0 0 {name=MN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MY2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MY1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 100 0 0 {name=MZ2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 400 0 0 {name=MZ1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 200 340 0 0 {name=l1 lab=AB}
C {lab_wire.sym} 600 460 0 0 {name=l2 lab=OKB}
C {lab_wire.sym} 600 160 0 0 {name=l3 lab=NA}
C {lab_wire.sym} 600 190 0 0 {name=l4 lab=NB}
