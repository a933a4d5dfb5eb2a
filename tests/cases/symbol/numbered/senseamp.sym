v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 30 -60 30 {}
L 4 60 -50 80 -50 {}
L 4 60 -20 80 -20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BLB dir=in sim_pinnumber=2}
B 5 -82.5 -52.5 -77.5 -47.5 {name=BL dir=in sim_pinnumber=1}
B 5 -82.5 27.5 -77.5 32.5 {name=SAE dir=in sim_pinnumber=3}
B 5 77.5 -52.5 82.5 -47.5 {name=Q dir=out sim_pinnumber=4}
B 5 77.5 -22.5 82.5 -17.5 {name=QB dir=out sim_pinnumber=5}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=6}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=7}
T {BL} -55 -57 0 0 0.2 0.2 {}
T {BLB} -55 -27 0 0 0.2 0.2 {}
T {SAE} -55 23 0 0 0.2 0.2 {}
T {Q} 55 -57 0 1 0.2 0.2 {}
T {QB} 55 -27 0 1 0.2 0.2 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VSS} 5 62 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
