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
B 5 -142.5 37.5 -137.5 42.5 {name=CLK dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=PHI1 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=PHI1B dir=out}
B 5 137.5 37.5 142.5 42.5 {name=PHI1E dir=out}
B 5 137.5 57.5 142.5 62.5 {name=PHI1EB dir=out}
B 5 137.5 77.5 142.5 82.5 {name=PHI2 dir=out}
B 5 137.5 97.5 142.5 102.5 {name=PHI2B dir=out}
B 5 137.5 117.5 142.5 122.5 {name=PHI2E dir=out}
B 5 137.5 137.5 142.5 142.5 {name=PHI2EB dir=out}
B 5 137.5 157.5 142.5 162.5 {name=CLKC dir=out}
B 5 137.5 177.5 142.5 182.5 {name=CLKR dir=out}
L 4 -140 0 -120 0 {}
T {VDD} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {VSS} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {CLK} -115 34 0 0 0.2 0.2 {}
L 4 120 0 140 0 {}
T {PHI1} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {PHI1B} 115 14 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
T {PHI1E} 115 34 0 1 0.2 0.2 {}
L 4 120 60 140 60 {}
T {PHI1EB} 115 54 0 1 0.2 0.2 {}
L 4 120 80 140 80 {}
T {PHI2} 115 74 0 1 0.2 0.2 {}
L 4 120 100 140 100 {}
T {PHI2B} 115 94 0 1 0.2 0.2 {}
L 4 120 120 140 120 {}
T {PHI2E} 115 114 0 1 0.2 0.2 {}
L 4 120 140 140 140 {}
T {PHI2EB} 115 134 0 1 0.2 0.2 {}
L 4 120 160 140 160 {}
T {CLKC} 115 154 0 1 0.2 0.2 {}
L 4 120 180 140 180 {}
T {CLKR} 115 174 0 1 0.2 0.2 {}
T {@symname} -40 205 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
