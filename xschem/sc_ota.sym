v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=IB dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VIP dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VIN dir=in}
B 5 137.5 -52.5 142.5 -47.5 {name=VOP dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=VON dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=CMC dir=in}
B 5 137.5 47.5 142.5 52.5 {name=VBC dir=out}
L 4 0 -120 0 -100 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {VSS} 5 75 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {IB} -115 -68 0 0 0.18 0.18 {}
L 4 -140 -20 -120 -20 {}
T {VIP} -115 -28 0 0 0.18 0.18 {}
L 4 -140 20 -120 20 {}
T {VIN} -115 12 0 0 0.18 0.18 {}
L 4 120 -50 140 -50 {}
T {VOP} 115 -58 0 1 0.18 0.18 {}
L 4 120 0 140 0 {}
T {VON} 115 -8 0 1 0.18 0.18 {}
L 4 -140 60 -120 60 {}
T {CMC} -115 52 0 0 0.18 0.18 {}
L 4 120 50 140 50 {}
T {VBC} 115 42 0 1 0.18 0.18 {}
T {@symname} -110 -140 0 0 0.3 0.3 {}
T {@name} -110 105 0 0 0.25 0.25 {}
