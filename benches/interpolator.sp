KITAP interpolator bench: pi_clk phase over 32 codes
* ------------------------------------------------------------------------------
* interpolator.sp : interpolator phase against code, bias and quadgen
* ------------------------------------------------------------------------------

.include $ROOT/benches/kitap_interp.inc

* ==============================================================================
* Code schedule
* ==============================================================================

* codes 0, 8, ... 248, two cycles each after 0.1 us of settling
.param first=100n slot=20n
.func change_at(k, c) {first + k*slot + change + c*lsb}

Vcode    code_src 0        pwl(0 0
+ {change_at(1,0)}       0  {change_at(1,0)+1p}       8
+ {change_at(2,8)}       8  {change_at(2,8)+1p}      16
+ {change_at(3,16)}     16  {change_at(3,16)+1p}     24
+ {change_at(4,24)}     24  {change_at(4,24)+1p}     32
+ {change_at(5,32)}     32  {change_at(5,32)+1p}     40
+ {change_at(6,40)}     40  {change_at(6,40)+1p}     48
+ {change_at(7,48)}     48  {change_at(7,48)+1p}     56
+ {change_at(8,56)}     56  {change_at(8,56)+1p}     64
+ {change_at(9,64)}     64  {change_at(9,64)+1p}     72
+ {change_at(10,72)}    72  {change_at(10,72)+1p}    80
+ {change_at(11,80)}    80  {change_at(11,80)+1p}    88
+ {change_at(12,88)}    88  {change_at(12,88)+1p}    96
+ {change_at(13,96)}    96  {change_at(13,96)+1p}   104
+ {change_at(14,104)}  104  {change_at(14,104)+1p}  112
+ {change_at(15,112)}  112  {change_at(15,112)+1p}  120
+ {change_at(16,120)}  120  {change_at(16,120)+1p}  128
+ {change_at(17,128)}  128  {change_at(17,128)+1p}  136
+ {change_at(18,136)}  136  {change_at(18,136)+1p}  144
+ {change_at(19,144)}  144  {change_at(19,144)+1p}  152
+ {change_at(20,152)}  152  {change_at(20,152)+1p}  160
+ {change_at(21,160)}  160  {change_at(21,160)+1p}  168
+ {change_at(22,168)}  168  {change_at(22,168)+1p}  176
+ {change_at(23,176)}  176  {change_at(23,176)+1p}  184
+ {change_at(24,184)}  184  {change_at(24,184)+1p}  192
+ {change_at(25,192)}  192  {change_at(25,192)+1p}  200
+ {change_at(26,200)}  200  {change_at(26,200)+1p}  208
+ {change_at(27,208)}  208  {change_at(27,208)+1p}  216
+ {change_at(28,216)}  216  {change_at(28,216)+1p}  224
+ {change_at(29,224)}  224  {change_at(29,224)+1p}  232
+ {change_at(30,232)}  232  {change_at(30,232)+1p}  240
+ {change_at(31,240)}  240  {change_at(31,240)+1p}  248)

.csparam first={first}
.csparam stop={change_at(32,248) + 12n}
.csparam settle_from={control_delay}

* ==============================================================================
* Measurements
* ==============================================================================

.control
rusage all

* the settled edge of each code, in schedule order
let expected = 8*vector(32)
if length(settled_code) ne 32
  let found = length(settled_code)
  echo "Error: $&found codes held, 32 scheduled"
  quit 1
end
if vecmax(abs(settled_code - expected)) gt 0
  echo "Error: the codes held differ from the schedule"
  quit 1
end

* one line a code for the post script
shell rm -f phases.txt
let k = 0
while k lt 32
  let code = settled_code[k]
  let value = settled_phase[k]
  echo "$&code $&value" >> phases.txt
  let k = k + 1
end

* Squarer delay, from the sum's last rising zero crossing before each
* settled edge to that edge. The array's falling crossing lies 5 ns away,
* so a 4 ns window holds one rising crossing only.
shell rm -f delays.txt
let delay = vector(32)
let k = 0
while k lt 32
  let code = settled_code[k]
  let edge = settled_time[k]
  let from = edge - 4n
  let crossing = -1
  meas tran crossing when v(xinterp.out_p)=v(xinterp.out_n) rise=last from=$&from to=$&edge
  if crossing lt 0
    echo "Error: no rising zero crossing of the sum before the edge of code $&code"
    quit 1
  end
  let delay[k] = (edge - crossing)*1e12

  * slope over 0.1 ns and common mode of the sum at its crossing, for the
  * record, as meas has no working deriv
  let before = crossing - 50p
  let after = crossing + 50p
  meas tran before_p find v(xinterp.out_p) at=$&before
  meas tran before_n find v(xinterp.out_n) at=$&before
  meas tran after_p find v(xinterp.out_p) at=$&after
  meas tran after_n find v(xinterp.out_n) at=$&after
  meas tran level find v(xinterp.out_p) at=$&crossing
  let slope = (after_p - after_n - before_p + before_n)*1e4
  let level = level*1e3
  let value = delay[k]
  echo "$&code $&value $&slope $&level" >> delays.txt
  let k = k + 1
