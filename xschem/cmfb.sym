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
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VOP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VOM dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCM dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VPG dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VCF dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=EN dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VOP} -75 -86 0 0 0.2 0.2 {}
T {VOM} -75 -46 0 0 0.2 0.2 {}
T {VCM} -75 -6 0 0 0.2 0.2 {}
T {VPG} -75 34 0 0 0.2 0.2 {}
T {EN} -75 74 0 0 0.2 0.2 {}
T {VCF} 75 -6 0 1 0.2 0.2 {}
T {VDD} 5 -116 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {@symname} -40 -36 0 0 0.25 0.25 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
