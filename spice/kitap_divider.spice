* ------------------------------------------------------------------------------
* kitap_divider.spice : master-slave divide-by-two, four phases
* ------------------------------------------------------------------------------

.subckt kitap_divider vdd vss clk200 rst_n ph0 ph1 ph2 ph3

* ==============================================================================
* Clock and reset drivers
* ==============================================================================

* clk, two inverters
XM1   clka    clk200  vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM2   clka    clk200  vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM3   clk     clka    vdd     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
XM4   clk     clka    vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u

* clkb, pass gate matches the first inverter
XM5   clkd    vdd     clk200  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM6   clkd    vss     clk200  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM7   clkb    clkd    vdd     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
XM8   clkb    clkd    vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u

* cross-coupled pair aligns clk and clkb
XM9   clkb    clk     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM10  clkb    clk     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
XM11  clk     clkb    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM12  clk     clkb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u

* reset buffer
XM13  rst     rst_n   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM14  rst     rst_n   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
XM15  rstn    rst     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM16  rstn    rst     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u

* ==============================================================================
* Slave latch, transparent while clk is high
* ==============================================================================

* data, forced low by reset. The NAND pull-down is twice the NOR's, so
* sx and sxb fall at the same speed and ph0 and ph2 rise together.
XM17  sd1     mxb     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM18  sd      rst     sd1     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM19  sd      mxb     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM20  sd      rst     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM21  sdb     mx      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM22  sdb     rstn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM23  sdb     mx      sdb1    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM24  sdb1    rstn    vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u

* pass gates
XM25  sx      clk     sd      vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM26  sx      clkb    sd      vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM27  sxb     clk     sdb     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM28  sxb     clkb    sdb     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

* clocked keepers
XM29  skp     sxb     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u   pd=1.78u
XM30  sx      clk     skp     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u   pd=1.78u
XM31  sx      clkb    skn     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u
XM32  skn     sxb     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u
XM33  skbp    sx      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u   pd=1.78u
XM34  sxb     clk     skbp    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u   pd=1.78u
XM35  sxb     clkb    skbn    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u
XM36  skbn    sx      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u

* asynchronous reset and its balancing dummies
XM37  sx      rst     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
XM38  sxb     rstn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM39  sxb     vss     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
XM40  sx      vdd     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

* ==============================================================================
* Master latch, transparent while clk is low
* ==============================================================================

* data, forced low by reset
XM41  md1     sx      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM42  md      rst     md1     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM43  md      sx      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM44  md      rst     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM45  mdb     sxb     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM46  mdb     rstn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM47  mdb     sxb     mdb1    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM48  mdb1    rstn    vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u

* pass gates
XM49  mx      clkb    md      vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM50  mx      clk     md      vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM51  mxb     clkb    mdb     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM52  mxb     clk     mdb     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

* clocked keepers
XM53  mkp     mxb     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u   pd=1.78u
XM54  mx      clkb    mkp     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u   pd=1.78u
XM55  mx      clk     mkn     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u
XM56  mkn     mxb     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u
XM57  mkbp    mx      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u   pd=1.78u
XM58  mxb     clkb    mkbp    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u   pd=1.78u
XM59  mxb     clk     mkbn    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u
XM60  mkbn    mx      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u

* asynchronous reset and its balancing dummies
XM61  mx      rst     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
XM62  mxb     rstn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM63  mxb     vss     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
XM64  mx      vdd     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

* ==============================================================================
* Phase outputs
* ==============================================================================

* slave gives ph0 and ph2
XM65  ph0     sxb     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM66  ph0     sxb     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM67  ph2     sx      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM68  ph2     sx      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

* master gives ph1 and ph3
XM69  ph1     mx      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM70  ph1     mx      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
XM71  ph3     mxb     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
XM72  ph3     mxb     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

.ends kitap_divider
