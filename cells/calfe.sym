v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -180 80 180 {}
T {@symname} -30 -210 0 0 0.3 0.3 {}
T {@name} 85 -200 0 0 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=INX dir=in}
T {INX} -75 -166 0 0 0.2 0.2 {}
L 4 80 -160 100 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=INA dir=out}
T {INA} 75 -166 0 1 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=N dir=inout}
T {N} 75 -126 0 1 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=LADP dir=in}
T {LADP} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=LAD0 dir=in}
T {LAD0} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=LADN dir=in}
T {LADN} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SEL0 dir=in}
T {SEL0} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SEL1 dir=in}
T {SEL1} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=OFS0 dir=in}
T {OFS0} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OFS1 dir=in}
T {OFS1} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=OFS2 dir=in}
T {OFS2} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=OFS3 dir=in}
T {OFS3} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=OFS4 dir=in}
T {OFS4} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=OFS5 dir=in}
T {OFS5} -75 114 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=IB dir=in}
T {IB} -75 154 0 0 0.2 0.2 {}
L 4 0 -200 0 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
T {VDD} 5 -175 0 0 0.2 0.2 {}
L 4 0 180 0 200 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {VSS} 5 160 0 0 0.2 0.2 {}
