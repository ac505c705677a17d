v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VCO core} -300 -260 0 0 0.4 0.4 {}
T {Two of these share the transformer. VDD reaches the
tank only through the coil's centre tap. The core's VDD
pin feeds only the tail's dummy load and its inverter.} -300 -220 0 0 0.2 0.2 {}
C {pair.sym} -100 -100 0 0 {name=x1}
C {lab_pin.sym} -180 -90 0 0 {name=l_x1_0 sig_type=std_logic lab=TP}
C {lab_pin.sym} -180 -70 0 0 {name=l_x1_1 sig_type=std_logic lab=TN}
C {lab_pin.sym} -180 -50 0 0 {name=l_x1_2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -180 -30 0 0 {name=l_x1_3 sig_type=std_logic lab=VSS}
C {tail.sym} -100 60 0 0 {name=x2}
C {lab_pin.sym} -180 70 0 0 {name=l_x2_0 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -180 90 0 0 {name=l_x2_1 sig_type=std_logic lab=TAILG}
C {lab_pin.sym} -180 110 0 0 {name=l_x2_2 sig_type=std_logic lab=EN}
C {lab_pin.sym} -180 130 0 0 {name=l_x2_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 150 0 0 {name=l_x2_4 sig_type=std_logic lab=VSS}
C {varactor.sym} 200 -100 0 0 {name=x3}
C {lab_pin.sym} 120 -90 0 0 {name=l_x3_0 sig_type=std_logic lab=TP}
C {lab_pin.sym} 120 -70 0 0 {name=l_x3_1 sig_type=std_logic lab=TN}
C {lab_pin.sym} 120 -50 0 0 {name=l_x3_2 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 120 -30 0 0 {name=l_x3_3 sig_type=std_logic lab=VB_VAR}
C {lab_pin.sym} 120 -10 0 0 {name=l_x3_4 sig_type=std_logic lab=VSS}
C {bank.sym} 200 80 0 0 {name=x4}
C {lab_pin.sym} 120 90 0 0 {name=l_x4_0 sig_type=std_logic lab=TP}
C {lab_pin.sym} 120 110 0 0 {name=l_x4_1 sig_type=std_logic lab=TN}
C {lab_pin.sym} 120 130 0 0 {name=l_x4_2 sig_type=std_logic lab=B0}
C {lab_pin.sym} 120 150 0 0 {name=l_x4_3 sig_type=std_logic lab=B1}
C {lab_pin.sym} 120 170 0 0 {name=l_x4_4 sig_type=std_logic lab=B2}
C {lab_pin.sym} 120 190 0 0 {name=l_x4_5 sig_type=std_logic lab=VSS}
C {iopin.sym} 600 -100 0 0 {name=p1 lab=TP}
C {iopin.sym} 600 -70 0 0 {name=p2 lab=TN}
C {ipin.sym} 600 -40 0 0 {name=p3 lab=VTUNE}
C {ipin.sym} 600 -10 0 0 {name=p4 lab=VB_VAR}
C {ipin.sym} 600 20 0 0 {name=p5 lab=B0}
C {ipin.sym} 600 50 0 0 {name=p6 lab=B1}
C {ipin.sym} 600 80 0 0 {name=p7 lab=B2}
C {ipin.sym} 600 110 0 0 {name=p8 lab=TAILG}
C {ipin.sym} 600 140 0 0 {name=p11 lab=EN}
C {iopin.sym} 600 170 0 0 {name=p9 lab=VDD}
C {iopin.sym} 600 200 0 0 {name=p10 lab=VSS}
