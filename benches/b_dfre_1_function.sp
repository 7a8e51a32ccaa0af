B_dfre_1 function bench

* corner and cell netlist from the run folder
.include corner.inc
.include b_dfre_1.spice

.param slew=80p

* supply
VVDD vdd 0 {vdd}
VVSS vss 0 0

* clock, period 4 ns, rising at 2 ns + 4k ns
VCLK clk 0 PULSE(0 {vdd} {2n-slew/2} {slew} {slew} {2n-slew} 4n)

* data
VD d 0 PWL(0 {vdd} 3.0n {vdd} {3.0n+slew} 0 8.6n 0 {8.6n+slew} {vdd}
+ 11.0n {vdd} {11.0n+slew} 0 12.6n 0 {12.6n+slew} {vdd} 20.6n {vdd} {20.6n+slew} 0
+ 23.0n 0 {23.0n+slew} {vdd} 24.6n {vdd} {24.6n+slew} 0 27.2n 0 {27.2n+slew} {vdd}
+ 35.0n {vdd} {35.0n+slew} 0 38.6n 0 {38.6n+slew} {vdd})

* enable
VDE de 0 PWL(0 {vdd} 7.0n {vdd} {7.0n+slew} 0 16.6n 0 {16.6n+slew} {vdd}
+ 19.0n {vdd} {19.0n+slew} 0 26.6n 0 {26.6n+slew} {vdd})

* reset, low at start, in a low clock phase, in a high clock phase, and held over the rising edge at 42 ns
VRST reset_b 0 PWL(0 0 0.6n 0 {0.6n+slew} {vdd} 28.5n {vdd} {28.5n+slew} 0
+ 29.2n 0 {29.2n+slew} {vdd} 30.5n {vdd} {30.5n+slew} 0 31.2n 0 {31.2n+slew} {vdd}
+ 40.5n {vdd} {40.5n+slew} 0 42.6n 0 {42.6n+slew} {vdd})

XDUT q qn clk d de reset_b vdd vss B_dfre_1
CLOAD q 0 4f
CLOADN qn 0 4f

.control
set num_threads=1
tran 2p 46n

let vsupply = v(vdd)[0]
let vhalf = vsupply / 2
let vlow = 0.1 * vsupply
let vhigh = 0.9 * vsupply
let tcq_limit = 0.5n
let trq_limit = 0.5n
let checks = 0
let failures = 0
echo INFO supply $&vsupply V

* Measure with meas commands, not .meas cards: ngspice keeps .meas results out of
* the control block. Preset every result so that a failed measurement fails its check.
let tcq_rise = -1
let tcq_fall = -1
let tcq_rise_enable = -1
let tcq_rise_release = -1
let tcq_rise_last = -1
let tcq_fall_last = -1
let trq_low_phase = -1
let trq_high_phase = -1
let q_capture1 = -1
let q_capture0 = 99
let q_min_d_fall_high = -1
let q_max_hold0 = 99
let q_capture_enable = -1
let q_min_hold1 = -1
let q_before_reset_low = -1
let q_reset_low = 99
let q_max_release_low = 99
let q_before_reset_high = -1
let q_reset_high = 99
let q_max_release_high = 99
let q_capture_after_reset = -1
let q_capture_last = 99
let q_max_d_rise_high = 99

* capture 1 at 2 ns
meas tran tcq_rise trig v(clk) val=vhalf td=1.5n rise=1 targ v(q) val=vhalf td=1.5n rise=1
meas tran q_capture1 find v(q) at=3.5n
if tcq_rise > 0 and tcq_rise < tcq_limit
  echo PASS clock to q rise at 2 ns: $&tcq_rise s
else
  echo FAIL clock to q rise at 2 ns: $&tcq_rise s
  let failures = failures + 1
end
let checks = checks + 1
if q_capture1 > vhigh
  echo PASS capture 1: q $&q_capture1 V at 3.5 ns
else
  echo FAIL capture 1: q $&q_capture1 V at 3.5 ns
  let failures = failures + 1
end
let checks = checks + 1

* keep 1 while D falls in the high phase and the master opens
meas tran q_min_d_fall_high min v(q) from=2.5n to=5.95n
if q_min_d_fall_high > vhigh
  echo PASS q stays 1 until the next edge: min $&q_min_d_fall_high V
else
  echo FAIL q stays 1 until the next edge: min $&q_min_d_fall_high V
  let failures = failures + 1
end
let checks = checks + 1

* capture 0 at 6 ns
meas tran tcq_fall trig v(clk) val=vhalf td=5.5n rise=1 targ v(q) val=vhalf td=5.5n fall=1
meas tran q_capture0 find v(q) at=6.8n
if tcq_fall > 0 and tcq_fall < tcq_limit
  echo PASS clock to q fall at 6 ns: $&tcq_fall s
else
  echo FAIL clock to q fall at 6 ns: $&tcq_fall s
  let failures = failures + 1
