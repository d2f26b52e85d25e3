v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 150 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=VDD dir=inout}
T {VDD} 95 4 0 1 0.2 0.2 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=VSS dir=inout}
T {VSS} 95 24 0 1 0.2 0.2 {}
L 4 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=XI dir=inout}
T {XI} 95 44 0 1 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=EN dir=in}
T {EN} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=HOLD dir=in}
T {HOLD} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=RESTORE dir=in}
T {RESTORE} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=EN_RING dir=in}
T {EN_RING} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=RANGE dir=in}
T {RANGE} -95 84 0 0 0.2 0.2 {}
L 4 120 70 100 70 {}
B 5 117.5 67.5 122.5 72.5 {name=IBP dir=inout}
T {IBP} 95 64 0 1 0.2 0.2 {}
L 4 120 90 100 90 {}
B 5 117.5 87.5 122.5 92.5 {name=IREF dir=inout}
T {IREF} 95 84 0 1 0.2 0.2 {}
L 4 120 110 100 110 {}
B 5 117.5 107.5 122.5 112.5 {name=AMP_OK dir=out}
T {AMP_OK} 95 104 0 1 0.2 0.2 {}
T {@symname} -60 155 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
