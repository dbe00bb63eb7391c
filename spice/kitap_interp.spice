* ------------------------------------------------------------------------------
* kitap_interp.spice : phase interpolator, pi_input to squarer
* ------------------------------------------------------------------------------

.subckt kitap_interp vdd vss tri0 tri1 tri2 tri3 neg_a neg_b vgate vbn
+ coarse_select0 coarse_select1 coarse_select2 coarse_select3 coarse_select4
+ coarse_select5 coarse_select6 fine_select0 fine_select1 fine_select2
+ fine_select3 fine_select4 fine_select5 fine_select6 fine_select7 pi_clk

* coupling and gate bias
Xinput  vss tri0 tri1 tri2 tri3 vgate ga_p ga_n gb_p gb_n kitap_pi_input

* segmented array and drain commutators
Xarray  vdd vss ga_p ga_n gb_p gb_n coarse_select0 coarse_select1
+       coarse_select2 coarse_select3 coarse_select4 coarse_select5
+       coarse_select6 fine_select0 fine_select1 fine_select2 fine_select3
+       fine_select4 fine_select5 fine_select6 fine_select7 neg_a neg_b vbn
+       out_p out_n kitap_pi_array

* squarer
Xsquare vdd vss out_p out_n vbn pi_clk kitap_squarer

.ends kitap_interp
