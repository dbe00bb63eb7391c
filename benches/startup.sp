kitap bias start-up from the zero-current state
* ------------------------------------------------------------------------------
* startup.sp : bias core start-up settling time
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies
* ==============================================================================

Vdd   vdd   0 {vdd}
Vload vload 0 {vdd}

* ==============================================================================
* Bias under test
* ==============================================================================

Xbias vdd 0 vbn vbp vcm vgate kitap_bias

* ==============================================================================
* Estimated loads
* ==============================================================================

* vbn sinks: four pumps, 64 array units, squarer tail, slicer tail
XMnp0  vload vbn 0 0 sg13_lv_nmos w=16u    l=2u ng=2  as=4.64p  ad=4.64p  ps=32.58u  pd=32.58u
XMnp1  vload vbn 0 0 sg13_lv_nmos w=16u    l=2u ng=2  as=4.64p  ad=4.64p  ps=32.58u  pd=32.58u
XMnp2  vload vbn 0 0 sg13_lv_nmos w=16u    l=2u ng=2  as=4.64p  ad=4.64p  ps=32.58u  pd=32.58u
XMnp3  vload vbn 0 0 sg13_lv_nmos w=16u    l=2u ng=2  as=4.64p  ad=4.64p  ps=32.58u  pd=32.58u
XMna   vload vbn 0 0 sg13_lv_nmos w=102.4u l=2u ng=64 as=29.7p  ad=29.7p  ps=205.4u  pd=205.4u
XMnq   vload vbn 0 0 sg13_lv_nmos w=8u     l=2u ng=1  as=2.32p  ad=2.32p  ps=16.58u  pd=16.58u
XMns   vload vbn 0 0 sg13_lv_nmos w=40u    l=2u ng=4  as=11.6p  ad=11.6p  ps=80.58u  pd=80.58u
Cwvbn  vbn   0 300f
* estimated wire load

* vbp sources: four pumps
XMpp0  0 vbp vload vload sg13_lv_pmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XMpp1  0 vbp vload vload sg13_lv_pmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XMpp2  0 vbp vload vload sg13_lv_pmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XMpp3  0 vbp vload vload sg13_lv_pmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
Cwvbp  vbp   0 100f
* estimated wire load

* pump leaks on vcm, gate bias resistors on vgate
Cwvcm   vcm   0 100f
* estimated wire load
Cwvgate vgate 0 100f
* estimated wire load

* ==============================================================================
* Zero-current start
* ==============================================================================

* The operating point is solved with the core held dead, then released at t = 0.
.ic v(xbias.pcore)={vdd} v(xbias.ncore)=0 v(xbias.nsrc)=0 v(vbp)={vdd} v(vbn)=0

.tran 0.1n 1u

* ==============================================================================
* Settling
* ==============================================================================

.control
save vbn vbp vcm vgate @n.xbias.xm2.nsg13_lv_nmos[ids] vdd#branch
run
linearize
let icore = @n.xbias.xm2.nsg13_lv_nmos[ids]
let tstop = time[length(time) - 1]
let tail = time ge (tstop - 50n)
let ifinal = mean(icore * tail) / mean(tail)

* A core that never starts has a final current near zero and would look
* settled at once, so it is judged only above half of the designed 5 uA.
* A dead or unsettled core reports the whole simulated length, which fails.
let outside = abs(icore - ifinal) gt (0.05 * ifinal)
let tlast = vecmax(outside * time)
let settle = tstop
if ifinal ge 2.5e-6
  if tlast lt (tstop - 100n)
    let settle = tlast
  end
end

let settle_ns = settle * 1e9

* outputs within 2 mV, about 5 % of a mirrored current
let vbn_final = mean(vbn * tail) / mean(tail)
let vbp_final = mean(vbp * tail) / mean(tail)
let vbn_settle_ns = vecmax((abs(vbn - vbn_final) gt 2m) * time) * 1e9
let vbp_settle_ns = vecmax((abs(vbp - vbp_final) gt 2m) * time) * 1e9
let icore_ua = ifinal * 1e6
let ibias_ua = -vdd#branch[length(time) - 1] * 1e6
let vbn_end = vbn[length(time) - 1]
let vbp_end = vbp[length(time) - 1]
let vcm_end = vcm[length(time) - 1]
let vgate_end = vgate[length(time) - 1]
echo "settle_ns = $&settle_ns"
echo "icore_ua = $&icore_ua"
echo "vbn_settle_ns = $&vbn_settle_ns"
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "ibias_ua = $&ibias_ua"
echo "vbn = $&vbn_end"
echo "vbp = $&vbp_end"
echo "vcm = $&vcm_end"
echo "vgate = $&vgate_end"
.endc

.end
