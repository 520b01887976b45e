v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sizes are written by cesia annotate from design/ota.toml} 40 -1300 0 0 0.3 0.3 {}
T {RAIL} 40 -1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1150 0 0 {name=MPASS
L=0.5
W=2
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -1180 120 -1200 {lab=VDD}
C {devices/lab_pin.sym} 120 -1200 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 120 -1120 120 -1100 {lab=VMG}
C {devices/lab_pin.sym} 120 -1100 1 0 {name=l2 sig_type=std_logic lab=VMG}
N 80 -1150 60 -1150 {lab=VCF}
C {devices/lab_pin.sym} 60 -1150 0 0 {name=l3 sig_type=std_logic lab=VCF}
N 120 -1150 140 -1150 {lab=VDD}
C {devices/lab_pin.sym} 140 -1150 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -1150 0 0 {name=MCAP
L=1
W=10
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 -1180 280 -1200 {lab=VSS}
C {devices/lab_pin.sym} 280 -1200 3 0 {name=l5 sig_type=std_logic lab=VSS}
N 280 -1120 280 -1100 {lab=VSS}
C {devices/lab_pin.sym} 280 -1100 1 0 {name=l6 sig_type=std_logic lab=VSS}
N 240 -1150 220 -1150 {lab=VMG}
C {devices/lab_pin.sym} 220 -1150 0 0 {name=l7 sig_type=std_logic lab=VMG}
N 280 -1150 300 -1150 {lab=VSS}
C {devices/lab_pin.sym} 300 -1150 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {HALF 1} 40 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -990 0 0 {name=MP1
L=0.15
W=4
nf=1
mult=27
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -1020 120 -1040 {lab=VMG}
C {devices/lab_pin.sym} 120 -1040 3 0 {name=l9 sig_type=std_logic lab=VMG}
N 120 -960 120 -940 {lab=XP1}
C {devices/lab_pin.sym} 120 -940 1 0 {name=l10 sig_type=std_logic lab=XP1}
N 80 -990 60 -990 {lab=VIP}
C {devices/lab_pin.sym} 60 -990 0 0 {name=l11 sig_type=std_logic lab=VIP}
N 120 -990 140 -990 {lab=VMG}
C {devices/lab_pin.sym} 140 -990 2 0 {name=l12 sig_type=std_logic lab=VMG}
C {sky130_fd_pr/pfet_01v8.sym} 260 -990 0 0 {name=MPC1
L=0.15
W=4
nf=1
mult=27
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -1020 280 -1040 {lab=XP1}
C {devices/lab_pin.sym} 280 -1040 3 0 {name=l13 sig_type=std_logic lab=XP1}
N 280 -960 280 -940 {lab=VOM}
C {devices/lab_pin.sym} 280 -940 1 0 {name=l14 sig_type=std_logic lab=VOM}
N 240 -990 220 -990 {lab=PBIAS}
C {devices/lab_pin.sym} 220 -990 0 0 {name=l15 sig_type=std_logic lab=PBIAS}
N 280 -990 300 -990 {lab=VMG}
C {devices/lab_pin.sym} 300 -990 2 0 {name=l16 sig_type=std_logic lab=VMG}
C {sky130_fd_pr/nfet_01v8.sym} 420 -990 0 0 {name=MNC1
L=0.5
W=4
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 -1020 440 -1040 {lab=VOM}
C {devices/lab_pin.sym} 440 -1040 3 0 {name=l17 sig_type=std_logic lab=VOM}
N 440 -960 440 -940 {lab=XN1}
C {devices/lab_pin.sym} 440 -940 1 0 {name=l18 sig_type=std_logic lab=XN1}
N 400 -990 380 -990 {lab=NBIAS}
C {devices/lab_pin.sym} 380 -990 0 0 {name=l19 sig_type=std_logic lab=NBIAS}
N 440 -990 460 -990 {lab=VSS}
C {devices/lab_pin.sym} 460 -990 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -990 0 0 {name=MN1
L=0.15
W=4
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 -1020 600 -1040 {lab=XN1}
C {devices/lab_pin.sym} 600 -1040 3 0 {name=l21 sig_type=std_logic lab=XN1}
N 600 -960 600 -940 {lab=VSS}
C {devices/lab_pin.sym} 600 -940 1 0 {name=l22 sig_type=std_logic lab=VSS}
N 560 -990 540 -990 {lab=VIP}
C {devices/lab_pin.sym} 540 -990 0 0 {name=l23 sig_type=std_logic lab=VIP}
N 600 -990 620 -990 {lab=VSS}
C {devices/lab_pin.sym} 620 -990 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {HALF 2} 40 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -830 0 0 {name=MP2
L=0.15
W=4
nf=1
mult=27
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -860 120 -880 {lab=VMG}
C {devices/lab_pin.sym} 120 -880 3 0 {name=l25 sig_type=std_logic lab=VMG}
N 120 -800 120 -780 {lab=XP2}
C {devices/lab_pin.sym} 120 -780 1 0 {name=l26 sig_type=std_logic lab=XP2}
N 80 -830 60 -830 {lab=VIM}
C {devices/lab_pin.sym} 60 -830 0 0 {name=l27 sig_type=std_logic lab=VIM}
N 120 -830 140 -830 {lab=VMG}
C {devices/lab_pin.sym} 140 -830 2 0 {name=l28 sig_type=std_logic lab=VMG}
C {sky130_fd_pr/pfet_01v8.sym} 260 -830 0 0 {name=MPC2
L=0.15
W=4
nf=1
mult=27
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -860 280 -880 {lab=XP2}
C {devices/lab_pin.sym} 280 -880 3 0 {name=l29 sig_type=std_logic lab=XP2}
N 280 -800 280 -780 {lab=VOP}
C {devices/lab_pin.sym} 280 -780 1 0 {name=l30 sig_type=std_logic lab=VOP}
N 240 -830 220 -830 {lab=PBIAS}
C {devices/lab_pin.sym} 220 -830 0 0 {name=l31 sig_type=std_logic lab=PBIAS}
N 280 -830 300 -830 {lab=VMG}
C {devices/lab_pin.sym} 300 -830 2 0 {name=l32 sig_type=std_logic lab=VMG}
C {sky130_fd_pr/nfet_01v8.sym} 420 -830 0 0 {name=MNC2
L=0.5
W=4
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 -860 440 -880 {lab=VOP}
C {devices/lab_pin.sym} 440 -880 3 0 {name=l33 sig_type=std_logic lab=VOP}
N 440 -800 440 -780 {lab=XN2}
C {devices/lab_pin.sym} 440 -780 1 0 {name=l34 sig_type=std_logic lab=XN2}
N 400 -830 380 -830 {lab=NBIAS}
C {devices/lab_pin.sym} 380 -830 0 0 {name=l35 sig_type=std_logic lab=NBIAS}
N 440 -830 460 -830 {lab=VSS}
C {devices/lab_pin.sym} 460 -830 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -830 0 0 {name=MN2
L=0.15
W=4
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 -860 600 -880 {lab=XN2}
C {devices/lab_pin.sym} 600 -880 3 0 {name=l37 sig_type=std_logic lab=XN2}
N 600 -800 600 -780 {lab=VSS}
C {devices/lab_pin.sym} 600 -780 1 0 {name=l38 sig_type=std_logic lab=VSS}
N 560 -830 540 -830 {lab=VIM}
C {devices/lab_pin.sym} 540 -830 0 0 {name=l39 sig_type=std_logic lab=VIM}
N 600 -830 620 -830 {lab=VSS}
C {devices/lab_pin.sym} 620 -830 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {CASCODE BIAS, N BRANCH} 40 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -670 0 0 {name=MBP
L=1
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -700 120 -720 {lab=VDD}
C {devices/lab_pin.sym} 120 -720 3 0 {name=l41 sig_type=std_logic lab=VDD}
N 120 -640 120 -620 {lab=NBIAS}
C {devices/lab_pin.sym} 120 -620 1 0 {name=l42 sig_type=std_logic lab=NBIAS}
N 80 -670 60 -670 {lab=VPG}
C {devices/lab_pin.sym} 60 -670 0 0 {name=l43 sig_type=std_logic lab=VPG}
N 120 -670 140 -670 {lab=VDD}
C {devices/lab_pin.sym} 140 -670 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -670 0 0 {name=MBNC
L=0.5
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 -700 280 -720 {lab=NBIAS}
C {devices/lab_pin.sym} 280 -720 3 0 {name=l45 sig_type=std_logic lab=NBIAS}
N 280 -640 280 -620 {lab=XNB}
C {devices/lab_pin.sym} 280 -620 1 0 {name=l46 sig_type=std_logic lab=XNB}
N 240 -670 220 -670 {lab=NBIAS}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l47 sig_type=std_logic lab=NBIAS}
N 280 -670 300 -670 {lab=VSS}
C {devices/lab_pin.sym} 300 -670 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -670 0 0 {name=MBNM
L=0.15
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 -700 440 -720 {lab=XNB}
C {devices/lab_pin.sym} 440 -720 3 0 {name=l49 sig_type=std_logic lab=XNB}
N 440 -640 440 -620 {lab=VSS}
C {devices/lab_pin.sym} 440 -620 1 0 {name=l50 sig_type=std_logic lab=VSS}
N 400 -670 380 -670 {lab=XNB}
C {devices/lab_pin.sym} 380 -670 0 0 {name=l51 sig_type=std_logic lab=XNB}
N 440 -670 460 -670 {lab=VSS}
C {devices/lab_pin.sym} 460 -670 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {CASCODE BIAS, P BRANCH} 40 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -510 0 0 {name=MBPM
L=0.18
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -540 120 -560 {lab=VMG}
C {devices/lab_pin.sym} 120 -560 3 0 {name=l53 sig_type=std_logic lab=VMG}
N 120 -480 120 -460 {lab=XPB}
C {devices/lab_pin.sym} 120 -460 1 0 {name=l54 sig_type=std_logic lab=XPB}
N 80 -510 60 -510 {lab=PBIAS}
C {devices/lab_pin.sym} 60 -510 0 0 {name=l55 sig_type=std_logic lab=PBIAS}
N 120 -510 140 -510 {lab=VMG}
C {devices/lab_pin.sym} 140 -510 2 0 {name=l56 sig_type=std_logic lab=VMG}
C {sky130_fd_pr/pfet_01v8.sym} 260 -510 0 0 {name=MBPC
L=0.15
W=4
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -540 280 -560 {lab=XPB}
C {devices/lab_pin.sym} 280 -560 3 0 {name=l57 sig_type=std_logic lab=XPB}
N 280 -480 280 -460 {lab=PBIAS}
C {devices/lab_pin.sym} 280 -460 1 0 {name=l58 sig_type=std_logic lab=PBIAS}
N 240 -510 220 -510 {lab=PBIAS}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l59 sig_type=std_logic lab=PBIAS}
N 280 -510 300 -510 {lab=VMG}
C {devices/lab_pin.sym} 300 -510 2 0 {name=l60 sig_type=std_logic lab=VMG}
C {sky130_fd_pr/nfet_01v8.sym} 420 -510 0 0 {name=MBN
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 -540 440 -560 {lab=PBIAS}
C {devices/lab_pin.sym} 440 -560 3 0 {name=l61 sig_type=std_logic lab=PBIAS}
N 440 -480 440 -460 {lab=VSS}
C {devices/lab_pin.sym} 440 -460 1 0 {name=l62 sig_type=std_logic lab=VSS}
N 400 -510 380 -510 {lab=VCM}
C {devices/lab_pin.sym} 380 -510 0 0 {name=l63 sig_type=std_logic lab=VCM}
N 440 -510 460 -510 {lab=VSS}
C {devices/lab_pin.sym} 460 -510 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {POWER-DOWN} 40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=MENP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -380 120 -400 {lab=VDD}
C {devices/lab_pin.sym} 120 -400 3 0 {name=l65 sig_type=std_logic lab=VDD}
N 120 -320 120 -300 {lab=ENB}
C {devices/lab_pin.sym} 120 -300 1 0 {name=l66 sig_type=std_logic lab=ENB}
N 80 -350 60 -350 {lab=EN}
C {devices/lab_pin.sym} 60 -350 0 0 {name=l67 sig_type=std_logic lab=EN}
N 120 -350 140 -350 {lab=VDD}
C {devices/lab_pin.sym} 140 -350 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -350 0 0 {name=MENN
L=0.15
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 -380 280 -400 {lab=ENB}
C {devices/lab_pin.sym} 280 -400 3 0 {name=l69 sig_type=std_logic lab=ENB}
N 280 -320 280 -300 {lab=VSS}
C {devices/lab_pin.sym} 280 -300 1 0 {name=l70 sig_type=std_logic lab=VSS}
N 240 -350 220 -350 {lab=EN}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l71 sig_type=std_logic lab=EN}
N 280 -350 300 -350 {lab=VSS}
C {devices/lab_pin.sym} 300 -350 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -350 0 0 {name=MDG
L=0.15
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 -380 440 -400 {lab=VMG}
C {devices/lab_pin.sym} 440 -400 3 0 {name=l73 sig_type=std_logic lab=VMG}
N 440 -320 440 -300 {lab=VSS}
C {devices/lab_pin.sym} 440 -300 1 0 {name=l74 sig_type=std_logic lab=VSS}
N 400 -350 380 -350 {lab=ENB}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l75 sig_type=std_logic lab=ENB}
N 440 -350 460 -350 {lab=VSS}
C {devices/lab_pin.sym} 460 -350 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -350 0 0 {name=MDP
L=0.15
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 -380 600 -400 {lab=VOP}
C {devices/lab_pin.sym} 600 -400 3 0 {name=l77 sig_type=std_logic lab=VOP}
N 600 -320 600 -300 {lab=VSS}
C {devices/lab_pin.sym} 600 -300 1 0 {name=l78 sig_type=std_logic lab=VSS}
N 560 -350 540 -350 {lab=ENB}
C {devices/lab_pin.sym} 540 -350 0 0 {name=l79 sig_type=std_logic lab=ENB}
N 600 -350 620 -350 {lab=VSS}
C {devices/lab_pin.sym} 620 -350 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -350 0 0 {name=MDM
L=0.15
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 760 -380 760 -400 {lab=VOM}
C {devices/lab_pin.sym} 760 -400 3 0 {name=l81 sig_type=std_logic lab=VOM}
N 760 -320 760 -300 {lab=VSS}
C {devices/lab_pin.sym} 760 -300 1 0 {name=l82 sig_type=std_logic lab=VSS}
N 720 -350 700 -350 {lab=ENB}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l83 sig_type=std_logic lab=ENB}
N 760 -350 780 -350 {lab=VSS}
C {devices/lab_pin.sym} 780 -350 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 1600 -1250 0 0 {name=p1 lab=VIP}
N 1600 -1250 1640 -1250 {lab=VIP}
C {devices/lab_pin.sym} 1640 -1250 2 0 {name=l85 sig_type=std_logic lab=VIP}
C {devices/ipin.sym} 1600 -1210 0 0 {name=p2 lab=VIM}
N 1600 -1210 1640 -1210 {lab=VIM}
C {devices/lab_pin.sym} 1640 -1210 2 0 {name=l86 sig_type=std_logic lab=VIM}
C {devices/opin.sym} 1600 -1170 0 0 {name=p3 lab=VOP}
N 1600 -1170 1640 -1170 {lab=VOP}
C {devices/lab_pin.sym} 1640 -1170 2 0 {name=l87 sig_type=std_logic lab=VOP}
C {devices/opin.sym} 1600 -1130 0 0 {name=p4 lab=VOM}
N 1600 -1130 1640 -1130 {lab=VOM}
C {devices/lab_pin.sym} 1640 -1130 2 0 {name=l88 sig_type=std_logic lab=VOM}
C {devices/ipin.sym} 1600 -1090 0 0 {name=p5 lab=VCM}
N 1600 -1090 1640 -1090 {lab=VCM}
C {devices/lab_pin.sym} 1640 -1090 2 0 {name=l89 sig_type=std_logic lab=VCM}
C {devices/ipin.sym} 1600 -1050 0 0 {name=p6 lab=VPG}
N 1600 -1050 1640 -1050 {lab=VPG}
C {devices/lab_pin.sym} 1640 -1050 2 0 {name=l90 sig_type=std_logic lab=VPG}
C {devices/ipin.sym} 1600 -1010 0 0 {name=p7 lab=VCF}
N 1600 -1010 1640 -1010 {lab=VCF}
C {devices/lab_pin.sym} 1640 -1010 2 0 {name=l91 sig_type=std_logic lab=VCF}
C {devices/opin.sym} 1600 -970 0 0 {name=p8 lab=VMG}
N 1600 -970 1640 -970 {lab=VMG}
C {devices/lab_pin.sym} 1640 -970 2 0 {name=l92 sig_type=std_logic lab=VMG}
C {devices/opin.sym} 1600 -930 0 0 {name=p9 lab=NBIAS}
N 1600 -930 1640 -930 {lab=NBIAS}
C {devices/lab_pin.sym} 1640 -930 2 0 {name=l93 sig_type=std_logic lab=NBIAS}
C {devices/opin.sym} 1600 -890 0 0 {name=p10 lab=PBIAS}
N 1600 -890 1640 -890 {lab=PBIAS}
C {devices/lab_pin.sym} 1640 -890 2 0 {name=l94 sig_type=std_logic lab=PBIAS}
C {devices/ipin.sym} 1600 -850 0 0 {name=p11 lab=EN}
N 1600 -850 1640 -850 {lab=EN}
C {devices/lab_pin.sym} 1640 -850 2 0 {name=l95 sig_type=std_logic lab=EN}
C {devices/iopin.sym} 1600 -810 0 0 {name=p12 lab=VDD}
N 1600 -810 1640 -810 {lab=VDD}
C {devices/lab_pin.sym} 1640 -810 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 1600 -770 0 0 {name=p13 lab=VSS}
N 1600 -770 1640 -770 {lab=VSS}
C {devices/lab_pin.sym} 1640 -770 2 0 {name=l97 sig_type=std_logic lab=VSS}
