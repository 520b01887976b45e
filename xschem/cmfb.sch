v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sizes are written by cesia annotate from design/ota.toml} 40 -1300 0 0 0.3 0.3 {}
T {SENSE} 40 -1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 -1150 0 0 {name=XRS1
W=0.69
L=131.16
model=res_high_po
spiceprefix=X
mult=1}
N 100 -1180 100 -1200 {lab=VOP}
C {devices/lab_pin.sym} 100 -1200 3 0 {name=l1 sig_type=std_logic lab=VOP}
N 100 -1120 100 -1100 {lab=VSENSE}
C {devices/lab_pin.sym} 100 -1100 1 0 {name=l2 sig_type=std_logic lab=VSENSE}
N 80 -1150 60 -1150 {lab=VSS}
C {devices/lab_pin.sym} 60 -1150 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 -1150 0 0 {name=XRS2
W=0.69
L=131.16
model=res_high_po
spiceprefix=X
mult=1}
N 260 -1180 260 -1200 {lab=VOM}
C {devices/lab_pin.sym} 260 -1200 3 0 {name=l4 sig_type=std_logic lab=VOM}
N 260 -1120 260 -1100 {lab=VSENSE}
C {devices/lab_pin.sym} 260 -1100 1 0 {name=l5 sig_type=std_logic lab=VSENSE}
N 240 -1150 220 -1150 {lab=VSS}
C {devices/lab_pin.sym} 220 -1150 2 0 {name=l6 sig_type=std_logic lab=VSS}
T {TAILS} 40 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -990 0 0 {name=MTA
L=0.5
W=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -1020 120 -1040 {lab=VDD}
C {devices/lab_pin.sym} 120 -1040 3 0 {name=l7 sig_type=std_logic lab=VDD}
N 120 -960 120 -940 {lab=VTA}
C {devices/lab_pin.sym} 120 -940 1 0 {name=l8 sig_type=std_logic lab=VTA}
N 80 -990 60 -990 {lab=VPG}
C {devices/lab_pin.sym} 60 -990 0 0 {name=l9 sig_type=std_logic lab=VPG}
N 120 -990 140 -990 {lab=VDD}
C {devices/lab_pin.sym} 140 -990 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -990 0 0 {name=MTB
L=0.5
W=2
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -1020 280 -1040 {lab=VDD}
C {devices/lab_pin.sym} 280 -1040 3 0 {name=l11 sig_type=std_logic lab=VDD}
N 280 -960 280 -940 {lab=VTB}
C {devices/lab_pin.sym} 280 -940 1 0 {name=l12 sig_type=std_logic lab=VTB}
N 240 -990 220 -990 {lab=VPG}
C {devices/lab_pin.sym} 220 -990 0 0 {name=l13 sig_type=std_logic lab=VPG}
N 280 -990 300 -990 {lab=VDD}
C {devices/lab_pin.sym} 300 -990 2 0 {name=l14 sig_type=std_logic lab=VDD}
T {SENSE PAIR AND LEVEL PAIR} 40 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -830 0 0 {name=MA1
L=0.15
W=10
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -860 120 -880 {lab=VTA}
C {devices/lab_pin.sym} 120 -880 3 0 {name=l15 sig_type=std_logic lab=VTA}
N 120 -800 120 -780 {lab=N1}
C {devices/lab_pin.sym} 120 -780 1 0 {name=l16 sig_type=std_logic lab=N1}
N 80 -830 60 -830 {lab=VCM}
C {devices/lab_pin.sym} 60 -830 0 0 {name=l17 sig_type=std_logic lab=VCM}
N 120 -830 140 -830 {lab=VTA}
C {devices/lab_pin.sym} 140 -830 2 0 {name=l18 sig_type=std_logic lab=VTA}
C {sky130_fd_pr/pfet_01v8.sym} 260 -830 0 0 {name=MA2
L=0.15
W=10
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -860 280 -880 {lab=VTA}
C {devices/lab_pin.sym} 280 -880 3 0 {name=l19 sig_type=std_logic lab=VTA}
N 280 -800 280 -780 {lab=N2}
C {devices/lab_pin.sym} 280 -780 1 0 {name=l20 sig_type=std_logic lab=N2}
N 240 -830 220 -830 {lab=VSENSE}
C {devices/lab_pin.sym} 220 -830 0 0 {name=l21 sig_type=std_logic lab=VSENSE}
N 280 -830 300 -830 {lab=VTA}
C {devices/lab_pin.sym} 300 -830 2 0 {name=l22 sig_type=std_logic lab=VTA}
C {sky130_fd_pr/pfet_01v8.sym} 420 -830 0 0 {name=MB1
L=0.18
W=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 440 -860 440 -880 {lab=VTB}
C {devices/lab_pin.sym} 440 -880 3 0 {name=l23 sig_type=std_logic lab=VTB}
N 440 -800 440 -780 {lab=N1}
C {devices/lab_pin.sym} 440 -780 1 0 {name=l24 sig_type=std_logic lab=N1}
N 400 -830 380 -830 {lab=VPG}
C {devices/lab_pin.sym} 380 -830 0 0 {name=l25 sig_type=std_logic lab=VPG}
N 440 -830 460 -830 {lab=VTB}
C {devices/lab_pin.sym} 460 -830 2 0 {name=l26 sig_type=std_logic lab=VTB}
C {sky130_fd_pr/pfet_01v8.sym} 580 -830 0 0 {name=MB2
L=0.18
W=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 600 -860 600 -880 {lab=VTB}
C {devices/lab_pin.sym} 600 -880 3 0 {name=l27 sig_type=std_logic lab=VTB}
N 600 -800 600 -780 {lab=N2}
C {devices/lab_pin.sym} 600 -780 1 0 {name=l28 sig_type=std_logic lab=N2}
N 560 -830 540 -830 {lab=VCF}
C {devices/lab_pin.sym} 540 -830 0 0 {name=l29 sig_type=std_logic lab=VCF}
N 600 -830 620 -830 {lab=VTB}
C {devices/lab_pin.sym} 620 -830 2 0 {name=l30 sig_type=std_logic lab=VTB}
T {DIODES AND COPIES} 40 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -670 0 0 {name=MN1
L=0.5
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 -700 120 -720 {lab=N1}
C {devices/lab_pin.sym} 120 -720 3 0 {name=l31 sig_type=std_logic lab=N1}
N 120 -640 120 -620 {lab=VSS}
C {devices/lab_pin.sym} 120 -620 1 0 {name=l32 sig_type=std_logic lab=VSS}
N 80 -670 60 -670 {lab=N1}
C {devices/lab_pin.sym} 60 -670 0 0 {name=l33 sig_type=std_logic lab=N1}
N 120 -670 140 -670 {lab=VSS}
C {devices/lab_pin.sym} 140 -670 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -670 0 0 {name=MN2
L=0.5
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 -700 280 -720 {lab=N2}
C {devices/lab_pin.sym} 280 -720 3 0 {name=l35 sig_type=std_logic lab=N2}
N 280 -640 280 -620 {lab=VSS}
C {devices/lab_pin.sym} 280 -620 1 0 {name=l36 sig_type=std_logic lab=VSS}
N 240 -670 220 -670 {lab=N2}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l37 sig_type=std_logic lab=N2}
N 280 -670 300 -670 {lab=VSS}
C {devices/lab_pin.sym} 300 -670 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -670 0 0 {name=MN3
L=0.5
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 -700 440 -720 {lab=VCF}
C {devices/lab_pin.sym} 440 -720 3 0 {name=l39 sig_type=std_logic lab=VCF}
N 440 -640 440 -620 {lab=VSS}
C {devices/lab_pin.sym} 440 -620 1 0 {name=l40 sig_type=std_logic lab=VSS}
N 400 -670 380 -670 {lab=N1}
C {devices/lab_pin.sym} 380 -670 0 0 {name=l41 sig_type=std_logic lab=N1}
N 440 -670 460 -670 {lab=VSS}
C {devices/lab_pin.sym} 460 -670 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -670 0 0 {name=MN4
L=0.5
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 -700 600 -720 {lab=P}
C {devices/lab_pin.sym} 600 -720 3 0 {name=l43 sig_type=std_logic lab=P}
N 600 -640 600 -620 {lab=VSS}
C {devices/lab_pin.sym} 600 -620 1 0 {name=l44 sig_type=std_logic lab=VSS}
N 560 -670 540 -670 {lab=N2}
C {devices/lab_pin.sym} 540 -670 0 0 {name=l45 sig_type=std_logic lab=N2}
N 600 -670 620 -670 {lab=VSS}
C {devices/lab_pin.sym} 620 -670 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {OUTPUT MIRROR} 40 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -510 0 0 {name=MP1
L=0.5
W=4
nf=1
mult=4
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
C {devices/lab_pin.sym} 120 -560 3 0 {name=l47 sig_type=std_logic lab=VDD}
N 120 -480 120 -460 {lab=P}
C {devices/lab_pin.sym} 120 -460 1 0 {name=l48 sig_type=std_logic lab=P}
N 80 -510 60 -510 {lab=P}
C {devices/lab_pin.sym} 60 -510 0 0 {name=l49 sig_type=std_logic lab=P}
N 120 -510 140 -510 {lab=VDD}
C {devices/lab_pin.sym} 140 -510 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -510 0 0 {name=MP2
L=0.5
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -540 280 -560 {lab=VDD}
C {devices/lab_pin.sym} 280 -560 3 0 {name=l51 sig_type=std_logic lab=VDD}
N 280 -480 280 -460 {lab=VCF}
C {devices/lab_pin.sym} 280 -460 1 0 {name=l52 sig_type=std_logic lab=VCF}
N 240 -510 220 -510 {lab=P}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l53 sig_type=std_logic lab=P}
N 280 -510 300 -510 {lab=VDD}
C {devices/lab_pin.sym} 300 -510 2 0 {name=l54 sig_type=std_logic lab=VDD}
T {POWER-DOWN} 40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=MOFF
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
C {devices/lab_pin.sym} 120 -400 3 0 {name=l55 sig_type=std_logic lab=VDD}
N 120 -320 120 -300 {lab=VCF}
C {devices/lab_pin.sym} 120 -300 1 0 {name=l56 sig_type=std_logic lab=VCF}
N 80 -350 60 -350 {lab=EN}
C {devices/lab_pin.sym} 60 -350 0 0 {name=l57 sig_type=std_logic lab=EN}
N 120 -350 140 -350 {lab=VDD}
C {devices/lab_pin.sym} 140 -350 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} 1600 -1250 0 0 {name=p1 lab=VOP}
N 1600 -1250 1640 -1250 {lab=VOP}
C {devices/lab_pin.sym} 1640 -1250 2 0 {name=l59 sig_type=std_logic lab=VOP}
C {devices/ipin.sym} 1600 -1210 0 0 {name=p2 lab=VOM}
N 1600 -1210 1640 -1210 {lab=VOM}
C {devices/lab_pin.sym} 1640 -1210 2 0 {name=l60 sig_type=std_logic lab=VOM}
C {devices/ipin.sym} 1600 -1170 0 0 {name=p3 lab=VCM}
N 1600 -1170 1640 -1170 {lab=VCM}
C {devices/lab_pin.sym} 1640 -1170 2 0 {name=l61 sig_type=std_logic lab=VCM}
C {devices/ipin.sym} 1600 -1130 0 0 {name=p4 lab=VPG}
N 1600 -1130 1640 -1130 {lab=VPG}
C {devices/lab_pin.sym} 1640 -1130 2 0 {name=l62 sig_type=std_logic lab=VPG}
C {devices/opin.sym} 1600 -1090 0 0 {name=p5 lab=VCF}
N 1600 -1090 1640 -1090 {lab=VCF}
C {devices/lab_pin.sym} 1640 -1090 2 0 {name=l63 sig_type=std_logic lab=VCF}
C {devices/ipin.sym} 1600 -1050 0 0 {name=p6 lab=EN}
N 1600 -1050 1640 -1050 {lab=EN}
C {devices/lab_pin.sym} 1640 -1050 2 0 {name=l64 sig_type=std_logic lab=EN}
C {devices/iopin.sym} 1600 -1010 0 0 {name=p7 lab=VDD}
N 1600 -1010 1640 -1010 {lab=VDD}
C {devices/lab_pin.sym} 1640 -1010 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 1600 -970 0 0 {name=p8 lab=VSS}
N 1600 -970 1640 -970 {lab=VSS}
C {devices/lab_pin.sym} 1640 -970 2 0 {name=l66 sig_type=std_logic lab=VSS}
