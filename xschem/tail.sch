v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tail source} -300 -260 0 0 0.4 0.4 {}
T {The gate stays on the filtered tail line at all times. EN steers the
current between the pair (EN high) and a dummy load (EN low), so the
tail device stays in saturation in both states: its gate charge does
not change at an enable and the line supplies none.
Sixty-four 4 um fingers in 16 units of four, each unit with one finger
of each switch, so that the trim can split the leg into binary segments.} -300 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=M1 l=2.4u w=256u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l1 sig_type=std_logic lab=LEG}
C {lab_pin.sym} -220 40 0 0 {name=l2 sig_type=std_logic lab=TAILG}
C {lab_pin.sym} -180 70 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {1.9 mA, 6.7 times the line diode of the same L.
256 um by 2.4 um: 64 times the area of a 32 um by 0.3 um device
at the same W/L, for 1.8 to 2.2 nV/sqrt(Hz) at its gate at 1 MHz
(3.5 times less), at the same overdrive and headroom.} -140 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M2 l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -220 -100 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} -180 -70 0 1 {name=l7 sig_type=std_logic lab=LEG}
C {lab_pin.sym} -180 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {series switch into the pair: a cascode on the tail,
so its noise stays in the leg; 128 um keeps its drop
near 50 mV at 1.9 mA} -140 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 180 -100 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 -70 0 1 {name=l11 sig_type=std_logic lab=LEG}
C {lab_pin.sym} 220 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {steering switch, the same as M2} 260 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=M4 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -240 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -210 0 1 {name=l15 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 220 -240 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {dummy load: a diode from VDD that holds LEG
near its running level while the core is off} 260 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 60 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 90 0 1 {name=l19 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 60 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l21 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 160 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 190 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {inverter for the steering switch: on a rising EN, M2 turns
on before M3 turns off, so the leg is never open} 260 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -200 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {0.94 pF carries the 2f current
of the pair to ground (7 ohm at 24 GHz).} -160 190 0 0 0.15 0.15 {}
C {iopin.sym} 500 -200 0 0 {name=p1 lab=TAIL}
C {ipin.sym} 500 -170 0 0 {name=p2 lab=TAILG}
C {ipin.sym} 500 -140 0 0 {name=p3 lab=EN}
C {iopin.sym} 500 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} 500 -80 0 0 {name=p5 lab=VSS}
