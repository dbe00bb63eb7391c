* ------------------------------------------------------------------------------
* kitap_chargepump.spice : switched pump integrating one phase
* ------------------------------------------------------------------------------

.subckt kitap_chargepump vdd vss ph vbn vbp vcm tri

* switch drive
XM1   phb     ph      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM2   phb     ph      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

* source, eight 4u/2u fingers, 40 uA
XM3   nsrc    vbp     vdd     vdd  sg13_lv_pmos w=32u   l=2u    ng=8 as=9.28p   ad=9.28p   ps=68.64u  pd=68.64u
XM4   tri     phb     nsrc    vdd  sg13_lv_pmos w=8u    l=0.13u ng=1 as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u

* Sink fingers are 2.3 um, not 2 um. While its switch is off the source
* drifts into triode and stores charge on nsrc that it hands to tri at the
* next turn-on, and the wider sink returns it so the mean stays at vcm.
XM5   tri     phb     nsnk    vss  sg13_lv_nmos w=3u    l=0.13u ng=1 as=0.87p   ad=0.87p   ps=6.58u   pd=6.58u
XM6   nsnk    vbn     vss     vss  sg13_lv_nmos w=18.6u l=2u    ng=8 as=5.394p  ad=5.394p  ps=41.84u  pd=41.84u

* integrating capacitor, 0.84 pF
XC1   tri     vss     cap_cmim w=23.7u l=23.7u

* leak, 110 kOhm, 130 ns with the load
XR1   tri     vcm     vss  rppd w=1u l=420u b=0

.ends kitap_chargepump
