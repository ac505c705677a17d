* Buffer load coil, lumped, Q 10 at 24.1 GHz

.subckt buffer_coil P M lcoil=66p q=10 f2=24.1e9
.param rcoil={2*3.14159265*f2*lcoil/q}
L1 P n1 {lcoil}
R1 n1 M {rcoil}
.ends buffer_coil
