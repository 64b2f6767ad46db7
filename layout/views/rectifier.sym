v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RFP dir=in}
T {RFP} -55 -24 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RFN dir=in}
T {RFN} -55 16 0 0 0.2 0.2 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VOUT dir=out}
T {VOUT} 55 -4 0 1 0.2 0.2 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 4 22 0 0 0.2 0.2 {}
