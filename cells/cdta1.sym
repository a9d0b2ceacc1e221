v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=P dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=N dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=X1A dir=out}
B 5 117.5 17.5 122.5 22.5 {name=X1B dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=VREF dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=IB dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
T {P} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {N} -95 -26 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {X1A} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {X1B} 95 14 0 1 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {VREF} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {IB} -95 54 0 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {VSS} 5 83 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 105 -115 0 0 0.2 0.2 {}
