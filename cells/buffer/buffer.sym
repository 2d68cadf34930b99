v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
P 4 4 -100 -60 100 0 -100 60 -100 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IN dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=IREF dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VSW dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -95 -46 0 0 0.2 0.2 {}
T {IREF} -95 -6 0 0 0.2 0.2 {}
T {VSW} -95 34 0 0 0.2 0.2 {}
T {OUT} 95 -6 0 1 0.2 0.2 {}
T {VDD} 5 -70 0 0 0.2 0.2 {}
T {VSS} 5 55 0 0 0.2 0.2 {}
T {@symname} -60 70 0 0 0.25 0.25 {}
T {@name} -60 -80 0 0 0.25 0.25 {}
