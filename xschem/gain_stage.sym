v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VIP dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VIM dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=VOP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VOM dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCM dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VPG dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VCF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VMG dir=out}
B 5 97.5 37.5 102.5 42.5 {name=NBIAS dir=out}
B 5 97.5 77.5 102.5 82.5 {name=PBIAS dir=out}
B 5 -102.5 97.5 -97.5 102.5 {name=EN dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VIP} -75 -106 0 0 0.2 0.2 {}
T {VIM} -75 -66 0 0 0.2 0.2 {}
T {VCM} -75 -26 0 0 0.2 0.2 {}
T {VPG} -75 14 0 0 0.2 0.2 {}
T {VCF} -75 54 0 0 0.2 0.2 {}
T {EN} -75 94 0 0 0.2 0.2 {}
T {VOP} 75 -86 0 1 0.2 0.2 {}
T {VOM} 75 -46 0 1 0.2 0.2 {}
T {VMG} 75 -6 0 1 0.2 0.2 {}
T {NBIAS} 75 34 0 1 0.2 0.2 {}
T {PBIAS} 75 74 0 1 0.2 0.2 {}
T {VDD} 5 -116 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
