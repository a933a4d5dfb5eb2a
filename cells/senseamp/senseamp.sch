v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPISO_L
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=p1 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=SAE}
C {lab_pin.sym} 20 -30 2 0 {name=p3 lab=BL}
C {lab_pin.sym} 20 0 2 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNCAP_L
l=0.51u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=p5 lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=p6 lab=INP}
C {lab_pin.sym} 20 150 2 0 {name=p7 lab=VSS}
C {lab_pin.sym} 20 120 2 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNIN_L
l=0.14u
w=7.50u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 2 0 {name=p9 lab=X}
C {lab_pin.sym} -20 240 0 0 {name=p10 lab=INP}
C {lab_pin.sym} 20 270 2 0 {name=p11 lab=TAIL}
C {lab_pin.sym} 20 240 2 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNLAT_L
l=0.27u
w=2.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 2 0 {name=p13 lab=LN}
C {lab_pin.sym} -20 360 0 0 {name=p14 lab=RN}
C {lab_pin.sym} 20 390 2 0 {name=p15 lab=X}
C {lab_pin.sym} 20 360 2 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPLAT_L
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 510 2 0 {name=p17 lab=LN}
C {lab_pin.sym} -20 480 0 0 {name=p18 lab=RN}
C {lab_pin.sym} 20 450 2 0 {name=p19 lab=VDD}
C {lab_pin.sym} 20 480 2 0 {name=p20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPRST_L
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 2 0 {name=p21 lab=LN}
C {lab_pin.sym} -20 600 0 0 {name=p22 lab=SAE}
C {lab_pin.sym} 20 570 2 0 {name=p23 lab=VDD}
C {lab_pin.sym} 20 600 2 0 {name=p24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPRSTX_L
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 2 0 {name=p25 lab=X}
C {lab_pin.sym} -20 720 0 0 {name=p26 lab=SAE}
C {lab_pin.sym} 20 690 2 0 {name=p27 lab=VDD}
C {lab_pin.sym} 20 720 2 0 {name=p28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPOUT_L
l=0.13u
w=0.61u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 2 0 {name=p29 lab=Q}
C {lab_pin.sym} -20 840 0 0 {name=p30 lab=LN}
C {lab_pin.sym} 20 810 2 0 {name=p31 lab=VDD}
C {lab_pin.sym} 20 840 2 0 {name=p32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNOUT_L
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 2 0 {name=p33 lab=Q}
C {lab_pin.sym} -20 960 0 0 {name=p34 lab=LN}
C {lab_pin.sym} 20 990 2 0 {name=p35 lab=VSS}
C {lab_pin.sym} 20 960 2 0 {name=p36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNTAIL
l=0.24u
w=2.16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 2 0 {name=p37 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=p38 lab=SAE}
C {lab_pin.sym} 320 30 2 0 {name=p39 lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=p40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPISO_R
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 2 0 {name=p41 lab=INN}
C {lab_pin.sym} 580 0 0 0 {name=p42 lab=SAE}
C {lab_pin.sym} 620 -30 2 0 {name=p43 lab=BLB}
C {lab_pin.sym} 620 0 2 0 {name=p44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MNCAP_R
l=0.51u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 90 2 0 {name=p45 lab=VSS}
C {lab_pin.sym} 580 120 0 0 {name=p46 lab=INN}
C {lab_pin.sym} 620 150 2 0 {name=p47 lab=VSS}
C {lab_pin.sym} 620 120 2 0 {name=p48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MNIN_R
l=0.14u
w=7.50u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 210 2 0 {name=p49 lab=Y}
C {lab_pin.sym} 580 240 0 0 {name=p50 lab=INN}
C {lab_pin.sym} 620 270 2 0 {name=p51 lab=TAIL}
C {lab_pin.sym} 620 240 2 0 {name=p52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MNLAT_R
l=0.27u
w=2.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 330 2 0 {name=p53 lab=RN}
C {lab_pin.sym} 580 360 0 0 {name=p54 lab=LN}
C {lab_pin.sym} 620 390 2 0 {name=p55 lab=Y}
C {lab_pin.sym} 620 360 2 0 {name=p56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MPLAT_R
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 510 2 0 {name=p57 lab=RN}
C {lab_pin.sym} 580 480 0 0 {name=p58 lab=LN}
C {lab_pin.sym} 620 450 2 0 {name=p59 lab=VDD}
C {lab_pin.sym} 620 480 2 0 {name=p60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPRST_R
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 2 0 {name=p61 lab=RN}
C {lab_pin.sym} 580 600 0 0 {name=p62 lab=SAE}
C {lab_pin.sym} 620 570 2 0 {name=p63 lab=VDD}
C {lab_pin.sym} 620 600 2 0 {name=p64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=MPRSTX_R
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 750 2 0 {name=p65 lab=Y}
C {lab_pin.sym} 580 720 0 0 {name=p66 lab=SAE}
C {lab_pin.sym} 620 690 2 0 {name=p67 lab=VDD}
C {lab_pin.sym} 620 720 2 0 {name=p68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 840 0 0 {name=MPOUT_R
l=0.13u
w=0.61u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 870 2 0 {name=p69 lab=QB}
C {lab_pin.sym} 580 840 0 0 {name=p70 lab=RN}
C {lab_pin.sym} 620 810 2 0 {name=p71 lab=VDD}
C {lab_pin.sym} 620 840 2 0 {name=p72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MNOUT_R
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 930 2 0 {name=p73 lab=QB}
C {lab_pin.sym} 580 960 0 0 {name=p74 lab=RN}
C {lab_pin.sym} 620 990 2 0 {name=p75 lab=VSS}
C {lab_pin.sym} 620 960 2 0 {name=p76 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p100 lab=BL}
C {ipin.sym} -300 60 0 0 {name=p101 lab=BLB}
C {ipin.sym} -300 120 0 0 {name=p102 lab=SAE}
C {opin.sym} -300 180 0 0 {name=p103 lab=Q}
C {opin.sym} -300 240 0 0 {name=p104 lab=QB}
C {iopin.sym} -300 300 0 0 {name=p105 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MNDUM_L
l=0.13u
w=2.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1050 2 0 {name=p107 lab=LN}
C {lab_pin.sym} -20 1080 0 0 {name=p108 lab=VSS}
C {lab_pin.sym} 20 1110 2 0 {name=p109 lab=VSS}
C {lab_pin.sym} 20 1080 2 0 {name=p110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1080 0 0 {name=MNDUM_R
l=0.13u
w=2.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1050 2 0 {name=p111 lab=RN}
C {lab_pin.sym} 580 1080 0 0 {name=p112 lab=VSS}
C {lab_pin.sym} 620 1110 2 0 {name=p113 lab=VSS}
C {lab_pin.sym} 620 1080 2 0 {name=p114 lab=VSS}
