v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Varactor halves} -300 -200 0 0 0.4 0.4 {}
T {Gates AC-coupled, so VB_VAR sets the C-V centre
and the oxide never sees the tank's DC level.
860 fF, five times the varactor, keeps most of its swing.} -300 -160 0 0 0.2 0.2 {}
T {90 um at minimum L: about 1 GHz of output tuning
on the extracted core, where the kit's post-layout
model gives the varactor less swing than its schematic,
with the C-V centre near VTUNE 0.55 V.} -300 100 0 0 0.2 0.2 {}
T {65 kohm feeds keep the bias
out of the tank's Q.} 100 -160 0 0 0.2 0.2 {}
T {Source and drain fed through a resistor:
the halves are then a differential load
and add no common-mode capacitance at 2f.
About 2 kohm, so VS settles in half a nanosecond
after a tuning step or a change of amplitude.} 100 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -80 0 0 {name=C1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -110 0 0 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} -200 -50 0 0 {name=l2 sig_type=std_logic lab=GP}
C {sg13g2_pr/cap_cmim.sym} -80 -80 0 0 {name=C2 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} -80 -110 0 0 {name=l3 sig_type=std_logic lab=TN}
C {lab_pin.sym} -80 -50 0 0 {name=l4 sig_type=std_logic lab=GN}
C {sg13g2_pr/rhigh.sym} 60 -80 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -110 0 0 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 60 -50 0 0 {name=l6 sig_type=std_logic lab=VB_VAR}
C {sg13g2_pr/rhigh.sym} 160 -80 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -110 0 0 {name=l7 sig_type=std_logic lab=GN}
C {lab_pin.sym} 160 -50 0 0 {name=l8 sig_type=std_logic lab=VB_VAR}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=M1 l=0.13u w=90u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l9 sig_type=std_logic lab=VS}
C {lab_pin.sym} -220 40 0 0 {name=l10 sig_type=std_logic lab=GP}
C {lab_pin.sym} -180 70 0 1 {name=l11 sig_type=std_logic lab=VS}
C {lab_pin.sym} -180 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 40 0 0 {name=M2 l=0.13u w=90u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 10 0 1 {name=l13 sig_type=std_logic lab=VS}
C {lab_pin.sym} -60 40 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} -20 70 0 1 {name=l15 sig_type=std_logic lab=VS}
C {lab_pin.sym} -20 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 160 40 0 0 {name=R3 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 10 0 0 {name=l17 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 160 70 0 0 {name=l18 sig_type=std_logic lab=VS}
C {iopin.sym} 400 -100 0 0 {name=p1 lab=TP}
C {iopin.sym} 400 -70 0 0 {name=p2 lab=TN}
C {ipin.sym} 400 -40 0 0 {name=p3 lab=VTUNE}
C {ipin.sym} 400 -10 0 0 {name=p4 lab=VB_VAR}
C {iopin.sym} 400 20 0 0 {name=p5 lab=VSS}
