KITAP interpolator sweep bench: codes 56 to 120 and back
* ------------------------------------------------------------------------------
* interp_sweep.sp : phase hysteresis across a channel sign swap
* ------------------------------------------------------------------------------

.include $ROOT/benches/kitap_interp.inc

* ==============================================================================
* Code schedule
* ==============================================================================

* codes 56 to 120 and back in steps of 8, two cycles each after 0.1 us of
* settling, across the in-phase sign swap at 64
.param first=100n slot=20n
.func change_at(k, c) {first + k*slot + change + c*lsb}

Vcode    code_src 0        pwl(0 56
+ {change_at(1,56)}     56  {change_at(1,56)+1p}     64
+ {change_at(2,64)}     64  {change_at(2,64)+1p}     72
+ {change_at(3,72)}     72  {change_at(3,72)+1p}     80
+ {change_at(4,80)}     80  {change_at(4,80)+1p}     88
+ {change_at(5,88)}     88  {change_at(5,88)+1p}     96
+ {change_at(6,96)}     96  {change_at(6,96)+1p}    104
+ {change_at(7,104)}   104  {change_at(7,104)+1p}   112
+ {change_at(8,112)}   112  {change_at(8,112)+1p}   120
+ {change_at(9,120)}   120  {change_at(9,120)+1p}   112
+ {change_at(10,112)}  112  {change_at(10,112)+1p}  104
+ {change_at(11,104)}  104  {change_at(11,104)+1p}   96
+ {change_at(12,96)}    96  {change_at(12,96)+1p}    88
+ {change_at(13,88)}    88  {change_at(13,88)+1p}    80
+ {change_at(14,80)}    80  {change_at(14,80)+1p}    72
+ {change_at(15,72)}    72  {change_at(15,72)+1p}    64
+ {change_at(16,64)}    64  {change_at(16,64)+1p}    56)

.csparam first={first}
.csparam stop={change_at(17,56) + 12n}

* ==============================================================================
* Measurements
* ==============================================================================

.control
* the settled edge of each code, in schedule order
compose expected values 56 64 72 80 88 96 104 112 120 112 104 96 88 80 72 64 56
if length(settled_code) ne 17
  let found = length(settled_code)
  echo "Error: $&found codes held, 17 scheduled"
  quit 1
end
if vecmax(abs(settled_code - expected)) gt 0
  echo "Error: the codes held differ from the schedule"
  quit 1
end

* up and down phases at the same code
let up = vector(9)
let down = vector(9)
let k = 0
while k le 8
  let up[k] = settled_phase[k]
  let down[k] = settled_phase[16-k]
  let k = k + 1
end
let difference = up - down
let difference = difference - 10000*floor((difference + 5000)/10000)
let difference = difference - mean(difference)
let hysteresis_lsb = vecmax(abs(difference))/39.0625
echo "hysteresis_lsb = $&hysteresis_lsb"

.endc

.end
