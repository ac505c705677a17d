v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
L 4 -100 -30 -80 -30 {}
T {INP} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
L 4 -100 -10 -80 -10 {}
T {INN} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VTH dir=in}
L 4 -100 10 -80 10 {}
T {VTH} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=STROBE dir=in}
L 4 -100 30 -80 30 {}
T {STROBE} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=Q dir=out}
L 4 80 -30 100 -30 {}
T {Q} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VDD dir=inout}
L 4 80 -10 100 -10 {}
T {VDD} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
L 4 80 10 100 10 {}
T {VSS} 75 4 0 1 0.2 0.2 {}
T {@symname} -80 -70 0 0 0.25 0.25 {}
T {@name} -80 55 0 0 0.2 0.2 {}
