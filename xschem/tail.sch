v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tail source} -200 -160 0 0 0.4 0.4 {}
T {2 mA, 6.7 times the 300 uA line diode in bias.
L 0.3 um keeps the gate near 170 fF, so the line's
decoupling stays at 60 times that.} -200 80 0 0 0.2 0.2 {}
T {0.94 pF carries the 2f current
of the pair to ground (7 ohm at 24 GHz).} 100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M1 l=0.3u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=TAILG}
C {lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 140 0 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 140 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {iopin.sym} 300 -100 0 0 {name=p1 lab=TAIL}
C {ipin.sym} 300 -70 0 0 {name=p2 lab=TAILG}
C {iopin.sym} 300 -40 0 0 {name=p3 lab=VSS}
