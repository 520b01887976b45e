v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sizes are written by cesia annotate from design/cgm_bias.toml} 40 -1300 0 0 0.3 0.3 {}
T {REPLICA P} 40 -1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1150 0 0 {name=MPP
L=0.15
W=4
nf=1
mult=36
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -1180 120 -1200 {lab=VMB}
C {devices/lab_pin.sym} 120 -1200 3 0 {name=l1 sig_type=std_logic lab=VMB}
N 120 -1120 120 -1100 {lab=VCM}
C {devices/lab_pin.sym} 120 -1100 1 0 {name=l2 sig_type=std_logic lab=VCM}
N 80 -1150 60 -1150 {lab=VCM}
C {devices/lab_pin.sym} 60 -1150 0 0 {name=l3 sig_type=std_logic lab=VCM}
N 120 -1150 140 -1150 {lab=VMB}
C {devices/lab_pin.sym} 140 -1150 2 0 {name=l4 sig_type=std_logic lab=VMB}
C {sky130_fd_pr/nfet_01v8.sym} 260 -1150 0 0 {name=MPN
L=0.15
W=4
nf=1
mult=18
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 -1180 280 -1200 {lab=VCM}
C {devices/lab_pin.sym} 280 -1200 3 0 {name=l5 sig_type=std_logic lab=VCM}
N 280 -1120 280 -1100 {lab=VSS}
C {devices/lab_pin.sym} 280 -1100 1 0 {name=l6 sig_type=std_logic lab=VSS}
N 240 -1150 220 -1150 {lab=VCM}
C {devices/lab_pin.sym} 220 -1150 0 0 {name=l7 sig_type=std_logic lab=VCM}
N 280 -1150 300 -1150 {lab=VSS}
C {devices/lab_pin.sym} 300 -1150 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {REPLICA Q, R AND THE DV SOURCE} 40 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -990 0 0 {name=MS
L=0.15
W=4
nf=1
mult=118
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -1020 120 -1040 {lab=VMB}
C {devices/lab_pin.sym} 120 -1040 3 0 {name=l9 sig_type=std_logic lab=VMB}
N 120 -960 120 -940 {lab=VQI}
C {devices/lab_pin.sym} 120 -940 1 0 {name=l10 sig_type=std_logic lab=VQI}
N 80 -990 60 -990 {lab=VCM}
C {devices/lab_pin.sym} 60 -990 0 0 {name=l11 sig_type=std_logic lab=VCM}
N 120 -990 140 -990 {lab=VMB}
C {devices/lab_pin.sym} 140 -990 2 0 {name=l12 sig_type=std_logic lab=VMB}
C {sky130_fd_pr/pfet_01v8.sym} 260 -990 0 0 {name=MQP
L=0.15
W=4
nf=1
mult=36
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -1020 280 -1040 {lab=VMB}
C {devices/lab_pin.sym} 280 -1040 3 0 {name=l13 sig_type=std_logic lab=VMB}
N 280 -960 280 -940 {lab=VQO}
C {devices/lab_pin.sym} 280 -940 1 0 {name=l14 sig_type=std_logic lab=VQO}
N 240 -990 220 -990 {lab=VQI}
C {devices/lab_pin.sym} 220 -990 0 0 {name=l15 sig_type=std_logic lab=VQI}
N 280 -990 300 -990 {lab=VMB}
C {devices/lab_pin.sym} 300 -990 2 0 {name=l16 sig_type=std_logic lab=VMB}
C {sky130_fd_pr/nfet_01v8.sym} 420 -990 0 0 {name=MQN
L=0.15
W=4
nf=1
mult=18
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 -1020 440 -1040 {lab=VQO}
C {devices/lab_pin.sym} 440 -1040 3 0 {name=l17 sig_type=std_logic lab=VQO}
N 440 -960 440 -940 {lab=VSS}
C {devices/lab_pin.sym} 440 -940 1 0 {name=l18 sig_type=std_logic lab=VSS}
N 400 -990 380 -990 {lab=VQI}
C {devices/lab_pin.sym} 380 -990 0 0 {name=l19 sig_type=std_logic lab=VQI}
N 440 -990 460 -990 {lab=VSS}
C {devices/lab_pin.sym} 460 -990 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 580 -990 0 0 {name=XR
W=2.85
L=5.813
model=res_high_po
spiceprefix=X
mult=1}
N 580 -1020 580 -1040 {lab=VQO}
C {devices/lab_pin.sym} 580 -1040 3 0 {name=l21 sig_type=std_logic lab=VQO}
N 580 -960 580 -940 {lab=VQI}
C {devices/lab_pin.sym} 580 -940 1 0 {name=l22 sig_type=std_logic lab=VQI}
N 560 -990 540 -990 {lab=VSS}
C {devices/lab_pin.sym} 540 -990 2 0 {name=l23 sig_type=std_logic lab=VSS}
T {PASS DEVICES AND RAIL CAPACITORS} 40 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -830 0 0 {name=MB
L=0.5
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
N 120 -860 120 -880 {lab=VDD}
C {devices/lab_pin.sym} 120 -880 3 0 {name=l24 sig_type=std_logic lab=VDD}
N 120 -800 120 -780 {lab=VMB}
C {devices/lab_pin.sym} 120 -780 1 0 {name=l25 sig_type=std_logic lab=VMB}
N 80 -830 60 -830 {lab=VPG}
C {devices/lab_pin.sym} 60 -830 0 0 {name=l26 sig_type=std_logic lab=VPG}
N 120 -830 140 -830 {lab=VDD}
C {devices/lab_pin.sym} 140 -830 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -830 0 0 {name=MI
L=0.5
W=4
nf=1
mult=19
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -860 280 -880 {lab=VDD}
C {devices/lab_pin.sym} 280 -880 3 0 {name=l28 sig_type=std_logic lab=VDD}
N 280 -800 280 -780 {lab=VMI}
C {devices/lab_pin.sym} 280 -780 1 0 {name=l29 sig_type=std_logic lab=VMI}
N 240 -830 220 -830 {lab=VPG}
C {devices/lab_pin.sym} 220 -830 0 0 {name=l30 sig_type=std_logic lab=VPG}
N 280 -830 300 -830 {lab=VDD}
C {devices/lab_pin.sym} 300 -830 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 -830 0 0 {name=MCB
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
N 440 -860 440 -880 {lab=VSS}
C {devices/lab_pin.sym} 440 -880 3 0 {name=l32 sig_type=std_logic lab=VSS}
N 440 -800 440 -780 {lab=VSS}
C {devices/lab_pin.sym} 440 -780 1 0 {name=l33 sig_type=std_logic lab=VSS}
N 400 -830 380 -830 {lab=VMB}
C {devices/lab_pin.sym} 380 -830 0 0 {name=l34 sig_type=std_logic lab=VMB}
N 440 -830 460 -830 {lab=VSS}
C {devices/lab_pin.sym} 460 -830 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -830 0 0 {name=MCI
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
N 600 -860 600 -880 {lab=VSS}
C {devices/lab_pin.sym} 600 -880 3 0 {name=l36 sig_type=std_logic lab=VSS}
N 600 -800 600 -780 {lab=VSS}
C {devices/lab_pin.sym} 600 -780 1 0 {name=l37 sig_type=std_logic lab=VSS}
N 560 -830 540 -830 {lab=VMI}
C {devices/lab_pin.sym} 540 -830 0 0 {name=l38 sig_type=std_logic lab=VMI}
N 600 -830 620 -830 {lab=VSS}
C {devices/lab_pin.sym} 620 -830 2 0 {name=l39 sig_type=std_logic lab=VSS}
T {ERROR AMPLIFIER} 40 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -670 0 0 {name=MT
L=1
W=4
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
N 120 -700 120 -720 {lab=VDD}
C {devices/lab_pin.sym} 120 -720 3 0 {name=l40 sig_type=std_logic lab=VDD}
N 120 -640 120 -620 {lab=TAIL}
C {devices/lab_pin.sym} 120 -620 1 0 {name=l41 sig_type=std_logic lab=TAIL}
N 80 -670 60 -670 {lab=PREF}
C {devices/lab_pin.sym} 60 -670 0 0 {name=l42 sig_type=std_logic lab=PREF}
N 120 -670 140 -670 {lab=VDD}
C {devices/lab_pin.sym} 140 -670 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -670 0 0 {name=M1
L=0.18
W=10
nf=1
mult=298
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -700 280 -720 {lab=TAIL}
C {devices/lab_pin.sym} 280 -720 3 0 {name=l44 sig_type=std_logic lab=TAIL}
N 280 -640 280 -620 {lab=D1}
C {devices/lab_pin.sym} 280 -620 1 0 {name=l45 sig_type=std_logic lab=D1}
N 240 -670 220 -670 {lab=VQO}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l46 sig_type=std_logic lab=VQO}
N 280 -670 300 -670 {lab=TAIL}
C {devices/lab_pin.sym} 300 -670 2 0 {name=l47 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 420 -670 0 0 {name=M2
L=0.18
W=10
nf=1
mult=298
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 440 -700 440 -720 {lab=TAIL}
C {devices/lab_pin.sym} 440 -720 3 0 {name=l48 sig_type=std_logic lab=TAIL}
N 440 -640 440 -620 {lab=VX}
C {devices/lab_pin.sym} 440 -620 1 0 {name=l49 sig_type=std_logic lab=VX}
N 400 -670 380 -670 {lab=VCM}
C {devices/lab_pin.sym} 380 -670 0 0 {name=l50 sig_type=std_logic lab=VCM}
N 440 -670 460 -670 {lab=TAIL}
C {devices/lab_pin.sym} 460 -670 2 0 {name=l51 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 580 -670 0 0 {name=M3
L=1
W=10
nf=1
mult=56
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 -700 600 -720 {lab=D1}
C {devices/lab_pin.sym} 600 -720 3 0 {name=l52 sig_type=std_logic lab=D1}
N 600 -640 600 -620 {lab=VSS}
C {devices/lab_pin.sym} 600 -620 1 0 {name=l53 sig_type=std_logic lab=VSS}
N 560 -670 540 -670 {lab=D1}
C {devices/lab_pin.sym} 540 -670 0 0 {name=l54 sig_type=std_logic lab=D1}
N 600 -670 620 -670 {lab=VSS}
C {devices/lab_pin.sym} 620 -670 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -670 0 0 {name=M4
L=1
W=10
nf=1
mult=56
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 760 -700 760 -720 {lab=VX}
C {devices/lab_pin.sym} 760 -720 3 0 {name=l56 sig_type=std_logic lab=VX}
N 760 -640 760 -620 {lab=VSS}
C {devices/lab_pin.sym} 760 -620 1 0 {name=l57 sig_type=std_logic lab=VSS}
N 720 -670 700 -670 {lab=D1}
C {devices/lab_pin.sym} 700 -670 0 0 {name=l58 sig_type=std_logic lab=D1}
N 760 -670 780 -670 {lab=VSS}
C {devices/lab_pin.sym} 780 -670 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -670 0 0 {name=M6
L=1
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
N 920 -700 920 -720 {lab=VDD}
C {devices/lab_pin.sym} 920 -720 3 0 {name=l60 sig_type=std_logic lab=VDD}
N 920 -640 920 -620 {lab=VPG}
C {devices/lab_pin.sym} 920 -620 1 0 {name=l61 sig_type=std_logic lab=VPG}
N 880 -670 860 -670 {lab=PREF}
C {devices/lab_pin.sym} 860 -670 0 0 {name=l62 sig_type=std_logic lab=PREF}
N 920 -670 940 -670 {lab=VDD}
C {devices/lab_pin.sym} 940 -670 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -670 0 0 {name=M5
L=1
W=10
nf=1
mult=56
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1080 -700 1080 -720 {lab=VPG}
C {devices/lab_pin.sym} 1080 -720 3 0 {name=l64 sig_type=std_logic lab=VPG}
N 1080 -640 1080 -620 {lab=VSS}
C {devices/lab_pin.sym} 1080 -620 1 0 {name=l65 sig_type=std_logic lab=VSS}
N 1040 -670 1020 -670 {lab=VX}
C {devices/lab_pin.sym} 1020 -670 0 0 {name=l66 sig_type=std_logic lab=VX}
N 1080 -670 1100 -670 {lab=VSS}
C {devices/lab_pin.sym} 1100 -670 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -670 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=2 spiceprefix=X}
N 1220 -700 1220 -720 {lab=VX}
C {devices/lab_pin.sym} 1220 -720 3 0 {name=l68 sig_type=std_logic lab=VX}
N 1220 -640 1220 -620 {lab=CZ}
C {devices/lab_pin.sym} 1220 -620 1 0 {name=l69 sig_type=std_logic lab=CZ}
C {sky130_fd_pr/res_high_po.sym} 1380 -670 0 0 {name=XRZ
W=0.69
L=24.42
model=res_high_po
spiceprefix=X
mult=1}
N 1380 -700 1380 -720 {lab=CZ}
C {devices/lab_pin.sym} 1380 -720 3 0 {name=l70 sig_type=std_logic lab=CZ}
N 1380 -640 1380 -620 {lab=VPG}
C {devices/lab_pin.sym} 1380 -620 1 0 {name=l71 sig_type=std_logic lab=VPG}
N 1360 -670 1340 -670 {lab=VSS}
C {devices/lab_pin.sym} 1340 -670 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {REFERENCE} 40 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -510 0 0 {name=MR
L=1
W=4
nf=1
mult=2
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
C {devices/lab_pin.sym} 120 -560 3 0 {name=l73 sig_type=std_logic lab=VDD}
N 120 -480 120 -460 {lab=PREF}
C {devices/lab_pin.sym} 120 -460 1 0 {name=l74 sig_type=std_logic lab=PREF}
N 80 -510 60 -510 {lab=PREF}
C {devices/lab_pin.sym} 60 -510 0 0 {name=l75 sig_type=std_logic lab=PREF}
N 120 -510 140 -510 {lab=VDD}
C {devices/lab_pin.sym} 140 -510 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -510 0 0 {name=MRS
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
model=nfet_01v8
spiceprefix=X
}
N 280 -540 280 -560 {lab=RSW}
C {devices/lab_pin.sym} 280 -560 3 0 {name=l77 sig_type=std_logic lab=RSW}
N 280 -480 280 -460 {lab=VSS}
C {devices/lab_pin.sym} 280 -460 1 0 {name=l78 sig_type=std_logic lab=VSS}
N 240 -510 220 -510 {lab=EN}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l79 sig_type=std_logic lab=EN}
N 280 -510 300 -510 {lab=VSS}
C {devices/lab_pin.sym} 300 -510 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -510 0 0 {name=MRM
L=1
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 440 -540 440 -560 {lab=VDD}
C {devices/lab_pin.sym} 440 -560 3 0 {name=l81 sig_type=std_logic lab=VDD}
N 440 -480 440 -460 {lab=NREF}
C {devices/lab_pin.sym} 440 -460 1 0 {name=l82 sig_type=std_logic lab=NREF}
N 400 -510 380 -510 {lab=PREF}
C {devices/lab_pin.sym} 380 -510 0 0 {name=l83 sig_type=std_logic lab=PREF}
N 440 -510 460 -510 {lab=VDD}
C {devices/lab_pin.sym} 460 -510 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 -510 0 0 {name=MRN
L=1
W=4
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
N 600 -540 600 -560 {lab=NREF}
C {devices/lab_pin.sym} 600 -560 3 0 {name=l85 sig_type=std_logic lab=NREF}
N 600 -480 600 -460 {lab=VSS}
C {devices/lab_pin.sym} 600 -460 1 0 {name=l86 sig_type=std_logic lab=VSS}
N 560 -510 540 -510 {lab=NREF}
C {devices/lab_pin.sym} 540 -510 0 0 {name=l87 sig_type=std_logic lab=NREF}
N 600 -510 620 -510 {lab=VSS}
C {devices/lab_pin.sym} 620 -510 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 -510 0 0 {name=XRR
W=0.69
L=237.09
model=res_high_po
spiceprefix=X
mult=1}
N 740 -540 740 -560 {lab=PREF}
C {devices/lab_pin.sym} 740 -560 3 0 {name=l89 sig_type=std_logic lab=PREF}
N 740 -480 740 -460 {lab=RSW}
C {devices/lab_pin.sym} 740 -460 1 0 {name=l90 sig_type=std_logic lab=RSW}
N 720 -510 700 -510 {lab=VSS}
C {devices/lab_pin.sym} 700 -510 2 0 {name=l91 sig_type=std_logic lab=VSS}
T {START-UP} 40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=MUP
L=0.5
W=2
nf=1
mult=2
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
C {devices/lab_pin.sym} 120 -400 3 0 {name=l92 sig_type=std_logic lab=VDD}
N 120 -320 120 -300 {lab=X}
C {devices/lab_pin.sym} 120 -300 1 0 {name=l93 sig_type=std_logic lab=X}
N 80 -350 60 -350 {lab=SD}
C {devices/lab_pin.sym} 60 -350 0 0 {name=l94 sig_type=std_logic lab=SD}
N 120 -350 140 -350 {lab=VDD}
C {devices/lab_pin.sym} 140 -350 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -350 0 0 {name=MUN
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
model=nfet_01v8
spiceprefix=X
}
N 280 -380 280 -400 {lab=X}
C {devices/lab_pin.sym} 280 -400 3 0 {name=l96 sig_type=std_logic lab=X}
N 280 -320 280 -300 {lab=VSS}
C {devices/lab_pin.sym} 280 -300 1 0 {name=l97 sig_type=std_logic lab=VSS}
N 240 -350 220 -350 {lab=NREF}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l98 sig_type=std_logic lab=NREF}
N 280 -350 300 -350 {lab=VSS}
C {devices/lab_pin.sym} 300 -350 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -350 0 0 {name=MEQ
L=0.5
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
N 440 -380 440 -400 {lab=SQ}
C {devices/lab_pin.sym} 440 -400 3 0 {name=l100 sig_type=std_logic lab=SQ}
N 440 -320 440 -300 {lab=VQO}
C {devices/lab_pin.sym} 440 -300 1 0 {name=l101 sig_type=std_logic lab=VQO}
N 400 -350 380 -350 {lab=ENB}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l102 sig_type=std_logic lab=ENB}
N 440 -350 460 -350 {lab=VDD}
C {devices/lab_pin.sym} 460 -350 2 0 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 580 -350 0 0 {name=MUQ
L=1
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
N 600 -380 600 -400 {lab=VDD}
C {devices/lab_pin.sym} 600 -400 3 0 {name=l104 sig_type=std_logic lab=VDD}
N 600 -320 600 -300 {lab=SQ}
C {devices/lab_pin.sym} 600 -300 1 0 {name=l105 sig_type=std_logic lab=SQ}
N 560 -350 540 -350 {lab=X}
C {devices/lab_pin.sym} 540 -350 0 0 {name=l106 sig_type=std_logic lab=X}
N 600 -350 620 -350 {lab=VDD}
C {devices/lab_pin.sym} 620 -350 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 -350 0 0 {name=MUX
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
N 760 -380 760 -400 {lab=VDD}
C {devices/lab_pin.sym} 760 -400 3 0 {name=l108 sig_type=std_logic lab=VDD}
N 760 -320 760 -300 {lab=SX}
C {devices/lab_pin.sym} 760 -300 1 0 {name=l109 sig_type=std_logic lab=SX}
N 720 -350 700 -350 {lab=X}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l110 sig_type=std_logic lab=X}
N 760 -350 780 -350 {lab=VDD}
C {devices/lab_pin.sym} 780 -350 2 0 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=MUT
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
N 920 -380 920 -400 {lab=VDD}
C {devices/lab_pin.sym} 920 -400 3 0 {name=l112 sig_type=std_logic lab=VDD}
N 920 -320 920 -300 {lab=ST}
C {devices/lab_pin.sym} 920 -300 1 0 {name=l113 sig_type=std_logic lab=ST}
N 880 -350 860 -350 {lab=X}
C {devices/lab_pin.sym} 860 -350 0 0 {name=l114 sig_type=std_logic lab=X}
N 920 -350 940 -350 {lab=VDD}
C {devices/lab_pin.sym} 940 -350 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -350 0 0 {name=MEX
L=0.5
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
N 1080 -380 1080 -400 {lab=SX}
C {devices/lab_pin.sym} 1080 -400 3 0 {name=l300 sig_type=std_logic lab=SX}
N 1080 -320 1080 -300 {lab=VX}
C {devices/lab_pin.sym} 1080 -300 1 0 {name=l301 sig_type=std_logic lab=VX}
N 1040 -350 1020 -350 {lab=ENB}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l302 sig_type=std_logic lab=ENB}
N 1080 -350 1100 -350 {lab=VDD}
C {devices/lab_pin.sym} 1100 -350 2 0 {name=l303 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -350 0 0 {name=MET
L=0.5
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
N 1240 -380 1240 -400 {lab=ST}
C {devices/lab_pin.sym} 1240 -400 3 0 {name=l304 sig_type=std_logic lab=ST}
N 1240 -320 1240 -300 {lab=TAIL}
C {devices/lab_pin.sym} 1240 -300 1 0 {name=l305 sig_type=std_logic lab=TAIL}
N 1200 -350 1180 -350 {lab=ENB}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l306 sig_type=std_logic lab=ENB}
N 1240 -350 1260 -350 {lab=VDD}
C {devices/lab_pin.sym} 1260 -350 2 0 {name=l307 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -350 0 0 {name=MLP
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
N 1400 -380 1400 -400 {lab=VDD}
C {devices/lab_pin.sym} 1400 -400 3 0 {name=l308 sig_type=std_logic lab=VDD}
N 1400 -320 1400 -300 {lab=XB}
C {devices/lab_pin.sym} 1400 -300 1 0 {name=l309 sig_type=std_logic lab=XB}
N 1360 -350 1340 -350 {lab=X}
C {devices/lab_pin.sym} 1340 -350 0 0 {name=l310 sig_type=std_logic lab=X}
N 1400 -350 1420 -350 {lab=VDD}
C {devices/lab_pin.sym} 1420 -350 2 0 {name=l311 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -350 0 0 {name=MLN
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
model=nfet_01v8
spiceprefix=X
}
N 1560 -380 1560 -400 {lab=XB}
C {devices/lab_pin.sym} 1560 -400 3 0 {name=l312 sig_type=std_logic lab=XB}
N 1560 -320 1560 -300 {lab=VSS}
C {devices/lab_pin.sym} 1560 -300 1 0 {name=l313 sig_type=std_logic lab=VSS}
N 1520 -350 1500 -350 {lab=X}
C {devices/lab_pin.sym} 1500 -350 0 0 {name=l314 sig_type=std_logic lab=X}
N 1560 -350 1580 -350 {lab=VSS}
C {devices/lab_pin.sym} 1580 -350 2 0 {name=l315 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -350 0 0 {name=MSD
L=0.5
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1880 -380 1880 -400 {lab=VDD}
C {devices/lab_pin.sym} 1880 -400 3 0 {name=l324 sig_type=std_logic lab=VDD}
N 1880 -320 1880 -300 {lab=SD}
C {devices/lab_pin.sym} 1880 -300 1 0 {name=l325 sig_type=std_logic lab=SD}
N 1840 -350 1820 -350 {lab=SD}
C {devices/lab_pin.sym} 1820 -350 0 0 {name=l326 sig_type=std_logic lab=SD}
N 1880 -350 1900 -350 {lab=VDD}
C {devices/lab_pin.sym} 1900 -350 2 0 {name=l327 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -350 0 0 {name=MUH
L=1
W=0.75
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
N 2040 -380 2040 -400 {lab=X}
C {devices/lab_pin.sym} 2040 -400 3 0 {name=l328 sig_type=std_logic lab=X}
N 2040 -320 2040 -300 {lab=XH}
C {devices/lab_pin.sym} 2040 -300 1 0 {name=l329 sig_type=std_logic lab=XH}
N 2000 -350 1980 -350 {lab=NREF}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l330 sig_type=std_logic lab=NREF}
N 2040 -350 2060 -350 {lab=VSS}
C {devices/lab_pin.sym} 2060 -350 2 0 {name=l331 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -350 0 0 {name=MUS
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
N 2200 -380 2200 -400 {lab=XH}
C {devices/lab_pin.sym} 2200 -400 3 0 {name=l332 sig_type=std_logic lab=XH}
N 2200 -320 2200 -300 {lab=VSS}
C {devices/lab_pin.sym} 2200 -300 1 0 {name=l333 sig_type=std_logic lab=VSS}
N 2160 -350 2140 -350 {lab=XB}
C {devices/lab_pin.sym} 2140 -350 0 0 {name=l334 sig_type=std_logic lab=XB}
N 2200 -350 2220 -350 {lab=VSS}
C {devices/lab_pin.sym} 2220 -350 2 0 {name=l335 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -350 0 0 {name=MSG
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
N 1720 -380 1720 -400 {lab=SD}
C {devices/lab_pin.sym} 1720 -400 3 0 {name=l336 sig_type=std_logic lab=SD}
N 1720 -320 1720 -300 {lab=SM}
C {devices/lab_pin.sym} 1720 -300 1 0 {name=l337 sig_type=std_logic lab=SM}
N 1680 -350 1660 -350 {lab=VMB}
C {devices/lab_pin.sym} 1660 -350 0 0 {name=l338 sig_type=std_logic lab=VMB}
N 1720 -350 1740 -350 {lab=VSS}
C {devices/lab_pin.sym} 1740 -350 2 0 {name=l339 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -350 0 0 {name=MSN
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
N 2360 -380 2360 -400 {lab=SM}
C {devices/lab_pin.sym} 2360 -400 3 0 {name=l340 sig_type=std_logic lab=SM}
N 2360 -320 2360 -300 {lab=VSS}
C {devices/lab_pin.sym} 2360 -300 1 0 {name=l341 sig_type=std_logic lab=VSS}
N 2320 -350 2300 -350 {lab=VCM}
C {devices/lab_pin.sym} 2300 -350 0 0 {name=l342 sig_type=std_logic lab=VCM}
N 2360 -350 2380 -350 {lab=VSS}
C {devices/lab_pin.sym} 2380 -350 2 0 {name=l343 sig_type=std_logic lab=VSS}
T {POWER-DOWN} 40 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -190 0 0 {name=MENP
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
N 120 -220 120 -240 {lab=VDD}
C {devices/lab_pin.sym} 120 -240 3 0 {name=l116 sig_type=std_logic lab=VDD}
N 120 -160 120 -140 {lab=ENB}
C {devices/lab_pin.sym} 120 -140 1 0 {name=l117 sig_type=std_logic lab=ENB}
N 80 -190 60 -190 {lab=EN}
C {devices/lab_pin.sym} 60 -190 0 0 {name=l118 sig_type=std_logic lab=EN}
N 120 -190 140 -190 {lab=VDD}
C {devices/lab_pin.sym} 140 -190 2 0 {name=l119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -190 0 0 {name=MENN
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
N 280 -220 280 -240 {lab=ENB}
C {devices/lab_pin.sym} 280 -240 3 0 {name=l120 sig_type=std_logic lab=ENB}
N 280 -160 280 -140 {lab=VSS}
C {devices/lab_pin.sym} 280 -140 1 0 {name=l121 sig_type=std_logic lab=VSS}
N 240 -190 220 -190 {lab=EN}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l122 sig_type=std_logic lab=EN}
N 280 -190 300 -190 {lab=VSS}
C {devices/lab_pin.sym} 300 -190 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -190 0 0 {name=MDG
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
N 440 -220 440 -240 {lab=VDD}
C {devices/lab_pin.sym} 440 -240 3 0 {name=l124 sig_type=std_logic lab=VDD}
N 440 -160 440 -140 {lab=VPG}
C {devices/lab_pin.sym} 440 -140 1 0 {name=l125 sig_type=std_logic lab=VPG}
N 400 -190 380 -190 {lab=EN}
C {devices/lab_pin.sym} 380 -190 0 0 {name=l126 sig_type=std_logic lab=EN}
N 440 -190 460 -190 {lab=VDD}
C {devices/lab_pin.sym} 460 -190 2 0 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 580 -190 0 0 {name=MDR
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
N 600 -220 600 -240 {lab=VDD}
C {devices/lab_pin.sym} 600 -240 3 0 {name=l128 sig_type=std_logic lab=VDD}
N 600 -160 600 -140 {lab=PREF}
C {devices/lab_pin.sym} 600 -140 1 0 {name=l129 sig_type=std_logic lab=PREF}
N 560 -190 540 -190 {lab=EN}
C {devices/lab_pin.sym} 540 -190 0 0 {name=l130 sig_type=std_logic lab=EN}
N 600 -190 620 -190 {lab=VDD}
C {devices/lab_pin.sym} 620 -190 2 0 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 -190 0 0 {name=MDB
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
model=nfet_01v8
spiceprefix=X
}
N 760 -220 760 -240 {lab=VMB}
C {devices/lab_pin.sym} 760 -240 3 0 {name=l132 sig_type=std_logic lab=VMB}
N 760 -160 760 -140 {lab=VSS}
C {devices/lab_pin.sym} 760 -140 1 0 {name=l133 sig_type=std_logic lab=VSS}
N 720 -190 700 -190 {lab=ENB}
C {devices/lab_pin.sym} 700 -190 0 0 {name=l134 sig_type=std_logic lab=ENB}
N 760 -190 780 -190 {lab=VSS}
C {devices/lab_pin.sym} 780 -190 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -190 0 0 {name=MDI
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
model=nfet_01v8
spiceprefix=X
}
N 920 -220 920 -240 {lab=VMI}
C {devices/lab_pin.sym} 920 -240 3 0 {name=l136 sig_type=std_logic lab=VMI}
N 920 -160 920 -140 {lab=VSS}
C {devices/lab_pin.sym} 920 -140 1 0 {name=l137 sig_type=std_logic lab=VSS}
N 880 -190 860 -190 {lab=ENB}
C {devices/lab_pin.sym} 860 -190 0 0 {name=l138 sig_type=std_logic lab=ENB}
N 920 -190 940 -190 {lab=VSS}
C {devices/lab_pin.sym} 940 -190 2 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -190 0 0 {name=MDC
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
N 1080 -220 1080 -240 {lab=VCM}
C {devices/lab_pin.sym} 1080 -240 3 0 {name=l140 sig_type=std_logic lab=VCM}
N 1080 -160 1080 -140 {lab=VSS}
C {devices/lab_pin.sym} 1080 -140 1 0 {name=l141 sig_type=std_logic lab=VSS}
N 1040 -190 1020 -190 {lab=ENB}
C {devices/lab_pin.sym} 1020 -190 0 0 {name=l142 sig_type=std_logic lab=ENB}
N 1080 -190 1100 -190 {lab=VSS}
C {devices/lab_pin.sym} 1100 -190 2 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -190 0 0 {name=MDX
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
N 1240 -220 1240 -240 {lab=VX}
C {devices/lab_pin.sym} 1240 -240 3 0 {name=l144 sig_type=std_logic lab=VX}
N 1240 -160 1240 -140 {lab=VSS}
C {devices/lab_pin.sym} 1240 -140 1 0 {name=l145 sig_type=std_logic lab=VSS}
N 1200 -190 1180 -190 {lab=ENB}
C {devices/lab_pin.sym} 1180 -190 0 0 {name=l146 sig_type=std_logic lab=ENB}
N 1240 -190 1260 -190 {lab=VSS}
C {devices/lab_pin.sym} 1260 -190 2 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -190 0 0 {name=MDU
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
N 1400 -220 1400 -240 {lab=X}
C {devices/lab_pin.sym} 1400 -240 3 0 {name=l148 sig_type=std_logic lab=X}
N 1400 -160 1400 -140 {lab=VSS}
C {devices/lab_pin.sym} 1400 -140 1 0 {name=l149 sig_type=std_logic lab=VSS}
N 1360 -190 1340 -190 {lab=ENB}
C {devices/lab_pin.sym} 1340 -190 0 0 {name=l150 sig_type=std_logic lab=ENB}
N 1400 -190 1420 -190 {lab=VSS}
C {devices/lab_pin.sym} 1420 -190 2 0 {name=l151 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 1600 -1250 0 0 {name=p1 lab=EN}
N 1600 -1250 1640 -1250 {lab=EN}
C {devices/lab_pin.sym} 1640 -1250 2 0 {name=l152 sig_type=std_logic lab=EN}
C {devices/opin.sym} 1600 -1210 0 0 {name=p2 lab=VCM}
N 1600 -1210 1640 -1210 {lab=VCM}
C {devices/lab_pin.sym} 1640 -1210 2 0 {name=l153 sig_type=std_logic lab=VCM}
C {devices/opin.sym} 1600 -1170 0 0 {name=p3 lab=VPG}
N 1600 -1170 1640 -1170 {lab=VPG}
C {devices/lab_pin.sym} 1640 -1170 2 0 {name=l154 sig_type=std_logic lab=VPG}
C {devices/opin.sym} 1600 -1130 0 0 {name=p4 lab=VMI}
N 1600 -1130 1640 -1130 {lab=VMI}
C {devices/lab_pin.sym} 1640 -1130 2 0 {name=l155 sig_type=std_logic lab=VMI}
C {devices/iopin.sym} 1600 -1090 0 0 {name=p5 lab=VDD}
N 1600 -1090 1640 -1090 {lab=VDD}
C {devices/lab_pin.sym} 1640 -1090 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 1600 -1050 0 0 {name=p6 lab=VSS}
N 1600 -1050 1640 -1050 {lab=VSS}
C {devices/lab_pin.sym} 1640 -1050 2 0 {name=l157 sig_type=std_logic lab=VSS}
