* ------------------------------------------------------------------------------
* kitap_loop.inc : whole-loop test fixture around kitap_core
* ------------------------------------------------------------------------------

* Parameters set by the including deck: start_code, delay, amplitude,
* release, reset_at and pss. The pre-run holds bias, quadgen and pi_input,
* and the main run starts from the state that it reached at 1.5 us, with
* every charge-holding node carried over and the divider running on.

.param ic_tri0=0 ic_tri1=0 ic_tri2=0 ic_tri3=0 ic_vcm=0 ic_vgate=0
.param ic_ga_p=0 ic_ga_n=0 ic_gb_p=0 ic_gb_n=0 ic_vbn=0 ic_vbp=0
.param ic_sx=0 ic_sxb=0 ic_mx=0 ic_mxb=0
.param ic_pump0_nsrc=0 ic_pump1_nsrc=0 ic_pump2_nsrc=0 ic_pump3_nsrc=0
.param ic_pump0_nsnk=0 ic_pump1_nsnk=0 ic_pump2_nsnk=0 ic_pump3_nsnk=0

.include $ROOT/spice/kitap_quadgen.spice
.include $ROOT/spice/kitap_interp.spice
.include $ROOT/spice/kitap_core.spice

* Whole-loop runs integrate trapezoidally, damped by xmu = 0.45. Plain
* trapezoidal integration stopped one tracking run with a time step too
* small (design note 4.9), and gear costs about a third more a cycle. The
* relative tolerance stays at 1e-3: at 2e-3 the tracking error at
* slow_cold moved by 0.75 LSB (design note 4.13).
.option method=trap xmu=0.45 reltol=1e-3

* ==============================================================================
* Supplies and reference clock
* ==============================================================================

Vdd        vdd      0  {vdd}
Vddd       vddd     0  {vddd}

* clk200 rises 0.1 ns after every multiple of 5 ns, so the divider is quiet
* at the restart
Vclk       clk_src  0  pulse(0 {vdd} 75p 50p 50p 2.45n 5n)
Rclk       clk_src  clk200  50

* ==============================================================================
* Steady-state pre-run: bias, triangles and gate lines alone
* ==============================================================================

.if (pss == 1)

* divider reset released while clk200 is high, at 1 ns unless a deck sets
* reset_at a whole number of clk200 cycles later
Vrst       rst_src  0  pwl(0 0 {reset_at} 0 {reset_at+50p} {vdd})
Rrst       rst_src  rst_n  1k

Xcore      vdd 0 clk200 rst_n kitap_pss

.subckt kitap_pss vdd vss clk200 rst_n
Xbias      vdd vss vbn vbp vcm vgate kitap_bias
Xquad      vdd vss clk200 rst_n vbn vbp vcm tri0 tri1 tri2 tri3 ph0 ph1 ph2 ph3
+          kitap_quadgen
Xinterp    vss tri0 tri1 tri2 tri3 vgate kitap_pss_input
.ends kitap_pss

.subckt kitap_pss_input vss tri0 tri1 tri2 tri3 vgate
Xinput     vss tri0 tri1 tri2 tri3 vgate ga_p ga_n gb_p gb_n kitap_pi_input
* gate-line load of the array at 100 MHz, as in the interpolator fixture
Cga_p      ga_p     vss  0.18p
Cga_n      ga_n     vss  0.18p
Cgb_p      gb_p     vss  0.18p
Cgb_n      gb_n     vss  0.18p
.ends kitap_pss_input

* Start each triangle and gate line where the running loop has it at the
* reset's release (typical slopes, the divider held for reset_at - 1 ns
* longer), because their means settle with a time constant near 0.2 us.
.param held={reset_at/1n - 1}
.param rise0={115m + 42.6m*held} rise1={-12m - 42.6m*held}
.ic v(xcore.tri0)={vdd/2+rise0} v(xcore.tri1)={vdd/2+rise1}
.ic v(xcore.tri2)={vdd/2-rise0} v(xcore.tri3)={vdd/2-rise1}
.ic v(xcore.xinterp.ga_p)={vdd*5/7+0.834*rise0} v(xcore.xinterp.ga_n)={vdd*5/7-0.834*rise0}
.ic v(xcore.xinterp.gb_p)={vdd*5/7+0.834*rise1} v(xcore.xinterp.gb_n)={vdd*5/7-0.834*rise1}

.else

* ==============================================================================
* Whole loop
* ==============================================================================

* the divider runs on from the pre-run's state
Vrst       rst_n    0  {vdd}

* tone, 1 kOhm a side, starting at a rising zero crossing so that the
* slicer's coupling starts with no charge error
Vsig_p     sig_src_p  0  sin({vdd/2} {amplitude/2} 100meg {delay} 0 0)
Vsig_n     sig_src_n  0  sin({vdd/2} {-amplitude/2} 100meg {delay} 0 0)
Rsig_p     sig_src_p  sig_p  1k
Rsig_n     sig_src_n  sig_n  1k

Xcore      vdd 0 clk200 rst_n sig_p sig_n neg_a neg_b coarse_select0
+ coarse_select1 coarse_select2 coarse_select3 coarse_select4 coarse_select5
+ coarse_select6 fine_select0 fine_select1 fine_select2 fine_select3
+ fine_select4 fine_select5 fine_select6 fine_select7 pi_clk late ph0
+ kitap_core

