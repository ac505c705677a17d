v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 150 60 150 {}
L 4 -60 -10 -60 150 {}
L 4 60 -10 60 150 {}
B 5 -82.5 7.5 -77.5 12.5 {name=INA dir=in}
L 7 -80 10 -60 10 {}
T {INA} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=INB dir=in}
L 7 -80 30 -60 30 {}
T {INB} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=OUT dir=out}
L 7 -80 50 -60 50 {}
T {OUT} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=BIAS dir=in}
L 7 -80 70 -60 70 {}
T {BIAS} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=EN_RF dir=in}
L 7 -80 90 -60 90 {}
T {EN_RF} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VDD dir=inout}
L 7 -80 110 -60 110 {}
T {VDD} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=VSS dir=inout}
L 7 -80 130 -60 130 {}
T {VSS} -55 124 0 0 0.15 0.15 {}
T {@symname} -50 155 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
