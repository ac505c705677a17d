v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Band bank, binary} -300 -260 0 0 0.4 0.4 {}
T {Each bit is a MIM pair across the tank with its switch
in the middle, so an open switch leaves only the small
series capacitance. Step 1: 10.9 fF per side, about
135 MHz of fundamental. Switch widths scale with the
bit, so every bit has the same Q when on.} -300 -220 0 0 0.2 0.2 {}
T {65 kohm bleeders hold the switch nodes at VSS,
so an open switch stays off, and barely load the tank.} 420 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -260 -60 0 0 {name=C1 model=cap_cmim w=2.7u l=2.7u m=1 spiceprefix=X}
C {lab_pin.sym} -260 -90 0 0 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} -260 -30 0 0 {name=l2 sig_type=std_logic lab=S0P}
C {sg13g2_pr/cap_cmim.sym} -140 -60 0 0 {name=C2 model=cap_cmim w=2.7u l=2.7u m=1 spiceprefix=X}
C {lab_pin.sym} -140 -90 0 0 {name=l3 sig_type=std_logic lab=TN}
C {lab_pin.sym} -140 -30 0 0 {name=l4 sig_type=std_logic lab=S0N}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=M1 l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l5 sig_type=std_logic lab=S0P}
C {lab_pin.sym} -220 60 0 0 {name=l6 sig_type=std_logic lab=B0}
C {lab_pin.sym} -180 90 0 1 {name=l7 sig_type=std_logic lab=S0N}
C {lab_pin.sym} -180 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -260 180 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -260 150 0 0 {name=l9 sig_type=std_logic lab=S0P}
C {lab_pin.sym} -260 210 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -140 180 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -140 150 0 0 {name=l11 sig_type=std_logic lab=S0N}
C {lab_pin.sym} -140 210 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -40 -60 0 0 {name=C3 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} -40 -90 0 0 {name=l13 sig_type=std_logic lab=TP}
C {lab_pin.sym} -40 -30 0 0 {name=l14 sig_type=std_logic lab=S1P}
C {sg13g2_pr/cap_cmim.sym} 80 -60 0 0 {name=C4 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -90 0 0 {name=l15 sig_type=std_logic lab=TN}
C {lab_pin.sym} 80 -30 0 0 {name=l16 sig_type=std_logic lab=S1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 0 {name=M2 l=0.13u w=12.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 30 0 1 {name=l17 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 0 60 0 0 {name=l18 sig_type=std_logic lab=B1}
C {lab_pin.sym} 40 90 0 1 {name=l19 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 40 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -40 180 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 150 0 0 {name=l21 sig_type=std_logic lab=S1P}
C {lab_pin.sym} -40 210 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 80 180 0 0 {name=R4 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 150 0 0 {name=l23 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 80 210 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 180 -60 0 0 {name=C5 model=cap_cmim w=5.4u l=5.4u m=1 spiceprefix=X}
C {lab_pin.sym} 180 -90 0 0 {name=l25 sig_type=std_logic lab=TP}
C {lab_pin.sym} 180 -30 0 0 {name=l26 sig_type=std_logic lab=S2P}
C {sg13g2_pr/cap_cmim.sym} 300 -60 0 0 {name=C6 model=cap_cmim w=5.4u l=5.4u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -90 0 0 {name=l27 sig_type=std_logic lab=TN}
C {lab_pin.sym} 300 -30 0 0 {name=l28 sig_type=std_logic lab=S2N}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M3 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l29 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 220 60 0 0 {name=l30 sig_type=std_logic lab=B2}
C {lab_pin.sym} 260 90 0 1 {name=l31 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 260 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 180 180 0 0 {name=R5 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 150 0 0 {name=l33 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 180 210 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 300 180 0 0 {name=R6 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 150 0 0 {name=l35 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 300 210 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {bit 0: 10.9 fF, 7.5 um} -260 260 0 0 0.2 0.2 {}
T {bit 1: 21.7 fF, 12.5 um} -40 260 0 0 0.2 0.2 {}
T {bit 2: 43.7 fF, 25 um} 180 260 0 0 0.2 0.2 {}
C {iopin.sym} 500 -100 0 0 {name=p1 lab=TP}
C {iopin.sym} 500 -70 0 0 {name=p2 lab=TN}
C {ipin.sym} 500 -40 0 0 {name=p3 lab=B0}
C {ipin.sym} 500 -10 0 0 {name=p4 lab=B1}
C {ipin.sym} 500 20 0 0 {name=p5 lab=B2}
C {iopin.sym} 500 50 0 0 {name=p6 lab=VSS}
