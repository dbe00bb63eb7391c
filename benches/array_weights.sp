KITAP array weights bench: static phase weights against the quadrature count
* ------------------------------------------------------------------------------
* array_weights.sp : static phase weights of the interpolator array
* ------------------------------------------------------------------------------

.param hold=0 vout=0

* ==============================================================================
* Supplies and bias
* ==============================================================================

Vdd      vdd      0        {vdd}
Vddd     vddd     0        {vddd}

Xbias    vdd 0 vbn vbp vcm vgate kitap_bias

* ==============================================================================
* Gate lines at vgate, with differential steps
* ==============================================================================

* The gates draw no DC current, so these sources load vgate with nothing.
Vga_p    ga_p     vgate    0
Vga_n    ga_n     vgate    0
Vgb_p    gb_p     vgate    0
Vgb_n    gb_n     vgate    0

* ==============================================================================
* Select lines from the quadrature count
* ==============================================================================

* The count is swept by dc, and each line decodes it as the integrator does:
* a = min(7, floor(n/8)) coarse segments, then b = n - 8a fine segments.
Vcount   count    0        0
Bcoarse  coarse   0        v=min(7, floor(v(count)/8 + 1e-3))
Bfine    fine     0        v=v(count) - 8*v(coarse)

Bcoarse0 coarse_select0 0  v={vddd}*u(v(coarse) - 0.5)
Bcoarse1 coarse_select1 0  v={vddd}*u(v(coarse) - 1.5)
Bcoarse2 coarse_select2 0  v={vddd}*u(v(coarse) - 2.5)
Bcoarse3 coarse_select3 0  v={vddd}*u(v(coarse) - 3.5)
Bcoarse4 coarse_select4 0  v={vddd}*u(v(coarse) - 4.5)
Bcoarse5 coarse_select5 0  v={vddd}*u(v(coarse) - 5.5)
Bcoarse6 coarse_select6 0  v={vddd}*u(v(coarse) - 6.5)

Bfine0   fine_select0   0  v={vddd}*u(v(fine) - 0.5)
Bfine1   fine_select1   0  v={vddd}*u(v(fine) - 1.5)
Bfine2   fine_select2   0  v={vddd}*u(v(fine) - 2.5)
Bfine3   fine_select3   0  v={vddd}*u(v(fine) - 3.5)
Bfine4   fine_select4   0  v={vddd}*u(v(fine) - 4.5)
Bfine5   fine_select5   0  v={vddd}*u(v(fine) - 5.5)
Bfine6   fine_select6   0  v={vddd}*u(v(fine) - 6.5)
Bfine7   fine_select7   0  v={vddd}*u(v(fine) - 7.5)

* ==============================================================================
* Array under test
* ==============================================================================

Xarray   vdd 0 ga_p ga_n gb_p gb_n coarse_select0 coarse_select1 coarse_select2
+        coarse_select3 coarse_select4 coarse_select5 coarse_select6
+        fine_select0 fine_select1 fine_select2 fine_select3 fine_select4
+        fine_select5 fine_select6 fine_select7 neg_a neg_b vbn out_p out_n
+        kitap_pi_array

* both channels straight
Vneg_a   neg_a    0        0
Vneg_b   neg_b    0        0

* The first pass leaves the summing lines on the array's own loads. The
* weighing passes hold both at that level, so the differential current
* reaches the sources and no load or output conductance enters the weights.
.if (hold == 1)
Vout_p   out_p    0        {vout}
Vout_n   out_n    0        {vout}
.endif

.csparam step=0.01

* ==============================================================================
* Measurements
* ==============================================================================

.control
set noaskquit

* The step moves about 9 uA on lines of 130 uA, so the tolerances are tightened
option reltol=1e-7 abstol=1e-14 vntol=1e-9
let half = step/2

* summing-line level with half the units on each channel
alter vcount dc = 32
op
let level = (v(out_p) + v(out_n))/2
let level_mv = level*1000
echo "output_level_mv = $&level_mv"
alterparam vout=$&level

* output pole, from the differential response to the in-phase gate lines on
* the array's own loads
alter vga_p ac = 0.5
alter vga_n ac = -0.5
ac dec 50 1meg 20g
let response = mag(v(out_p) - v(out_n))
let corner = response[0]/sqrt(2)
meas ac pole_hz when response=$&corner fall=1
if pole_hz le 0
  echo "Error: no output pole below 20 GHz"
  quit 1
end
let output_pole_ns = 1e9/(2*pi*pole_hz)
echo "output_pole_ns = $&output_pole_ns"
alter vga_p ac = 0
alter vga_n ac = 0

alterparam hold=1
reset

* differential current for each step, one dc sweep a step
alter vga_p dc = $&half
alter vga_n dc = -$&half
dc vcount 0 64 1
let ia_up = i(vout_p) - i(vout_n)

alter vga_p dc = -$&half
alter vga_n dc = $&half
dc vcount 0 64 1
let ia_down = i(vout_p) - i(vout_n)

alter vga_p dc = 0
alter vga_n dc = 0
alter vgb_p dc = $&half
alter vgb_n dc = -$&half
dc vcount 0 64 1
let ib_up = i(vout_p) - i(vout_n)

alter vgb_p dc = -$&half
alter vgb_n dc = $&half
dc vcount 0 64 1
let ib_down = i(vout_p) - i(vout_n)

* weights and crossing positions
let quadrature_count = dc1.v(count)
let w_in_phase = (dc1.ia_up - dc2.ia_down)/step
let w_quadrature = (dc3.ib_up - dc4.ib_down)/step
let position = 64*w_quadrature/(w_in_phase + w_quadrature)
let deviation = position - quadrature_count
let total_us = (w_in_phase + w_quadrature)*1e6
let spread = vecmax(total_us) - vecmin(total_us)
if vecmin(total_us) le 0
  echo "Error: no transconductance at some count"
  quit 1
end
let gm_total_us = mean(total_us)
let gm_spread_us = spread
echo "gm_total_us = $&gm_total_us"
echo "gm_spread_us = $&gm_spread_us"

let n = 0
while n le 64
  let value = deviation[n]
  echo "count $&n deviation $&value"
  let n = n + 1
end

let inl_lsb = vecmax(abs(deviation))
echo "inl_lsb = $&inl_lsb"

.endc

.end
