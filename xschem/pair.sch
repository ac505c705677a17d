v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pair} -200 -160 0 0 0.4 0.4 {}
T {50 um each for 18 mS at ss, 105 C, 1.08 V
(core alone at code 7 needs twice the tank loss).
Minimum L for fT. Separate instances so that
the two halves draw their own mismatch.} -200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M1 l=0.13u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=TN}
C {lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -80 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 l=0.13u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 sig_type=std_logic lab=TN}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=TP}
C {lab_pin.sym} 120 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {iopin.sym} 300 -100 0 0 {name=p1 lab=TP}
C {iopin.sym} 300 -70 0 0 {name=p2 lab=TN}
C {iopin.sym} 300 -40 0 0 {name=p3 lab=TAIL}
C {iopin.sym} 300 -10 0 0 {name=p4 lab=VSS}
