KITAP interpolator headroom bench: saturation margin of the unit pairs
* ------------------------------------------------------------------------------
* interp_headroom.sp : pair saturation margin and commutator drop
* ------------------------------------------------------------------------------

* Device probes need the schematic's names, so this bench runs with
* signoff sim --schematic.

.include $ROOT/benches/kitap_interp.inc

* ==============================================================================
* Code schedule
* ==============================================================================

* codes 0, 16, ... 240, two cycles each after 0.1 us of settling, which puts
* 0, 16, 32, 48 and 64 cells on each channel in both of its signs
.param first=100n slot=20n
.func change_at(k, c) {first + k*slot + change + c*lsb}

Vcode    code_src 0        pwl(0 0
+ {change_at(1,0)}       0  {change_at(1,0)+1p}      16
+ {change_at(2,16)}     16  {change_at(2,16)+1p}     32
+ {change_at(3,32)}     32  {change_at(3,32)+1p}     48
+ {change_at(4,48)}     48  {change_at(4,48)+1p}     64
+ {change_at(5,64)}     64  {change_at(5,64)+1p}     80
+ {change_at(6,80)}     80  {change_at(6,80)+1p}     96
+ {change_at(7,96)}     96  {change_at(7,96)+1p}    112
+ {change_at(8,112)}   112  {change_at(8,112)+1p}   128
+ {change_at(9,128)}   128  {change_at(9,128)+1p}   144
+ {change_at(10,144)}  144  {change_at(10,144)+1p}  160
+ {change_at(11,160)}  160  {change_at(11,160)+1p}  176
+ {change_at(12,176)}  176  {change_at(12,176)+1p}  192
+ {change_at(13,192)}  192  {change_at(13,192)+1p}  208
+ {change_at(14,208)}  208  {change_at(14,208)+1p}  224
+ {change_at(15,224)}  224  {change_at(15,224)+1p}  240)

.csparam first={first}
.csparam stop={change_at(16,240) + 12n}

* ==============================================================================
* Measurements
* ==============================================================================

* The pairs of the first and last coarse segment and of the first and last
* fine segment stand for every cell, because each segment's cells share
* their gate, drain and source lines. A pair whose tail is steered away
* carries no current and is left out, and so is the settling before first.
.save @n.xinterp.xarray.xcoarse0.xcell0.xm1.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm1.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm1.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm2.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm2.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm2.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm3.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm3.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm3.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm4.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm4.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xcoarse0.xcell0.xm4.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm1.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm1.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm1.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm2.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm2.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm2.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm3.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm3.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm3.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm4.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm4.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xcoarse6.xcell0.xm4.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xfine0.xcell0.xm1.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xfine0.xcell0.xm1.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xfine0.xcell0.xm1.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xfine0.xcell0.xm2.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xfine0.xcell0.xm2.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xfine0.xcell0.xm2.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xfine0.xcell0.xm3.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xfine0.xcell0.xm3.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xfine0.xcell0.xm3.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xfine0.xcell0.xm4.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xfine0.xcell0.xm4.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xfine0.xcell0.xm4.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xfine7.xcell0.xm1.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xfine7.xcell0.xm1.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xfine7.xcell0.xm1.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xfine7.xcell0.xm2.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xfine7.xcell0.xm2.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xfine7.xcell0.xm2.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xfine7.xcell0.xm3.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xfine7.xcell0.xm3.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xfine7.xcell0.xm3.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xfine7.xcell0.xm4.nsg13_lv_nmos[vds]
.save @n.xinterp.xarray.xfine7.xcell0.xm4.nsg13_lv_nmos[vdss]
.save @n.xinterp.xarray.xfine7.xcell0.xm4.nsg13_lv_nmos[ids]
.save @n.xinterp.xarray.xsign_a.xm5.nsg13_lv_pmos[vds]
.save @n.xinterp.xarray.xsign_b.xm5.nsg13_lv_pmos[vds]
.save @n.xinterp.xarray.xsign_a.xm6.nsg13_lv_pmos[vds]
.save @n.xinterp.xarray.xsign_b.xm6.nsg13_lv_pmos[vds]
.save @n.xinterp.xarray.xsign_a.xm7.nsg13_lv_pmos[vds]
.save @n.xinterp.xarray.xsign_b.xm7.nsg13_lv_pmos[vds]
.save @n.xinterp.xarray.xsign_a.xm8.nsg13_lv_pmos[vds]
.save @n.xinterp.xarray.xsign_b.xm8.nsg13_lv_pmos[vds]

.save @n.xinterp.xarray.xsign_a.xm5.nsg13_lv_pmos[ids]
.save @n.xinterp.xarray.xsign_b.xm5.nsg13_lv_pmos[ids]
.save @n.xinterp.xarray.xsign_a.xm6.nsg13_lv_pmos[ids]
.save @n.xinterp.xarray.xsign_b.xm6.nsg13_lv_pmos[ids]
.save @n.xinterp.xarray.xsign_a.xm7.nsg13_lv_pmos[ids]
.save @n.xinterp.xarray.xsign_b.xm7.nsg13_lv_pmos[ids]
.save @n.xinterp.xarray.xsign_a.xm8.nsg13_lv_pmos[ids]
.save @n.xinterp.xarray.xsign_b.xm8.nsg13_lv_pmos[ids]

