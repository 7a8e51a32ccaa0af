B_dfre_1 race margin

* Each figure is in ps. At the rising edge it runs from cm falling through 50% (the master's steering NANDs stop
* passing data) to cs rising through 50% (the slave's steering NANDs start passing the master), and at the falling
* edge from cs falling through 50% to cm rising through 50%. Negative is overlap. The clock has the smallest and the
* largest slew of the Liberty index, and Q and Q_N each carry four sg13g2_inv_1 inputs (2.87 fF each).
*
* Hand calculation at the largest slew, rising edge, typical corner. DC sweeps of copies of the two receivers at
* their drawn sizes (below, printed as vm_high and vm_low) put the slave receiver's switching point at
* VM_high = 0.636 V and the master NOR's, with cs low, at VM_low = 0.535 V. A slew of 2.5074 ns from 20% to 80% is a full ramp of 4.179 ns, 0.2872 V/ns at 1.2 V, so
* CLK passes the two points (0.636 - 0.535) / 0.2872 = 352 ps apart. The slave's enable then lags its crossing by
* two gate delays and the master's by one, and each carries its own wires, so these delays move the figure either
* way. The bench, run by the sign-off on the extracted netlist, agrees with the hand calculation when b_rise_slow lies
* within 25% of 352 ps (264 ps to 440 ps),
* which a factor of 2 or a swapped edge (b_fall_slow in its place) would break.

.param slew=18.6p
.param ramp={slew/0.6}

VVDD vdd 0 {vdd}
VVSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} 1n {ramp} {ramp} 12n 30n)
VD d 0 {vdd}
VDE de 0 {vdd}
VRST reset_b 0 {vdd}

XB q q_n clk d de reset_b vdd vss B_dfre_1
CQ q 0 11.5f
CQN q_n 0 11.5f

* copies of the slave receiver's first inverter (MN1, MP1) and of the master NOR (MN3, MN4, MP3, MP4) with cs low
VIN in 0 0
XRN1 csn_copy in vss vss sg13_lv_nmos w=0.42u l=0.13u
XRP1 csn_copy in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XRN3 cm_copy in vss vss sg13_lv_nmos w=0.84u l=0.13u
XRN4 cm_copy vss vss vss sg13_lv_nmos w=0.42u l=0.13u
XRP4 p4_copy vss vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XRP3 cm_copy in p4_copy vdd sg13_lv_pmos w=0.42u l=0.13u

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

  * master closes with cm falling, slave opens with cs rising, and the reverse at the falling edge
  meas tran cm_fall when v(xb.cm)=half fall=1 td=0.5n
  meas tran cs_rise when v(xb.cs)=half rise=1 td=0.5n
  meas tran cs_fall when v(xb.cs)=half fall=1 td=12n
  meas tran cm_rise when v(xb.cm)=half rise=1 td=12n
  let rises[point] = (cs_rise - cm_fall) * 1e12
  let falls[point] = (cm_rise - cs_fall) * 1e12
  let point = point + 1
end

let b_rise_fast = rises[0]
let b_fall_fast = falls[0]
let b_rise_slow = rises[1]
let b_fall_slow = falls[1]
print b_rise_fast b_fall_fast b_rise_slow b_fall_slow

* switching points, where each copy's output equals its input, and the threshold estimate at the largest slew
dc VIN 0 1.2 1m
meas dc vm_high when v(csn_copy)=v(in)
meas dc vm_low when v(cm_copy)=v(in)
let hand_rise_slow = (vm_high - vm_low) / (0.6 * v(vdd)[0] / 2.5074e-9) * 1e12
print vm_high vm_low hand_rise_slow

quit 0
.endc

.end
