A_dfre_1 race margin

* Each figure is in ps, measured as in benches/race.sp. A_dfre_1 switches both transmission gates with clkn and
* clkp, so a gate is off only when the later of the two has crossed 50% and on as soon as the earlier has. At the
* rising edge the master's gate turns off and the slave's on with the same two signals, so the margin is minus the
* time between clkn falling and clkp rising, and at the falling edge minus the time between clkp falling and clkn
* rising.

.param slew=18.6p
.param ramp={slew/0.6}

VVDD vdd 0 {vdd}
VVSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} 1n {ramp} {ramp} 12n 30n)
VD d 0 {vdd}
VDE de 0 {vdd}
VRST reset_b 0 {vdd}

XA q clk d de reset_b vdd vss A_dfre_1
CQ q 0 11.5f

.control
set num_threads=1
let slews = vector(2)
let slews[0] = 18.6e-12
let slews[1] = 2.5074e-9
let rises = vector(2)
let falls = vector(2)
let point = 0
while point < 2
  let slew_now = slews[point]
  alterparam slew = $&slew_now
  reset
  tran 1p 28n
  let half = 0.5 * v(vdd)[0]

  * clkn falls and clkp rises at the rising edge, and the reverse at the falling edge
  meas tran clkn_fall when v(xa.clkn)=half fall=1 td=0.5n
  meas tran clkp_rise when v(xa.clkp)=half rise=1 td=0.5n
  meas tran clkp_fall when v(xa.clkp)=half fall=1 td=12n
  meas tran clkn_rise when v(xa.clkn)=half rise=1 td=12n
  let rises[point] = -abs(clkp_rise - clkn_fall) * 1e12
  let falls[point] = -abs(clkn_rise - clkp_fall) * 1e12
  let point = point + 1
end

let a_rise_fast = rises[0]
let a_fall_fast = falls[0]
let a_rise_slow = rises[1]
let a_fall_slow = falls[1]
print a_rise_fast a_fall_fast a_rise_slow a_fall_slow
quit 0
.endc

.end
