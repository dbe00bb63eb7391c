* ------------------------------------------------------------------------------
* kitap_bias.spice : beta-multiplier bias with start-up
* ------------------------------------------------------------------------------

.subckt kitap_bias vdd vss vbn vbp vcm vgate

* ==============================================================================
* Beta-multiplier core
* ==============================================================================

* NMOS pair, ratio 8
XM1  ncore  ncore  vss    vss  sg13_lv_nmos w=4u   l=1u  ng=1 as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u
XM2  pcore  ncore  nsrc   vss  sg13_lv_nmos w=32u  l=1u  ng=4 as=9.28p  ad=9.28p  ps=64.58u pd=64.58u

* rsil tempco offsets the PTAT drop, 5 uA
XR1  nsrc   vss    vss    rsil w=0.5u l=1520u b=0

* PMOS mirror
XM3  pcore  pcore  vdd    vdd  sg13_lv_pmos w=4u   l=2u  ng=1 as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u
XM4  ncore  pcore  vdd    vdd  sg13_lv_pmos w=4u   l=2u  ng=1 as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u

* ==============================================================================
* Start-up
* ==============================================================================

* M9 pulls pcore down and ncore up while the core is dead. M8 copies the core
* current and holds nstart low once the core runs, so M9 is then off.
XM7  nstart vss    vdd    vdd  sg13_lv_pmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM8  nstart ncore  vss    vss  sg13_lv_nmos w=4u   l=1u  ng=1 as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u
XM9  pcore  nstart ncore  vss  sg13_lv_nmos w=1u   l=1u  ng=1 as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u

* ==============================================================================
* Outputs
* ==============================================================================

* Each output is four unit diodes at 5 uA, so a 20 uA branch charges the
* mirror gates of every block within the start-up time.

* vbn, unit NMOS diode 2u/2u
XM15 vbn    pcore  vdd    vdd  sg13_lv_pmos w=16u  l=2u  ng=2 as=4.64p  ad=4.64p  ps=32.58u pd=32.58u
XM16 vbn    vbn    vss    vss  sg13_lv_nmos w=2u   l=2u  ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
XM17 vbn    vbn    vss    vss  sg13_lv_nmos w=2u   l=2u  ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
XM18 vbn    vbn    vss    vss  sg13_lv_nmos w=2u   l=2u  ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
XM19 vbn    vbn    vss    vss  sg13_lv_nmos w=2u   l=2u  ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u

* vbp, unit PMOS diode 4u/2u
XM10 vbp    vbp    vdd    vdd  sg13_lv_pmos w=4u   l=2u  ng=1 as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u
XM11 vbp    vbp    vdd    vdd  sg13_lv_pmos w=4u   l=2u  ng=1 as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u
XM12 vbp    vbp    vdd    vdd  sg13_lv_pmos w=4u   l=2u  ng=1 as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u
XM13 vbp    vbp    vdd    vdd  sg13_lv_pmos w=4u   l=2u  ng=1 as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u

* The pumps' switching kicks both lines through their sources' gate
* overlap, and the ripple moves the pump currents' balance. With the array's
* tail gates on vbn as well, the triangles' means then depend on the load.
* 2.4 pF on each line keeps the ripple to a few mV whatever hangs on them.
XC3  vbn    vss    cap_cmim w=40u l=40u
XC4  vbp    vdd    cap_cmim w=40u l=40u

* vbp sink, unit copies of the vbn diode. Copies must be 2 um wide, because
* one 8 um device ran 27 % high on the narrow-width threshold shift.
XM14 vbp    vbn    vss    vss  sg13_lv_nmos w=2u   l=2u  ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
XM20 vbp    vbn    vss    vss  sg13_lv_nmos w=2u   l=2u  ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
XM21 vbp    vbn    vss    vss  sg13_lv_nmos w=2u   l=2u  ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
XM22 vbp    vbn    vss    vss  sg13_lv_nmos w=2u   l=2u  ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u

* ==============================================================================
* vcm and vgate dividers
* ==============================================================================

* vcm at vdd/2, four equal units, 11 uA
XR2  vdd    nvcm1  vss    rppd w=2u l=200u b=0
XR3  nvcm1  vcm    vss    rppd w=2u l=200u b=0
XR4  vcm    nvcm2  vss    rppd w=2u l=200u b=0
XR5  nvcm2  vss    vss    rppd w=2u l=200u b=0
XC1  vcm    vss    cap_cmim w=30u l=30u

* vgate at 5/7 of vdd, 6 uA
XR6  vdd    ngate1 vss    rppd w=2u l=200u b=0
XR7  ngate1 vgate  vss    rppd w=2u l=200u b=0
XR8  vgate  ngate2 vss    rppd w=2u l=200u b=0
XR9  ngate2 ngate3 vss    rppd w=2u l=200u b=0
XR10 ngate3 ngate4 vss    rppd w=2u l=200u b=0
XR11 ngate4 ngate5 vss    rppd w=2u l=200u b=0
XR12 ngate5 vss    vss    rppd w=2u l=200u b=0
XC2  vgate  vss    cap_cmim w=30u l=30u

.ends kitap_bias
