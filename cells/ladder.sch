v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference string, 54k, 61 uA at 3.3 V} 240 -80 0 0 0.4 0.4 {}
T {Equal source resistance} 520 -80 0 0 0.4 0.4 {}
T {10 pF a tap keeps the taps
low at MHz. Two channels on
one bare 13k tap oscillated
at 7.4 MHz} 860 120 0 0 0.2 0.2 {}
T {39 of 66 parts
2 um wide for matching} 440 80 0 0 0.2 0.2 {}
T {5 of 66 parts, a = VDD x 5/66
twin of R2} 440 240 0 0 0.2 0.2 {}
T {5 of 66 parts} 440 360 0 0 0.2 0.2 {}
T {17 of 66 parts
less the 65 ohm of MEN} 440 480 0 0 0.2 0.2 {}
T {wide so that its 65 ohm
hardly moves the taps} 440 660 0 0 0.2 0.2 {}
T {1.05k pads LAD0
to the 13.05k of LADP} 580 360 0 0 0.2 0.2 {}
T {2.73k pads LADN
to the 13.05k of LADP} 700 500 0 0 0.2 0.2 {}
N 100 0 400 0 {lab=VDD}
N 400 0 900 0 {lab=VDD}
N 100 800 400 800 {lab=VSS}
N 400 800 420 800 {lab=VSS}
N 420 800 900 800 {lab=VSS}
N 400 0 400 70 {lab=VDD}
N 400 130 400 200 {lab=LADP}
N 400 200 400 230 {lab=LADP}
N 400 200 740 200 {lab=LADP}
N 740 200 800 200 {lab=LADP}
N 400 290 400 320 {lab=T0}
N 400 320 400 350 {lab=T0}
N 400 320 560 320 {lab=T0}
N 560 320 560 350 {lab=T0}
N 560 410 560 440 {lab=LAD0}
N 560 440 740 440 {lab=LAD0}
N 740 440 800 440 {lab=LAD0}
N 400 410 400 460 {lab=TN}
N 400 460 400 470 {lab=TN}
N 400 460 680 460 {lab=TN}
N 680 460 680 490 {lab=TN}
N 680 550 680 580 {lab=LADN}
N 680 580 740 580 {lab=LADN}
N 740 580 800 580 {lab=LADN}
N 400 530 400 610 {lab=BOT}
N 400 670 400 800 {lab=VSS}
N 400 640 420 640 {lab=VSS}
N 420 640 420 800 {lab=VSS}
N 200 640 360 640 {lab=EN}
C {iopin.sym} 100 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} 200 640 0 0 {name=p3 lab=EN}
C {opin.sym} 800 200 0 0 {name=p4 lab=LADP}
C {opin.sym} 800 440 0 0 {name=p5 lab=LAD0}
C {opin.sym} 800 580 0 0 {name=p6 lab=LADN}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R4 w=2e-6 l=246.655u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 260 0 0 {name=R3 w=2e-6 l=31.385u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 380 0 0 {name=R2 w=2e-6 l=31.385u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R1 w=2e-6 l=106.86u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 380 0 0 {name=RE0 w=2e-6 l=7.885u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 680 520 0 0 {name=REN w=2e-6 l=20.835u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 640 0 0 {name=MEN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 400 320 0 0 {name=l1 lab=T0}
C {lab_wire.sym} 400 460 0 0 {name=l2 lab=TN}
C {lab_wire.sym} 400 580 0 0 {name=l3 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 740 230 0 0 {name=CP model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 470 0 0 {name=C0 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 610 0 0 {name=CN model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 260 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 740 500 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 740 640 0 0 {name=l6 lab=VSS}
