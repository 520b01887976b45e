v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sizes are written by cesia annotate from design/inv_pair.toml} 40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=MP1
L=0.15
W=4
nf=1
mult=56
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MN1
L=0.15
W=4
nf=1
mult=28
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=MP2
L=0.15
W=4
nf=1
mult=56
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=MN2
L=0.15
W=4
nf=1
mult=28
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -230 220 -170 {lab=VOM1}
N 220 -200 280 -200 {lab=VOM1}
N 180 -260 140 -260 {lab=VIP}
N 140 -260 140 -140 {lab=VIP}
N 140 -140 180 -140 {lab=VIP}
N 140 -200 100 -200 {lab=VIP}
N 220 -290 220 -320 {lab=VM}
N 220 -260 250 -260 {lab=VM}
N 250 -260 250 -320 {lab=VM}
N 220 -320 580 -320 {lab=VM}
N 220 -110 220 -80 {lab=VSS}
N 220 -140 250 -140 {lab=VSS}
N 250 -140 250 -80 {lab=VSS}
N 220 -80 580 -80 {lab=VSS}
N 520 -230 520 -170 {lab=VOP1}
N 520 -200 580 -200 {lab=VOP1}
N 480 -260 440 -260 {lab=VIM}
N 440 -260 440 -140 {lab=VIM}
N 440 -140 480 -140 {lab=VIM}
N 440 -200 400 -200 {lab=VIM}
N 520 -290 520 -320 {lab=VM}
N 520 -260 550 -260 {lab=VM}
N 550 -260 550 -320 {lab=VM}
N 520 -110 520 -80 {lab=VSS}
N 520 -140 550 -140 {lab=VSS}
N 550 -140 550 -80 {lab=VSS}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=VIP}
C {devices/ipin.sym} 400 -200 0 0 {name=p2 lab=VIM}
C {devices/opin.sym} 580 -200 0 0 {name=p3 lab=VOP1}
C {devices/opin.sym} 280 -200 0 0 {name=p4 lab=VOM1}
C {devices/iopin.sym} 580 -320 0 0 {name=p5 lab=VM}
C {devices/iopin.sym} 580 -80 0 0 {name=p6 lab=VSS}
