v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 480 100 480 {}
L 4 -100 -10 -100 480 {}
L 4 100 -10 100 480 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=IBIAS dir=in}
B 5 117.5 7.5 122.5 12.5 {name=IB_SC dir=out}
B 5 -122.5 67.5 -117.5 72.5 {name=INP dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=INN dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=VCM dir=in}
B 5 -122.5 127.5 -117.5 132.5 {name=VREFP dir=in}
B 5 -122.5 147.5 -117.5 152.5 {name=VREFN dir=in}
B 5 -122.5 167.5 -117.5 172.5 {name=VTP dir=in}
B 5 -122.5 187.5 -117.5 192.5 {name=VTN dir=in}
B 5 117.5 27.5 122.5 32.5 {name=OUTP dir=out}
B 5 117.5 47.5 122.5 52.5 {name=OUTN dir=out}
B 5 -122.5 207.5 -117.5 212.5 {name=X2P dir=in}
B 5 -122.5 227.5 -117.5 232.5 {name=X2N dir=in}
B 5 -122.5 247.5 -117.5 252.5 {name=PHI1 dir=in}
B 5 -122.5 267.5 -117.5 272.5 {name=PHI1B dir=in}
B 5 -122.5 287.5 -117.5 292.5 {name=PHI2 dir=in}
B 5 -122.5 307.5 -117.5 312.5 {name=PHI2B dir=in}
B 5 -122.5 327.5 -117.5 332.5 {name=BIT dir=in}
B 5 -122.5 347.5 -117.5 352.5 {name=BITB dir=in}
B 5 -122.5 367.5 -117.5 372.5 {name=DACON dir=in}
B 5 -122.5 387.5 -117.5 392.5 {name=PRER dir=in}
B 5 -122.5 407.5 -117.5 412.5 {name=IN_EN dir=in}
B 5 -122.5 427.5 -117.5 432.5 {name=T_SWAP dir=in}
B 5 -122.5 447.5 -117.5 452.5 {name=RES_EN dir=in}
B 5 117.5 67.5 122.5 72.5 {name=OTA_OUTP dir=out}
B 5 117.5 87.5 122.5 92.5 {name=OTA_OUTN dir=out}
B 5 117.5 107.5 122.5 112.5 {name=CM_OUT dir=out}
B 5 117.5 127.5 122.5 132.5 {name=CM_IN dir=in}
L 4 -120 10 -100 10 {}
T {VDD} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {IBIAS} -95 44 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
T {IB_SC} 95 4 0 1 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {INP} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {INN} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
T {VCM} -95 104 0 0 0.2 0.2 {}
L 4 -120 130 -100 130 {}
T {VREFP} -95 124 0 0 0.2 0.2 {}
L 4 -120 150 -100 150 {}
T {VREFN} -95 144 0 0 0.2 0.2 {}
L 4 -120 170 -100 170 {}
T {VTP} -95 164 0 0 0.2 0.2 {}
L 4 -120 190 -100 190 {}
T {VTN} -95 184 0 0 0.2 0.2 {}
L 4 100 30 120 30 {}
T {OUTP} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
T {OUTN} 95 44 0 1 0.2 0.2 {}
L 4 -120 210 -100 210 {}
T {X2P} -95 204 0 0 0.2 0.2 {}
L 4 -120 230 -100 230 {}
T {X2N} -95 224 0 0 0.2 0.2 {}
L 4 -120 250 -100 250 {}
T {PHI1} -95 244 0 0 0.2 0.2 {}
L 4 -120 270 -100 270 {}
T {PHI1B} -95 264 0 0 0.2 0.2 {}
L 4 -120 290 -100 290 {}
T {PHI2} -95 284 0 0 0.2 0.2 {}
L 4 -120 310 -100 310 {}
T {PHI2B} -95 304 0 0 0.2 0.2 {}
L 4 -120 330 -100 330 {}
T {BIT} -95 324 0 0 0.2 0.2 {}
L 4 -120 350 -100 350 {}
T {BITB} -95 344 0 0 0.2 0.2 {}
L 4 -120 370 -100 370 {}
T {DACON} -95 364 0 0 0.2 0.2 {}
L 4 -120 390 -100 390 {}
T {PRER} -95 384 0 0 0.2 0.2 {}
L 4 -120 410 -100 410 {}
T {IN_EN} -95 404 0 0 0.2 0.2 {}
L 4 -120 430 -100 430 {}
T {T_SWAP} -95 424 0 0 0.2 0.2 {}
L 4 -120 450 -100 450 {}
T {RES_EN} -95 444 0 0 0.2 0.2 {}
L 4 100 70 120 70 {}
T {OTA_OUTP} 95 64 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
T {OTA_OUTN} 95 84 0 1 0.2 0.2 {}
L 4 100 110 120 110 {}
T {CM_OUT} 95 104 0 1 0.2 0.2 {}
L 4 100 130 120 130 {}
T {CM_IN} 95 124 0 1 0.2 0.2 {}
T {@symname} -60 485 0 0 0.3 0.3 {}
T {@name} -60 -35 0 0 0.25 0.25 {}
