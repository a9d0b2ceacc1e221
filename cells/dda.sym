v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=FBP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=FBN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=IB dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 -120 -80 -100 -80 {}
T {INP} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {INN} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {FBP} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {FBN} -95 34 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {OUT} 95 -6 0 1 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {IB} -95 74 0 0 0.2 0.2 {}
L 4 0 -140 0 -120 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
T {VSS} 5 103 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 105 -135 0 0 0.2 0.2 {}
