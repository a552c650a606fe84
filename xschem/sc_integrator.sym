v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -460 150 -460 {}
L 4 -150 460 150 460 {}
L 4 -150 -460 -150 460 {}
L 4 150 -460 150 460 {}
B 5 -2.5 -482.5 2.5 -477.5 {name=VDD dir=inout}
B 5 -2.5 477.5 2.5 482.5 {name=VSS dir=inout}
B 5 -172.5 -422.5 -167.5 -417.5 {name=IB dir=in}
B 5 -172.5 -382.5 -167.5 -377.5 {name=INP dir=in}
B 5 -172.5 -342.5 -167.5 -337.5 {name=INN dir=in}
B 5 167.5 -152.5 172.5 -147.5 {name=OUTP dir=out}
B 5 167.5 147.5 172.5 152.5 {name=OUTN dir=out}
B 5 -172.5 -302.5 -167.5 -297.5 {name=VCM dir=in}
B 5 -172.5 -262.5 -167.5 -257.5 {name=VREFP dir=in}
B 5 -172.5 -222.5 -167.5 -217.5 {name=VREFN dir=in}
B 5 -172.5 -182.5 -167.5 -177.5 {name=PHI1 dir=in}
B 5 -172.5 -142.5 -167.5 -137.5 {name=PHI1B dir=in}
B 5 -172.5 -102.5 -167.5 -97.5 {name=PHI1E dir=in}
B 5 -172.5 -62.5 -167.5 -57.5 {name=PHI1EB dir=in}
B 5 -172.5 -22.5 -167.5 -17.5 {name=PHI2 dir=in}
B 5 -172.5 17.5 -167.5 22.5 {name=PHI2B dir=in}
B 5 -172.5 57.5 -167.5 62.5 {name=PHI2E dir=in}
B 5 -172.5 97.5 -167.5 102.5 {name=PHI2EB dir=in}
B 5 -172.5 137.5 -167.5 142.5 {name=CLKR dir=in}
B 5 -172.5 177.5 -167.5 182.5 {name=BIT dir=in}
B 5 -172.5 217.5 -167.5 222.5 {name=BITB dir=in}
B 5 -172.5 257.5 -167.5 262.5 {name=CDAC_EN dir=in}
B 5 -172.5 297.5 -167.5 302.5 {name=PASS dir=in}
B 5 -172.5 337.5 -167.5 342.5 {name=TRIM0 dir=in}
B 5 -172.5 377.5 -167.5 382.5 {name=TRIM1 dir=in}
B 5 -172.5 417.5 -167.5 422.5 {name=TRIM2 dir=in}
L 4 0 -480 0 -460 {}
T {VDD} 5 -455 0 0 0.2 0.2 {}
L 4 0 460 0 480 {}
T {VSS} 5 435 0 0 0.2 0.2 {}
L 4 -170 -420 -150 -420 {}
T {IB} -145 -428 0 0 0.18 0.18 {}
L 4 -170 -380 -150 -380 {}
T {INP} -145 -388 0 0 0.18 0.18 {}
L 4 -170 -340 -150 -340 {}
T {INN} -145 -348 0 0 0.18 0.18 {}
L 4 150 -150 170 -150 {}
T {OUTP} 145 -158 0 1 0.18 0.18 {}
L 4 150 150 170 150 {}
T {OUTN} 145 142 0 1 0.18 0.18 {}
L 4 -170 -300 -150 -300 {}
T {VCM} -145 -308 0 0 0.18 0.18 {}
L 4 -170 -260 -150 -260 {}
T {VREFP} -145 -268 0 0 0.18 0.18 {}
L 4 -170 -220 -150 -220 {}
T {VREFN} -145 -228 0 0 0.18 0.18 {}
L 4 -170 -180 -150 -180 {}
T {PHI1} -145 -188 0 0 0.18 0.18 {}
L 4 -170 -140 -150 -140 {}
T {PHI1B} -145 -148 0 0 0.18 0.18 {}
L 4 -170 -100 -150 -100 {}
T {PHI1E} -145 -108 0 0 0.18 0.18 {}
L 4 -170 -60 -150 -60 {}
T {PHI1EB} -145 -68 0 0 0.18 0.18 {}
L 4 -170 -20 -150 -20 {}
T {PHI2} -145 -28 0 0 0.18 0.18 {}
L 4 -170 20 -150 20 {}
T {PHI2B} -145 12 0 0 0.18 0.18 {}
L 4 -170 60 -150 60 {}
T {PHI2E} -145 52 0 0 0.18 0.18 {}
L 4 -170 100 -150 100 {}
T {PHI2EB} -145 92 0 0 0.18 0.18 {}
L 4 -170 140 -150 140 {}
T {CLKR} -145 132 0 0 0.18 0.18 {}
L 4 -170 180 -150 180 {}
T {BIT} -145 172 0 0 0.18 0.18 {}
L 4 -170 220 -150 220 {}
T {BITB} -145 212 0 0 0.18 0.18 {}
L 4 -170 260 -150 260 {}
T {CDAC_EN} -145 252 0 0 0.18 0.18 {}
L 4 -170 300 -150 300 {}
T {PASS} -145 292 0 0 0.18 0.18 {}
L 4 -170 340 -150 340 {}
T {TRIM0} -145 332 0 0 0.18 0.18 {}
L 4 -170 380 -150 380 {}
T {TRIM1} -145 372 0 0 0.18 0.18 {}
L 4 -170 420 -150 420 {}
T {TRIM2} -145 412 0 0 0.18 0.18 {}
T {@symname} -140 -500 0 0 0.3 0.3 {}
T {@name} -140 465 0 0 0.25 0.25 {}
