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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VIP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VIM dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VOP1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VOM1 dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VM dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VIP} -55 -26 0 0 0.2 0.2 {}
T {VIM} -55 14 0 0 0.2 0.2 {}
T {VOP1} 55 -26 0 1 0.2 0.2 {}
T {VOM1} 55 14 0 1 0.2 0.2 {}
T {VM} 5 -56 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
