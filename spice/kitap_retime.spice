* ------------------------------------------------------------------------------
* kitap_retime.spice : master-slave latch, late follows falling pi_clk
* ------------------------------------------------------------------------------

.subckt kitap_retime vdd vss dec pi_clk late

* ==============================================================================
* Local clock phases
* ==============================================================================

XM1   clk_b     pi_clk    vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ one small gate on pi_clk
XM2   clk_b     pi_clk    vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u  $ one small gate on pi_clk
XM3   clk       clk_b     vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM4   clk       clk_b     vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* ==============================================================================
* Master, transparent while pi_clk is high
* ==============================================================================

XM5   master    clk       dec       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM6   master    clk_b     dec       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XM7   master_b  master    vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM8   master_b  master    vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* hold
XM9   master_f  master_b  vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM10  master_f  master_b  vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XM11  master    clk_b     master_f  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM12  master    clk       master_f  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* ==============================================================================
* Slave, transparent while pi_clk is low
* ==============================================================================

XM13  slave     clk_b     master_b  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM14  slave     clk       master_b  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XM15  late      slave     vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM16  late      slave     vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* hold
XM17  slave_f   late      vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM18  slave_f   late      vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XM19  slave     clk       slave_f   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM20  slave     clk_b     slave_f   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

.ends kitap_retime
