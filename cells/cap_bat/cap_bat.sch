v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Six fingers of 10/7.5 um, source, drain and NWell on W} -40 -130 0 0 0.4 0.4 {}
T {VSS is the guard ring only} -420 260 0 0 0.4 0.4 {}
N 20 -30 20 -60 {lab=W}
N 20 30 20 60 {lab=W}
N -20 0 -40 0 {lab=G}
N 20 0 100 0 {lab=W}
N 260 -30 260 -60 {lab=W}
N 260 30 260 60 {lab=W}
N 220 0 200 0 {lab=G}
N 260 0 340 0 {lab=W}
N 500 -30 500 -60 {lab=W}
N 500 30 500 60 {lab=W}
N 460 0 440 0 {lab=G}
N 500 0 580 0 {lab=W}
N 20 210 20 180 {lab=W}
N 20 270 20 300 {lab=W}
N -20 240 -40 240 {lab=G}
N 20 240 100 240 {lab=W}
N 260 210 260 180 {lab=W}
N 260 270 260 300 {lab=W}
N 220 240 200 240 {lab=G}
N 260 240 340 240 {lab=W}
N 500 210 500 180 {lab=W}
N 500 270 500 300 {lab=W}
N 460 240 440 240 {lab=G}
N 500 240 580 240 {lab=W}
C {devices/iopin.sym} -380 0 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -380 40 0 0 {name=p2 lab=W}
C {devices/iopin.sym} -380 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=7.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M2
l=7.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l5 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 260 60 0 1 {name=l6 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M3
l=7.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l9 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 500 60 0 1 {name=l10 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 440 0 0 0 {name=l11 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M4
l=7.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 180 0 1 {name=l13 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} -40 240 0 0 {name=l15 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 100 240 0 1 {name=l16 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 240 0 0 {name=M5
l=7.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 180 0 1 {name=l17 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 260 300 0 1 {name=l18 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 200 240 0 0 {name=l19 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 340 240 0 1 {name=l20 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 240 0 0 {name=M6
l=7.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 180 0 1 {name=l21 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 500 300 0 1 {name=l22 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 440 240 0 0 {name=l23 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 580 240 0 1 {name=l24 sig_type=std_logic lab=W}
