* bitchirp peakdet unit bench
* corner.inc in the run folder sets the model sections, .param vdd and .temp

.include corner.inc
.include ../../build/xschem/peakdet.spice
.include ../../build/xschem/comparator.spice

.param amp=0.3
.param threshold=0.075
.option method=gear reltol=1e-4

* supply and the bias diode that VB comes from
vsupply vdd 0 {vdd}
ibias vdd vb 20u
xbias vb vb 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* tank node, 12 GHz around VDD from 5 ns to 35 ns
* The second sine starts in antiphase at 35 ns and cancels the first.
vcarrier carrier_on vdd sin(0 {amp} 12e9 5n 0 0)
vstop carrier carrier_on sin(0 {amp} 12e9 35n 0 180)
rsource carrier in 50
cwire_in in 0 15f

xdet in out ref vb vdd 0 peakdet
cwire_out out 0 2f
cwire_ref ref 0 2f

* comparator load, strobed just before RF stops and again 34 ns later
vthreshold vth_source 0 {vdd/2+threshold}
rthreshold vth_source vth 1k
vstrobe strobe_source 0 pulse(0 {vdd} 29n 50p 50p 5n 40n)
rstrobe strobe_source strobe 100
xcmp out ref vth strobe q vdd 0 comparator
cwire_q q 0 5f

.save v(out) v(ref) v(q) v(vdd)

.control
let missing = 0

* 0.3 V peak
tran 1p 75n
let swing = v(out) - v(ref)
let supply = v(vdd)[0]
foreach name idle high settled low_level q_on q_held q_off
  let $name = -999
end
meas tran idle avg swing from=3n to=5n
meas tran high avg swing from=24n to=29n
meas tran settled avg swing from=64n to=69n
meas tran q_on find v(q) at=33.9n
meas tran q_held find v(q) at=68.9n
meas tran q_off find v(q) at=73.9n
meas tran low_level avg v(ref) from=3n to=5n
let step = high - idle
let level10 = idle + 0.1 * step
let level90 = idle + 0.9 * step
foreach name rise10 rise90 fall90 fall10
  let $name = -999
end
meas tran rise10 when swing=level10 rise=1
meas tran rise90 when swing=level90 rise=1
meas tran fall90 when swing=level90 fall=1 td=34.5n
meas tran fall10 when swing=level10 fall=1 td=34.5n
foreach name idle high settled low_level q_on q_held q_off rise10 rise90 fall90 fall10
  if $name = -999
    echo "measure $name failed"
    let missing = missing + 1
  end
end
let step_mv = 1000 * step
let idle_mv = 1000 * idle
let settled_mv = 1000 * settled
let ref_v = low_level
let rise_settle_ns = 1e9 * (rise90 - 5n)
let rise_10_90_ns = 1e9 * (rise90 - rise10)
let fall_settle_ns = 1e9 * (fall10 - 35n)
let fall_10_90_ns = 1e9 * (fall10 - fall90)
let q_on_v = q_on
let q_held_v = q_held
let q_off_v = q_off
echo "amplitude 0.3 V peak"
print step_mv idle_mv settled_mv ref_v rise_settle_ns rise_10_90_ns fall_settle_ns fall_10_90_ns
print q_on_v q_held_v q_off_v

* 0.6 V peak, the largest swing the cores make
alterparam amp=0.6
reset
tran 1p 75n
let swing = v(out) - v(ref)
foreach name idle high fall90 fall10 peak_out
  let $name = -999
end
meas tran idle avg swing from=3n to=5n
meas tran high avg swing from=24n to=29n
meas tran peak_out max v(out) from=5n to=29n
let step = high - idle
let level10 = idle + 0.1 * step
let level90 = idle + 0.9 * step
meas tran fall90 when swing=level90 fall=1 td=34.5n
meas tran fall10 when swing=level10 fall=1 td=34.5n
foreach name idle high fall90 fall10 peak_out
  if $name = -999
    echo "measure $name failed"
    let missing = missing + 1
  end
end
let step_large_mv = 1000 * step
let fall_large_settle_ns = 1e9 * (fall10 - 35n)
let out_peak_v = peak_out
echo "amplitude 0.6 V peak"
print step_large_mv fall_large_settle_ns out_peak_v

* checks
let failures = missing
if step_mv < 150
  echo "step below 150 mV"
  let failures = failures + 1
end
if abs(idle_mv) > 5
  echo "idle offset above 5 mV"
  let failures = failures + 1
end
if rise_settle_ns > 15
  echo "rise settling above 15 ns"
  let failures = failures + 1
end
if fall_settle_ns > 15
  echo "fall settling above 15 ns"
  let failures = failures + 1
end
if fall_large_settle_ns > 15
  echo "fall settling at 0.6 V peak above 15 ns"
  let failures = failures + 1
end
if q_on_v < 0.9 * supply
  echo "Q low with RF on"
  let failures = failures + 1
end
if q_held_v < 0.9 * supply
  echo "Q lost its state while STROBE was low"
  let failures = failures + 1
end
if q_off_v > 0.1 * supply
  echo "Q high after RF stopped"
  let failures = failures + 1
end
print failures
.endc

.end
