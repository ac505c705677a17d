seq_if demo, one self-test at tt with COMP giving the bits 1 0 1
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/seq_if.spice

.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4

* Supply and stimulus
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 8.3n 0 8.35n {vdd})
vtest test 0 pwl(0 0 20.3n 0 20.35n {vdd} 180n {vdd} 180.05n 0)
ven en 0 0

* COMP is high across the capture edges that end core A's state and the state with both cores
vcomp comp 0 pulse(0 {vdd} 60n 50p 50p 15n 80n)

xseq clk rst_n test en comp en_a en_b en_rf strobe so so_valid done vdd 0 seq_if

* Loads
cen_a en_a 0 20f
cen_b en_b 0 20f
cen_rf en_rf 0 20f
cstrobe strobe 0 20f
cso so 0 10f
cso_valid so_valid 0 10f
cdone done 0 10f

.save v(en_a) v(en_b) v(en_rf) v(strobe) v(so) v(so_valid) v(done)
.tran 20p 250n 0 20p

* State boundaries
.meas tran en_a_rise when v(en_a)=0.6 rise=1
.meas tran en_a_fall when v(en_a)=0.6 fall=1
.meas tran en_b_rise when v(en_b)=0.6 rise=1
.meas tran en_a_rise2 when v(en_a)=0.6 rise=2
.meas tran en_a_fall2 when v(en_a)=0.6 fall=2
.meas tran en_b_fall when v(en_b)=0.6 fall=1
.meas tran en_rf_rise when v(en_rf)=0.6 rise=1
.meas tran en_rf_fall when v(en_rf)=0.6 fall=1
.meas tran en_a_before max v(en_a) from=10n to=30n

* Strobes
.meas tran strobe_rise1 when v(strobe)=0.6 rise=1
.meas tran strobe_rise2 when v(strobe)=0.6 rise=2
.meas tran strobe_rise3 when v(strobe)=0.6 rise=3
.meas tran strobe_fall1 when v(strobe)=0.6 fall=1
.meas tran strobe_fall2 when v(strobe)=0.6 fall=2
.meas tran strobe_fall3 when v(strobe)=0.6 fall=3
.meas tran strobe_area integ v(strobe) from=0 to=250n

* Shift-out and DONE
.meas tran so_valid_rise when v(so_valid)=0.6 rise=1
.meas tran so_valid_fall when v(so_valid)=0.6 fall=1
.meas tran so_bit1 find v(so) at=153.6n
.meas tran so_bit2 find v(so) at=158.6n
.meas tran so_bit3 find v(so) at=163.6n
.meas tran so_area integ v(so) from=0 to=250n
.meas tran done_rise when v(done)=0.6 rise=1
.meas tran done_fall when v(done)=0.6 fall=1

.end
