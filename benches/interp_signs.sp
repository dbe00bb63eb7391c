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
* A step at a sign change must leave them in place.
compose sign_change values 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0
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
  foreach node ga_p ga_n gb_p gb_n
    meas tran before_$node avg v(xinterp.$node) from=$&before_from to=$&step_at
    meas tran after_$node avg v(xinterp.$node) from=$&after_from to=$&after_to
  end
  foreach node tri0 tri1 tri2 tri3
    meas tran before_$node avg v($node) from=$&before_from to=$&step_at
    meas tran after_$node avg v($node) from=$&after_from to=$&after_to
  end
  let gate_step_a[k] = 1000*((after_ga_p - after_ga_n) - (before_ga_p - before_ga_n))
  let gate_step_b[k] = 1000*((after_gb_p - after_gb_n) - (before_gb_p - before_gb_n))
  let tri_step_a[k] = 1000*((after_tri0 - after_tri2) - (before_tri0 - before_tri2))
  let tri_step_b[k] = 1000*((after_tri1 - after_tri3) - (before_tri1 - before_tri3))
  let code_after = expected[k + 1]
  let step_a = gate_step_a[k]
  let step_b = gate_step_b[k]
  let step_tri_a = tri_step_a[k]
  let step_tri_b = tri_step_b[k]
  echo "step $&code_before to $&code_after: gates a $&step_a mV, b $&step_b mV, triangles a $&step_tri_a mV, b $&step_tri_b mV"
  let k = k + 1
end

let sign_gate_step_mv = vecmax(sign_change*(abs(gate_step_a) + abs(gate_step_b) - abs(abs(gate_step_a) - abs(gate_step_b)))/2)
let sign_gate_step_a_mv = vecmax(sign_change*abs(gate_step_a))
let sign_gate_step_b_mv = vecmax(sign_change*abs(gate_step_b))
let other_gate_step_mv = vecmax((1 - sign_change)*(abs(gate_step_a) + abs(gate_step_b)))
echo "sign_gate_step_a_mv = $&sign_gate_step_a_mv"
echo "sign_gate_step_b_mv = $&sign_gate_step_b_mv"

* summing lines 0.5 ns after each sign change reaches the array, against
* the level they had at the pi_clk edge before it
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
    let at_change = changed - 0.1n
    let after_change = changed + 0.5n
    meas tran before_p find v(xinterp.out_p) at=$&at_change
    meas tran before_n find v(xinterp.out_n) at=$&at_change
    meas tran after_p find v(xinterp.out_p) at=$&after_change
    meas tran after_n find v(xinterp.out_n) at=$&after_change
    let before_mv = 1000*(before_p - before_n)
    let after_mv = 1000*(after_p - after_n)
    echo "sign change to $&code_after: summing lines $&before_mv mV before, $&after_mv mV 0.5 ns after"
  end
  let k = k + 1
end

.endc

.end
