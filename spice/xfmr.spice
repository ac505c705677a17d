* Lumped transformer: two centre-tapped coils, each of two coupled halves
* Dots at TPA and TPB, so the even mode (TPA, TPB in phase) sees L(1 + k).

.subckt xfmr TPA TNA CTA TPB TNB CTB
+ lhalf=0.258n khalf=0.6 kcoil=0.5 q=15 fq=12e9 cwind=5f

* Cross coupling between halves of the two coils. With all four pairs equal,
* the coils couple by kcoil differentially and not at all in common mode.
.param kcross={kcoil*(1+khalf)/2}
.param ldiff={2*lhalf*(1+khalf)}
.param rhalf={2*3.14159265*fq*ldiff/(2*q)}

* coil A
LA1 TPA na1 {lhalf}
RA1 na1 CTA {rhalf}
LA2 CTA na2 {lhalf}
RA2 na2 TNA {rhalf}

* coil B
LB1 TPB nb1 {lhalf}
RB1 nb1 CTB {rhalf}
LB2 CTB nb2 {lhalf}
RB2 nb2 TNB {rhalf}

KA LA1 LA2 {khalf}
KB LB1 LB2 {khalf}
K11 LA1 LB1 {kcross}
K12 LA1 LB2 {kcross}
K21 LA2 LB1 {kcross}
K22 LA2 LB2 {kcross}

* winding capacitance
CA1 TPA 0 {cwind}
CA2 TNA 0 {cwind}
CA3 CTA 0 {cwind}
CB1 TPB 0 {cwind}
CB2 TNB 0 {cwind}
CB3 CTB 0 {cwind}
.ends xfmr
