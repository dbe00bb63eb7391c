* ------------------------------------------------------------------------------
* kitap_core.spice : KITAP analog core, bias to retiming
* ------------------------------------------------------------------------------

.subckt kitap_core vdd vss clk200 rst_n sig_p sig_n neg_a neg_b therm0 therm1
+ therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29
+ therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38
+ therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56
+ therm57 therm58 therm59 therm60 therm61 therm62 therm63 pi_clk late ph0

* bias
Xbias      vdd vss vbn vbp vcm vgate kitap_bias

* quadrature triangles
Xquad      vdd vss clk200 rst_n vbn vbp vcm tri0 tri1 tri2 tri3 ph0 ph1 ph2 ph3
+          kitap_quadgen

* interpolator and squarer
Xinterp    vdd vss tri0 tri1 tri2 tri3 neg_a neg_b vgate vbn therm0 therm1
+ therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29
+ therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38
+ therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56
+ therm57 therm58 therm59 therm60 therm61 therm62 therm63 pi_clk kitap_interp

* phase detector
Xslicer    vdd vss sig_p sig_n pi_clk vbn dec kitap_slicer
Xretime    vdd vss dec pi_clk late kitap_retime

* clock and decision routing
Cw_pi_clk  pi_clk vss 20f    $ estimated wire load, 200 um
Cw_dec     dec    vss 5f     $ estimated wire load, 50 um

.ends kitap_core
