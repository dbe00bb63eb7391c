* ------------------------------------------------------------------------------
* kitap_squarer.spice : zero-crossing squarer for the interpolator
* ------------------------------------------------------------------------------

.subckt kitap_squarer vdd vss out_p out_n vbn pi_clk

* The input slope is only about 60 mV/ns, and a slow stage would let the
* triangle corners before each crossing move its delay. A resistively
* loaded gain stage of about 4 and 0.1 ns therefore leads the mirror stage.

* preamp tail, 2u fingers as the vbn reference, 40 uA
XM1   taila  vbn    vss    vss   sg13_lv_nmos w=16u   l=2u    ng=8 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u

* preamp pair, short for speed
XM2   an     out_p  taila  vss   sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM3   ap     out_n  taila  vss   sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u

* preamp loads, 12 kOhm
XR1   vdd    ap     vss    rppd w=1u l=45u b=0
XR2   vdd    an     vss    rppd w=1u l=45u b=0

* mirror stage tail, 30 uA
XM4   tailb  vbn    vss    vss   sg13_lv_nmos w=12u   l=2u    ng=6 as=3.48p   ad=3.48p   ps=24.58u  pd=24.58u

* mirror stage, short for speed
XM5   d1     an     tailb  vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM6   d2     ap     tailb  vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM7   d1     d1     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM8   d2     d1     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

* The mirror output cannot fall below its tail, which is above the inverter
* threshold at fast_hot. A PMOS gain stage matched to the mirror restores
* a rail-to-rail swing with its threshold at the balance point.
XM9   st2    d2     vdd    vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
XM10  st2    vbn    vss    vss   sg13_lv_nmos w=1.5u  l=2u    ng=1 as=0.435p  ad=0.435p  ps=3.58u   pd=3.58u

* output inverters, 30 fF and wire
XM11  st3    st2    vss    vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u
XM12  st3    st2    vdd    vdd   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u   pd=1.78u
XM13  pi_clk st3    vss    vss   sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.435p  ad=0.435p  ps=3.58u   pd=3.58u
XM14  pi_clk st3    vdd    vdd   sg13_lv_pmos w=3u    l=0.13u ng=1 as=0.87p   ad=0.87p   ps=6.58u   pd=6.58u

.ends kitap_squarer
