* ------------------------------------------------------------------------------
* kitap_pi_input.spice : channel sign swaps, coupling and gate bias
* ------------------------------------------------------------------------------

.subckt kitap_pi_input vdd vss tri0 tri1 tri2 tri3 neg_a neg_b vgate ga_p ga_n gb_p gb_n

* ==============================================================================
* Sign buffers
* ==============================================================================

* neg_a, second stage drives four swap gates
XM1   nega_b neg_a  vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM2   nega_b neg_a  vdd    vdd   sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM3   nega   nega_b vss    vss   sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM4   nega   nega_b vdd    vdd   sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u

* neg_b, same as neg_a
XM5   negb_b neg_b  vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM6   negb_b neg_b  vdd    vdd   sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM7   negb   negb_b vss    vss   sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM8   negb   negb_b vdd    vdd   sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u

* ==============================================================================
* Sign swaps
* ==============================================================================

* The gates pass a triangle near vdd/2, where both devices are weak at
* 1.08 V. L = 0.3 um has the lowest threshold, and each PMOS body sits on
* its triangle. The on resistance is then 0.5 to 1 kOhm and nearly odd
* about vdd/2, so the delay of each differential channel holds still.

* in-phase, straight
XM10  tri0   nega_b xa_p   vss   sg13_lv_nmos w=8u    l=0.3u  ng=1 as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u
XM11  tri0   nega   xa_p   tri0  sg13_lv_pmos w=16u   l=0.3u  ng=1 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u
XM12  tri2   nega_b xa_n   vss   sg13_lv_nmos w=8u    l=0.3u  ng=1 as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u
XM13  tri2   nega   xa_n   tri2  sg13_lv_pmos w=16u   l=0.3u  ng=1 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u

* in-phase, crossed
XM14  tri0   nega   xa_n   vss   sg13_lv_nmos w=8u    l=0.3u  ng=1 as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u
XM15  tri0   nega_b xa_n   tri0  sg13_lv_pmos w=16u   l=0.3u  ng=1 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u
XM16  tri2   nega   xa_p   vss   sg13_lv_nmos w=8u    l=0.3u  ng=1 as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u
XM17  tri2   nega_b xa_p   tri2  sg13_lv_pmos w=16u   l=0.3u  ng=1 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u

* quadrature, straight
XM20  tri1   negb_b xb_p   vss   sg13_lv_nmos w=8u    l=0.3u  ng=1 as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u
XM21  tri1   negb   xb_p   tri1  sg13_lv_pmos w=16u   l=0.3u  ng=1 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u
XM22  tri3   negb_b xb_n   vss   sg13_lv_nmos w=8u    l=0.3u  ng=1 as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u
XM23  tri3   negb   xb_n   tri3  sg13_lv_pmos w=16u   l=0.3u  ng=1 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u

* quadrature, crossed
XM24  tri1   negb   xb_n   vss   sg13_lv_nmos w=8u    l=0.3u  ng=1 as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u
XM25  tri1   negb_b xb_n   tri1  sg13_lv_pmos w=16u   l=0.3u  ng=1 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u
XM26  tri3   negb   xb_p   vss   sg13_lv_nmos w=8u    l=0.3u  ng=1 as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u
XM27  tri3   negb_b xb_p   tri3  sg13_lv_pmos w=16u   l=0.3u  ng=1 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u

* ==============================================================================
* Coupling and gate bias
* ==============================================================================

* coupling, 1 pF against about 0.14 pF of gate line
XC1    ga_p   xa_p   cap_cmim w=25.8u l=25.8u
XC2    ga_n   xa_n   cap_cmim w=25.8u l=25.8u
XC3    gb_p   xb_p   cap_cmim w=25.8u l=25.8u
XC4    gb_n   xb_n   cap_cmim w=25.8u l=25.8u

* gate bias, 200 kOhm for 230 ns with the coupling
XR1    ga_p   vgate  vss    rppd w=0.5u l=385u b=0
XR2    ga_n   vgate  vss    rppd w=0.5u l=385u b=0
XR3    gb_p   vgate  vss    rppd w=0.5u l=385u b=0
XR4    gb_n   vgate  vss    rppd w=0.5u l=385u b=0

.ends kitap_pi_input
