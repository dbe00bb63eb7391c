kitap quadrature generator, bias and divider with four pumps
* ------------------------------------------------------------------------------
* quadgen.sp : triangles, divider skew and supply current
* ------------------------------------------------------------------------------

.include $ROOT/spice/kitap_quadgen.spice

* ==============================================================================
* Supplies
* ==============================================================================

Vbias vddb 0 {vdd}
Vquad vddq 0 {vdd}

* ==============================================================================
* Circuit
* ==============================================================================

Xbias vddb 0 vbn vbp vcm vgate kitap_bias
Xquad vddq 0 clk200 rst_n vbn vbp vcm tri0 tri1 tri2 tri3 ph0 ph1 ph2 ph3 kitap_quadgen

* pi_input coupling estimate on each triangle
XCl0 tri0 0 cap_cmim w=14.14u l=14.14u
XCl1 tri1 0 cap_cmim w=14.14u l=14.14u
XCl2 tri2 0 cap_cmim w=14.14u l=14.14u
XCl3 tri3 0 cap_cmim w=14.14u l=14.14u

* ==============================================================================
* Stimulus
* ==============================================================================

* 200 MHz, 50 ps edges through 50 Ohm, first rising edge at 2 ns
Vclk clksrc 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
Rclk clksrc clk200 50

* reset released at 1 ns, before the first clock edge
Vrst rstsrc 0 pwl(0 0 1n 0 1.1n {vdd})
Rrst rstsrc rst_n 1k

.tran 0.1n 1.5u

.csparam vhalf={vdd/2}

* ==============================================================================
* Measurements in the last cycle
* ==============================================================================

.control
save ph0 ph1 ph2 ph3 tri0 tri1 tri2 tri3 vcm vbias#branch vquad#branch
run

* Every event is preset to -1, so a missed event is caught below.
let t0 = -1
let t1 = -1
let t2 = -1
let t3 = -1
let f0 = -1
let f1 = -1
let f2 = -1
let f3 = -1
meas tran t0 when v(ph0)=$&vhalf rise=1 td=1.47u
let tsearch = t0 + 10p
meas tran t1 when v(ph1)=$&vhalf rise=1 td=$&tsearch
meas tran t2 when v(ph2)=$&vhalf rise=1 td=$&tsearch
meas tran t3 when v(ph3)=$&vhalf rise=1 td=$&tsearch
meas tran f0 when v(ph0)=$&vhalf fall=1 td=$&tsearch
meas tran f1 when v(ph1)=$&vhalf fall=1 td=$&t1
meas tran f2 when v(ph2)=$&vhalf fall=1 td=$&t2
meas tran f3 when v(ph3)=$&vhalf fall=1 td=$&t3
if (t0 lt 0) or (t1 lt 0) or (t2 lt 0) or (t3 lt 0) or (f0 lt 0) or (f1 lt 0) or (f2 lt 0) or (f3 lt 0)
  echo "Error: a phase edge was not found in the last cycle"
  quit 1
end

* divider skew against 2.5, 5 and 7.5 ns after ph0
let skew1 = (t1 - t0 - 2.5n) * 1e12
let skew2 = (t2 - t0 - 5n) * 1e12
let skew3 = (t3 - t0 - 7.5n) * 1e12
let divider_skew_ps = abs(skew1)
if abs(skew2) gt divider_skew_ps
  let divider_skew_ps = abs(skew2)
end
if abs(skew3) gt divider_skew_ps
  let divider_skew_ps = abs(skew3)
end
let duty0 = (f0 - t0 - 5n) * 1e12
let duty1 = (f1 - t1 - 5n) * 1e12
let duty2 = (f2 - t2 - 5n) * 1e12
let duty3 = (f3 - t3 - 5n) * 1e12
echo "divider_skew_ps = $&divider_skew_ps"
echo "skew1_ps = $&skew1"
echo "skew2_ps = $&skew2"
echo "skew3_ps = $&skew3"
echo "duty0_ps = $&duty0"
echo "duty1_ps = $&duty1"
echo "duty2_ps = $&duty2"
echo "duty3_ps = $&duty3"

* triangles over one cycle from ph0's rising edge
let tend = t0 + 10n
let vcm_end = vcm[length(vcm) - 1]

meas tran max0 max v(tri0) from=$&t0 to=$&tend
meas tran min0 min v(tri0) from=$&t0 to=$&tend
meas tran mean0 avg v(tri0) from=$&t0 to=$&tend
let tri0_pp = max0 - min0
let tri0_offset_mv = (mean0 - vcm_end) * 1e3
echo "tri0_pp = $&tri0_pp"
echo "tri0_mean = $&mean0"
echo "tri0_offset_mv = $&tri0_offset_mv"

meas tran max1 max v(tri1) from=$&t0 to=$&tend
meas tran min1 min v(tri1) from=$&t0 to=$&tend
meas tran mean1 avg v(tri1) from=$&t0 to=$&tend
let tri1_pp = max1 - min1
let tri1_offset_mv = (mean1 - vcm_end) * 1e3
echo "tri1_pp = $&tri1_pp"
echo "tri1_mean = $&mean1"
echo "tri1_offset_mv = $&tri1_offset_mv"

meas tran max2 max v(tri2) from=$&t0 to=$&tend
meas tran min2 min v(tri2) from=$&t0 to=$&tend
meas tran mean2 avg v(tri2) from=$&t0 to=$&tend
let tri2_pp = max2 - min2
let tri2_offset_mv = (mean2 - vcm_end) * 1e3
echo "tri2_pp = $&tri2_pp"
echo "tri2_mean = $&mean2"
echo "tri2_offset_mv = $&tri2_offset_mv"

meas tran max3 max v(tri3) from=$&t0 to=$&tend
meas tran min3 min v(tri3) from=$&t0 to=$&tend
meas tran mean3 avg v(tri3) from=$&t0 to=$&tend
let tri3_pp = max3 - min3
let tri3_offset_mv = (mean3 - vcm_end) * 1e3
echo "tri3_pp = $&tri3_pp"
echo "tri3_mean = $&mean3"
echo "tri3_offset_mv = $&tri3_offset_mv"

* Channel crossings after ph0's rising edge. The interpolator sees the
* triangles through coupling capacitors, so each pair's mean is removed.
let diff_a = v(tri0) - v(tri2) - (mean0 - mean2)
let diff_b = v(tri1) - v(tri3) - (mean1 - mean3)
let xa = -1
let xb = -1
meas tran xa when diff_a=0 rise=1 td=$&t0
meas tran xb when diff_b=0 rise=1 td=$&t0
if (xa lt 0) or (xb lt 0)
  echo "Error: a triangle crossing was not found"
  quit 1
end
let cross_a_ns = (xa - t0) * 1e9
let cross_b_ns = (xb - t0) * 1e9
echo "cross_a_ns = $&cross_a_ns"
let quadrature_error_ps = (xb - xa - 2.5n) * 1e12
echo "cross_b_ns = $&cross_b_ns"
echo "quadrature_error_ps = $&quadrature_error_ps"

* supply currents over the same cycle
meas tran iq avg vquad#branch from=$&t0 to=$&tend
meas tran ib avg vbias#branch from=$&t0 to=$&tend
let idd_ua = -iq * 1e6
let ibias_ua = -ib * 1e6
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
.endc

.end