.control
* names are written out, because a control variable followed by a dot
* takes the dot into its name
let margin_mv = 1000
let margin = 1000*(@n.xinterp.xarray.xcoarse0.xcell0.xm1.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xcoarse0.xcell0.xm1.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xcoarse0.xcell0.xm1.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xcoarse0 xm1: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xcoarse0.xcell0.xm2.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xcoarse0.xcell0.xm2.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xcoarse0.xcell0.xm2.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xcoarse0 xm2: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xcoarse0.xcell0.xm3.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xcoarse0.xcell0.xm3.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xcoarse0.xcell0.xm3.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xcoarse0 xm3: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xcoarse0.xcell0.xm4.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xcoarse0.xcell0.xm4.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xcoarse0.xcell0.xm4.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xcoarse0 xm4: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xcoarse6.xcell0.xm1.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xcoarse6.xcell0.xm1.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xcoarse6.xcell0.xm1.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xcoarse6 xm1: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xcoarse6.xcell0.xm2.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xcoarse6.xcell0.xm2.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xcoarse6.xcell0.xm2.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xcoarse6 xm2: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xcoarse6.xcell0.xm3.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xcoarse6.xcell0.xm3.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xcoarse6.xcell0.xm3.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xcoarse6 xm3: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xcoarse6.xcell0.xm4.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xcoarse6.xcell0.xm4.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xcoarse6.xcell0.xm4.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xcoarse6 xm4: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xfine0.xcell0.xm1.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xfine0.xcell0.xm1.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xfine0.xcell0.xm1.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xfine0 xm1: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xfine0.xcell0.xm2.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xfine0.xcell0.xm2.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xfine0.xcell0.xm2.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xfine0 xm2: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xfine0.xcell0.xm3.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xfine0.xcell0.xm3.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xfine0.xcell0.xm3.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xfine0 xm3: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xfine0.xcell0.xm4.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xfine0.xcell0.xm4.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xfine0.xcell0.xm4.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xfine0 xm4: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xfine7.xcell0.xm1.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xfine7.xcell0.xm1.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xfine7.xcell0.xm1.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xfine7 xm1: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xfine7.xcell0.xm2.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xfine7.xcell0.xm2.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xfine7.xcell0.xm2.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xfine7 xm2: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xfine7.xcell0.xm3.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xfine7.xcell0.xm3.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xfine7.xcell0.xm3.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xfine7 xm3: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
let margin = 1000*(@n.xinterp.xarray.xfine7.xcell0.xm4.nsg13_lv_nmos[vds] - @n.xinterp.xarray.xfine7.xcell0.xm4.nsg13_lv_nmos[vdss]) + 1e6*(@n.xinterp.xarray.xfine7.xcell0.xm4.nsg13_lv_nmos[ids] lt 0.2e-6) + 1e6*(time lt first)
let lowest = vecmin(margin)
echo "xfine7 xm4: smallest margin $&lowest mV"
if lowest lt margin_mv
  let margin_mv = lowest
end
echo "pair_margin_mv = $&margin_mv"

* commutator drop of the conducting switches
let drop_mv = 0
let drop = 1000*vecmax(abs(@n.xinterp.xarray.xsign_a.xm5.nsg13_lv_pmos[vds])*(abs(@n.xinterp.xarray.xsign_a.xm5.nsg13_lv_pmos[ids]) gt 1e-6)*(time gt first))
if drop gt drop_mv
  let drop_mv = drop
end
let drop = 1000*vecmax(abs(@n.xinterp.xarray.xsign_a.xm6.nsg13_lv_pmos[vds])*(abs(@n.xinterp.xarray.xsign_a.xm6.nsg13_lv_pmos[ids]) gt 1e-6)*(time gt first))
if drop gt drop_mv
  let drop_mv = drop
end
let drop = 1000*vecmax(abs(@n.xinterp.xarray.xsign_a.xm7.nsg13_lv_pmos[vds])*(abs(@n.xinterp.xarray.xsign_a.xm7.nsg13_lv_pmos[ids]) gt 1e-6)*(time gt first))
if drop gt drop_mv
  let drop_mv = drop
end
let drop = 1000*vecmax(abs(@n.xinterp.xarray.xsign_a.xm8.nsg13_lv_pmos[vds])*(abs(@n.xinterp.xarray.xsign_a.xm8.nsg13_lv_pmos[ids]) gt 1e-6)*(time gt first))
if drop gt drop_mv
  let drop_mv = drop
end
let drop = 1000*vecmax(abs(@n.xinterp.xarray.xsign_b.xm5.nsg13_lv_pmos[vds])*(abs(@n.xinterp.xarray.xsign_b.xm5.nsg13_lv_pmos[ids]) gt 1e-6)*(time gt first))
if drop gt drop_mv
  let drop_mv = drop
end
let drop = 1000*vecmax(abs(@n.xinterp.xarray.xsign_b.xm6.nsg13_lv_pmos[vds])*(abs(@n.xinterp.xarray.xsign_b.xm6.nsg13_lv_pmos[ids]) gt 1e-6)*(time gt first))
if drop gt drop_mv
  let drop_mv = drop
end
let drop = 1000*vecmax(abs(@n.xinterp.xarray.xsign_b.xm7.nsg13_lv_pmos[vds])*(abs(@n.xinterp.xarray.xsign_b.xm7.nsg13_lv_pmos[ids]) gt 1e-6)*(time gt first))
if drop gt drop_mv
  let drop_mv = drop
end
let drop = 1000*vecmax(abs(@n.xinterp.xarray.xsign_b.xm8.nsg13_lv_pmos[vds])*(abs(@n.xinterp.xarray.xsign_b.xm8.nsg13_lv_pmos[ids]) gt 1e-6)*(time gt first))
if drop gt drop_mv
  let drop_mv = drop
end
echo "commutator_drop_mv = $&drop_mv"
.endc

.end
