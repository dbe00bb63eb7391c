* ------------------------------------------------------------------------------
* kitap_slicer.spice : AC-coupled preamp, StrongARM and SR latch
* ------------------------------------------------------------------------------

.subckt kitap_slicer vdd vss sig_p sig_n pi_clk vbn dec

* ==============================================================================
* Input coupling
* ==============================================================================

* preamp input bias
XR1   vdd      bias     vss      rppd          w=0.5u  l=150u   b=0      $ 0.675 vdd, 5 uA
XR2   bias     vss      vss      rppd          w=0.5u  l=312u   b=0
XC1   bias     vss      cap_cmim               w=15u   l=15u             $ 0.34 pF

* The high-pass corner sits near 8 MHz on purpose. Its 5 degrees of phase
* advance at 100 MHz cancel the lag of the 1 kOhm source and the preamp. The
* advance falls and the load's lag grows with the passives' RC, so the flip
* point moves by about 2 LSB between bcs and wcs.
XC2   sig_p    in_p     cap_cmim               w=18.3u l=18.3u           $ 0.5 pF
XC3   sig_n    in_n     cap_cmim               w=18.3u l=18.3u           $ 0.5 pF
XR3   bias     in_p     vss      rppd          w=0.5u  l=60u    b=0      $ 31 kOhm
XR4   bias     in_n     vss      rppd          w=0.5u  l=60u    b=0      $ 31 kOhm

* ==============================================================================
* Preamp
* ==============================================================================

XM1   tail     vbn      vss      vss  sg13_lv_nmos w=40u  l=2u    ng=20 as=11.6p  ad=11.6p  ps=80.58u pd=80.58u  $ 100 uA, 2 um fingers like the vbn reference
XM2   pre_n    in_p     tail     vss  sg13_lv_nmos w=14u  l=0.35u ng=1  as=4.06p  ad=4.06p  ps=28.58u pd=28.58u  $ 4.9 um2 for 2.5 mV pair offset
XM3   pre_p    in_n     tail     vss  sg13_lv_nmos w=14u  l=0.35u ng=1  as=4.06p  ad=4.06p  ps=28.58u pd=28.58u  $ 4.9 um2 for 2.5 mV pair offset
XR5   vdd      pre_n    vss      rppd          w=1u    l=30.8u  b=0      $ 8 kOhm, gain 4.7, narrow for less load
XR6   vdd      pre_p    vss      rppd          w=1u    l=30.8u  b=0      $ 8 kOhm, gain 4.7, narrow for less load

* ==============================================================================
* StrongARM latch
* ==============================================================================

XM4   foot     pi_clk   vss      vss  sg13_lv_nmos w=4u   l=0.13u ng=1  as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u   $ clock switch
XM5   drain_n  pre_p    foot     vss  sg13_lv_nmos w=3u   l=0.2u  ng=1  as=0.87p  ad=0.87p  ps=6.58u  pd=6.58u   $ 7 mV offset, divided by the preamp gain
XM6   drain_p  pre_n    foot     vss  sg13_lv_nmos w=3u   l=0.2u  ng=1  as=0.87p  ad=0.87p  ps=6.58u  pd=6.58u   $ 7 mV offset, divided by the preamp gain
XM7   out_n    out_p    drain_n  vss  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u   $ regeneration
XM8   out_p    out_n    drain_p  vss  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u   $ regeneration
XM9   out_n    out_p    vdd      vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u   $ regeneration
XM10  out_p    out_n    vdd      vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u   $ regeneration

* precharge while pi_clk is low
XM11  out_n    pi_clk   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM12  out_p    pi_clk   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM13  drain_n  pi_clk   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM14  drain_p  pi_clk   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u

* ==============================================================================
* Output buffers and SR latch
* ==============================================================================

* Both StrongARM outputs drive equal inverters, never the NAND latch itself.
* The latch loads its inputs according to its own state, and on the StrongARM
* outputs that load favoured the previous decision by more than 1 LSB.
XM15  out_n_b  out_n    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM16  out_n_b  out_n    vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XM17  out_p_b  out_p    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM18  out_p_b  out_p    vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XM19  set_n    out_n_b  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM20  set_n    out_n_b  vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XM21  reset_n  out_p_b  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM22  reset_n  out_p_b  vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.145p ad=0.145p ps=1.58u  pd=1.58u

* NAND latch, set when out_n falls
XM23  dec      set_n    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM24  dec      dec_b    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM25  dec      set_n    stack_p  vss  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM26  stack_p  dec_b    vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM27  dec_b    reset_n  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM28  dec_b    dec      vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM29  dec_b    reset_n  stack_n  vss  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
XM30  stack_n  dec      vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u

.ends kitap_slicer
