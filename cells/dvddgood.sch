v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DVDD sense} 40 -120 0 0 0.4 0.4 {}
T {Drivers} 340 -120 0 0 0.4 0.4 {}
T {2 MOhm, 1.7 uA at most} 120 80 0 0 0.2 0.2 {}
T {W/L 1 at about 1 uA, so the
lower Vth at fast is offset by more
overdrive and I*R2} 120 200 0 0 0.2 0.2 {}
T {sets the rise near 0.96 V} 120 320 0 0 0.2 0.2 {}
T {shorted while OK is high,
60 mV of hysteresis} 250 400 0 0 0.2 0.2 {}
T {long L limits the crowbar
current while D crosses} 380 200 0 0 0.2 0.2 {}
T {drives every shifter} 700 150 0 0 0.2 0.2 {}
N 20 0 100 0 {lab=VDD}
N 100 0 360 0 {lab=VDD}
N 360 0 400 0 {lab=VDD}
N 400 0 520 0 {lab=VDD}
N 520 0 560 0 {lab=VDD}
N 560 0 680 0 {lab=VDD}
N 680 0 720 0 {lab=VDD}
N 20 600 100 600 {lab=VSS}
N 100 600 120 600 {lab=VSS}
N 120 600 220 600 {lab=VSS}
N 220 600 240 600 {lab=VSS}
N 240 600 360 600 {lab=VSS}
N 360 600 400 600 {lab=VSS}
N 400 600 520 600 {lab=VSS}
N 520 600 560 600 {lab=VSS}
N 560 600 680 600 {lab=VSS}
N 680 600 720 600 {lab=VSS}
N 100 0 100 70 {lab=VDD}
N 100 130 100 170 {lab=D}
N 100 170 100 210 {lab=D}
N 20 240 60 240 {lab=DVDD}
N 100 240 120 240 {lab=VSS}
N 120 240 120 600 {lab=VSS}
N 100 270 100 300 {lab=S}
N 100 360 100 400 {lab=T}
N 100 400 100 430 {lab=T}
N 100 490 100 600 {lab=VSS}
N 100 400 220 400 {lab=T}
N 220 400 220 430 {lab=T}
N 220 490 220 600 {lab=VSS}
N 220 460 240 460 {lab=VSS}
N 240 460 240 600 {lab=VSS}
N 100 170 300 170 {lab=D}
N 300 100 320 100 {lab=D}
N 300 100 300 170 {lab=D}
N 300 170 300 400 {lab=D}
N 300 400 320 400 {lab=D}
N 360 0 360 70 {lab=VDD}
N 360 100 400 100 {lab=VDD}
N 400 100 400 0 {lab=VDD}
N 360 430 360 600 {lab=VSS}
N 360 400 400 400 {lab=VSS}
N 400 400 400 600 {lab=VSS}
N 360 130 360 250 {lab=E}
N 360 250 360 370 {lab=E}
N 360 250 480 250 {lab=E}
N 480 100 500 100 {lab=E}
N 480 100 480 250 {lab=E}
N 480 250 480 400 {lab=E}
N 480 400 500 400 {lab=E}
N 520 0 520 70 {lab=VDD}
N 520 100 560 100 {lab=VDD}
N 560 100 560 0 {lab=VDD}
N 520 430 520 600 {lab=VSS}
N 520 400 560 400 {lab=VSS}
N 560 400 560 600 {lab=VSS}
N 520 130 520 250 {lab=F}
N 520 250 520 370 {lab=F}
N 520 250 640 250 {lab=F}
N 640 100 660 100 {lab=F}
N 640 100 640 250 {lab=F}
N 640 250 640 400 {lab=F}
N 640 400 660 400 {lab=F}
N 680 0 680 70 {lab=VDD}
N 680 100 720 100 {lab=VDD}
N 720 100 720 0 {lab=VDD}
N 680 430 680 600 {lab=VSS}
N 680 400 720 400 {lab=VSS}
N 720 400 720 600 {lab=VSS}
N 680 130 680 250 {lab=OK}
N 680 250 680 370 {lab=OK}
N 680 250 760 250 {lab=OK}
N 760 250 760 550 {lab=OK}
N 760 550 180 550 {lab=OK}
N 180 550 180 460 {lab=OK}
N 180 460 200 460 {lab=OK}
C {ipin.sym} 20 240 0 0 {name=p1 lab=DVDD}
C {opin.sym} 760 250 0 0 {name=p2 lab=OK}
C {iopin.sym} 20 0 0 1 {name=p3 lab=VDD}
C {iopin.sym} 20 600 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=R1 w=0.5e-6 l=900u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 240 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 100 330 0 0 {name=R2 w=0.5e-6 l=75u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 460 0 0 {name=R3 w=0.5e-6 l=20u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 460 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 100 0 0 {name=M3 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 400 0 0 {name=M4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=M6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 100 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 400 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 200 170 0 0 {name=l1 lab=D}
C {lab_wire.sym} 100 285 0 0 {name=l2 lab=S}
C {lab_wire.sym} 160 400 0 0 {name=l3 lab=T}