end
let checks = checks + 1
if q_capture0 < vlow
  echo PASS capture 0: q $&q_capture0 V at 6.8 ns
else
  echo FAIL capture 0: q $&q_capture0 V at 6.8 ns
  let failures = failures + 1
end
let checks = checks + 1

* hold 0 with DE low over the edges at 10 and 14 ns
meas tran q_max_hold0 max v(q) from=6.8n to=18.0n
if q_max_hold0 < vlow
  echo PASS hold 0 with DE low: max $&q_max_hold0 V
else
  echo FAIL hold 0 with DE low: max $&q_max_hold0 V
  let failures = failures + 1
end
let checks = checks + 1

* capture 1 at 18 ns after DE rises
meas tran tcq_rise_enable trig v(clk) val=vhalf td=17.5n rise=1 targ v(q) val=vhalf td=17.5n rise=1
meas tran q_capture_enable find v(q) at=18.8n
if tcq_rise_enable > 0 and tcq_rise_enable < tcq_limit
  echo PASS clock to q rise at 18 ns: $&tcq_rise_enable s
else
  echo FAIL clock to q rise at 18 ns: $&tcq_rise_enable s
  let failures = failures + 1
end
let checks = checks + 1
if q_capture_enable > vhigh
  echo PASS capture 1 after DE rises: q $&q_capture_enable V at 18.8 ns
else
  echo FAIL capture 1 after DE rises: q $&q_capture_enable V at 18.8 ns
  let failures = failures + 1
end
let checks = checks + 1

* hold 1 with DE low over the edges at 22 and 26 ns
meas tran q_min_hold1 min v(q) from=18.8n to=28.5n
if q_min_hold1 > vhigh
  echo PASS hold 1 with DE low: min $&q_min_hold1 V
else
  echo FAIL hold 1 with DE low: min $&q_min_hold1 V
  let failures = failures + 1
end
let checks = checks + 1

* reset in the low clock phase, 28.5 ns to 29.2 ns
meas tran q_before_reset_low find v(q) at=28.5n
meas tran trq_low_phase trig v(reset_b) val=vhalf td=28.0n fall=1 targ v(q) val=vhalf td=28.0n fall=1
meas tran q_reset_low find v(q) at=29.2n
meas tran q_max_release_low max v(q) from=29.2n to=30.0n
if q_before_reset_low > vhigh
  echo PASS q is 1 before reset in the low phase: $&q_before_reset_low V
else
  echo FAIL q is 1 before reset in the low phase: $&q_before_reset_low V
  let failures = failures + 1
end
let checks = checks + 1
if trq_low_phase > 0 and trq_low_phase < trq_limit
  echo PASS reset to q in the low phase: $&trq_low_phase s
else
  echo FAIL reset to q in the low phase: $&trq_low_phase s
  let failures = failures + 1
end
let checks = checks + 1
if q_reset_low < vlow
  echo PASS reset clears q in the low phase: $&q_reset_low V at 29.2 ns
else
  echo FAIL reset clears q in the low phase: $&q_reset_low V at 29.2 ns
  let failures = failures + 1
end
let checks = checks + 1
if q_max_release_low < vlow
  echo PASS q stays 0 after release in the low phase: max $&q_max_release_low V
else
  echo FAIL q stays 0 after release in the low phase: max $&q_max_release_low V
  let failures = failures + 1
end
let checks = checks + 1

* capture 1 at 30 ns after release
meas tran tcq_rise_release trig v(clk) val=vhalf td=29.5n rise=1 targ v(q) val=vhalf td=29.5n rise=1
meas tran q_before_reset_high find v(q) at=30.5n
if tcq_rise_release > 0 and tcq_rise_release < tcq_limit
  echo PASS clock to q rise after release at 30 ns: $&tcq_rise_release s
else
  echo FAIL clock to q rise after release at 30 ns: $&tcq_rise_release s
  let failures = failures + 1
end
let checks = checks + 1
if q_before_reset_high > vhigh
  echo PASS capture 1 after release: q $&q_before_reset_high V at 30.5 ns
else
  echo FAIL capture 1 after release: q $&q_before_reset_high V at 30.5 ns
  let failures = failures + 1
end
let checks = checks + 1

* reset in the high clock phase, 30.5 ns to 31.2 ns
meas tran trq_high_phase trig v(reset_b) val=vhalf td=30.0n fall=1 targ v(q) val=vhalf td=30.0n fall=1
meas tran q_reset_high find v(q) at=31.2n
meas tran q_max_release_high max v(q) from=31.2n to=34.0n
if trq_high_phase > 0 and trq_high_phase < trq_limit
  echo PASS reset to q in the high phase: $&trq_high_phase s
else
  echo FAIL reset to q in the high phase: $&trq_high_phase s
  let failures = failures + 1
end
let checks = checks + 1
if q_reset_high < vlow
  echo PASS reset clears q in the high phase: $&q_reset_high V at 31.2 ns
