KITAP interpolator sign bench: gate lines and pi_clk edges across the sign changes
* ------------------------------------------------------------------------------
* interp_signs.sp : gate-line means and pi_clk edges at sign changes
* ------------------------------------------------------------------------------

.include $ROOT/benches/kitap_interp.inc

* ==============================================================================
* Code schedule
* ==============================================================================

* two codes either side of each sign change and of the wrap, four cycles
* each after 0.1 us of settling
.param first=100n slot=40n
.func change_at(k, c) {first + k*slot + change + c*lsb}

Vcode    code_src 0        pwl(0 48
+ {change_at(1,48)}     48  {change_at(1,48)+1p}     56
+ {change_at(2,56)}     56  {change_at(2,56)+1p}     64
+ {change_at(3,64)}     64  {change_at(3,64)+1p}     72
+ {change_at(4,72)}     72  {change_at(4,72)+1p}    112
+ {change_at(5,112)}   112  {change_at(5,112)+1p}   120
+ {change_at(6,120)}   120  {change_at(6,120)+1p}   128
+ {change_at(7,128)}   128  {change_at(7,128)+1p}   136
+ {change_at(8,136)}   136  {change_at(8,136)+1p}   176
+ {change_at(9,176)}   176  {change_at(9,176)+1p}   184
+ {change_at(10,184)}  184  {change_at(10,184)+1p}  192
+ {change_at(11,192)}  192  {change_at(11,192)+1p}  200
+ {change_at(12,200)}  200  {change_at(12,200)+1p}  240
+ {change_at(13,240)}  240  {change_at(13,240)+1p}  248
+ {change_at(14,248)}  248  {change_at(14,248)+1p}    0
+ {change_at(15,0)}      0  {change_at(15,0)+1p}      8)

.csparam first={first}
.csparam slot={slot}
.csparam change={change}
.csparam lsb={lsb}
.csparam stop={change_at(16,8) + 12n}
.csparam delay_ns={control_delay*1e9}

* ==============================================================================
* Measurements
* ==============================================================================

.control
compose expected values 48 56 64 72 112 120 128 136 176 184 192 200 240 248 0 8
if length(settled_code) ne 16
  let found = length(settled_code)
  echo "Error: $&found codes held, 16 scheduled"
  quit 1
end
if vecmax(abs(settled_code - expected)) gt 0
  echo "Error: the codes held differ from the schedule"
  quit 1
end
echo "control_delay_ns = $&delay_ns"

* Every rising crossing of pi_clk after first. One edge a 10 ns cycle is
* expected, and a count above that is an added edge.
let crossings = 0
let found = 1
while found gt 0
  let next = crossings + 1
  let edge = -1
  meas tran edge when v(pi_clk)=vhalf rise=$&next from=$&first
  if edge lt 0
    let found = 0
  else
    let crossings = next
  end
end
let cycles = edges
let added_edges = crossings - cycles
echo "pi_clk_crossings = $&crossings"
echo "added_edges = $&added_edges"

* Cycle means of each channel's gate lines and triangles, two whole cycles
* before a code step of the source and two cycles once the new code is in.
* A step at a sign change must leave them in place. Means come from running
* integrals, because meas avg ends its window on the next time point.
compose sign_change values 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0
let gate_a = integ(v(xinterp.ga_p) - v(xinterp.ga_n))
let gate_b = integ(v(xinterp.gb_p) - v(xinterp.gb_n))
let tri_a = integ(v(tri0) - v(tri2))
let tri_b = integ(v(tri1) - v(tri3))
let gate_step_a = vector(15)
let gate_step_b = vector(15)
let tri_step_a = vector(15)
let tri_step_b = vector(15)
let k = 0
while k lt 15
  let code_before = expected[k]
  let step_at = first + (k + 1)*slot + change + code_before*lsb
  let before_from = step_at - 20n
  let after_from = step_at + 20n
  let after_to = step_at + 40n
  let step = vector(4)
  let n = 0
  foreach integral gate_a gate_b tri_a tri_b
    meas tran at_before_from find $integral at=$&before_from
    meas tran at_step find $integral at=$&step_at
    meas tran at_after_from find $integral at=$&after_from
    meas tran at_after_to find $integral at=$&after_to
    let step[n] = 1000*((at_after_to - at_after_from) - (at_step - at_before_from))/20n
    let n = n + 1
  end
  let gate_step_a[k] = step[0]
  let gate_step_b[k] = step[1]
  let tri_step_a[k] = step[2]
  let tri_step_b[k] = step[3]
  let code_after = expected[k + 1]
  let step_a = step[0]
  let step_b = step[1]
  let step_tri_a = step[2]
  let step_tri_b = step[3]
  echo "step $&code_before to $&code_after: gates a $&step_a mV, b $&step_b mV, triangles a $&step_tri_a mV, b $&step_tri_b mV"
  let k = k + 1
end

let sign_gate_step_a_mv = vecmax(sign_change*abs(gate_step_a))
let sign_gate_step_b_mv = vecmax(sign_change*abs(gate_step_b))
let other_gate_step_mv = vecmax((1 - sign_change)*(abs(gate_step_a) + abs(gate_step_b) + abs(abs(gate_step_a) - abs(gate_step_b)))/2)
echo "sign_gate_step_a_mv = $&sign_gate_step_a_mv"
echo "sign_gate_step_b_mv = $&sign_gate_step_b_mv"
echo "other_gate_step_mv = $&other_gate_step_mv"

* Smallest summing-line difference within 1 ns of each sign change reaching
* the array, against the level at the change. The squarer sees an added edge
* if it comes within its offset of zero.
let sum_difference = v(xinterp.out_p) - v(xinterp.out_n)
let least_left = vector(4)
let n = 0
let k = 0
while k lt 15
  if sign_change[k] gt 0
    let code_before = expected[k]
    let code_after = expected[k + 1]
    let step_at = first + (k + 1)*slot + change + code_before*lsb
    let halfway = (code_before + code_after)/2
    let changed = -1
    meas tran changed when v(code)=$&halfway cross=1 from=$&step_at
    if changed lt 0
      echo "Error: code $&code_after never reached the array"
      quit 1
    end
    let after_change = changed + 1n
    meas tran at_change find sum_difference at=$&changed
    meas tran least min sum_difference from=$&changed to=$&after_change
    let before_mv = 1000*at_change
    let least_mv = 1000*least
    let least_left[n] = least_mv
    let n = n + 1
    echo "sign change to $&code_after: summing lines $&before_mv mV at the change, $&least_mv mV least within 1 ns"
  end
  let k = k + 1
end
let sign_change_least_mv = vecmin(least_left)
echo "sign_change_least_mv = $&sign_change_least_mv"

.endc

.end
