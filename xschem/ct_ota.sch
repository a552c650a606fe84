v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA with continuous-time CMFB} 0 -520 0 0 0.5 0.5 {}
C {iopin.sym} 0 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -400 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 0 -380 0 0 {name=p4 lab=IB_SC}
C {ipin.sym} 0 -360 0 0 {name=p5 lab=VIP}
C {ipin.sym} 0 -340 0 0 {name=p6 lab=VIN}
C {opin.sym} 0 -320 0 0 {name=p7 lab=VOP}
C {opin.sym} 0 -300 0 0 {name=p8 lab=VON}
C {ipin.sym} 0 -280 0 0 {name=p9 lab=VCM}
C {opin.sym} 0 -260 0 0 {name=p10 lab=CMO}
C {ipin.sym} 0 -240 0 0 {name=p11 lab=CMI}
T {bias} 540 -360 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M1
L=2
W=8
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
C {lab_pin.sym} 620 -280 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 -250 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 -220 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IBIAS diode, 10 uA. L = 2 keeps every copy} 660 -205 0 0 0.2 0.2 {}
T {within a few % over its VDS} 660 -191 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -250 0 0 {name=M2
L=2
W=8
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
C {lab_pin.sym} 1040 -280 0 1 {name=l5 sig_type=std_logic lab=IB_SC}
C {lab_pin.sym} 1000 -250 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1040 -220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1:1 copy, sinks the SC OTA bias} 1080 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -250 0 0 {name=M3
L=2
W=8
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
C {lab_pin.sym} 1460 -280 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -250 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1460 -220 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {10 uA into the vbp diode} 1500 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -250 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1880 -220 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1840 -250 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1880 -280 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -250 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {vbp diode, 1/25 of M16 and M17} 1920 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -250 0 0 {name=M5
L=2
W=8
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
C {lab_pin.sym} 2300 -280 0 1 {name=l17 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 2260 -250 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2300 -220 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {10 uA into the vbl diode} 2340 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -250 0 0 {name=M6
L=4
W=16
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
C {lab_pin.sym} 2720 -220 0 1 {name=l21 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 2680 -250 0 0 {name=l22 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 2720 -280 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -250 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {vbl diode, 1/4 of M12 and M13 at their own L} 2760 -205 0 0 0.2 0.2 {}
T {input stage} 540 20 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 130 0 0 {name=M7
L=1
W=64
nf=8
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
C {lab_pin.sym} 620 100 0 1 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 130 0 0 {name=l26 sig_type=std_logic lab=VIP}
C {lab_pin.sym} 620 160 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 130 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {gm 0.75 mS at 40 uA sets the unity gain with} 660 175 0 0 0.2 0.2 {}
T {C1. LVT for headroom at 1.62 V cold, 64 um2} 660 189 0 0 0.2 0.2 {}
T {for 1.1 mV offset sigma and flicker} 660 203 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 130 0 0 {name=M8
L=1
W=64
nf=8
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
C {lab_pin.sym} 1040 100 0 1 {name=l29 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1000 130 0 0 {name=l30 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1040 160 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1040 130 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {matched to M7} 1080 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 130 0 0 {name=M9
L=0.5
W=24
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
C {lab_pin.sym} 1460 100 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 130 0 0 {name=l34 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 1460 160 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 130 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {80 uA, 4x M24. Short L keeps the CMO pole} 1500 175 0 0 0.2 0.2 {}
T {well above the CM crossover} 1500 189 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 130 0 0 {name=M10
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
C {lab_pin.sym} 1880 100 0 1 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1840 130 0 0 {name=l38 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1880 160 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1880 130 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {takes the tail when the input CM falls 0.2 V} 1920 175 0 0 0.2 0.2 {}
T {under VCM, which breaks the low-output latch} 1920 189 0 0 0.2 0.2 {}
T {of the precharge loop. Standard Vt keeps it} 1920 203 0 0 0.2 0.2 {}
T {near 2 % of the tail otherwise} 1920 217 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 130 0 0 {name=M11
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
C {lab_pin.sym} 2300 100 0 1 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2260 130 0 0 {name=l42 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2300 160 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2300 130 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as M10} 2340 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 130 0 0 {name=M12
L=4
W=64
nf=4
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
C {lab_pin.sym} 2720 160 0 1 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2680 130 0 0 {name=l46 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 2720 100 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 130 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {40 uA load. 256 um2 keeps its offset share} 2760 175 0 0 0.2 0.2 {}
T {under 0.2 mV} 2760 189 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 390 0 0 {name=M13
L=4
W=64
nf=4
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
C {lab_pin.sym} 620 420 0 1 {name=l49 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 390 0 0 {name=l50 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 620 360 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 390 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {matched to M12} 660 435 0 0 0.2 0.2 {}
T {output stage} 540 660 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 770 0 0 {name=M14
L=0.5
W=40
nf=4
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
C {lab_pin.sym} 620 740 0 1 {name=l53 sig_type=std_logic lab=VON}
C {lab_pin.sym} 580 770 0 0 {name=l54 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 800 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 770 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {gm 2.7 mS at 220 uA keeps p2 far above the} 660 815 0 0 0.2 0.2 {}
T {unity gain with Cs on the output. L = 0.5} 660 829 0 0 0.2 0.2 {}
T {for a gain of 50 with M16} 660 843 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 770 0 0 {name=M15
L=0.5
W=40
nf=4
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
C {lab_pin.sym} 1040 740 0 1 {name=l57 sig_type=std_logic lab=VOP}
C {lab_pin.sym} 1000 770 0 0 {name=l58 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1040 800 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 770 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {matched to M14} 1080 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 770 0 0 {name=M16
L=1
W=100
nf=10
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
C {lab_pin.sym} 1460 800 0 1 {name=l61 sig_type=std_logic lab=VON}
C {lab_pin.sym} 1420 770 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 740 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 770 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {220 uA, 25x M4. Vdsat 0.2 V leaves the +0.33} 1500 815 0 0 0.2 0.2 {}
T {V swing at 1.62 V} 1500 829 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 770 0 0 {name=M17
L=1
W=100
nf=10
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
C {lab_pin.sym} 1880 800 0 1 {name=l65 sig_type=std_logic lab=VOP}
C {lab_pin.sym} 1840 770 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1880 740 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 770 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {matched to M16} 1920 815 0 0 0.2 0.2 {}
T {Miller compensation} 540 1040 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 600 1150 0 0 {name=R1
W=1
L=3
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 600 1120 0 1 {name=l69 sig_type=std_logic lab=VON}
C {lab_pin.sym} 600 1180 0 1 {name=l70 sig_type=std_logic lab=z1}
C {lab_pin.sym} 580 1150 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {about 1.3 kOhm, well above 1/gm of M14, puts the} 660 1195 0 0 0.2 0.2 {}
T {zero in the left half plane near 300 MHz} 660 1209 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1150 0 0 {name=C1 model=cap_mim_m3_1 W=16.4 L=16.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l72 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 1180 0 1 {name=l73 sig_type=std_logic lab=z1}
T {0.55 pF, unity gain of 100 MHz or more at ff_hot} 1080 1195 0 0 0.2 0.2 {}
T {with M7. Bottom plate on the driven side} 1080 1209 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1150 0 0 {name=R2
W=1
L=3
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1440 1120 0 1 {name=l74 sig_type=std_logic lab=VOP}
C {lab_pin.sym} 1440 1180 0 1 {name=l75 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1420 1150 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {as R1} 1500 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 1150 0 0 {name=C2 model=cap_mim_m3_1 W=16.4 L=16.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 1120 0 1 {name=l77 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1860 1180 0 1 {name=l78 sig_type=std_logic lab=z2}
T {as C1} 1920 1195 0 0 0.2 0.2 {}
T {common-mode sense and error amplifier} 540 1420 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 600 1530 0 0 {name=R3
W=0.35
L=269
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 600 1500 0 1 {name=l79 sig_type=std_logic lab=VOP}
C {lab_pin.sym} 600 1560 0 1 {name=l80 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 1530 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {270 kOhm, ten times the output resistance,} 660 1575 0 0 0.2 0.2 {}
T {so it costs about 1 dB of gain. Narrow for a} 660 1589 0 0 0.2 0.2 {}
T {small parasitic} 660 1603 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1530 0 0 {name=R4
W=0.35
L=269
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1020 1500 0 1 {name=l82 sig_type=std_logic lab=VON}
C {lab_pin.sym} 1020 1560 0 1 {name=l83 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1000 1530 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {as R3} 1080 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1530 0 0 {name=C3 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 1500 0 1 {name=l85 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1440 1560 0 1 {name=l86 sig_type=std_logic lab=VOP}
T {90 fF keeps the sense divider flat through} 1500 1575 0 0 0.2 0.2 {}
T {the CM crossover} 1500 1589 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 1530 0 0 {name=C4 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 1500 0 1 {name=l87 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1860 1560 0 1 {name=l88 sig_type=std_logic lab=VON}
T {as C3} 1920 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1530 0 0 {name=M18
L=2
W=16
nf=4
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
C {lab_pin.sym} 2300 1500 0 1 {name=l89 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2260 1530 0 0 {name=l90 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2300 1560 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 1530 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {20 uA tail of M19} 2340 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1530 0 0 {name=M19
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 1500 0 1 {name=l93 sig_type=std_logic lab=csense}
C {lab_pin.sym} 2680 1530 0 0 {name=l94 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2720 1560 0 1 {name=l95 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2720 1530 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {small gate keeps the sense node light} 2760 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1790 0 0 {name=M20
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 1760 0 1 {name=l97 sig_type=std_logic lab=cref}
C {lab_pin.sym} 580 1790 0 0 {name=l98 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 1820 0 1 {name=l99 sig_type=std_logic lab=ctail2}
C {lab_pin.sym} 620 1790 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {matched to M19} 660 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1790 0 0 {name=M21
L=1
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 1820 0 1 {name=l101 sig_type=std_logic lab=csense}
C {lab_pin.sym} 1000 1790 0 0 {name=l102 sig_type=std_logic lab=csense}
C {lab_pin.sym} 1040 1760 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 1790 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {load matching M22} 1080 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1790 0 0 {name=M22
L=1
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 1820 0 1 {name=l105 sig_type=std_logic lab=cref}
C {lab_pin.sym} 1420 1790 0 0 {name=l106 sig_type=std_logic lab=cref}
C {lab_pin.sym} 1460 1760 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 1790 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {20 uA diode, small for a fast cref pole. LVT} 1500 1835 0 0 0.2 0.2 {}
T {so cref stays above the pair at 1.62 V} 1500 1849 0 0 0.2 0.2 {}
T {At L = 0.5 the DIBL of M22 against M23 moved} 1500 1863 0 0 0.2 0.2 {}
T {the output CM by 70 mV at ff, 125 C} 1500 1877 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1790 0 0 {name=M23
L=1
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1880 1820 0 1 {name=l109 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 1840 1790 0 0 {name=l110 sig_type=std_logic lab=cref}
C {lab_pin.sym} 1880 1760 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 1790 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {1:1 mirror into the CMO diode} 1920 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1790 0 0 {name=M24
L=0.5
W=6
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
C {lab_pin.sym} 2300 1760 0 1 {name=l113 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 2260 1790 0 0 {name=l114 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 2300 1820 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 1790 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {CMO diode, 1/4 of M9} 2340 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2050 0 0 {name=M25
L=2
W=16
nf=4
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
C {lab_pin.sym} 620 2020 0 1 {name=l117 sig_type=std_logic lab=ctail2}
C {lab_pin.sym} 580 2050 0 0 {name=l118 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 2080 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2050 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {20 uA tail of M20, matched to M18} 660 2095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2050 0 0 {name=M26
L=1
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
C {lab_pin.sym} 1040 2020 0 1 {name=l121 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1000 2050 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 2080 0 1 {name=l123 sig_type=std_logic lab=ctail2}
C {lab_pin.sym} 1040 2050 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {triode, 4 to 6 kOhm between the split tails. It halves} 1080 2095 0 0 0.2 0.2 {}
T {the CM loop gain, which the smaller C1 had raised} 1080 2109 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2050 0 0 {name=C5 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 2020 0 1 {name=l125 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1440 2080 0 1 {name=l126 sig_type=std_logic lab=ctail2}
T {0.5 pF across M26 restores the full gain of the pair} 1500 2095 0 0 0.2 0.2 {}
T {above about 50 MHz, a lead at the CM crossover} 1500 2109 0 0 0.2 0.2 {}
