v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_LARGE, 3080.4 squares of rhigh at 0.5 um} -300 -160 0 0 0.4 0.4 {}
T {40 segments in series, joined in metal1} -40 -110 0 0 0.3 0.3 {}
T {The layout adds one dummy at each end, tied to the ring} 260 -110 0 0 0.3 0.3 {}
C {devices/iopin.sym} -280 -40 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -280 0 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -280 40 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 40 0 0 0 {name=R1[0:39]
w=0.5e-6
l=38.505e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l1 sig_type=std_logic lab=A,n[1:39]}
C {devices/lab_pin.sym} 40 30 0 0 {name=l2 sig_type=std_logic lab=n[1:39],B}
