v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias and enables} -600 -500 0 0 0.4 0.4 {}
T {The reference and the tail line stay on whenever VDD is up, so an enable
only connects a tail gate to a line that is already settled.
No loop here: every branch is a mirror of IREF.} -600 -460 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -160 0 0 {name=MN3 l=0.3u w=4.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -190 0 1 {name=l_MN3_d sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} -80 -160 0 0 {name=l_MN3_g sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} -40 -130 0 1 {name=l_MN3_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -160 0 1 {name=l_MN3_b sig_type=std_logic lab=VSS}
T {300 uA times 32/4.8: 2 mA per core} 0 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -60 -40 0 0 {name=C1 model=cap_cmim w=85u l=85u m=1 spiceprefix=X}
C {lab_pin.sym} -60 -70 0 0 {name=l_C1_p sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} -60 -10 0 0 {name=l_C1_m sig_type=std_logic lab=VSS}
T {10.8 pF, over 60 times one tail gate} -30 -50 0 0 0.15 0.15 {}
T {Tail switches} 300 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l_MN4_d sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} 280 -300 0 0 {name=l_MN4_g sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 320 -270 0 1 {name=l_MN4_s sig_type=std_logic lab=TAILG_A}
C {lab_pin.sym} 320 -300 0 1 {name=l_MN4_b sig_type=std_logic lab=VSS}
T {transmission gate, about 100 ps into the tail gate} 360 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=MP3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l_MP3_s sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} 280 -160 0 0 {name=l_MP3_g sig_type=std_logic lab=EN_AB}
C {lab_pin.sym} 320 -130 0 1 {name=l_MP3_d sig_type=std_logic lab=TAILG_A}
C {lab_pin.sym} 320 -160 0 1 {name=l_MP3_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l_MN5_d sig_type=std_logic lab=TAILG_A}
C {lab_pin.sym} 280 -40 0 0 {name=l_MN5_g sig_type=std_logic lab=EN_AB}
C {lab_pin.sym} 320 -10 0 1 {name=l_MN5_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -40 0 1 {name=l_MN5_b sig_type=std_logic lab=VSS}
T {holds the gate at VSS when off} 360 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l_MP4_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -300 0 0 {name=l_MP4_g sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 540 -270 0 1 {name=l_MP4_d sig_type=std_logic lab=EN_AB}
C {lab_pin.sym} 540 -300 0 1 {name=l_MP4_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -160 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -190 0 1 {name=l_MN6_d sig_type=std_logic lab=EN_AB}
C {lab_pin.sym} 500 -160 0 0 {name=l_MN6_g sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 540 -130 0 1 {name=l_MN6_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -160 0 1 {name=l_MN6_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=MN7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l_MN7_d sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} 730 -300 0 0 {name=l_MN7_g sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 770 -270 0 1 {name=l_MN7_s sig_type=std_logic lab=TAILG_B}
C {lab_pin.sym} 770 -300 0 1 {name=l_MN7_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -160 0 0 {name=MP5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -190 0 1 {name=l_MP5_s sig_type=std_logic lab=TAILLINE}
C {lab_pin.sym} 730 -160 0 0 {name=l_MP5_g sig_type=std_logic lab=EN_BB}
C {lab_pin.sym} 770 -130 0 1 {name=l_MP5_d sig_type=std_logic lab=TAILG_B}
C {lab_pin.sym} 770 -160 0 1 {name=l_MP5_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -40 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -70 0 1 {name=l_MN8_d sig_type=std_logic lab=TAILG_B}
C {lab_pin.sym} 730 -40 0 0 {name=l_MN8_g sig_type=std_logic lab=EN_BB}
C {lab_pin.sym} 770 -10 0 1 {name=l_MN8_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -40 0 1 {name=l_MN8_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 -300 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 990 -330 0 1 {name=l_MP6_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 950 -300 0 0 {name=l_MP6_g sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 990 -270 0 1 {name=l_MP6_d sig_type=std_logic lab=EN_BB}
C {lab_pin.sym} 990 -300 0 1 {name=l_MP6_b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 -160 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 990 -190 0 1 {name=l_MN9_d sig_type=std_logic lab=EN_BB}
C {lab_pin.sym} 950 -160 0 0 {name=l_MN9_g sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 990 -130 0 1 {name=l_MN9_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 990 -160 0 1 {name=l_MN9_b sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 160 310 0 1 {name=l_MP8_d sig_type=std_logic lab=VB_BUF}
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
C {lab_pin.sym} 160 390 0 1 {name=l_MN11_d sig_type=std_logic lab=VB_BUF}
C {lab_pin.sym} 120 420 0 0 {name=l_MN11_g sig_type=std_logic lab=VB_BUF}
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
C {ipin.sym} 1200 -300 0 0 {name=p1 lab=IREF}
C {ipin.sym} 1200 -270 0 0 {name=p2 lab=EN_A}
C {ipin.sym} 1200 -240 0 0 {name=p3 lab=EN_B}
C {ipin.sym} 1200 -210 0 0 {name=p4 lab=EN_RF}
C {opin.sym} 1200 -180 0 0 {name=p5 lab=TAILG_A}
C {opin.sym} 1200 -150 0 0 {name=p6 lab=TAILG_B}
C {opin.sym} 1200 -120 0 0 {name=p7 lab=VB_VAR}
C {opin.sym} 1200 -90 0 0 {name=p8 lab=VB_BUF}
C {opin.sym} 1200 -60 0 0 {name=p9 lab=VB_DET}
C {iopin.sym} 1200 -30 0 0 {name=p10 lab=VDD}
C {iopin.sym} 1200 0 0 0 {name=p11 lab=VSS}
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
