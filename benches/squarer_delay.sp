KITAP squarer delay over the array's crossing slopes
* ------------------------------------------------------------------------------
* squarer_delay.sp : squarer delay against the sum's slope and shape
* ------------------------------------------------------------------------------

* ==============================================================================
* Sum at each corner
* ==============================================================================

* Slope in mV/ns at the rising crossing for codes 0, 8, ... 56, and the
* summing lines' drop below vdd, as the interpolator bench read them at
* slow_cold, fast_hot and typical, told apart by the supply. The other
* quadrants repeat these figures within 1 mV/ns.
.func pick(slow, fast, typical) {vdd < 1.1 ? slow : (vdd > 1.3 ? fast : typical)}
.param slope0={pick(25.5, 57.8, 37.4)} slope1={pick(25.2, 64.9, 39.6)}
.param slope2={pick(25.1, 66.0, 39.8)} slope3={pick(25.0, 66.9, 40.1)}
.param slope4={pick(25.2, 67.4, 40.4)} slope5={pick(25.4, 67.4, 40.6)}
.param slope6={pick(25.6, 67.3, 40.8)} slope7={pick(25.7, 67.1, 40.9)}
.param drop={pick(0.128, 0.189, 0.157)}

.param period=10n quarter=2.5n
.csparam vhalf={vdd/2}
.csparam period={period}

* Unit-slope triangle, rising through zero at t = 0
.func tri(t) {period/(2*pi)*asin(sin(2*pi*t/period))}

* The in-phase triangle rises through zero at 2.5 ns + k*period. Cycle 0
* warms up at code 0, and cycle k = 1 to 8 holds code 8*(k-1).
.func rise_at(k) {quarter + k*period}
.func change_at(k, q) {rise_at(k) + q/64*quarter + 2.7n}

* ==============================================================================
* Supplies and bias
* ==============================================================================

Vdd      vdd      0        {vdd}
Vsquare  vdd      vdds     0

Xbias    vdd 0 vbn vbp vcm vgate kitap_bias

* ==============================================================================
* Weighted triangles on the summing lines
* ==============================================================================

* Quadrature weight and crossing slope of each cycle, stepped 2.7 ns after
* the sum's crossing, where the control lines land in the loop.
Vweight  weight   0        pwl(0 0
+ {change_at(1,0)}   0  {change_at(1,0)+1p}   8
+ {change_at(2,8)}   8  {change_at(2,8)+1p}  16
+ {change_at(3,16)} 16  {change_at(3,16)+1p} 24
+ {change_at(4,24)} 24  {change_at(4,24)+1p} 32
+ {change_at(5,32)} 32  {change_at(5,32)+1p} 40
+ {change_at(6,40)} 40  {change_at(6,40)+1p} 48
+ {change_at(7,48)} 48  {change_at(7,48)+1p} 56)
Vslope   slope    0        pwl(0 {slope0}
+ {change_at(1,0)}  {slope0}  {change_at(1,0)+1p}  {slope1}
+ {change_at(2,8)}  {slope1}  {change_at(2,8)+1p}  {slope2}
+ {change_at(3,16)} {slope2}  {change_at(3,16)+1p} {slope3}
+ {change_at(4,24)} {slope3}  {change_at(4,24)+1p} {slope4}
+ {change_at(5,32)} {slope4}  {change_at(5,32)+1p} {slope5}
+ {change_at(6,40)} {slope5}  {change_at(6,40)+1p} {slope6}
+ {change_at(7,48)} {slope6}  {change_at(7,48)+1p} {slope7})

* The array's sum n_I*tri_I + n_Q*tri_Q, with tri_Q a quarter period late,
* behind the 1.3 kOhm loads. The lines carry the array's drain, commutator
* and wire capacitance, about 0.35 ns with the loads. Ideal triangles miss
* the pumps' curvature, so the pattern over the codes differs from the
* interpolator bench's by up to 10 ps: compare designs here, judge them there.
Bsum     sum      0        v=v(slope)*1e6*((64 - v(weight))*tri(time - quarter)
+                            + v(weight)*tri(time - 2*quarter))/64
Bline_p  line_p   0        v={vdd - drop} + v(sum)/2
Bline_n  line_n   0        v={vdd - drop} - v(sum)/2
XRp      line_p   out_p    0        rppd w=4u l=20u b=0
XRn      line_n   out_n    0        rppd w=4u l=20u b=0
Cw_out_p out_p    0        250f
Cw_out_n out_n    0        250f

* ==============================================================================
* Squarer under test
* ==============================================================================

Xsquare  vdds 0 out_p out_n vbn pi_clk kitap_squarer

* estimated load of the slicer clock input, the retiming latches and the logic
Cpi_clk  pi_clk   0        30f

* ==============================================================================
* Delay at each code
* ==============================================================================

.control
save out_p out_n pi_clk vsquare#branch
tran 2p 88n

shell rm -f squarer_delays.txt
let delay = vector(8)
let k = 1
while k le 8
  let code = 8*(k - 1)
  let from = (k + 0.25)*period
  let to = from + 0.5*period
  let crossing = -1
  meas tran crossing when v(out_p)=v(out_n) rise=1 from=$&from to=$&to
  if crossing lt 0
    echo "Error: no rising crossing of the sum at code $&code"
    quit 1
  end

  * one rising edge of pi_clk within 2 ns of the crossing, low for 2 ns
  * before it and high for 4 ns after it
  let from = crossing - 2n
  let to = crossing + 2n
  let edge = -1
  meas tran edge when v(pi_clk)=$&vhalf rise=1 from=$&from to=$&to
  if edge lt 0
    echo "Error: no rising pi_clk edge at code $&code"
    quit 1
  end
  let from = edge - 2n
  let to = edge - 0.2n
  meas tran low_max max v(pi_clk) from=$&from to=$&to
  let from = edge + 0.2n
  let to = edge + 4n
  meas tran high_min min v(pi_clk) from=$&from to=$&to
  if (low_max gt vhalf) or (high_min lt vhalf)
    echo "Error: pi_clk does not hold its level around the edge at code $&code"
    quit 1
  end
  let delay[k - 1] = (edge - crossing)*1e12

  * slope over 0.1 ns and level of the sum at its crossing, for the record
  let before = crossing - 50p
  let after = crossing + 50p
  meas tran before_p find v(out_p) at=$&before
  meas tran before_n find v(out_n) at=$&before
  meas tran after_p find v(out_p) at=$&after
  meas tran after_n find v(out_n) at=$&after
  meas tran level find v(out_p) at=$&crossing
  let slope = (after_p - after_n - before_p + before_n)*1e4
  let level = level*1e3
  let value = delay[k - 1]
  echo "$&code $&value $&slope $&level" >> squarer_delays.txt
  let k = k + 1
end

let squarer_delay_ps = mean(delay)
let squarer_delay_spread_ps = vecmax(delay) - vecmin(delay)
echo "squarer_delay_ps = $&squarer_delay_ps"
echo "squarer_delay_spread_ps = $&squarer_delay_spread_ps"

* code 0 against the mean of the others, signed
let code0_skew_ps = delay[0] - mean(delay[1,7])
echo "code0_skew_ps = $&code0_skew_ps"

let from = 1.25*period
let to = 8.25*period
let idd = -1
meas tran idd avg i(vsquare) from=$&from to=$&to
if idd le 0
  echo "Error: no squarer supply current"
  quit 1
end
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
