KITAP interpolator quadrant bench: crossing error over one quadrant
* ------------------------------------------------------------------------------
* interp_quadrant.sp : crossing error against k over one quadrant
* ------------------------------------------------------------------------------

.include $ROOT/benches/kitap_interp.inc

* ==============================================================================
* Code schedule
* ==============================================================================

* codes 0, 4, ... 64, two cycles each after 0.1 us of settling
.param first=100n slot=20n
.func change_at(k, c) {first + k*slot + change + c*lsb}

Vcode    code_src 0        pwl(0 0
+ {change_at(1,0)}       0  {change_at(1,0)+1p}       4
+ {change_at(2,4)}       4  {change_at(2,4)+1p}       8
+ {change_at(3,8)}       8  {change_at(3,8)+1p}      12
+ {change_at(4,12)}     12  {change_at(4,12)+1p}     16
+ {change_at(5,16)}     16  {change_at(5,16)+1p}     20
+ {change_at(6,20)}     20  {change_at(6,20)+1p}     24
+ {change_at(7,24)}     24  {change_at(7,24)+1p}     28
+ {change_at(8,28)}     28  {change_at(8,28)+1p}     32
+ {change_at(9,32)}     32  {change_at(9,32)+1p}     36
+ {change_at(10,36)}    36  {change_at(10,36)+1p}    40
+ {change_at(11,40)}    40  {change_at(11,40)+1p}    44
+ {change_at(12,44)}    44  {change_at(12,44)+1p}    48
+ {change_at(13,48)}    48  {change_at(13,48)+1p}    52
+ {change_at(14,52)}    52  {change_at(14,52)+1p}    56
+ {change_at(15,56)}    56  {change_at(15,56)+1p}    60
+ {change_at(16,60)}    60  {change_at(16,60)+1p}    64)

.csparam first={first}
.csparam stop={change_at(17,64) + 12n}

* ==============================================================================
* Measurements
* ==============================================================================

.control
* the settled edge of each code, in schedule order
let expected = 4*vector(17)
if length(settled_code) ne 17
  let found = length(settled_code)
  echo "Error: $&found codes held, 17 scheduled"
  quit 1
end
if vecmax(abs(settled_code - expected)) gt 0
  echo "Error: the codes held differ from the schedule"
  quit 1
end

* crossing error against k, less its mean
let error = settled_phase - settled_phase[0] - expected*39.0625
let error = error - 10000*floor((error + 5000)/10000)
let error = error - mean(error)
let quadrant_error_lsb = vecmax(abs(error))/39.0625
echo "quadrant_error_lsb = $&quadrant_error_lsb"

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
