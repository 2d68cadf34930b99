v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_core and each V_SW half get one dummy segment at each end in the layout, tied to the ring, which both LVS tools drop} -40 -260 0 0 0.4 0.4 {}
T {Core: MN1 diode on NA, MN2 eight units on R_core, cascoded both sides} -40 -130 0 0 0.4 0.4 {}
T {R_core: 485.6 squares of rppd at 0.5 um, 16 segments as in res_bias} -40 230 0 0 0.4 0.4 {}
T {Cascode bias: VNC leg and VPC leg} -40 590 0 0 0.4 0.4 {}
T {Start-up: MS1 pulls VPG down while MS3 carries no core current} -40 950 0 0 0.4 0.4 {}
T {I_REF leg 1: three mirror units and three cascodes} -40 1310 0 0 0.4 0.4 {}
T {I_REF leg 2: three mirror units and three cascodes} -40 1670 0 0 0.4 0.4 {}
T {I_REF leg 3: three mirror units and three cascodes} -40 2030 0 0 0.4 0.4 {}
T {I_REF leg 4: three mirror units and three cascodes} -40 2390 0 0 0.4 0.4 {}
T {V_SW divider: two halves of 1859.04 squares of rhigh at 0.5 um, 24 segments each} -40 2750 0 0 0.4 0.4 {}
N 20 -30 20 -60 {lab=NA}
N 20 30 20 60 {lab=VSS}
N -20 0 -40 0 {lab=NA}
N 20 0 100 0 {lab=VSS}
N 260 -30 260 -60 {lab=D2}
N 260 30 260 60 {lab=RS}
N 220 0 200 0 {lab=NA}
N 260 0 340 0 {lab=VSS}
N 500 -30 500 -60 {lab=N1}
N 500 30 500 60 {lab=NA}
N 460 0 440 0 {lab=VNC}
N 500 0 580 0 {lab=VSS}
N 740 -30 740 -60 {lab=VPG}
N 740 30 740 60 {lab=D2}
N 700 0 680 0 {lab=VNC}
N 740 0 820 0 {lab=VSS}
N 980 -30 980 -60 {lab=VDD}
N 980 30 980 60 {lab=P1}
N 940 0 920 0 {lab=VPG}
N 980 0 1060 0 {lab=VDD}
N 1220 -30 1220 -60 {lab=VDD}
N 1220 30 1220 60 {lab=P2}
N 1180 0 1160 0 {lab=VPG}
N 1220 0 1300 0 {lab=VDD}
N 1460 -30 1460 -60 {lab=P1}
N 1460 30 1460 60 {lab=N1}
N 1420 0 1400 0 {lab=VPC}
N 1460 0 1540 0 {lab=VDD}
N 1700 -30 1700 -60 {lab=P2}
N 1700 30 1700 60 {lab=VPG}
N 1660 0 1640 0 {lab=VPC}
N 1700 0 1780 0 {lab=VDD}
N 20 690 20 660 {lab=VDD}
N 20 750 20 780 {lab=VNC}
N -20 720 -40 720 {lab=VPG}
N 20 720 100 720 {lab=VDD}
N 260 690 260 660 {lab=VNC}
N 260 750 260 780 {lab=VNB}
N 220 720 200 720 {lab=VNC}
N 260 720 340 720 {lab=VSS}
N 500 690 500 660 {lab=VNB}
N 500 750 500 780 {lab=VSS}
N 460 720 440 720 {lab=VNB}
N 500 720 580 720 {lab=VSS}
N 740 690 740 660 {lab=VPC}
N 740 750 740 780 {lab=VSS}
N 700 720 680 720 {lab=VNB}
N 740 720 820 720 {lab=VSS}
N 980 690 980 660 {lab=VDD}
N 980 750 980 780 {lab=VPC}
N 940 720 920 720 {lab=VPC}
N 980 720 1060 720 {lab=VDD}
N 20 1050 20 1020 {lab=VPG}
N 20 1110 20 1140 {lab=VSS}
N -20 1080 -40 1080 {lab=VSU}
N 20 1080 100 1080 {lab=VSS}
N 260 1050 260 1020 {lab=VDD,SU[1:7]}
N 260 1110 260 1140 {lab=SU[1:7],VSU}
N 220 1080 200 1080 {lab=VNC}
N 260 1080 340 1080 {lab=VDD}
N 500 1050 500 1020 {lab=VSU}
N 500 1110 500 1140 {lab=VSS}
N 460 1080 440 1080 {lab=NA}
N 500 1080 580 1080 {lab=VSS}
N 20 1410 20 1380 {lab=VDD}
N 20 1470 20 1500 {lab=PL1}
N -20 1440 -40 1440 {lab=VPG}
N 20 1440 100 1440 {lab=VDD}
N 260 1410 260 1380 {lab=PL1}
N 260 1470 260 1500 {lab=IREF1}
N 220 1440 200 1440 {lab=VPC}
N 260 1440 340 1440 {lab=VDD}
N 20 1770 20 1740 {lab=VDD}
N 20 1830 20 1860 {lab=PL2}
N -20 1800 -40 1800 {lab=VPG}
N 20 1800 100 1800 {lab=VDD}
N 260 1770 260 1740 {lab=PL2}
N 260 1830 260 1860 {lab=IREF2}
N 220 1800 200 1800 {lab=VPC}
N 260 1800 340 1800 {lab=VDD}
N 20 2130 20 2100 {lab=VDD}
N 20 2190 20 2220 {lab=PL3}
N -20 2160 -40 2160 {lab=VPG}
N 20 2160 100 2160 {lab=VDD}
N 260 2130 260 2100 {lab=PL3}
N 260 2190 260 2220 {lab=IREF3}
N 220 2160 200 2160 {lab=VPC}
N 260 2160 340 2160 {lab=VDD}
N 20 2490 20 2460 {lab=VDD}
N 20 2550 20 2580 {lab=PL4}
N -20 2520 -40 2520 {lab=VPG}
N 20 2520 100 2520 {lab=VDD}
N 260 2490 260 2460 {lab=PL4}
N 260 2550 260 2580 {lab=IREF4}
N 220 2520 200 2520 {lab=VPC}
N 260 2520 340 2520 {lab=VDD}
C {devices/iopin.sym} -380 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 40 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -380 80 0 0 {name=p3 lab=IREF1}
C {devices/opin.sym} -380 120 0 0 {name=p4 lab=IREF2}
C {devices/opin.sym} -380 160 0 0 {name=p5 lab=IREF3}
C {devices/opin.sym} -380 200 0 0 {name=p6 lab=IREF4}
C {devices/opin.sym} -380 240 0 0 {name=p7 lab=VSW}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MN2[0:7]
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l5 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 260 60 0 1 {name=l6 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MNC1
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 500 60 0 1 {name=l10 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 440 0 0 0 {name=l11 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MNC2
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l13 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 740 60 0 1 {name=l14 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l15 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MP1
l=5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 60 0 1 {name=l18 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l19 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2
l=5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l22 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l23 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPC1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l25 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l26 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l27 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPC2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -60 0 1 {name=l29 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l30 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l31 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 40 360 0 0 {name=R_core[0:15]
w=0.5e-6
l=15.175e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 40 330 0 0 {name=l33 sig_type=std_logic lab=RS,RC[1:15]}
C {devices/lab_pin.sym} 40 390 0 0 {name=l34 sig_type=std_logic lab=RC[1:15],VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MBN1
l=5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 660 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 780 0 1 {name=l36 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} -40 720 0 0 {name=l37 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 100 720 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 720 0 0 {name=MBN2
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 660 0 1 {name=l39 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 260 780 0 1 {name=l40 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 200 720 0 0 {name=l41 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 340 720 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 720 0 0 {name=MBN3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 660 0 1 {name=l43 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 500 780 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 720 0 0 {name=l45 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 580 720 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 720 0 0 {name=MBP1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 660 0 1 {name=l47 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 740 780 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 720 0 0 {name=l49 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 820 720 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 720 0 0 {name=MBP2
l=10u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 660 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 780 0 1 {name=l52 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 920 720 0 0 {name=l53 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=MS1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l55 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 1080 0 0 {name=l57 sig_type=std_logic lab=VSU}
C {devices/lab_pin.sym} 100 1080 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1080 0 0 {name=MS2[0:7]
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1020 0 1 {name=l59 sig_type=std_logic lab=VDD,SU[1:7]}
C {devices/lab_pin.sym} 260 1140 0 1 {name=l60 sig_type=std_logic lab=SU[1:7],VSU}
C {devices/lab_pin.sym} 200 1080 0 0 {name=l61 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 340 1080 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1080 0 0 {name=MS3[0:1]
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1020 0 1 {name=l63 sig_type=std_logic lab=VSU}
C {devices/lab_pin.sym} 500 1140 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1080 0 0 {name=l65 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 580 1080 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=ML1[0:2]
l=5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l68 sig_type=std_logic lab=PL1}
C {devices/lab_pin.sym} -40 1440 0 0 {name=l69 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 100 1440 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1440 0 0 {name=MLC1[0:2]
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1380 0 1 {name=l71 sig_type=std_logic lab=PL1}
C {devices/lab_pin.sym} 260 1500 0 1 {name=l72 sig_type=std_logic lab=IREF1}
C {devices/lab_pin.sym} 200 1440 0 0 {name=l73 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 340 1440 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=ML2[0:2]
l=5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l76 sig_type=std_logic lab=PL2}
C {devices/lab_pin.sym} -40 1800 0 0 {name=l77 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 100 1800 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1800 0 0 {name=MLC2[0:2]
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1740 0 1 {name=l79 sig_type=std_logic lab=PL2}
C {devices/lab_pin.sym} 260 1860 0 1 {name=l80 sig_type=std_logic lab=IREF2}
C {devices/lab_pin.sym} 200 1800 0 0 {name=l81 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2160 0 0 {name=ML3[0:2]
l=5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l84 sig_type=std_logic lab=PL3}
C {devices/lab_pin.sym} -40 2160 0 0 {name=l85 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 100 2160 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2160 0 0 {name=MLC3[0:2]
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 2100 0 1 {name=l87 sig_type=std_logic lab=PL3}
C {devices/lab_pin.sym} 260 2220 0 1 {name=l88 sig_type=std_logic lab=IREF3}
C {devices/lab_pin.sym} 200 2160 0 0 {name=l89 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 340 2160 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2520 0 0 {name=ML4[0:2]
l=5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2460 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2580 0 1 {name=l92 sig_type=std_logic lab=PL4}
C {devices/lab_pin.sym} -40 2520 0 0 {name=l93 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 100 2520 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2520 0 0 {name=MLC4[0:2]
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 2460 0 1 {name=l95 sig_type=std_logic lab=PL4}
C {devices/lab_pin.sym} 260 2580 0 1 {name=l96 sig_type=std_logic lab=IREF4}
C {devices/lab_pin.sym} 200 2520 0 0 {name=l97 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 340 2520 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 40 2880 0 0 {name=R_SWH[0:23]
w=0.5e-6
l=38.73e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 40 2850 0 0 {name=l99 sig_type=std_logic lab=VDD,SH[1:11],VSW_UPPER,SH[13:23]}
C {devices/lab_pin.sym} 40 2910 0 0 {name=l100 sig_type=std_logic lab=SH[1:11],VSW_UPPER,SH[13:23],VSW}
C {sg13g2_pr/rhigh.sym} 440 2880 0 0 {name=R_SWL[0:23]
w=0.5e-6
l=38.73e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 440 2850 0 0 {name=l101 sig_type=std_logic lab=VSW,SL[1:11],VSW_LOWER,SL[13:23]}
C {devices/lab_pin.sym} 440 2910 0 0 {name=l102 sig_type=std_logic lab=SL[1:11],VSW_LOWER,SL[13:23],VSS}
T {Row-end dummies beside MN2, MNC1, MNC2, MBN2 and MPC1, tied to the source of their row} -40 3110 0 0 0.4 0.4 {}
N 20 3210 20 3180 {lab=RS}
N 20 3270 20 3300 {lab=RS}
N -20 3240 -40 3240 {lab=RS}
N 20 3240 100 3240 {lab=VSS}
N 260 3210 260 3180 {lab=NA}
N 260 3270 260 3300 {lab=NA}
N 220 3240 200 3240 {lab=NA}
N 260 3240 340 3240 {lab=VSS}
N 500 3210 500 3180 {lab=D2}
N 500 3270 500 3300 {lab=D2}
N 460 3240 440 3240 {lab=D2}
N 500 3240 580 3240 {lab=VSS}
N 740 3210 740 3180 {lab=VNB}
N 740 3270 740 3300 {lab=VNB}
N 700 3240 680 3240 {lab=VNB}
N 740 3240 820 3240 {lab=VSS}
N 980 3210 980 3180 {lab=P1}
N 980 3270 980 3300 {lab=P1}
N 940 3240 920 3240 {lab=P1}
N 980 3240 1060 3240 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3240 0 0 {name=MN2_DUMMY[0:3]
l=2u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3180 0 1 {name=l103 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l104 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} -40 3240 0 0 {name=l105 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 100 3240 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 3240 0 0 {name=MNC1_DUMMY[0:3]
l=2u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 3180 0 1 {name=l107 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 260 3300 0 1 {name=l108 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 200 3240 0 0 {name=l109 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 340 3240 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 3240 0 0 {name=MNC2_DUMMY[0:3]
l=2u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 3180 0 1 {name=l111 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 500 3300 0 1 {name=l112 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 440 3240 0 0 {name=l113 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 580 3240 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3240 0 0 {name=MBN2_DUMMY[0:3]
l=2u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 3180 0 1 {name=l115 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 740 3300 0 1 {name=l116 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 680 3240 0 0 {name=l117 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 820 3240 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 3240 0 0 {name=MPC1_DUMMY[0:3]
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 3180 0 1 {name=l119 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 980 3300 0 1 {name=l120 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 920 3240 0 0 {name=l121 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1060 3240 0 1 {name=l122 sig_type=std_logic lab=VDD}
