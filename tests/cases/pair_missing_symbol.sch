v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MNIN_L
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos_nokit.sym} 100 -30 0 0 {name=MNIN_R
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} 20 -60 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 120 -60 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 20 0 0 0 {name=p3 lab=S}
C {devices/lab_pin.sym} 120 0 2 0 {name=p4 lab=S}
C {devices/lab_pin.sym} 20 -30 2 0 {name=p5 lab=S}
C {devices/lab_pin.sym} 120 -30 2 0 {name=p6 lab=S}
C {devices/ipin.sym} -20 -30 0 0 {name=p7 lab=G}
C {devices/lab_pin.sym} 80 -30 0 0 {name=p8 lab=G}
