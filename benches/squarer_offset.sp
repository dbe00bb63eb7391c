KITAP squarer offset, slow differential ramp through zero
* ------------------------------------------------------------------------------
* squarer_offset.sp : input-referred offset of the squarer
* ------------------------------------------------------------------------------

.param ramp=30m start=100n stop=1.6u
.csparam vhalf={vdd/2}
.csparam start={start}
.csparam stop={stop}

* ==============================================================================
* Supplies and bias
* ==============================================================================

Vdd      vdd      0        {vdd}
Vsquare  vdd      vdds     0

Xbias    vdd 0 vbn vbp vcm vgate kitap_bias

* ==============================================================================
* Summing lines
* ==============================================================================

* The array's 1.3 kOhm loads and its mean current of 128 uA a side hold the
* inputs at the array's common mode. The sources then step the difference
* from -ramp to +ramp, 0.04 mV/ns, slow enough that the squarer's delay
* moves the reading by well under 0.1 mV.
XRp      vdd      out_p    0        rppd w=4u l=20u b=0
XRn      vdd      out_n    0        rppd w=4u l=20u b=0
Cw_out_p out_p    0        250f
Cw_out_n out_n    0        250f
Ip       out_p    0        pwl(0 {128u + ramp/2600} {start} {128u + ramp/2600}
+                              {stop} {128u - ramp/2600})
In       out_n    0        pwl(0 {128u - ramp/2600} {start} {128u - ramp/2600}
+                              {stop} {128u + ramp/2600})

* ==============================================================================
* Squarer under test
* ==============================================================================

Xsquare  vdds 0 out_p out_n vbn pi_clk kitap_squarer

* estimated load of the slicer clock input, the retiming latches and the logic
Cpi_clk  pi_clk   0        30f

* ==============================================================================
* Offset at the rising edge
* ==============================================================================

.control
save out_p out_n pi_clk vsquare#branch
tran 0.5n $&stop

* low before the ramp, so the one rising edge is the ramp's
let level = -1
let before = start - 10n
meas tran level find v(pi_clk) at=$&before
if level ge vhalf
  echo "Error: pi_clk is high before the ramp"
  quit 1
end

let edge = -1
meas tran edge when v(pi_clk)=vhalf rise=1 from=$&start
if edge lt 0
  echo "Error: no rising pi_clk edge on the ramp"
  quit 1
end

* The difference is read at the pins, so the loads' own mismatch is left out.
meas tran at_p find v(out_p) at=$&edge
meas tran at_n find v(out_n) at=$&edge
let offset_mv = (at_p - at_n)*1e3
echo "offset_mv = $&offset_mv"

let common_mode = (at_p + at_n)/2
echo "common_mode = $&common_mode"

let idd = -1
meas tran idd avg i(vsquare) from=$&start to=$&edge
if idd le 0
  echo "Error: no squarer supply current"
  quit 1
end
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
