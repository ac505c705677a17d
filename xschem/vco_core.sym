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
L 4 -60 230 60 230 {}
L 4 -60 -10 -60 230 {}
L 4 60 -10 60 230 {}
B 5 -82.5 7.5 -77.5 12.5 {name=TP dir=inout}
L 7 -80 10 -60 10 {}
T {TP} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=TN dir=inout}
L 7 -80 30 -60 30 {}
T {TN} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VTUNE dir=in}
L 7 -80 50 -60 50 {}
T {VTUNE} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VB_VAR dir=in}
L 7 -80 70 -60 70 {}
T {VB_VAR} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=B0 dir=in}
L 7 -80 90 -60 90 {}
T {B0} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=B1 dir=in}
L 7 -80 110 -60 110 {}
T {B1} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=B2 dir=in}
L 7 -80 130 -60 130 {}
T {B2} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=TAILG dir=in}
L 7 -80 150 -60 150 {}
T {TAILG} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=EN dir=in}
L 7 -80 170 -60 170 {}
T {EN} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=VDD dir=inout}
L 7 -80 190 -60 190 {}
T {VDD} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=VSS dir=inout}
L 7 -80 210 -60 210 {}
T {VSS} -55 204 0 0 0.15 0.15 {}
T {@symname} -50 235 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
