v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -500 -460 0 0 0.4 0.4 {}
T {The two centre taps carry 2f in phase and the fundamental in
antiphase, so summing them at one drain cancels most of the
fundamental before the tuned load rejects the rest.} -500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -240 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -270 0 0 {name=l_C1_p sig_type=std_logic lab=INA}
C {lab_pin.sym} -400 -210 0 0 {name=l_C1_m sig_type=std_logic lab=GA}
T {600 fF, so 84% of the tap reaches the gate} -370 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 -240 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -270 0 0 {name=l_C2_p sig_type=std_logic lab=INB}
C {lab_pin.sym} -200 -210 0 0 {name=l_C2_m sig_type=std_logic lab=GB}
C {sg13g2_pr/rppd.sym} -400 -80 0 0 {name=R1 w=0.5e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -110 0 0 {name=l_R1_p sig_type=std_logic lab=GA}
C {lab_pin.sym} -400 -50 0 0 {name=l_R1_m sig_type=std_logic lab=BIAS}
T {mirror bias from VB_BUF, short so the gate settles in 2 ns} -370 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -200 -80 0 0 {name=R2 w=0.5e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -110 0 0 {name=l_R2_p sig_type=std_logic lab=GB}
C {lab_pin.sym} -200 -50 0 0 {name=l_R2_m sig_type=std_logic lab=BIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -60 0 0 {name=M1 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l_M1_d sig_type=std_logic lab=NC}
C {lab_pin.sym} -40 -60 0 0 {name=l_M1_g sig_type=std_logic lab=GA}
C {lab_pin.sym} 0 -30 0 1 {name=l_M1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -60 0 1 {name=l_M1_b sig_type=std_logic lab=VSS}
T {3.75 mA, 30 times the bias diode} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M2 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l_M2_d sig_type=std_logic lab=NC}
C {lab_pin.sym} 180 -60 0 0 {name=l_M2_g sig_type=std_logic lab=GB}
C {lab_pin.sym} 220 -30 0 1 {name=l_M2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -60 0 1 {name=l_M2_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -220 0 0 {name=M3 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -250 0 1 {name=l_M3_d sig_type=std_logic lab=ND}
C {lab_pin.sym} 80 -220 0 0 {name=l_M3_g sig_type=std_logic lab=NG}
C {lab_pin.sym} 120 -190 0 1 {name=l_M3_s sig_type=std_logic lab=NC}
C {lab_pin.sym} 120 -220 0 1 {name=l_M3_b sig_type=std_logic lab=VSS}
T {cascode, off when EN_RF is low, the buffer's only switch} 160 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 340 -300 0 0 {name=R3 w=0.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -330 0 0 {name=l_R3_p sig_type=std_logic lab=EN_RF}
C {lab_pin.sym} 340 -270 0 0 {name=l_R3_m sig_type=std_logic lab=NG}
T {about 1 kohm: the cascode follows EN_RF in about 1 ns} 370 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 -160 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 340 -190 0 0 {name=l_C3_p sig_type=std_logic lab=NG}
C {lab_pin.sym} 340 -130 0 0 {name=l_C3_m sig_type=std_logic lab=VSS}
T {1 pF: AC ground for the cascode gate} 370 -170 0 0 0.15 0.15 {}
C {buffer_coil.sym} 560 -380 0 0 {name=L1 spiceprefix=X}
C {lab_pin.sym} 560 -410 0 0 {name=l_L1_p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -350 0 0 {name=l_L1_m sig_type=std_logic lab=ND}
T {66 pH, Q 10: loaded Q near 5 into 50 ohm} 580 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 560 -220 0 0 {name=C4 model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -250 0 0 {name=l_C4_p sig_type=std_logic lab=ND}
C {lab_pin.sym} 560 -190 0 0 {name=l_C4_m sig_type=std_logic lab=VSS}
T {tunes the drain to 24.1 GHz} 590 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 760 -300 0 0 {name=C5 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l_C5_p sig_type=std_logic lab=ND}
C {lab_pin.sym} 760 -270 0 0 {name=l_C5_m sig_type=std_logic lab=OUT}
T {1 pF coupling into the 50 ohm stage} 790 -310 0 0 0.15 0.15 {}
C {ipin.sym} 1000 -300 0 0 {name=p1 lab=INA}
C {ipin.sym} 1000 -270 0 0 {name=p2 lab=INB}
C {opin.sym} 1000 -240 0 0 {name=p3 lab=OUT}
C {ipin.sym} 1000 -210 0 0 {name=p4 lab=BIAS}
C {ipin.sym} 1000 -180 0 0 {name=p5 lab=EN_RF}
C {iopin.sym} 1000 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} 1000 -120 0 0 {name=p7 lab=VSS}
