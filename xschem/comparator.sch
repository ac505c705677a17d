v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Four-input StrongARM latch with SR output} -300 -760 0 0 0.4 0.4 {}
C {ipin.sym} -280 -680 0 0 {name=p1 lab=INP}
C {ipin.sym} -280 -650 0 0 {name=p2 lab=INN}
C {ipin.sym} -280 -620 0 0 {name=p3 lab=VTH}
C {ipin.sym} -280 -590 0 0 {name=p4 lab=STROBE}
C {opin.sym} -280 -560 0 0 {name=p5 lab=Q}
C {iopin.sym} -280 -530 0 0 {name=p6 lab=VDD}
C {iopin.sym} -280 -500 0 0 {name=p7 lab=VSS}
T {Precharge} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -620 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l8 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} -20 -620 0 0 {name=l9 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 20 -650 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -620 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {1u, resets every node well inside the 35 ns gap} 70 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -620 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l12 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 480 -620 0 0 {name=l13 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 520 -650 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -620 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {same as M9} 570 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -620 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -590 0 1 {name=l16 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 980 -620 0 0 {name=l17 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1020 -650 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -620 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {same as M9} 1070 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -620 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -590 0 1 {name=l20 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 1480 -620 0 0 {name=l21 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1520 -650 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -620 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {same as M9} 1570 -640 0 0 0.2 0.2 {}
T {Latch} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=M7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l24 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} -20 -420 0 0 {name=l25 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 20 -450 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {0.3u long for matching, reaches the input at about a quarter} 70 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=M8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -390 0 1 {name=l28 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 480 -420 0 0 {name=l29 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 520 -450 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -420 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {same as M7} 570 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l32 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} -20 -280 0 0 {name=l33 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 20 -250 0 1 {name=l34 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 20 -280 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {0.3u long for matching, reaches the input at about 0.4} 70 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -310 0 1 {name=l36 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 480 -280 0 0 {name=l37 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 520 -250 0 1 {name=l38 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 520 -280 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {same as M5} 570 -300 0 0 0.2 0.2 {}
T {Main pair and threshold pair} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l40 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} -20 -80 0 0 {name=l41 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -50 0 1 {name=l42 sig_type=std_logic lab=TAIL_MAIN}
C {lab_pin.sym} 20 -80 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {2 um2 each, about 4 mV offset per pair} 70 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l44 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 480 -80 0 0 {name=l45 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 -50 0 1 {name=l46 sig_type=std_logic lab=TAIL_MAIN}
C {lab_pin.sym} 520 -80 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {same as M1} 570 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -80 0 0 {name=M3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 1 {name=l48 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 980 -80 0 0 {name=l49 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1020 -50 0 1 {name=l50 sig_type=std_logic lab=TAIL_VTH}
C {lab_pin.sym} 1020 -80 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {same as M1, so VTH - VMID maps onto INP - INN} 1070 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -80 0 0 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 1 {name=l52 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 1480 -80 0 0 {name=l53 sig_type=std_logic lab=VTH_FILT}
C {lab_pin.sym} 1520 -50 0 1 {name=l54 sig_type=std_logic lab=TAIL_VTH}
C {lab_pin.sym} 1520 -80 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {same as M3} 1570 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M13 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l56 sig_type=std_logic lab=TAIL_MAIN}
C {lab_pin.sym} -20 60 0 0 {name=l57 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 20 90 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {weak tail, decides within 1.8 ns at the slow corners} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l60 sig_type=std_logic lab=TAIL_VTH}
C {lab_pin.sym} 980 60 0 0 {name=l61 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1020 90 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 60 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {same as M13} 1070 40 0 0 0.2 0.2 {}
T {The tails are kept weak on purpose. The pairs then run near weak inversion, which gives gain ahead of the latch and holds its offset down.} 0 130 0 0 0.2 0.2 {}
T {Each pair has its own tail, so the pair at the higher common mode cannot take the current of the other.} 0 160 0 0 0.2 0.2 {}
T {VMID and the matched VTH filter} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R1 w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 350 0 1 {name=l65 sig_type=std_logic lab=VMID}
T {about 120 kohm, 5 uA at 1.2 V} 50 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R2 w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 1 {name=l66 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 0 470 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {same as R1, VMID = VDD/2} 50 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 320 0 0 {name=R3 w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 290 0 1 {name=l68 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 500 350 0 1 {name=l69 sig_type=std_logic lab=VTH_FILT}
T {R3 in parallel with R4 equals R1 in parallel with R2} 550 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 440 0 0 {name=R4 w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 410 0 1 {name=l70 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 500 470 0 1 {name=l71 sig_type=std_logic lab=VTH_FILT}
T {same as R3} 550 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 320 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 290 0 1 {name=l72 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1000 350 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {294 fF, keeps VMID quiet through the strobe} 1050 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 440 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 410 0 1 {name=l74 sig_type=std_logic lab=VTH_FILT}
C {lab_pin.sym} 1000 470 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {same as C1} 1050 430 0 0 0.2 0.2 {}
T {VMID and VTH_FILT see the same RC, so the kick from the threshold pair is common mode and recovers alike on both gates.} 0 520 0 0 0.2 0.2 {}
T {Buffers} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l76 sig_type=std_logic lab=OUT_P_INV}
C {lab_pin.sym} -20 680 0 0 {name=l77 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 20 650 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 680 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {small, light equal load on OUT_P and OUT_N} 70 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l80 sig_type=std_logic lab=OUT_P_INV}
C {lab_pin.sym} -20 800 0 0 {name=l81 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 20 830 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {half of M15 for a mid-rail trip} 70 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 680 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 710 0 1 {name=l84 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 480 680 0 0 {name=l85 sig_type=std_logic lab=OUT_P_INV}
C {lab_pin.sym} 520 650 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 680 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {same as M15} 570 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l88 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 480 800 0 0 {name=l89 sig_type=std_logic lab=OUT_P_INV}
C {lab_pin.sym} 520 830 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {same as M16} 570 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 680 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 710 0 1 {name=l92 sig_type=std_logic lab=OUT_N_INV}
C {lab_pin.sym} 980 680 0 0 {name=l93 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 1020 650 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 680 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {same as M15} 1070 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l96 sig_type=std_logic lab=OUT_N_INV}
C {lab_pin.sym} 980 800 0 0 {name=l97 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 1020 830 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {same as M16} 1070 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 680 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 710 0 1 {name=l100 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 1480 680 0 0 {name=l101 sig_type=std_logic lab=OUT_N_INV}
C {lab_pin.sym} 1520 650 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 680 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {same as M15} 1570 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l104 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 1480 800 0 0 {name=l105 sig_type=std_logic lab=OUT_N_INV}
C {lab_pin.sym} 1520 830 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 800 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {same as M16} 1570 780 0 0 0.2 0.2 {}
T {The latch outputs drive inverters, not the SR gates. A NAND input loads its node differently in its two states, which gave several mV of hysteresis.} 0 870 0 0 0.2 0.2 {}
T {SR latch and output} 0 960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l108 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -20 1040 0 0 {name=l109 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 20 1010 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {1u, plain logic} 70 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1040 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l112 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 480 1040 0 0 {name=l113 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 520 1010 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1040 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {same as M23} 570 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l116 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -20 1160 0 0 {name=l117 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 20 1190 0 1 {name=l118 sig_type=std_logic lab=STACK_SET}
C {lab_pin.sym} 20 1160 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {same as M23} 70 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l120 sig_type=std_logic lab=STACK_SET}
C {lab_pin.sym} -20 1280 0 0 {name=l121 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 20 1310 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {same as M23} 70 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1040 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l124 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 980 1040 0 0 {name=l125 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 1020 1010 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1040 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {same as M23} 1070 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l128 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1480 1040 0 0 {name=l129 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1520 1010 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1040 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {same as M23} 1570 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=l132 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 980 1160 0 0 {name=l133 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 1020 1190 0 1 {name=l134 sig_type=std_logic lab=STACK_RESET}
C {lab_pin.sym} 1020 1160 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {same as M23} 1070 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1280 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 1 {name=l136 sig_type=std_logic lab=STACK_RESET}
C {lab_pin.sym} 980 1280 0 0 {name=l137 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1020 1310 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1280 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {same as M23} 1070 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l140 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1980 1040 0 0 {name=l141 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 2020 1010 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1040 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {2u, drives a standard cell input and its wire} 2070 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1160 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 1 {name=l144 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1980 1160 0 0 {name=l145 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 2020 1190 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1160 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {half of M31} 2070 1140 0 0 0.2 0.2 {}
