v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 200 120 200 {}
L 4 -120 -20 -120 200 {}
L 4 120 -20 120 200 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=INP dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=INN dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=CLKC dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=CLKR dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=FORCE_EN dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=FORCE_BIT dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=RDAC_EN dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=PRE dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=COMP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=BIT dir=out}
B 5 137.5 37.5 142.5 42.5 {name=BITB dir=out}
B 5 137.5 57.5 142.5 62.5 {name=DACON dir=out}
B 5 137.5 77.5 142.5 82.5 {name=PRER dir=out}
B 5 137.5 97.5 142.5 102.5 {name=DOUT dir=out}
L 4 -140 0 -120 0 {}
T {VDD} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {VSS} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {INP} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {INN} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {CLKC} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {CLKR} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
T {FORCE_EN} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
T {FORCE_BIT} -115 134 0 0 0.2 0.2 {}
L 4 -140 160 -120 160 {}
T {RDAC_EN} -115 154 0 0 0.2 0.2 {}
L 4 -140 180 -120 180 {}
T {PRE} -115 174 0 0 0.2 0.2 {}
L 4 120 0 140 0 {}
T {COMP} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {BIT} 115 14 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
T {BITB} 115 34 0 1 0.2 0.2 {}
L 4 120 60 140 60 {}
T {DACON} 115 54 0 1 0.2 0.2 {}
L 4 120 80 140 80 {}
T {PRER} 115 74 0 1 0.2 0.2 {}
L 4 120 100 140 100 {}
T {DOUT} 115 94 0 1 0.2 0.2 {}
T {@symname} -40 205 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
