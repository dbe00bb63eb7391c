* ------------------------------------------------------------------------------
* kitap_quadgen.spice : divider and four triangle pumps
* ------------------------------------------------------------------------------

.subckt kitap_quadgen vdd vss clk200 rst_n vbn vbp vcm tri0 tri1 tri2 tri3 ph0 ph1 ph2 ph3

Xdiv   vdd vss clk200 rst_n ph0 ph1 ph2 ph3 kitap_divider

Xpump0 vdd vss ph0 vbn vbp vcm tri0 kitap_chargepump
Xpump1 vdd vss ph1 vbn vbp vcm tri1 kitap_chargepump
Xpump2 vdd vss ph2 vbn vbp vcm tri2 kitap_chargepump
Xpump3 vdd vss ph3 vbn vbp vcm tri3 kitap_chargepump

* estimated wire load, phase lines
Cwph0  ph0  vss 10f
Cwph1  ph1  vss 10f
Cwph2  ph2  vss 10f
Cwph3  ph3  vss 10f

* estimated wire load, triangle lines to the interpolator
Cwtri0 tri0 vss 20f
Cwtri1 tri1 vss 20f
Cwtri2 tri2 vss 20f
Cwtri3 tri3 vss 20f

.ends kitap_quadgen
