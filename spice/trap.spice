* Centre-tap feed trap

* The feed resonates the tank's common-mode capacitance, seen through the
* coil's common-mode inductance, together with the tap's own capacitance and
* the buffer input. With the extracted cores the whole network peaks at 23.2 to
* 24 GHz and about 61 ohm.
* The series resistor sets Q 10 at 24.1 GHz.
.subckt trap CT VDD lfeed=0.090n q=10 f2=24.1e9
.param rfeed={2*3.14159265*f2*lfeed/q}
LF VDD nf {lfeed}
RF nf CT {rfeed}
XC1 CT VDD cap_cmim w=2u l=2u m=1
.ends trap
