* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 85
.param vdd=1.32
.param vddd=1.32
.include cells.spice
Vdd   vdd   0 {vdd}
Vload vload 0 {vdd}
Xbias vdd 0 vbn vbp vcm vgate kitap_bias
XMnp0  vload vbn 0 0 sg13_lv_nmos w=16u    l=2u ng=2  as=4.64p  ad=4.64p  ps=32.58u  pd=32.58u
XMnp1  vload vbn 0 0 sg13_lv_nmos w=16u    l=2u ng=2  as=4.64p  ad=4.64p  ps=32.58u  pd=32.58u
XMnp2  vload vbn 0 0 sg13_lv_nmos w=16u    l=2u ng=2  as=4.64p  ad=4.64p  ps=32.58u  pd=32.58u
XMnp3  vload vbn 0 0 sg13_lv_nmos w=16u    l=2u ng=2  as=4.64p  ad=4.64p  ps=32.58u  pd=32.58u
XMna   vload vbn 0 0 sg13_lv_nmos w=102.4u l=2u ng=64 as=29.7p  ad=29.7p  ps=205.4u  pd=205.4u
XMnq   vload vbn 0 0 sg13_lv_nmos w=8u     l=2u ng=1  as=2.32p  ad=2.32p  ps=16.58u  pd=16.58u
XMns   vload vbn 0 0 sg13_lv_nmos w=40u    l=2u ng=4  as=11.6p  ad=11.6p  ps=80.58u  pd=80.58u
Cwvbn  vbn   0 300f
XMpp0  0 vbp vload vload sg13_lv_pmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XMpp1  0 vbp vload vload sg13_lv_pmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XMpp2  0 vbp vload vload sg13_lv_pmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
XMpp3  0 vbp vload vload sg13_lv_pmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
Cwvbp  vbp   0 100f
Cwvcm   vcm   0 100f
Cwvgate vgate 0 100f
.ic v(xbias.pcore)={vdd} v(xbias.ncore)=0 v(xbias.nsrc)=0 v(vbp)={vdd} v(vbn)=0
.tran 0.1n 1u
.control
save vbn vbp vcm vgate @n.xbias.xm2.nsg13_lv_nmos[ids] vdd#branch
run
linearize
let icore = @n.xbias.xm2.nsg13_lv_nmos[ids]
let tstop = time[length(time) - 1]
let tail = time ge (tstop - 50n)
let ifinal = mean(icore * tail) / mean(tail)
let outside = abs(icore - ifinal) gt (0.05 * ifinal)
let tlast = vecmax(outside * time)
let settle = tstop
if ifinal ge 2.5e-6
if tlast lt (tstop - 100n)
let settle = tlast
end
end
let settle_ns = settle * 1e9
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
.param vdd=1.32
.param vddd=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
