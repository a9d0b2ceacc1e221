v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=OUT dir=in}
T {OUT} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INA dir=in}
T {INA} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SAMPLE dir=in}
T {SAMPLE} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=STROBE dir=in}
T {STROBE} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=MODE dir=in}
T {MODE} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=EN dir=in}
T {EN} -95 94 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=DEC dir=out}
T {DEC} 95 -6 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=IB dir=in}
T {IB} 95 74 0 1 0.2 0.2 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
T {VDD} 5 -135 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {VSS} 5 120 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 105 -155 0 0 0.2 0.2 {}
