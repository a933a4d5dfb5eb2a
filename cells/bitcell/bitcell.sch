v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MPULLDOWN_L
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 2 0 {name=p1 lab=Q}
C {lab_pin.sym} -20 240 0 0 {name=p2 lab=QB}
C {lab_pin.sym} 20 270 2 0 {name=p3 lab=VSS}
C {lab_pin.sym} 20 240 2 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MPULLDOWN_R
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 210 2 0 {name=p5 lab=QB}
C {lab_pin.sym} 380 240 0 0 {name=p6 lab=Q}
C {lab_pin.sym} 420 270 2 0 {name=p7 lab=VSS}
C {lab_pin.sym} 420 240 2 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPULLUP_L
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=p9 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=QB}
C {lab_pin.sym} 20 30 2 0 {name=p11 lab=Q}
C {lab_pin.sym} 20 0 2 0 {name=p12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPULLUP_R
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=p13 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=p14 lab=Q}
C {lab_pin.sym} 420 30 2 0 {name=p15 lab=QB}
C {lab_pin.sym} 420 0 2 0 {name=p16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MACCESS_L
l=0.13u
w=0.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 2 0 {name=p17 lab=BL}
C {lab_pin.sym} -20 480 0 0 {name=p18 lab=WL}
C {lab_pin.sym} 20 510 2 0 {name=p19 lab=Q}
C {lab_pin.sym} 20 480 2 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MACCESS_R
l=0.13u
w=0.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 450 2 0 {name=p21 lab=BLB}
C {lab_pin.sym} 380 480 0 0 {name=p22 lab=WL}
C {lab_pin.sym} 420 510 2 0 {name=p23 lab=QB}
C {lab_pin.sym} 420 480 2 0 {name=p24 lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p100 lab=BL}
C {iopin.sym} -300 60 0 0 {name=p101 lab=BLB}
C {ipin.sym} -300 120 0 0 {name=p102 lab=WL}
C {iopin.sym} -300 180 0 0 {name=p103 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p104 lab=VSS}
