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
