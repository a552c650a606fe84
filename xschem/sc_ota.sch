v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=VIP}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=VIN}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=VOP}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=VON}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=CMC}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=VBC}
T {Input pair and cascodes} -60 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 180 0 0 {name=M1
L=0.3
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 80 150 0 1 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 40 180 0 0 {name=l2 sig_type=std_logic lab=VIP}
C {devices/lab_pin.sym} 80 180 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 210 0 1 {name=l4 sig_type=std_logic lab=TAIL}
T {lvt: tail keeps 0.16 V at 0.9 V CM, ss_cold; gm 1.9 mS at 117 uA} 0 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 180 0 0 {name=M2
L=0.3
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 150 0 1 {name=l5 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 460 180 0 0 {name=l6 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 500 180 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 210 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {matches M1} 420 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 180 0 0 {name=M3
L=0.15
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 150 0 1 {name=l9 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 880 180 0 0 {name=l10 sig_type=std_logic lab=VBCI}
C {devices/lab_pin.sym} 920 180 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 210 0 1 {name=l12 sig_type=std_logic lab=D1}
T {cascode lifts the pair's ro out of the gain} 840 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 180 0 0 {name=M4
L=0.15
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l13 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l14 sig_type=std_logic lab=VBCI}
C {devices/lab_pin.sym} 1340 180 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 210 0 1 {name=l16 sig_type=std_logic lab=D2}
T {matches M3} 1260 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 440 0 0 {name=M5
L=0.5
W=88
nf=8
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
C {devices/lab_pin.sym} 80 410 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 40 440 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 80 440 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 470 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {220 uA, 22 x MN2; vdsat 0.08 V at ss_cold} 0 485 0 0 0.2 0.2 {}
T {Folded cascode branches} -60 650 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 820 0 0 {name=M6
L=1
W=200
nf=20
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
C {devices/lab_pin.sym} 80 790 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 820 0 0 {name=l22 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 80 820 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 850 0 1 {name=l24 sig_type=std_logic lab=F1}
T {200 uA, 20 x MB1 with equal 10 um fingers} 0 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 820 0 0 {name=M7
L=1
W=200
nf=20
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
C {devices/lab_pin.sym} 500 790 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 820 0 0 {name=l26 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 500 820 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 850 0 1 {name=l28 sig_type=std_logic lab=F2}
T {matches M6} 420 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 820 0 0 {name=M8
L=0.75
W=72
nf=6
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
C {devices/lab_pin.sym} 920 790 0 1 {name=l29 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 880 820 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 920 820 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 850 0 1 {name=l32 sig_type=std_logic lab=VON}
T {L = 0.75 for gm*ro at 125 C and 1.62 V, where L = 0.5 left 68 dB} 840 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 820 0 0 {name=M9
L=0.75
W=72
nf=6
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
C {devices/lab_pin.sym} 1340 790 0 1 {name=l33 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1300 820 0 0 {name=l34 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1340 820 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 850 0 1 {name=l36 sig_type=std_logic lab=VOP}
T {matches M8} 1260 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1080 0 0 {name=M10
L=0.75
W=48
nf=6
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
C {devices/lab_pin.sym} 80 1050 0 1 {name=l37 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l38 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 80 1080 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 1110 0 1 {name=l40 sig_type=std_logic lab=N1}
T {L = 0.75 beside the p cascode for gain at 125 C} 0 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1080 0 0 {name=M11
L=0.75
W=48
nf=6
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
C {devices/lab_pin.sym} 500 1050 0 1 {name=l41 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 460 1080 0 0 {name=l42 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 500 1080 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1110 0 1 {name=l44 sig_type=std_logic lab=N2}
T {matches M10} 420 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1080 0 0 {name=M12
L=0.5
W=16
nf=2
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
C {devices/lab_pin.sym} 920 1050 0 1 {name=l45 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 880 1080 0 0 {name=l46 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1110 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {80 uA under CMC; short L keeps CMC light} 840 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1080 0 0 {name=M13
L=0.5
W=16
nf=2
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
C {devices/lab_pin.sym} 1340 1050 0 1 {name=l49 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1300 1080 0 0 {name=l50 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1340 1080 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 1110 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {matches M12} 1260 1125 0 0 0.2 0.2 {}
T {Bias from IB (10 uA legs)} -60 1290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1460 0 0 {name=MB1
L=1
W=10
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
C {devices/lab_pin.sym} 80 1430 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 1460 0 0 {name=l54 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 80 1460 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1490 0 1 {name=l56 sig_type=std_logic lab=XB1}
T {IB diode, one M6 finger} 0 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1460 0 0 {name=MB1C
L=0.75
W=7.2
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
C {devices/lab_pin.sym} 500 1430 0 1 {name=l57 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} 460 1460 0 0 {name=l58 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 500 1460 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1490 0 1 {name=l60 sig_type=std_logic lab=IB}
T {M8 density, so XB1 sits at F} 420 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1460 0 0 {name=MB6
L=1
W=10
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
C {devices/lab_pin.sym} 920 1430 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1460 0 0 {name=l62 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 1460 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1490 0 1 {name=l64 sig_type=std_logic lab=NB0}
T {no cascode here, so the bias can't stay off} 840 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1460 0 0 {name=MN7
L=1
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
C {devices/lab_pin.sym} 1340 1430 0 1 {name=l65 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 1300 1460 0 0 {name=l66 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 1340 1460 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 1490 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {1:1 mirror, 10 uA} 1260 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1720 0 0 {name=MN6
L=1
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
C {devices/lab_pin.sym} 80 1690 0 1 {name=l69 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 40 1720 0 0 {name=l70 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 80 1720 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 1750 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {as MN7} 0 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1720 0 0 {name=MPC
L=2
W=1.5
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
C {devices/lab_pin.sym} 500 1690 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 1720 0 0 {name=l74 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 500 1720 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1750 0 1 {name=l76 sig_type=std_logic lab=VBPC}
T {puts F 0.27 to 0.47 V under VDD over corners} 420 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1720 0 0 {name=MB2
L=1
W=10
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
C {devices/lab_pin.sym} 920 1690 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1720 0 0 {name=l78 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 1720 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1750 0 1 {name=l80 sig_type=std_logic lab=XB2}
T {10 uA legs: MB1 copies, cascoded like M6} 840 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1720 0 0 {name=MB2C
L=0.75
W=7.2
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
C {devices/lab_pin.sym} 1340 1690 0 1 {name=l81 sig_type=std_logic lab=XB2}
C {devices/lab_pin.sym} 1300 1720 0 0 {name=l82 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1340 1720 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 1750 0 1 {name=l84 sig_type=std_logic lab=VBN}
T {as MB1C} 1260 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1980 0 0 {name=MN2C
L=0.5
W=1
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
C {devices/lab_pin.sym} 80 1950 0 1 {name=l85 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 40 1980 0 0 {name=l86 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 80 1980 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 2010 0 1 {name=l88 sig_type=std_logic lab=YB2}
T {narrow: YB2 near the tail's 0.2 V} 0 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1980 0 0 {name=MN2
L=0.5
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
C {devices/lab_pin.sym} 500 1950 0 1 {name=l89 sig_type=std_logic lab=YB2}
C {devices/lab_pin.sym} 460 1980 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 500 1980 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2010 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {tail reference} 420 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1980 0 0 {name=MB3
L=1
W=10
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
C {devices/lab_pin.sym} 920 1950 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1980 0 0 {name=l94 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 1980 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2010 0 1 {name=l96 sig_type=std_logic lab=XB3}
T {as MB2} 840 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1980 0 0 {name=MB3C
L=0.75
W=7.2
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
C {devices/lab_pin.sym} 1340 1950 0 1 {name=l97 sig_type=std_logic lab=XB3}
C {devices/lab_pin.sym} 1300 1980 0 0 {name=l98 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1340 1980 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 2010 0 1 {name=l100 sig_type=std_logic lab=VBNC}
T {as MB1C} 1260 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2240 0 0 {name=MNC
L=4
W=1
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
C {devices/lab_pin.sym} 80 2210 0 1 {name=l101 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 40 2240 0 0 {name=l102 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 80 2240 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 2270 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {puts N1 near 0.4 V} 0 2285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2240 0 0 {name=MB4
L=1
W=10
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
C {devices/lab_pin.sym} 500 2210 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 2240 0 0 {name=l106 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 500 2240 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 2270 0 1 {name=l108 sig_type=std_logic lab=XB4}
T {as MB2} 420 2285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2240 0 0 {name=MB4C
L=0.75
W=7.2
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
C {devices/lab_pin.sym} 920 2210 0 1 {name=l109 sig_type=std_logic lab=XB4}
C {devices/lab_pin.sym} 880 2240 0 0 {name=l110 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 920 2240 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l112 sig_type=std_logic lab=VBC}
T {as MB1C} 840 2285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2240 0 0 {name=MRC
L=0.75
W=6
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
C {devices/lab_pin.sym} 1340 2210 0 1 {name=l113 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1300 2240 0 0 {name=l114 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1340 2240 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 2270 0 1 {name=l116 sig_type=std_logic lab=YB4}
T {M10 density} 1260 2285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2500 0 0 {name=MR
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 2470 0 1 {name=l117 sig_type=std_logic lab=YB4}
C {devices/lab_pin.sym} 40 2500 0 0 {name=l118 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 80 2500 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 2530 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {M12 density at 80 uA: VBC} 0 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2500 0 0 {name=MB5
L=1
W=10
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
C {devices/lab_pin.sym} 500 2470 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 2500 0 0 {name=l122 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 500 2500 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 2530 0 1 {name=l124 sig_type=std_logic lab=XB5}
T {as MB2} 420 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2500 0 0 {name=MB5C
L=0.75
W=7.2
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
C {devices/lab_pin.sym} 920 2470 0 1 {name=l125 sig_type=std_logic lab=XB5}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l126 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 920 2500 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2530 0 1 {name=l128 sig_type=std_logic lab=VBCI}
T {as MB1C} 840 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 2500 0 0 {name=MCI1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 2470 0 1 {name=l129 sig_type=std_logic lab=VBCI}
C {devices/lab_pin.sym} 1300 2500 0 0 {name=l130 sig_type=std_logic lab=VBCI}
C {devices/lab_pin.sym} 1340 2500 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 2530 0 1 {name=l132 sig_type=std_logic lab=ZB5}
T {VBCI about 1.4 V: pair drains near 0.7 V} 1260 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2760 0 0 {name=MCI2
L=1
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
C {devices/lab_pin.sym} 80 2730 0 1 {name=l133 sig_type=std_logic lab=ZB5}
C {devices/lab_pin.sym} 40 2760 0 0 {name=l134 sig_type=std_logic lab=ZB5}
C {devices/lab_pin.sym} 80 2760 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 2790 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {regular Vt: lifts VBCI clear of the pair} 0 2805 0 0 0.2 0.2 {}
