v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias and enables} -600 -500 0 0 0.4 0.4 {}
T {The reference and the tail line stay on whenever VDD is up. The tail
devices' gates sit on the filtered line at all times; EN_A and EN_B act
on series switches in the cores' tail legs, so an enable moves no charge
on the line. No loop here: every branch is a mirror of IREF.} -600 -460 0 0 0.2 0.2 {}
T {Reference} -600 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -300 0 0 {name=MN1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -330 0 1 {name=l_MN1_d sig_type=std_logic lab=IREF}
C {lab_pin.sym} -580 -300 0 0 {name=l_MN1_g sig_type=std_logic lab=IREF}
C {lab_pin.sym} -540 -270 0 1 {name=l_MN1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -540 -300 0 1 {name=l_MN1_b sig_type=std_logic lab=VSS}
T {50 uA diode, long L for matching} -500 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -160 0 0 {name=MN2 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -190 0 1 {name=l_MN2_d sig_type=std_logic lab=PREF}
C {lab_pin.sym} -580 -160 0 0 {name=l_MN2_g sig_type=std_logic lab=IREF}
C {lab_pin.sym} -540 -130 0 1 {name=l_MN2_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -540 -160 0 1 {name=l_MN2_b sig_type=std_logic lab=VSS}
T {six times IREF: 300 uA reference branch} -500 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MP1 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l_MP1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -300 0 0 {name=l_MP1_g sig_type=std_logic lab=PREF}
C {lab_pin.sym} -280 -270 0 1 {name=l_MP1_d sig_type=std_logic lab=PREF}
C {lab_pin.sym} -280 -300 0 1 {name=l_MP1_b sig_type=std_logic lab=VDD}
T {300 uA PMOS diode} -240 -310 0 0 0.15 0.15 {}
T {Tail line} -100 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -300 0 0 {name=MP2 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -330 0 1 {name=l_MP2_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -300 0 0 {name=l_MP2_g sig_type=std_logic lab=PREF}
C {lab_pin.sym} -40 -270 0 1 {name=l_MP2_d sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} -40 -300 0 1 {name=l_MP2_b sig_type=std_logic lab=VDD}
T {300 uA into the line diode} 0 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -160 0 0 {name=MN3 l=2.4u w=38u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -190 0 1 {name=l_MN3_d sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} -80 -160 0 0 {name=l_MN3_g sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} -40 -130 0 1 {name=l_MN3_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -160 0 1 {name=l_MN3_b sig_type=std_logic lab=VSS}
T {the tail devices' L; 300 uA times 256/38,
less the switch's drop: 1.9 mA per core} 0 -170 0 0 0.15 0.15 {}
T {Tail line filter} 300 -380 0 0 0.25 0.25 {}
T {1 Mohm of rhigh, about 370 um long, drawn and netlisted as ten
sections because at 1 MHz it is an RC line, into 19.8 pF of MIM
beside the two tail gates (about 9 pF): a corner near 5 kHz and a
floor of 0.7 to 0.8 nV/sqrt(Hz) at 1 MHz. The tail gates' leakage
(up to 22 nA at ff, 105 C) drops 22 mV across it, so it is not longer.
The kit's model makes it 1.19 Mohm at tt, a time constant near 34 us,
and 54 us at slow_cold, where rhigh is highest. Allow 0.4 ms after power-up.} 300 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 -220 0 0 {name=RT1 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -250 0 0 {name=l_RT1_p sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} 320 -190 0 0 {name=l_RT1_m sig_type=std_logic lab=TL1}
C {sg13g2_pr/rhigh.sym} 400 -220 0 0 {name=RT2 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -250 0 0 {name=l_RT2_p sig_type=std_logic lab=TL1}
C {lab_pin.sym} 400 -190 0 0 {name=l_RT2_m sig_type=std_logic lab=TL2}
C {sg13g2_pr/rhigh.sym} 480 -220 0 0 {name=RT3 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -250 0 0 {name=l_RT3_p sig_type=std_logic lab=TL2}
C {lab_pin.sym} 480 -190 0 0 {name=l_RT3_m sig_type=std_logic lab=TL3}
C {sg13g2_pr/rhigh.sym} 560 -220 0 0 {name=RT4 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -250 0 0 {name=l_RT4_p sig_type=std_logic lab=TL3}
C {lab_pin.sym} 560 -190 0 0 {name=l_RT4_m sig_type=std_logic lab=TL4}
C {sg13g2_pr/rhigh.sym} 640 -220 0 0 {name=RT5 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -250 0 0 {name=l_RT5_p sig_type=std_logic lab=TL4}
C {lab_pin.sym} 640 -190 0 0 {name=l_RT5_m sig_type=std_logic lab=TL5}
C {sg13g2_pr/rhigh.sym} 720 -220 0 0 {name=RT6 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -250 0 0 {name=l_RT6_p sig_type=std_logic lab=TL5}
C {lab_pin.sym} 720 -190 0 0 {name=l_RT6_m sig_type=std_logic lab=TL6}
C {sg13g2_pr/rhigh.sym} 800 -220 0 0 {name=RT7 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -250 0 0 {name=l_RT7_p sig_type=std_logic lab=TL6}
C {lab_pin.sym} 800 -190 0 0 {name=l_RT7_m sig_type=std_logic lab=TL7}
C {sg13g2_pr/rhigh.sym} 880 -220 0 0 {name=RT8 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -250 0 0 {name=l_RT8_p sig_type=std_logic lab=TL7}
C {lab_pin.sym} 880 -190 0 0 {name=l_RT8_m sig_type=std_logic lab=TL8}
C {sg13g2_pr/rhigh.sym} 960 -220 0 0 {name=RT9 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -250 0 0 {name=l_RT9_p sig_type=std_logic lab=TL8}
C {lab_pin.sym} 960 -190 0 0 {name=l_RT9_m sig_type=std_logic lab=TL9}
C {sg13g2_pr/rhigh.sym} 1040 -220 0 0 {name=RT10 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -250 0 0 {name=l_RT10_p sig_type=std_logic lab=TL9}
C {lab_pin.sym} 1040 -190 0 0 {name=l_RT10_m sig_type=std_logic lab=TAILG}
C {sg13g2_pr/cap_cmim.sym} 1200 -220 0 0 {name=C1 model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -250 0 0 {name=l_C1_p sig_type=std_logic lab=TAILG}
C {lab_pin.sym} 1200 -190 0 0 {name=l_C1_m sig_type=std_logic lab=VSS}
T {19.8 pF} 1230 -230 0 0 0.15 0.15 {}
T {Varactor bias} -600 100 0 0 0.25 0.25 {}
T {VB_VAR = Vgs + 0.26 V. The diode has the varactor's L, so VB_VAR tracks
the threshold. The offset sits 0.3 V below the C-V centre that a small
signal would want, because the gates swing about 0.7 V and their peak
must stay within 1.5 V of VTUNE 0.15 V. The tuning stays centred,
because the swing averages the C-V curve.} -600 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 280 0 0 {name=MP7 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 250 0 1 {name=l_MP7_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 280 0 0 {name=l_MP7_g sig_type=std_logic lab=PREF}
C {lab_pin.sym} -540 310 0 1 {name=l_MP7_d sig_type=std_logic lab=VBG}
C {lab_pin.sym} -540 280 0 1 {name=l_MP7_b sig_type=std_logic lab=VDD}
T {20 uA} -500 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 420 0 0 {name=MN10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 390 0 1 {name=l_MN10_d sig_type=std_logic lab=VBG}
C {lab_pin.sym} -580 420 0 0 {name=l_MN10_g sig_type=std_logic lab=VBG}
C {lab_pin.sym} -540 450 0 1 {name=l_MN10_s sig_type=std_logic lab=NR}
C {lab_pin.sym} -540 420 0 1 {name=l_MN10_b sig_type=std_logic lab=VSS}
T {threshold replica} -500 410 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -560 540 0 0 {name=R1 w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -560 510 0 0 {name=l_R1_p sig_type=std_logic lab=NR}
C {lab_pin.sym} -560 570 0 0 {name=l_R1_m sig_type=std_logic lab=VSS}
T {0.26 V at 20 uA} -530 530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -360 420 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} -360 390 0 0 {name=l_C2_p sig_type=std_logic lab=VBG}
C {lab_pin.sym} -360 450 0 0 {name=l_C2_m sig_type=std_logic lab=VSS}
T {1.9 pF on the generator} -330 410 0 0 0.15 0.15 {}
T {Buffer and detector bias} 100 100 0 0 0.25 0.25 {}
T {VB_BUF stays on. EN_RF turns the buffer off at its cascode gate,
so the buffer's gates never need to recharge. EN_RF here only
powers the detectors' bleed and replica currents.} 100 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 280 0 0 {name=MP8 l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 250 0 1 {name=l_MP8_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 280 0 0 {name=l_MP8_g sig_type=std_logic lab=PREF}
C {lab_pin.sym} 160 310 0 1 {name=l_MP8_d sig_type=std_logic lab=VBB}
C {lab_pin.sym} 160 280 0 1 {name=l_MP8_b sig_type=std_logic lab=VDD}
T {125 uA} 200 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 280 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l_MP10_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 280 0 0 {name=l_MP10_g sig_type=std_logic lab=EN_RF}
C {lab_pin.sym} 580 310 0 1 {name=l_MP10_d sig_type=std_logic lab=EN_RFB}
C {lab_pin.sym} 580 280 0 1 {name=l_MP10_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 420 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 390 0 1 {name=l_MN13_d sig_type=std_logic lab=EN_RFB}
C {lab_pin.sym} 540 420 0 0 {name=l_MN13_g sig_type=std_logic lab=EN_RF}
C {lab_pin.sym} 580 450 0 1 {name=l_MN13_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 420 0 1 {name=l_MN13_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 280 0 0 {name=MP11 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l_MP11_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 280 0 0 {name=l_MP11_g sig_type=std_logic lab=PREF}
C {lab_pin.sym} 820 310 0 1 {name=l_MP11_d sig_type=std_logic lab=NDET}
C {lab_pin.sym} 820 280 0 1 {name=l_MP11_b sig_type=std_logic lab=VDD}
T {20 uA} 860 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 420 0 0 {name=MN11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 390 0 1 {name=l_MN11_d sig_type=std_logic lab=VBB}
C {lab_pin.sym} 120 420 0 0 {name=l_MN11_g sig_type=std_logic lab=VBB}
C {lab_pin.sym} 160 450 0 1 {name=l_MN11_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 420 0 1 {name=l_MN11_b sig_type=std_logic lab=VSS}
T {buffer mirror diode} 200 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 420 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l_MP9_s sig_type=std_logic lab=NDET}
C {lab_pin.sym} 780 420 0 0 {name=l_MP9_g sig_type=std_logic lab=EN_RFB}
C {lab_pin.sym} 820 450 0 1 {name=l_MP9_d sig_type=std_logic lab=VB_DET}
C {lab_pin.sym} 820 420 0 1 {name=l_MP9_b sig_type=std_logic lab=VDD}
T {off with EN_RF low} 860 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MN14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l_MN14_d sig_type=std_logic lab=VB_DET}
C {lab_pin.sym} 780 560 0 0 {name=l_MN14_g sig_type=std_logic lab=VB_DET}
C {lab_pin.sym} 820 590 0 1 {name=l_MN14_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 560 0 1 {name=l_MN14_b sig_type=std_logic lab=VSS}
T {detector bleed diode} 860 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 560 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l_MN12_d sig_type=std_logic lab=VB_DET}
C {lab_pin.sym} 980 560 0 0 {name=l_MN12_g sig_type=std_logic lab=EN_RFB}
C {lab_pin.sym} 1020 590 0 1 {name=l_MN12_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 560 0 1 {name=l_MN12_b sig_type=std_logic lab=VSS}
C {ipin.sym} 1500 -300 0 0 {name=p1 lab=IREF}
C {ipin.sym} 1500 -270 0 0 {name=p2 lab=EN_RF}
C {opin.sym} 1500 -240 0 0 {name=p3 lab=TAILG}
C {opin.sym} 1500 -210 0 0 {name=p4 lab=VB_VAR}
C {opin.sym} 1500 -180 0 0 {name=p5 lab=VB_BUF}
C {opin.sym} 1500 -150 0 0 {name=p6 lab=VB_DET}
C {iopin.sym} 1500 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} 1500 -90 0 0 {name=p8 lab=VSS}
T {VB_VAR filter} -600 640 0 0 0.25 0.25 {}
T {1 Mohm in ten rhigh sections and 5.4 pF: a corner near 30 kHz, so the
generator's flicker noise stays off the gates at the offset. The line's
own noise reaches the gates only through the cores' feed lines.} -600 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -560 800 0 0 {name=R2 w=0.5e-6 l=31e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -560 770 0 0 {name=l_R2_p sig_type=std_logic lab=VBG}
C {lab_pin.sym} -560 830 0 0 {name=l_R2_m sig_type=std_logic lab=VBF1}
C {sg13g2_pr/rhigh.sym} -480 800 0 0 {name=R3 w=0.5e-6 l=31e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 770 0 0 {name=l_R3_p sig_type=std_logic lab=VBF1}
C {lab_pin.sym} -480 830 0 0 {name=l_R3_m sig_type=std_logic lab=VBF2}
C {sg13g2_pr/rhigh.sym} -400 800 0 0 {name=R4 w=0.5e-6 l=31e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 770 0 0 {name=l_R4_p sig_type=std_logic lab=VBF2}
C {lab_pin.sym} -400 830 0 0 {name=l_R4_m sig_type=std_logic lab=VBF3}
C {sg13g2_pr/rhigh.sym} -320 800 0 0 {name=R5 w=0.5e-6 l=31e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 770 0 0 {name=l_R5_p sig_type=std_logic lab=VBF3}
C {lab_pin.sym} -320 830 0 0 {name=l_R5_m sig_type=std_logic lab=VBF4}
C {sg13g2_pr/rhigh.sym} -240 800 0 0 {name=R6 w=0.5e-6 l=31e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 770 0 0 {name=l_R6_p sig_type=std_logic lab=VBF4}
C {lab_pin.sym} -240 830 0 0 {name=l_R6_m sig_type=std_logic lab=VBF5}
C {sg13g2_pr/rhigh.sym} -160 800 0 0 {name=R7 w=0.5e-6 l=31e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 770 0 0 {name=l_R7_p sig_type=std_logic lab=VBF5}
C {lab_pin.sym} -160 830 0 0 {name=l_R7_m sig_type=std_logic lab=VBF6}
C {sg13g2_pr/rhigh.sym} -80 800 0 0 {name=R8 w=0.5e-6 l=31e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 770 0 0 {name=l_R8_p sig_type=std_logic lab=VBF6}
C {lab_pin.sym} -80 830 0 0 {name=l_R8_m sig_type=std_logic lab=VBF7}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R9 w=0.5e-6 l=31e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l_R9_p sig_type=std_logic lab=VBF7}
C {lab_pin.sym} 0 830 0 0 {name=l_R9_m sig_type=std_logic lab=VBF8}
C {sg13g2_pr/rhigh.sym} 80 800 0 0 {name=R10 w=0.5e-6 l=31e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 770 0 0 {name=l_R10_p sig_type=std_logic lab=VBF8}
C {lab_pin.sym} 80 830 0 0 {name=l_R10_m sig_type=std_logic lab=VBF9}
C {sg13g2_pr/rhigh.sym} 160 800 0 0 {name=R11 w=0.5e-6 l=31e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 770 0 0 {name=l_R11_p sig_type=std_logic lab=VBF9}
C {lab_pin.sym} 160 830 0 0 {name=l_R11_m sig_type=std_logic lab=VB_VAR}
C {sg13g2_pr/cap_cmim.sym} 280 800 0 0 {name=C3 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l_C3_p sig_type=std_logic lab=VB_VAR}
C {lab_pin.sym} 280 830 0 0 {name=l_C3_m sig_type=std_logic lab=VSS}
T {Buffer bias filter} 100 520 0 0 0.25 0.25 {}
T {The buffer's input capacitance loads the centre taps, so VB_BUF pushes
the frequency (up to -0.4 GHz/V). 200 kohm of rhigh into 21.6 pF puts
the corner near 37 kHz and its term below -120 dBc/Hz. The resistor's own
noise sets the floor, so the capacitor is large rather than the resistor long.
Only gates hang on VB_BUF, so no DC current flows in the resistor.} 100 560 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 120 700 0 0 {name=RB1 w=0.5e-6 l=73.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 670 0 0 {name=l_RB1_p sig_type=std_logic lab=VBB}
C {lab_pin.sym} 120 730 0 0 {name=l_RB1_m sig_type=std_logic lab=VB_BUF}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=C4 model=cap_cmim w=120u l=120u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l_C4_p sig_type=std_logic lab=VB_BUF}
C {lab_pin.sym} 1000 730 0 0 {name=l_C4_m sig_type=std_logic lab=VSS}
T {21.6 pF} 1030 690 0 0 0.15 0.15 {}
