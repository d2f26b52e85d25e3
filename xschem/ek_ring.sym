v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} -60 150 0 0 0.3 0.3 {}
L 7 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VDD dir=inout}
T {VDD} -115 -126 0 0 0.2 0.2 {}
L 7 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VSS dir=inout}
T {VSS} -115 -86 0 0 0.2 0.2 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=EN dir=in}
T {EN} -115 -46 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=RANGE dir=in}
T {RANGE} -115 -6 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IREF dir=inout}
T {IREF} -115 34 0 0 0.2 0.2 {}
L 7 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=TC[30:0] dir=in}
T {TC[30:0]} -115 74 0 0 0.2 0.2 {}
L 7 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=TF[6:0] dir=in}
T {TF[6:0]} -115 114 0 0 0.2 0.2 {}
L 7 120 -120 140 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=RINJ dir=out}
T {RINJ} 115 -126 0 1 0.2 0.2 {}
L 7 120 -80 140 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=RCNT dir=out}
T {RCNT} 115 -86 0 1 0.2 0.2 {}
