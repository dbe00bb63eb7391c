* ------------------------------------------------------------------------------
* kitap_squarer.spice : zero-crossing squarer for the interpolator
* ------------------------------------------------------------------------------

.subckt kitap_squarer vdd vss out_p out_n vbn pi_clk

* The sum crosses zero at only 24 to 68 mV/ns, and its slope bends within
* 0.3 ns of the crossing at codes near a quadrant edge. Every picosecond of
* linear lag ahead of the decision therefore turns into code-dependent delay,
* and the third stage carries a phase advance that cancels the lag of the first two.

* ==============================================================================
* Tail bias
* ==============================================================================

* The tails switch with pi_clk and kick their gates. Fed straight from vbn,
* the kick reached the pumps' sinks at the crossing's phase and moved the
* triangles' means with the code, so the tails sit behind an RC of 100 ns.
XR8   vbn    vbias  vss    rppd w=0.5u l=190u b=0
XC2   vbias  vss    cap_cmim w=26u l=26u

* ==============================================================================
* Input stage
* ==============================================================================

XM1   tail1  vbias  vss    vss   sg13_lv_nmos w=8u    l=2u    ng=4 as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u   $ 21 uA, 2 um fingers as the vbn reference
XM2   s1_n   out_p  tail1  vss   sg13_lv_nmos w=16u   l=0.5u  ng=8 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u   $ 8 um2 for 2 mV of offset, 68 fF on the lines
XM3   s1_p   out_n  tail1  vss   sg13_lv_nmos w=16u   l=0.5u  ng=8 as=4.64p   ad=4.64p   ps=32.58u  pd=32.58u   $ 8 um2 for 2 mV of offset, 68 fF on the lines
XR1   vdd    s1_n   vss    rppd w=0.5u l=55.6u b=0                                                              $ 28 kOhm, 0.3 V drop and gain 4.7 at every corner
XR2   vdd    s1_p   vss    rppd w=0.5u l=55.6u b=0                                                              $ 28 kOhm, 0.3 V drop and gain 4.7 at every corner

* ==============================================================================
* Second stage
* ==============================================================================

XM4   tail2  vbias  vss    vss   sg13_lv_nmos w=4u    l=2u    ng=2 as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u    $ 10.6 uA
XM5   s2_n   s1_p   tail2  vss   sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u    $ 0.5 um2, offset divided by the input gain
XM6   s2_p   s1_n   tail2  vss   sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u    $ 0.5 um2, offset divided by the input gain
XR3   vdd    s2_n   vss    rhigh w=0.5u l=14.5u b=0                                                             $ 47 kOhm, small load for speed
XR4   vdd    s2_p   vss    rhigh w=0.5u l=14.5u b=0                                                             $ 47 kOhm, small load for speed

* ==============================================================================
* Third stage with phase advance
* ==============================================================================

* Split tails with R5 and C1 between the sources put a zero near 0.7 ns. The
* stage's gain is about 1 at DC and near 3 around the crossing, which takes
* back the lag of the first two stages. Without C1 the delay varies by 52 ps
* over the codes at typical, with it by 18 ps.
XM7   tail3a vbias  vss    vss   sg13_lv_nmos w=2u    l=2u    ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u    $ 5.3 uA a side
XM8   tail3b vbias  vss    vss   sg13_lv_nmos w=2u    l=2u    ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u    $ 5.3 uA a side
XM9   s3_n   s2_p   tail3a vss   sg13_lv_nmos w=1u    l=0.25u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u    $ small, behind a gain of 12
XM10  s3_p   s2_n   tail3b vss   sg13_lv_nmos w=1u    l=0.25u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u    $ small, behind a gain of 12
XR5   tail3a tail3b vss    rhigh w=0.5u l=18.5u b=0                                                             $ 60 kOhm degeneration
XC1   tail3a tail3b cap_cmim w=2.83u l=2.83u                                                                    $ 12 fF, zero at 0.7 ns
XR6   vdd    s3_n   vss    rhigh w=0.5u l=14.5u b=0                                                             $ 47 kOhm
XR7   vdd    s3_p   vss    rhigh w=0.5u l=14.5u b=0                                                             $ 47 kOhm

* ==============================================================================
* Differential-to-CMOS stage
* ==============================================================================

* Each diode is mirrored to the output, one side through an NMOS mirror, so y
* swings rail to rail at every corner and its balance needs no threshold.
XM11  tail4  vbias  vss    vss   sg13_lv_nmos w=2u    l=2u    ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u    $ 5.3 uA
XM12  xa     s3_n   tail4  vss   sg13_lv_nmos w=2u    l=0.25u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u    $ 0.5 um2, behind a gain of 12
XM13  xb     s3_p   tail4  vss   sg13_lv_nmos w=2u    l=0.25u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u    $ 0.5 um2, behind a gain of 12
XM14  xa     xa     vdd    vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u    $ minimum, fast mirror
XM15  xb     xb     vdd    vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u    $ minimum, fast mirror
XM16  z      xb     vdd    vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u    $ minimum, fast mirror
XM17  y      xa     vdd    vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u    $ minimum, small load on y
XM18  z      z      vss    vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u    $ minimum, fast mirror
XM19  y      z      vss    vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u    $ minimum, small load on y

* ==============================================================================
* Output inverters
* ==============================================================================

XM20  i1     y      vss    vss   sg13_lv_nmos w=0.2u  l=0.13u ng=1 as=0.058p  ad=0.058p  ps=0.98u   pd=0.98u    $ small load on y
XM21  i1     y      vdd    vdd   sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u   pd=1.38u    $ small load on y
XM22  i2     i1     vss    vss   sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.232p  ad=0.232p  ps=2.18u   pd=2.18u    $ fan-out 4
XM23  i2     i1     vdd    vdd   sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.464p  ad=0.464p  ps=3.78u   pd=3.78u    $ fan-out 4
XM24  pi_clk i2     vss    vss   sg13_lv_nmos w=3u    l=0.13u ng=1 as=0.87p   ad=0.87p   ps=6.58u   pd=6.58u    $ 30 fF and wire
XM25  pi_clk i2     vdd    vdd   sg13_lv_pmos w=6u    l=0.13u ng=1 as=1.74p   ad=1.74p   ps=12.58u  pd=12.58u   $ 30 fF and wire

.ends kitap_squarer
