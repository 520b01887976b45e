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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VIP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VIM dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VOP dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VOM dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=VPG dir=in}
B 5 97.5 37.5 102.5 42.5 {name=VMD dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=EN dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VIP} -75 -66 0 0 0.2 0.2 {}
T {VIM} -75 -26 0 0 0.2 0.2 {}
T {VPG} -75 14 0 0 0.2 0.2 {}
T {EN} -75 54 0 0 0.2 0.2 {}
T {VOP} 75 -46 0 1 0.2 0.2 {}
T {VOM} 75 -6 0 1 0.2 0.2 {}
T {VMD} 75 34 0 1 0.2 0.2 {}
T {VDD} 5 -96 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
