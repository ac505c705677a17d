v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Varactor halves} -300 -200 0 0 0.4 0.4 {}
T {Gates AC-coupled, so VB_VAR sets the C-V centre
and the oxide never sees the tank's DC level.
1.3 pF, about seven times the varactor, keeps most of its swing
and doubles as the gate's ground for the feed's noise at the offset.} -300 -160 0 0 0.2 0.2 {}
T {90 um at minimum L: about 1 GHz of output tuning
on the extracted core, where the kit's post-layout
model gives the varactor less swing than its schematic,
with the C-V centre near VTUNE 0.55 V.} -300 100 0 0 0.2 0.2 {}
T {65 kohm halves tie the gates to VM.
Their noise is differential, so it leaves
the frequency alone while VM stays light.} 100 -160 0 0 0.2 0.2 {}
T {Source and drain fed through a resistor:
the halves are then a differential load
and add no common-mode capacitance at 2f.
About 550 ohm: its noise moves VS against the gates.} 100 100 0 0 0.2 0.2 {}
T {Gate feed line} 500 -200 0 0 0.3 0.3 {}
T {4.7 Mohm of rhigh, about 1.44 mm long, drawn and netlisted
as twenty sections because at 1 MHz it is an RC line.
Its noise current into both gates sets most of the
control-line noise, so it cannot be shorter.
VM carries no tank signal, so the line's own
capacitance stays off the tank.} 500 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -80 0 0 {name=C1 model=cap_cmim w=29.5u l=29.5u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -110 0 0 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} -200 -50 0 0 {name=l2 sig_type=std_logic lab=GP}
C {sg13g2_pr/cap_cmim.sym} -80 -80 0 0 {name=C2 model=cap_cmim w=29.5u l=29.5u m=1 spiceprefix=X}
C {lab_pin.sym} -80 -110 0 0 {name=l3 sig_type=std_logic lab=TN}
C {lab_pin.sym} -80 -50 0 0 {name=l4 sig_type=std_logic lab=GN}
C {sg13g2_pr/rhigh.sym} 60 -80 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -110 0 0 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 60 -50 0 0 {name=l6 sig_type=std_logic lab=VM}
C {sg13g2_pr/rhigh.sym} 160 -80 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -110 0 0 {name=l7 sig_type=std_logic lab=GN}
C {lab_pin.sym} 160 -50 0 0 {name=l8 sig_type=std_logic lab=VM}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=M1 l=0.13u w=94u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l9 sig_type=std_logic lab=VS}
C {lab_pin.sym} -220 40 0 0 {name=l10 sig_type=std_logic lab=GP}
C {lab_pin.sym} -180 70 0 1 {name=l11 sig_type=std_logic lab=VS}
C {lab_pin.sym} -180 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 40 0 0 {name=M2 l=0.13u w=94u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 10 0 1 {name=l13 sig_type=std_logic lab=VS}
C {lab_pin.sym} -60 40 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} -20 70 0 1 {name=l15 sig_type=std_logic lab=VS}
C {lab_pin.sym} -20 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 160 40 0 0 {name=R3 w=2e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 10 0 0 {name=l17 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 160 70 0 0 {name=l18 sig_type=std_logic lab=VS}
C {sg13g2_pr/rhigh.sym} 520 -40 0 0 {name=R4 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -70 0 0 {name=l19 sig_type=std_logic lab=VB_VAR}
C {lab_pin.sym} 520 -10 0 0 {name=l20 sig_type=std_logic lab=VL1}
C {sg13g2_pr/rhigh.sym} 600 -40 0 0 {name=R5 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -70 0 0 {name=l21 sig_type=std_logic lab=VL1}
C {lab_pin.sym} 600 -10 0 0 {name=l22 sig_type=std_logic lab=VL2}
C {sg13g2_pr/rhigh.sym} 680 -40 0 0 {name=R6 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -70 0 0 {name=l23 sig_type=std_logic lab=VL2}
C {lab_pin.sym} 680 -10 0 0 {name=l24 sig_type=std_logic lab=VL3}
C {sg13g2_pr/rhigh.sym} 760 -40 0 0 {name=R7 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -70 0 0 {name=l25 sig_type=std_logic lab=VL3}
C {lab_pin.sym} 760 -10 0 0 {name=l26 sig_type=std_logic lab=VL4}
C {sg13g2_pr/rhigh.sym} 840 -40 0 0 {name=R8 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -70 0 0 {name=l27 sig_type=std_logic lab=VL4}
C {lab_pin.sym} 840 -10 0 0 {name=l28 sig_type=std_logic lab=VL5}
C {sg13g2_pr/rhigh.sym} 920 -40 0 0 {name=R9 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -70 0 0 {name=l29 sig_type=std_logic lab=VL5}
C {lab_pin.sym} 920 -10 0 0 {name=l30 sig_type=std_logic lab=VL6}
C {sg13g2_pr/rhigh.sym} 1000 -40 0 0 {name=R10 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -70 0 0 {name=l31 sig_type=std_logic lab=VL6}
C {lab_pin.sym} 1000 -10 0 0 {name=l32 sig_type=std_logic lab=VL7}
C {sg13g2_pr/rhigh.sym} 1080 -40 0 0 {name=R11 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -70 0 0 {name=l33 sig_type=std_logic lab=VL7}
C {lab_pin.sym} 1080 -10 0 0 {name=l34 sig_type=std_logic lab=VL8}
C {sg13g2_pr/rhigh.sym} 1160 -40 0 0 {name=R12 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -70 0 0 {name=l35 sig_type=std_logic lab=VL8}
C {lab_pin.sym} 1160 -10 0 0 {name=l36 sig_type=std_logic lab=VL9}
C {sg13g2_pr/rhigh.sym} 1240 -40 0 0 {name=R13 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -70 0 0 {name=l37 sig_type=std_logic lab=VL9}
C {lab_pin.sym} 1240 -10 0 0 {name=l38 sig_type=std_logic lab=VL10}
C {sg13g2_pr/rhigh.sym} 520 80 0 0 {name=R14 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 50 0 0 {name=l39 sig_type=std_logic lab=VL10}
C {lab_pin.sym} 520 110 0 0 {name=l40 sig_type=std_logic lab=VL11}
C {sg13g2_pr/rhigh.sym} 600 80 0 0 {name=R15 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 50 0 0 {name=l41 sig_type=std_logic lab=VL11}
C {lab_pin.sym} 600 110 0 0 {name=l42 sig_type=std_logic lab=VL12}
C {sg13g2_pr/rhigh.sym} 680 80 0 0 {name=R16 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 50 0 0 {name=l43 sig_type=std_logic lab=VL12}
C {lab_pin.sym} 680 110 0 0 {name=l44 sig_type=std_logic lab=VL13}
C {sg13g2_pr/rhigh.sym} 760 80 0 0 {name=R17 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 50 0 0 {name=l45 sig_type=std_logic lab=VL13}
C {lab_pin.sym} 760 110 0 0 {name=l46 sig_type=std_logic lab=VL14}
C {sg13g2_pr/rhigh.sym} 840 80 0 0 {name=R18 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 50 0 0 {name=l47 sig_type=std_logic lab=VL14}
C {lab_pin.sym} 840 110 0 0 {name=l48 sig_type=std_logic lab=VL15}
C {sg13g2_pr/rhigh.sym} 920 80 0 0 {name=R19 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 50 0 0 {name=l49 sig_type=std_logic lab=VL15}
C {lab_pin.sym} 920 110 0 0 {name=l50 sig_type=std_logic lab=VL16}
C {sg13g2_pr/rhigh.sym} 1000 80 0 0 {name=R20 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 50 0 0 {name=l51 sig_type=std_logic lab=VL16}
C {lab_pin.sym} 1000 110 0 0 {name=l52 sig_type=std_logic lab=VL17}
C {sg13g2_pr/rhigh.sym} 1080 80 0 0 {name=R21 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 50 0 0 {name=l53 sig_type=std_logic lab=VL17}
C {lab_pin.sym} 1080 110 0 0 {name=l54 sig_type=std_logic lab=VL18}
C {sg13g2_pr/rhigh.sym} 1160 80 0 0 {name=R22 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 50 0 0 {name=l55 sig_type=std_logic lab=VL18}
C {lab_pin.sym} 1160 110 0 0 {name=l56 sig_type=std_logic lab=VL19}
C {sg13g2_pr/rhigh.sym} 1240 80 0 0 {name=R23 w=0.5e-6 l=72e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 50 0 0 {name=l57 sig_type=std_logic lab=VL19}
C {lab_pin.sym} 1240 110 0 0 {name=l58 sig_type=std_logic lab=VM}
C {iopin.sym} 400 -100 0 0 {name=p1 lab=TP}
C {iopin.sym} 400 -70 0 0 {name=p2 lab=TN}
C {ipin.sym} 400 -40 0 0 {name=p3 lab=VTUNE}
C {ipin.sym} 400 -10 0 0 {name=p4 lab=VB_VAR}
C {iopin.sym} 400 20 0 0 {name=p5 lab=VSS}
