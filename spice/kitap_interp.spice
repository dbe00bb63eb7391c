* ------------------------------------------------------------------------------
* kitap_interp.spice : phase interpolator, pi_input to squarer
* ------------------------------------------------------------------------------

.subckt kitap_interp vdd vss tri0 tri1 tri2 tri3 neg_a neg_b vgate vbn therm0
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29
+ therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38
+ therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56
+ therm57 therm58 therm59 therm60 therm61 therm62 therm63 pi_clk

* signs, coupling and gate bias
Xinput  vdd vss tri0 tri1 tri2 tri3 neg_a neg_b vgate ga_p ga_n gb_p gb_n
+       kitap_pi_input

* unit array
Xarray  vdd vss ga_p ga_n gb_p gb_n therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33
+ therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42
+ therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51
+ therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 vbn out_p out_n kitap_pi_array

* squarer
Xsquare vdd vss out_p out_n vbn pi_clk kitap_squarer

.ends kitap_interp
