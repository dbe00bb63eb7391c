* ------------------------------------------------------------------------------
* kitap_core.spice : KITAP analog core, bias to retiming
* ------------------------------------------------------------------------------

.subckt kitap_core vdd vss clk200 rst_n sig_p sig_n neg_a neg_b coarse_select0
+ coarse_select1 coarse_select2 coarse_select3 coarse_select4 coarse_select5
+ coarse_select6 fine_select0 fine_select1 fine_select2 fine_select3
+ fine_select4 fine_select5 fine_select6 fine_select7 pi_clk late ph0

* bias
Xbias      vdd vss vbn vbp vcm vgate kitap_bias

* quadrature triangles
Xquad      vdd vss clk200 rst_n vbn vbp vcm tri0 tri1 tri2 tri3 ph0 ph1 ph2 ph3
+          kitap_quadgen

* interpolator and squarer
Xinterp    vdd vss tri0 tri1 tri2 tri3 neg_a neg_b vgate vbn coarse_select0
+ coarse_select1 coarse_select2 coarse_select3 coarse_select4 coarse_select5
+ coarse_select6 fine_select0 fine_select1 fine_select2 fine_select3
+ fine_select4 fine_select5 fine_select6 fine_select7 pi_clk kitap_interp

* phase detector
Xslicer    vdd vss sig_p sig_n pi_clk vbn dec kitap_slicer
Xretime    vdd vss dec pi_clk late kitap_retime

* clock and decision routing
Cw_pi_clk  pi_clk vss 20f    $ estimated wire load, 200 um
Cw_dec     dec    vss 5f     $ estimated wire load, 50 um

.ends kitap_core