* logic inputs
Vlogic_rst logic_rst 0  pwl(0 0 {reset_at} 0 {reset_at+50p} {vdd})
Vload      load     0  pwl(0 {vdd} {release} {vdd} {release+50p} 0)
Vload_code0 load_code0 0 {vdd*(floor(start_code/1)-2*floor(start_code/2))}
Vload_code1 load_code1 0 {vdd*(floor(start_code/2)-2*floor(start_code/4))}
Vload_code2 load_code2 0 {vdd*(floor(start_code/4)-2*floor(start_code/8))}
Vload_code3 load_code3 0 {vdd*(floor(start_code/8)-2*floor(start_code/16))}
Vload_code4 load_code4 0 {vdd*(floor(start_code/16)-2*floor(start_code/32))}
Vload_code5 load_code5 0 {vdd*(floor(start_code/32)-2*floor(start_code/64))}
Vload_code6 load_code6 0 {vdd*(floor(start_code/64)-2*floor(start_code/128))}
Vload_code7 load_code7 0 {vdd*(floor(start_code/128)-2*floor(start_code/256))}

abridge_in [pi_clk logic_rst load late] [d_pi_clk d_rst_n d_load d_late] logic_in
abridge_code [load_code7 load_code6 load_code5 load_code4 load_code3
+ load_code2 load_code1 load_code0] [d_load_code7 d_load_code6 d_load_code5
+ d_load_code4 d_load_code3 d_load_code2 d_load_code1 d_load_code0] logic_in
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)

* integrator; its registered outputs are due 2 ns after pi_clk
.model kitap_ctrl d_cosim (simulation="$ROOT/build/cosim/kitap_ctrl_cosim.so" delay=2n)
actrl [d_load_code7 d_load_code6 d_load_code5 d_load_code4 d_load_code3
+ d_load_code2 d_load_code1 d_load_code0 d_late d_load d_rst_n d_pi_clk]
+ [d_locked d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_neg_b d_neg_a d_fine_select7 d_fine_select6 d_fine_select5 d_fine_select4
+ d_fine_select3 d_fine_select2 d_fine_select1 d_fine_select0 d_coarse_select6
+ d_coarse_select5 d_coarse_select4 d_coarse_select3 d_coarse_select2
+ d_coarse_select1 d_coarse_select0] kitap_ctrl

* line drivers on the logic rail
abridge_out [d_neg_a d_neg_b d_coarse_select0 d_coarse_select1 d_coarse_select2
+ d_coarse_select3 d_coarse_select4 d_coarse_select5 d_coarse_select6
+ d_fine_select0 d_fine_select1 d_fine_select2 d_fine_select3 d_fine_select4
+ d_fine_select5 d_fine_select6 d_fine_select7] [neg_a neg_b coarse_select0
+ coarse_select1 coarse_select2 coarse_select3 coarse_select4 coarse_select5
+ coarse_select6 fine_select0 fine_select1 fine_select2 fine_select3
+ fine_select4 fine_select5 fine_select6 fine_select7] logic_out
.model logic_out dac_bridge (out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

* code readout, for measurement only
abridge_code_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_locked] [code0 code1 code2 code3 code4 code5 code6 code7 locked] readout
.model readout dac_bridge (out_low=0 out_high=1 t_rise=100p t_fall=100p)
Bcode      code     0  v=v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)
+                      +32*v(code5)+64*v(code6)+128*v(code7)

* ==============================================================================
* Start from the pre-run's periodic steady state
* ==============================================================================

.ic v(xcore.tri0)={ic_tri0} v(xcore.tri1)={ic_tri1} v(xcore.tri2)={ic_tri2} v(xcore.tri3)={ic_tri3}
.ic v(xcore.xinterp.ga_p)={ic_ga_p} v(xcore.xinterp.ga_n)={ic_ga_n}
.ic v(xcore.xinterp.gb_p)={ic_gb_p} v(xcore.xinterp.gb_n)={ic_gb_n}
.ic v(xcore.vcm)={ic_vcm} v(xcore.vgate)={ic_vgate} v(xcore.vbn)={ic_vbn} v(xcore.vbp)={ic_vbp}
.ic v(xcore.xquad.xdiv.sx)={ic_sx} v(xcore.xquad.xdiv.sxb)={ic_sxb}
.ic v(xcore.xquad.xdiv.mx)={ic_mx} v(xcore.xquad.xdiv.mxb)={ic_mxb}
.ic v(xcore.xquad.xpump0.nsrc)={ic_pump0_nsrc} v(xcore.xquad.xpump0.nsnk)={ic_pump0_nsnk}
.ic v(xcore.xquad.xpump1.nsrc)={ic_pump1_nsrc} v(xcore.xquad.xpump1.nsnk)={ic_pump1_nsnk}
.ic v(xcore.xquad.xpump2.nsrc)={ic_pump2_nsrc} v(xcore.xquad.xpump2.nsnk)={ic_pump2_nsnk}
.ic v(xcore.xquad.xpump3.nsrc)={ic_pump3_nsrc} v(xcore.xquad.xpump3.nsnk)={ic_pump3_nsnk}

.endif
