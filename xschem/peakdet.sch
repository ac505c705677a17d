v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Peak detector with matched replica} -240 -320 0 0 0.4 0.4 {}
C {ipin.sym} -220 -220 0 0 {name=p1 lab=IN}
C {opin.sym} -220 -190 0 0 {name=p2 lab=OUT}
C {opin.sym} -220 -160 0 0 {name=p3 lab=REF}
C {ipin.sym} -220 -130 0 0 {name=p4 lab=VB}
C {iopin.sym} -220 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -220 -70 0 0 {name=p6 lab=VSS}
T {Detector} -20 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {two 2u fingers keep 5 uA in weak inversion for the largest step, about 5 fF on the tank} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 160 0 0 {name=l12 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {half of the 2u/1u bias diode: 10 uA sets the fall slope, so the detector falls within 10 ns at slow_cold} 70 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 280 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 60 250 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 60 310 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {96 fF plus about 45 fF of gate and junction load, 70 mV/ns fall at 10 uA} 110 270 0 0 0.2 0.2 {}
T {Replica, no RF} 560 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 30 0 1 {name=l19 sig_type=std_logic lab=REF}
C {lab_pin.sym} 600 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as M1} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 160 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 130 0 1 {name=l21 sig_type=std_logic lab=REF}
C {lab_pin.sym} 560 160 0 0 {name=l22 sig_type=std_logic lab=VB}
C {lab_pin.sym} 600 190 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same as M2} 650 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 280 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 640 250 0 1 {name=l25 sig_type=std_logic lab=REF}
C {lab_pin.sym} 640 310 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {same as C1} 690 270 0 0 0.2 0.2 {}
