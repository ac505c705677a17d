* bitchirp comparator unit bench
* corner.inc in the run folder sets the model sections, .param vdd and .temp

.include corner.inc
.include ../../build/xschem/comparator.spice
.include ../../build/xschem/peakdet.spice

.param threshold=0.075
.param low={0.5*threshold}
.param high={1.5*threshold}
.param follower=0.77
.option method=gear reltol=1e-4

* supplies and the bias diode that VB comes from
vsupply vdd 0 {vdd}
ibias vdd vb 20u
xbias vb vb 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* A detector drives both inputs from its own hold nodes (INP = OUT, INN = REF).
* Its gate is moved by a DC offset instead of RF, so INP - INN is about 0.77 times the offset.
* slots of 40 ns: 0, high, low, high, 0.5 V, -0.1 V, then a ramp from threshold - 45 mV
* to threshold + 30 mV over 60 slots from 240 ns
vgate gate vdd pwl(
+ 0 0 2n 0
+ 40n 0 42n {high/follower}
+ 80n {high/follower} 82n {low/follower}
+ 120n {low/follower} 122n {high/follower}
+ 160n {high/follower} 162n {0.5/follower}
+ 200n {0.5/follower} 202n {-0.1/follower}
+ 240n {-0.1/follower} 242n {(threshold-0.045)/follower}
+ 2640n {(threshold+0.03)/follower})
rgate gate in 50
xdet in inp inn vb vdd 0 peakdet
cwire_inp inp 0 2f
cwire_inn inn 0 2f

* threshold through a real source resistance
vthreshold vth_source 0 {vdd/2+threshold}
rthreshold vth_source vth 1k

* STROBE high 35 ns to 40 ns of every slot
vstrobe strobe_source 0 pulse(0 {vdd} 35n 50p 50p 5n 40n)
rstrobe strobe_source strobe 100

vsupply_comparator vdd_comparator 0 {vdd}
xcmp inp inn vth strobe q vdd_comparator 0 comparator
cwire_q q 0 5f

.save v(q) v(strobe) v(inp) v(inn) v(vdd) v(vth_source) i(vsupply_comparator)

.control
tran 10p 2640n
let supply = v(vdd)[0]
let half = supply / 2
let threshold = v(vth_source)[0] - half
let difference = v(inp) - v(inn)
let missing = 0
foreach name q0 q1 q2 q3 q4 q5 held1 held2 held3 t_strobe t_q q_cm supply_current d_high d_low
  let $name = -999
end

* decisions, read at the end of each strobe
meas tran q0 find v(q) at=39.8n
meas tran q1 find v(q) at=79.8n
meas tran q2 find v(q) at=119.8n
meas tran q3 find v(q) at=159.8n
meas tran q4 find v(q) at=199.8n
meas tran q5 find v(q) at=239.8n

* the same decisions just before the next strobe
meas tran held1 find v(q) at=114.5n
meas tran held2 find v(q) at=154.5n
meas tran held3 find v(q) at=194.5n

* decision time in slot 1
meas tran t_strobe when v(strobe)=half rise=2
meas tran t_q when v(q)=half rise=1
meas tran q_cm find v(inn) at=34n
meas tran d_high find difference at=74.5n
meas tran d_low find difference at=114.5n
meas tran supply_current avg i(vsupply_comparator) from=0 to=240n

foreach name q0 q1 q2 q3 q4 q5 held1 held2 held3 t_strobe t_q q_cm supply_current d_high d_low
  if $name = -999
    echo "measure $name failed"
    let missing = missing + 1
  end
end

* trip point on the ramp
let t_trip = -999
meas tran t_trip when v(q)=half rise=1 td=240.5n
if t_trip = -999
  echo "measure t_trip failed"
  let missing = missing + 1
end
let slot = floor((t_trip - 240n - 35n) / 40n)
let strobe_time = 240n + 40n * slot + 35n
let sample_time = strobe_time - 0.5n
let trip = -999
meas tran trip find difference at=$&sample_time
if trip = -999
  echo "measure trip failed"
  let missing = missing + 1
end
let trip_mv = 1000 * trip
let threshold_mv = 1000 * threshold
let decide_ns = 1e9 * (t_q - t_strobe)
let common_mode_v = q_cm
let supply_ua = -1e6 * supply_current
let q_high_v = q1
let q_low_v = q2
let high_mv = 1000 * d_high
let low_mv = 1000 * d_low
print threshold_mv trip_mv high_mv low_mv decide_ns common_mode_v supply_ua q_high_v q_low_v

* checks
let failures = missing
let expect_high = vector(6)
let levels = vector(6)
let levels[0] = q0
let levels[1] = q1
let levels[2] = q2
let levels[3] = q3
let levels[4] = q4
let levels[5] = q5
let expect_high[1] = 1
let expect_high[3] = 1
let expect_high[4] = 1
let index = 0
while index < 6
  if expect_high[index] = 1
    if levels[index] < 0.95 * supply
      echo "slot $&index: Q should be high"
      let failures = failures + 1
    end
  else
    if levels[index] > 0.05 * supply
      echo "slot $&index: Q should be low"
      let failures = failures + 1
    end
  end
  let index = index + 1
end
if abs(held1 - q1) > 0.05 * supply
  echo "slot 1: Q changed while STROBE was low"
  let failures = failures + 1
end
if abs(held2 - q2) > 0.05 * supply
  echo "slot 2: Q changed while STROBE was low"
  let failures = failures + 1
end
if abs(held3 - q3) > 0.05 * supply
  echo "slot 3: Q changed while STROBE was low"
  let failures = failures + 1
end
if t_trip < 282n
  echo "trip point below the ramp"
  let failures = failures + 1
end
if decide_ns > 4
  echo "decision slower than 4 ns"
  let failures = failures + 1
end
print failures
.endc

.end
