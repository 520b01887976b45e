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
W=4
nf=1
mult=26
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
N 120 -1120 120 -1100 {lab=VMD}
C {devices/lab_pin.sym} 120 -1100 1 0 {name=l2 sig_type=std_logic lab=VMD}
N 80 -1150 60 -1150 {lab=VPG}
C {devices/lab_pin.sym} 60 -1150 0 0 {name=l3 sig_type=std_logic lab=VPG}
N 120 -1150 140 -1150 {lab=VDD}
C {devices/lab_pin.sym} 140 -1150 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -1150 0 0 {name=MCAP
L=1
W=10
nf=1
mult=16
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
N 240 -1150 220 -1150 {lab=VMD}
C {devices/lab_pin.sym} 220 -1150 0 0 {name=l7 sig_type=std_logic lab=VMD}
N 280 -1150 300 -1150 {lab=VSS}
C {devices/lab_pin.sym} 300 -1150 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {HALF 1} 40 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -990 0 0 {name=MP1
L=0.15
W=4
nf=1
mult=76
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -1020 120 -1040 {lab=VMD}
C {devices/lab_pin.sym} 120 -1040 3 0 {name=l9 sig_type=std_logic lab=VMD}
N 120 -960 120 -940 {lab=VOM}
C {devices/lab_pin.sym} 120 -940 1 0 {name=l10 sig_type=std_logic lab=VOM}
N 80 -990 60 -990 {lab=VIP}
C {devices/lab_pin.sym} 60 -990 0 0 {name=l11 sig_type=std_logic lab=VIP}
N 120 -990 140 -990 {lab=VMD}
C {devices/lab_pin.sym} 140 -990 2 0 {name=l12 sig_type=std_logic lab=VMD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -990 0 0 {name=MN1
L=0.15
W=4
nf=1
mult=38
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 -1020 280 -1040 {lab=VOM}
C {devices/lab_pin.sym} 280 -1040 3 0 {name=l13 sig_type=std_logic lab=VOM}
N 280 -960 280 -940 {lab=VSS}
C {devices/lab_pin.sym} 280 -940 1 0 {name=l14 sig_type=std_logic lab=VSS}
N 240 -990 220 -990 {lab=VIP}
C {devices/lab_pin.sym} 220 -990 0 0 {name=l15 sig_type=std_logic lab=VIP}
N 280 -990 300 -990 {lab=VSS}
C {devices/lab_pin.sym} 300 -990 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {HALF 2} 40 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -830 0 0 {name=MP2
L=0.15
W=4
nf=1
mult=76
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -860 120 -880 {lab=VMD}
C {devices/lab_pin.sym} 120 -880 3 0 {name=l17 sig_type=std_logic lab=VMD}
N 120 -800 120 -780 {lab=VOP}
C {devices/lab_pin.sym} 120 -780 1 0 {name=l18 sig_type=std_logic lab=VOP}
N 80 -830 60 -830 {lab=VIM}
C {devices/lab_pin.sym} 60 -830 0 0 {name=l19 sig_type=std_logic lab=VIM}
N 120 -830 140 -830 {lab=VMD}
C {devices/lab_pin.sym} 140 -830 2 0 {name=l20 sig_type=std_logic lab=VMD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -830 0 0 {name=MN2
L=0.15
W=4
nf=1
mult=38
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 -860 280 -880 {lab=VOP}
C {devices/lab_pin.sym} 280 -880 3 0 {name=l21 sig_type=std_logic lab=VOP}
N 280 -800 280 -780 {lab=VSS}
C {devices/lab_pin.sym} 280 -780 1 0 {name=l22 sig_type=std_logic lab=VSS}
N 240 -830 220 -830 {lab=VIM}
C {devices/lab_pin.sym} 220 -830 0 0 {name=l23 sig_type=std_logic lab=VIM}
N 280 -830 300 -830 {lab=VSS}
C {devices/lab_pin.sym} 300 -830 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {MILLER COMPENSATION} 40 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 120 -670 0 0 {name=XRZ1
W=2.85
L=10.91
model=res_high_po
spiceprefix=X
mult=1}
N 120 -700 120 -720 {lab=VIP}
C {devices/lab_pin.sym} 120 -720 3 0 {name=l25 sig_type=std_logic lab=VIP}
N 120 -640 120 -620 {lab=CZ1}
C {devices/lab_pin.sym} 120 -620 1 0 {name=l26 sig_type=std_logic lab=CZ1}
N 100 -670 80 -670 {lab=VSS}
C {devices/lab_pin.sym} 80 -670 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -670 0 0 {name=CC1 model=cap_mim_m3_1 W=24.21 L=24.21 MF=2 spiceprefix=X}
N 280 -700 280 -720 {lab=CZ1}
C {devices/lab_pin.sym} 280 -720 3 0 {name=l28 sig_type=std_logic lab=CZ1}
N 280 -640 280 -620 {lab=VOM}
C {devices/lab_pin.sym} 280 -620 1 0 {name=l29 sig_type=std_logic lab=VOM}
C {sky130_fd_pr/res_high_po.sym} 440 -670 0 0 {name=XRZ2
W=2.85
L=10.91
model=res_high_po
spiceprefix=X
mult=1}
N 440 -700 440 -720 {lab=VIM}
C {devices/lab_pin.sym} 440 -720 3 0 {name=l30 sig_type=std_logic lab=VIM}
N 440 -640 440 -620 {lab=CZ2}
C {devices/lab_pin.sym} 440 -620 1 0 {name=l31 sig_type=std_logic lab=CZ2}
N 420 -670 400 -670 {lab=VSS}
C {devices/lab_pin.sym} 400 -670 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -670 0 0 {name=CC2 model=cap_mim_m3_1 W=24.21 L=24.21 MF=2 spiceprefix=X}
N 600 -700 600 -720 {lab=CZ2}
C {devices/lab_pin.sym} 600 -720 3 0 {name=l33 sig_type=std_logic lab=CZ2}
N 600 -640 600 -620 {lab=VOP}
C {devices/lab_pin.sym} 600 -620 1 0 {name=l34 sig_type=std_logic lab=VOP}
T {POWER-DOWN} 40 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -510 0 0 {name=MENP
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
N 120 -540 120 -560 {lab=VDD}
C {devices/lab_pin.sym} 120 -560 3 0 {name=l35 sig_type=std_logic lab=VDD}
N 120 -480 120 -460 {lab=ENB}
C {devices/lab_pin.sym} 120 -460 1 0 {name=l36 sig_type=std_logic lab=ENB}
N 80 -510 60 -510 {lab=EN}
C {devices/lab_pin.sym} 60 -510 0 0 {name=l37 sig_type=std_logic lab=EN}
N 120 -510 140 -510 {lab=VDD}
C {devices/lab_pin.sym} 140 -510 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -510 0 0 {name=MENN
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
N 280 -540 280 -560 {lab=ENB}
C {devices/lab_pin.sym} 280 -560 3 0 {name=l39 sig_type=std_logic lab=ENB}
N 280 -480 280 -460 {lab=VSS}
C {devices/lab_pin.sym} 280 -460 1 0 {name=l40 sig_type=std_logic lab=VSS}
N 240 -510 220 -510 {lab=EN}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l41 sig_type=std_logic lab=EN}
N 280 -510 300 -510 {lab=VSS}
C {devices/lab_pin.sym} 300 -510 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -510 0 0 {name=MDD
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
N 440 -540 440 -560 {lab=VMD}
C {devices/lab_pin.sym} 440 -560 3 0 {name=l43 sig_type=std_logic lab=VMD}
N 440 -480 440 -460 {lab=VSS}
C {devices/lab_pin.sym} 440 -460 1 0 {name=l44 sig_type=std_logic lab=VSS}
N 400 -510 380 -510 {lab=ENB}
C {devices/lab_pin.sym} 380 -510 0 0 {name=l45 sig_type=std_logic lab=ENB}
N 440 -510 460 -510 {lab=VSS}
C {devices/lab_pin.sym} 460 -510 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -510 0 0 {name=MDP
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
N 600 -540 600 -560 {lab=VOP}
C {devices/lab_pin.sym} 600 -560 3 0 {name=l47 sig_type=std_logic lab=VOP}
N 600 -480 600 -460 {lab=VSS}
C {devices/lab_pin.sym} 600 -460 1 0 {name=l48 sig_type=std_logic lab=VSS}
N 560 -510 540 -510 {lab=ENB}
C {devices/lab_pin.sym} 540 -510 0 0 {name=l49 sig_type=std_logic lab=ENB}
N 600 -510 620 -510 {lab=VSS}
C {devices/lab_pin.sym} 620 -510 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -510 0 0 {name=MDM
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
N 760 -540 760 -560 {lab=VOM}
C {devices/lab_pin.sym} 760 -560 3 0 {name=l51 sig_type=std_logic lab=VOM}
N 760 -480 760 -460 {lab=VSS}
C {devices/lab_pin.sym} 760 -460 1 0 {name=l52 sig_type=std_logic lab=VSS}
N 720 -510 700 -510 {lab=ENB}
C {devices/lab_pin.sym} 700 -510 0 0 {name=l53 sig_type=std_logic lab=ENB}
N 760 -510 780 -510 {lab=VSS}
C {devices/lab_pin.sym} 780 -510 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 1600 -1250 0 0 {name=p1 lab=VIP}
N 1600 -1250 1640 -1250 {lab=VIP}
C {devices/lab_pin.sym} 1640 -1250 2 0 {name=l55 sig_type=std_logic lab=VIP}
C {devices/ipin.sym} 1600 -1210 0 0 {name=p2 lab=VIM}
N 1600 -1210 1640 -1210 {lab=VIM}
C {devices/lab_pin.sym} 1640 -1210 2 0 {name=l56 sig_type=std_logic lab=VIM}
C {devices/opin.sym} 1600 -1170 0 0 {name=p3 lab=VOP}
N 1600 -1170 1640 -1170 {lab=VOP}
C {devices/lab_pin.sym} 1640 -1170 2 0 {name=l57 sig_type=std_logic lab=VOP}
C {devices/opin.sym} 1600 -1130 0 0 {name=p4 lab=VOM}
N 1600 -1130 1640 -1130 {lab=VOM}
C {devices/lab_pin.sym} 1640 -1130 2 0 {name=l58 sig_type=std_logic lab=VOM}
C {devices/ipin.sym} 1600 -1090 0 0 {name=p5 lab=VPG}
N 1600 -1090 1640 -1090 {lab=VPG}
C {devices/lab_pin.sym} 1640 -1090 2 0 {name=l59 sig_type=std_logic lab=VPG}
C {devices/opin.sym} 1600 -1050 0 0 {name=p6 lab=VMD}
N 1600 -1050 1640 -1050 {lab=VMD}
C {devices/lab_pin.sym} 1640 -1050 2 0 {name=l60 sig_type=std_logic lab=VMD}
C {devices/ipin.sym} 1600 -1010 0 0 {name=p7 lab=EN}
N 1600 -1010 1640 -1010 {lab=EN}
C {devices/lab_pin.sym} 1640 -1010 2 0 {name=l61 sig_type=std_logic lab=EN}
C {devices/iopin.sym} 1600 -970 0 0 {name=p8 lab=VDD}
N 1600 -970 1640 -970 {lab=VDD}
C {devices/lab_pin.sym} 1640 -970 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 1600 -930 0 0 {name=p9 lab=VSS}
N 1600 -930 1640 -930 {lab=VSS}
C {devices/lab_pin.sym} 1640 -930 2 0 {name=l63 sig_type=std_logic lab=VSS}