end
let squarer_delay_ps = mean(delay)
let squarer_delay_spread_ps = vecmax(delay) - vecmin(delay)
echo "squarer_delay_ps = $&squarer_delay_ps"
echo "squarer_delay_spread_ps = $&squarer_delay_spread_ps"

* Channel offsets, referred to the gate lines. A channel's pairs add their
* offsets to the sum with the channel's sign, so half the change of the
* sum's cycle mean between the channel's two full-weight codes, over the
* channel's gain, is its offset. Means come from the running integral,
* because meas avg ends its window on the next time point.
let sum_difference = v(xinterp.out_p) - v(xinterp.out_n)
let sum_integral = integ(sum_difference)
let mean = vector(4)
let n = 0
foreach index 0 16 8 24
  let cycle_end = settled_time[$index]
  let cycle_start = cycle_end - 10n
  meas tran at_start find sum_integral at=$&cycle_start
  meas tran at_end find sum_integral at=$&cycle_end
  let mean[n] = (at_end - at_start)/10n
  let n = n + 1
end
let gate_difference = v(xinterp.ga_p) - v(xinterp.ga_n)
let cycle_end = settled_time[0]
let cycle_start = cycle_end - 10n
meas tran sum_swing pp sum_difference from=$&cycle_start to=$&cycle_end
meas tran gate_swing pp gate_difference from=$&cycle_start to=$&cycle_end
let channel_a_offset_mv = (mean[0] - mean[1])/2*gate_swing/sum_swing*1e3
let gate_difference = v(xinterp.gb_p) - v(xinterp.gb_n)
let cycle_end = settled_time[8]
let cycle_start = cycle_end - 10n
meas tran sum_swing pp sum_difference from=$&cycle_start to=$&cycle_end
meas tran gate_swing pp gate_difference from=$&cycle_start to=$&cycle_end
let channel_b_offset_mv = (mean[2] - mean[3])/2*gate_swing/sum_swing*1e3
echo "channel_a_offset_mv = $&channel_a_offset_mv"
echo "channel_b_offset_mv = $&channel_b_offset_mv"

* Settled state. Each code holds the array for two whole periods, from
* control_delay after its loading edge to control_delay after its settled
* edge, and the cycle means of a slow node in the two differ by what the
* code's start left unsettled. The largest change over the 32 codes is
* printed for the triangles, the gate-line differences and the bias lines.
foreach node tri0 tri1 tri2 tri3 vcm vgate vbn vbp
  let slow_$node = integ(v($node))
end
let slow_ga = integ(v(xinterp.ga_p) - v(xinterp.ga_n))
let slow_gb = integ(v(xinterp.gb_p) - v(xinterp.gb_n))
let change_of = 0*vector(10)
let n = 0
foreach node tri0 tri1 tri2 tri3 ga gb vcm vgate vbn vbp
  let k = 0
  while k lt 32
    let at2 = settled_time[k] + settle_from
    let at1 = at2 - 10n
    let at0 = at2 - 20n
    meas tran level0 find slow_$node at=$&at0
    meas tran level1 find slow_$node at=$&at1
    meas tran level2 find slow_$node at=$&at2
    let change = abs(level2 - 2*level1 + level0)/10n*1e3
    if change gt change_of[n]
      let change_of[n] = change
    end
    let k = k + 1
  end
  let n = n + 1
end
let settle_triangle_mv = vecmax(change_of[0,3])
let settle_gate_mv = vecmax(change_of[4,5])
let settle_bias_mv = vecmax(change_of[6,9])
echo "settle_triangle_mv = $&settle_triangle_mv"
echo "settle_gate_mv = $&settle_gate_mv"
echo "settle_bias_mv = $&settle_bias_mv"

* delay from code 0 to code 8
let step8_ps = settled_phase[1] - settled_phase[0]
let step8_ps = step8_ps - 10000*floor((step8_ps + 5000)/10000)
echo "step8_ps = $&step8_ps"

* divider skew in the last full period
let from = stop - 20n
foreach p 0 1 2 3
  let rise$p = -1
end
meas tran rise0 when v(ph0)=$&vhalf rise=1 from=$&from
foreach p 1 2 3
  meas tran rise$p when v(ph$p)=$&vhalf rise=1 from=$&rise0
end
if (rise0 lt 0) or (rise1 lt 0) or (rise2 lt 0) or (rise3 lt 0)
  echo "Error: a phase edge was not found in the last period"
  quit 1
end
let skew = vector(3)
let skew[0] = rise1 - rise0 - 2.5n
let skew[1] = rise2 - rise0 - 5n
let skew[2] = rise3 - rise0 - 7.5n
let divider_skew_ps = vecmax(abs(skew))*1e12
echo "divider_skew_ps = $&divider_skew_ps"

* interpolator supply over the code steps
let idd = -1
meas tran idd avg i(vinterp) from=$&first to=$&stop
if idd lt 0
  echo "Error: no supply current"
  quit 1
end
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"

.endc

.end
