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
B 5 117.5 -62.5 122.5 -57.5 {name=X dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=N2 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=RDT dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=RDV dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TRIM0 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM2 dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 100 -60 120 -60 {}
T {X} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {N2} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {RDT} 95 14 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {RDV} 95 54 0 1 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {TRIM0} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {TRIM1} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {TRIM2} -95 34 0 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {VSS} 5 83 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 105 -115 0 0 0.2 0.2 {}
