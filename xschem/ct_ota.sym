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
L 4 -100 160 100 160 {}
L 4 -100 -10 -100 160 {}
L 4 100 -10 100 160 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=IBIAS dir=in}
B 5 117.5 7.5 122.5 12.5 {name=IB_SC dir=out}
B 5 -122.5 67.5 -117.5 72.5 {name=VIP dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=VIN dir=in}
B 5 117.5 27.5 122.5 32.5 {name=VOP dir=out}
B 5 117.5 47.5 122.5 52.5 {name=VON dir=out}
B 5 -122.5 107.5 -117.5 112.5 {name=VCM dir=in}
B 5 117.5 67.5 122.5 72.5 {name=CMO dir=out}
B 5 -122.5 127.5 -117.5 132.5 {name=CMI dir=in}
L 4 -120 10 -100 10 {}
T {VDD} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {IBIAS} -95 44 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
T {IB_SC} 95 4 0 1 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {VIP} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {VIN} -95 84 0 0 0.2 0.2 {}
L 4 100 30 120 30 {}
T {VOP} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
T {VON} 95 44 0 1 0.2 0.2 {}
L 4 -120 110 -100 110 {}
T {VCM} -95 104 0 0 0.2 0.2 {}
L 4 100 70 120 70 {}
T {CMO} 95 64 0 1 0.2 0.2 {}
L 4 -120 130 -100 130 {}
T {CMI} -95 124 0 0 0.2 0.2 {}
T {@symname} -60 165 0 0 0.3 0.3 {}
T {@name} -60 -35 0 0 0.25 0.25 {}