else
  echo FAIL reset clears q in the high phase: $&q_reset_high V at 31.2 ns
  let failures = failures + 1
end
let checks = checks + 1
if q_max_release_high < vlow
  echo PASS q stays 0 after release in the high phase: max $&q_max_release_high V
else
  echo FAIL q stays 0 after release in the high phase: max $&q_max_release_high V
  let failures = failures + 1
end
let checks = checks + 1

* capture 1 at 34 ns and 0 at 38 ns
meas tran tcq_rise_last trig v(clk) val=vhalf td=33.5n rise=1 targ v(q) val=vhalf td=33.5n rise=1
meas tran q_capture_after_reset find v(q) at=35.0n
meas tran tcq_fall_last trig v(clk) val=vhalf td=37.5n rise=1 targ v(q) val=vhalf td=37.5n fall=1
meas tran q_capture_last find v(q) at=39.5n
if tcq_rise_last > 0 and tcq_rise_last < tcq_limit
  echo PASS clock to q rise at 34 ns: $&tcq_rise_last s
else
  echo FAIL clock to q rise at 34 ns: $&tcq_rise_last s
  let failures = failures + 1
end
let checks = checks + 1
if q_capture_after_reset > vhigh
  echo PASS capture 1 after reset in the high phase: q $&q_capture_after_reset V at 35 ns
else
  echo FAIL capture 1 after reset in the high phase: q $&q_capture_after_reset V at 35 ns
  let failures = failures + 1
end
let checks = checks + 1
if tcq_fall_last > 0 and tcq_fall_last < tcq_limit
  echo PASS clock to q fall at 38 ns: $&tcq_fall_last s
else
  echo FAIL clock to q fall at 38 ns: $&tcq_fall_last s
  let failures = failures + 1
end
let checks = checks + 1
if q_capture_last < vlow
  echo PASS capture 0 at 38 ns: q $&q_capture_last V at 39.5 ns
else
  echo FAIL capture 0 at 38 ns: q $&q_capture_last V at 39.5 ns
  let failures = failures + 1
end
let checks = checks + 1

* keep 0 while D rises in the high phase and the master opens at 40 ns
meas tran q_max_d_rise_high max v(q) from=38.5n to=41.95n
if q_max_d_rise_high < vlow
  echo PASS q stays 0 until the next edge: max $&q_max_d_rise_high V
else
  echo FAIL q stays 0 until the next edge: max $&q_max_d_rise_high V
  let failures = failures + 1
end
let checks = checks + 1

* reset held low over the rising edge at 42 ns with D and DE high keeps Q low, and Q stays low after release
let q_max_reset_edge = 99
let qn_min_reset_edge = -1
let q_max_after_held = 99
meas tran q_max_reset_edge max v(q) from=41.0n to=42.6n
meas tran qn_min_reset_edge min v(qn) from=41.0n to=42.6n
meas tran q_max_after_held max v(q) from=42.7n to=45.9n
if q_max_reset_edge < vlow and qn_min_reset_edge > vhigh
  echo PASS reset held over a rising edge keeps q low: max q $&q_max_reset_edge V, min q_n $&qn_min_reset_edge V
else
  echo FAIL reset held over a rising edge keeps q low: max q $&q_max_reset_edge V, min q_n $&qn_min_reset_edge V
  let failures = failures + 1
end
let checks = checks + 1
if q_max_after_held < vlow
  echo PASS q stays 0 after the held reset is released: max $&q_max_after_held V
else
  echo FAIL q stays 0 after the held reset is released: max $&q_max_after_held V
  let failures = failures + 1
end
let checks = checks + 1

* Q_N is the complement of Q after each capture, in reset and after release
let qn_points = vector(6)
let qn_points[0] = 3.5n
let qn_points[1] = 6.8n
let qn_points[2] = 18.8n
let qn_points[3] = 29.2n
let qn_points[4] = 30.5n
let qn_points[5] = 31.2n
let point = 0
while point < 6
  let at_time = qn_points[point]
  let qn_value = -1
  let q_value = -1
  meas tran qn_value find v(qn) at=$&at_time
  meas tran q_value find v(q) at=$&at_time
  let qn_sum = qn_value + q_value
  if qn_value > -vlow and q_value > -vlow and qn_sum > vhigh and qn_sum < vsupply + vlow and abs(qn_value - q_value) > vhigh - vlow
    echo PASS q_n is the complement of q at $&at_time s: q $&q_value V, q_n $&qn_value V
  else
    echo FAIL q_n is the complement of q at $&at_time s: q $&q_value V, q_n $&qn_value V
    let failures = failures + 1
  end
  let checks = checks + 1
  let point = point + 1
end

* close with an exit status the wrapper can read
let passed = checks - failures
echo RESULT $&passed passed $&failures failed
if failures > 0
  quit 1
end
quit 0
.endc

.end
