v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
T {A} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
T {Y} 55 -6 0 1 0.2 0.2 {}
L 4 -20 -80 -20 -60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
T {VDD} -15 -55 0 0 0.2 0.2 {}
L 4 20 -80 20 -60 {}
B 5 17.5 -82.5 22.5 -77.5 {name=DVDD dir=inout}
T {DVDD} 25 -55 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 20 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
