v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Four-input StrongARM latch with SR output} -300 -620 0 0 0.4 0.4 {}
C {ipin.sym} -280 -540 0 0 {name=p1 lab=INP}
C {ipin.sym} -280 -510 0 0 {name=p2 lab=INN}
C {ipin.sym} -280 -480 0 0 {name=p3 lab=VTH}
C {ipin.sym} -280 -450 0 0 {name=p4 lab=STROBE}
C {opin.sym} -280 -420 0 0 {name=p5 lab=Q}
C {iopin.sym} -280 -390 0 0 {name=p6 lab=VDD}
C {iopin.sym} -280 -360 0 0 {name=p7 lab=VSS}
T {Precharge} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} -20 -480 0 0 {name=l9 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 20 -510 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -480 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {resets in well under 1 ns} 70 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -480 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -450 0 1 {name=l12 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 220 -480 0 0 {name=l13 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 260 -510 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -480 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -480 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -450 0 1 {name=l16 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 460 -480 0 0 {name=l17 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 500 -510 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -480 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -480 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -450 0 1 {name=l20 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 700 -480 0 0 {name=l21 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 740 -510 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -480 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {Latch} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l24 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} -20 -300 0 0 {name=l25 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 20 -330 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {fast regeneration, small next to the pairs} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -270 0 1 {name=l28 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 460 -300 0 0 {name=l29 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 500 -330 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -300 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l32 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} -20 -160 0 0 {name=l33 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 20 -130 0 1 {name=l34 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 20 -160 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {offset divided by the pair gain} 70 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -190 0 1 {name=l36 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 460 -160 0 0 {name=l37 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 500 -130 0 1 {name=l38 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 500 -160 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {Main pair and threshold pair, each on its own tail} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l40 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} -20 40 0 0 {name=l41 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 70 0 1 {name=l42 sig_type=std_logic lab=TAIL_MAIN}
C {lab_pin.sym} 20 40 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {2 um2 per device for about 4 mV per pair} 70 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 10 0 1 {name=l44 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 220 40 0 0 {name=l45 sig_type=std_logic lab=INN}
C {lab_pin.sym} 260 70 0 1 {name=l46 sig_type=std_logic lab=TAIL_MAIN}
C {lab_pin.sym} 260 40 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 40 0 0 {name=M3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 10 0 1 {name=l48 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 460 40 0 0 {name=l49 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 500 70 0 1 {name=l50 sig_type=std_logic lab=TAIL_VTH}
C {lab_pin.sym} 500 40 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {same size as the main pair so that VTH - VMID maps onto INP - INN} 550 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 40 0 0 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 10 0 1 {name=l52 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 700 40 0 0 {name=l53 sig_type=std_logic lab=VTH_FILT}
C {lab_pin.sym} 740 70 0 1 {name=l54 sig_type=std_logic lab=TAIL_VTH}
C {lab_pin.sym} 740 40 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 180 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 150 0 1 {name=l56 sig_type=std_logic lab=TAIL_MAIN}
C {lab_pin.sym} 100 180 0 0 {name=l57 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 140 210 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 180 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {switch, decides within 1 ns at slow_cold} 190 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l60 sig_type=std_logic lab=TAIL_VTH}
C {lab_pin.sym} 580 180 0 0 {name=l61 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 620 210 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 180 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {VMID and the matched VTH filter} 1000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 -460 0 0 {name=R1 w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -490 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -430 0 1 {name=l65 sig_type=std_logic lab=VMID}
T {about 120 kohm each, 5 uA at 1.2 V} 1050 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -360 0 0 {name=R2 w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -390 0 1 {name=l66 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1000 -330 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1240 -460 0 0 {name=R3 w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -490 0 1 {name=l68 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1240 -430 0 1 {name=l69 sig_type=std_logic lab=VTH_FILT}
T {R3 parallel R4 equals R1 parallel R2} 1290 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 -460 0 0 {name=R4 w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -490 0 1 {name=l70 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1360 -430 0 1 {name=l71 sig_type=std_logic lab=VTH_FILT}
C {sg13g2_pr/cap_cmim.sym} 1000 -220 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -250 0 1 {name=l72 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1000 -190 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {C1 and C2 equal, so the strobe kick is common mode} 1050 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 -220 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -250 0 1 {name=l74 sig_type=std_logic lab=VTH_FILT}
C {lab_pin.sym} 1240 -190 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {VMID and VTH_FILT see the same RC, so kickback from the threshold pair lands on both gates alike and recovers alike.} 1000 -120 0 0 0.2 0.2 {}
T {Output buffers} 1000 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 80 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l76 sig_type=std_logic lab=OUT_P_INV}
C {lab_pin.sym} 980 80 0 0 {name=l77 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 1020 50 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 80 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l80 sig_type=std_logic lab=OUT_P_INV}
C {lab_pin.sym} 980 200 0 0 {name=l81 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 1020 230 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {same light load on both latch sides} 1070 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 80 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l84 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 1180 80 0 0 {name=l85 sig_type=std_logic lab=OUT_P_INV}
C {lab_pin.sym} 1220 50 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 80 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l88 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 1180 200 0 0 {name=l89 sig_type=std_logic lab=OUT_P_INV}
C {lab_pin.sym} 1220 230 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l92 sig_type=std_logic lab=OUT_N_INV}
C {lab_pin.sym} 1380 80 0 0 {name=l93 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 1420 50 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 80 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l96 sig_type=std_logic lab=OUT_N_INV}
C {lab_pin.sym} 1380 200 0 0 {name=l97 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 1420 230 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 110 0 1 {name=l100 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 1580 80 0 0 {name=l101 sig_type=std_logic lab=OUT_N_INV}
C {lab_pin.sym} 1620 50 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 80 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l104 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 1580 200 0 0 {name=l105 sig_type=std_logic lab=OUT_N_INV}
C {lab_pin.sym} 1620 230 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {The latch outputs drive inverters, not the SR gates directly. A NAND input loads differently in its two states, which gave several mV of hysteresis.} 1000 260 0 0 0.2 0.2 {}
T {SR latch} 1000 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l108 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 980 400 0 0 {name=l109 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 1020 370 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l112 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1180 400 0 0 {name=l113 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1220 370 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 400 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l116 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 980 520 0 0 {name=l117 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 1020 550 0 1 {name=l118 sig_type=std_logic lab=STACK_SET}
C {lab_pin.sym} 1020 520 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l120 sig_type=std_logic lab=STACK_SET}
C {lab_pin.sym} 980 640 0 0 {name=l121 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1020 670 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 640 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l124 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1380 400 0 0 {name=l125 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 1420 370 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 400 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l128 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1580 400 0 0 {name=l129 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1620 370 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 400 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l132 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1380 520 0 0 {name=l133 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 1420 550 0 1 {name=l134 sig_type=std_logic lab=STACK_RESET}
C {lab_pin.sym} 1420 520 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l136 sig_type=std_logic lab=STACK_RESET}
C {lab_pin.sym} 1380 640 0 0 {name=l137 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1420 670 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 640 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {Output} 1800 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l140 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1780 400 0 0 {name=l141 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1820 370 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 400 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {drives a standard cell input and wiring} 1870 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l144 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1780 520 0 0 {name=l145 sig_type=std_logic lab=HOLD_N}
C {lab_pin.sym} 1820 550 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 520 0 1 {name=l147 sig_type=std_logic lab=VSS}
