* ------------------------------------------------------------------------------
* kitap_interp.inc : interpolator test fixture with the integrator
* ------------------------------------------------------------------------------

* The including deck gives the code source Vcode, one volt a code, and the
* control parameters first and stop.

.param pss=1
.param ic_tri0=0 ic_tri1=0 ic_tri2=0 ic_tri3=0 ic_vcm=0 ic_vgate=0
.param ic_ga_p=0 ic_ga_n=0 ic_gb_p=0 ic_gb_n=0 ic_vbn=0 ic_vbp=0
.param ic_sx=0 ic_sxb=0 ic_mx=0 ic_mxb=0
.param ic_pump0_nsrc=0 ic_pump1_nsrc=0 ic_pump2_nsrc=0 ic_pump3_nsrc=0
.param ic_pump0_nsnk=0 ic_pump1_nsnk=0 ic_pump2_nsnk=0 ic_pump3_nsnk=0

* A code is loaded at the first pi_clk edge after Vcode steps, and a step
* close to an edge would hold it for one cycle or three. Decks therefore step
* at change + c*lsb into a slot, c being the code in force, which is half a
* period from that code's edge at typical.
.param lsb=39.0625p change=3.4n
.param control_delay=2n

.include $ROOT/spice/kitap_quadgen.spice
.include $ROOT/spice/kitap_interp.spice

* ==============================================================================
* Supplies, reference clock and reset
* ==============================================================================

Vdd      vdd      0        {vdd}
Vddd     vddd     0        {vddd}
Vinterp  vdd      vddi     0

* clk200 rises 0.1 ns after every multiple of 5 ns, so the divider is quiet
* at the restart
Vclk     clk_src  0        pulse(0 {vdd} 75p 50p 50p 2.45n 5n)
Rclk     clk_src  clk200   50

* ==============================================================================
* Bias and triangles
* ==============================================================================

Xbias    vdd 0 vbn vbp vcm vgate kitap_bias
Xquad    vdd 0 clk200 rst_n vbn vbp vcm tri0 tri1 tri2 tri3 ph0 ph1 ph2 ph3
+        kitap_quadgen

* ==============================================================================
* Steady-state pre-run: bias, triangles and gate lines alone
* ==============================================================================

.if (pss == 1)

* divider reset released while clk200 is high
Vrst     rst_src  0        pwl(0 0 1n 0 1.05n {vdd})
Rrst     rst_src  rst_n    1k

* Same instance and net names as kitap_interp, so the main run's .ic finds
* the gate lines. The array loads each gate line with about 0.18 pF at
* 100 MHz, which keeps the gate lines' swing across the restart.
Xinterp  0 tri0 tri1 tri2 tri3 vgate kitap_pss_input

.subckt kitap_pss_input vss tri0 tri1 tri2 tri3 vgate
Xinput   vss tri0 tri1 tri2 tri3 vgate ga_p ga_n gb_p gb_n kitap_pi_input
Cga_p    ga_p     vss      0.18p
Cga_n    ga_n     vss      0.18p
Cgb_p    gb_p     vss      0.18p
Cgb_n    gb_n     vss      0.18p
.ends kitap_pss_input

* Start each triangle and gate line where the running loop has it at the
* reset's release (typical slopes), because their means settle with a time
* constant near 0.2 us.
.ic v(tri0)={vdd/2+115m} v(tri1)={vdd/2-12m} v(tri2)={vdd/2-115m} v(tri3)={vdd/2+12m}
.ic v(xinterp.ga_p)={vdd*5/7+96m} v(xinterp.ga_n)={vdd*5/7-96m}
.ic v(xinterp.gb_p)={vdd*5/7-10m} v(xinterp.gb_n)={vdd*5/7+10m}

.else

* ==============================================================================
* Integrator
* ==============================================================================

* The divider runs on from the pre-run's state, so it is never reset here.
Vrst     rst_n    0        {vdd}

* load held high and late low, so each pi_clk edge loads the bench's code
Vlogic_rst logic_rst 0     pwl(0 0 1n 0 1.05n {vdd})
Vload    load     0        {vdd}
Vlate    late     0        0

* code bits from the deck's code source, half a code up against rounding
Bload_code0 load_code0 0   v={vdd}*(floor((v(code_src) + 0.5)/1)   - 2*floor((v(code_src) + 0.5)/2))
Bload_code1 load_code1 0   v={vdd}*(floor((v(code_src) + 0.5)/2)   - 2*floor((v(code_src) + 0.5)/4))
Bload_code2 load_code2 0   v={vdd}*(floor((v(code_src) + 0.5)/4)   - 2*floor((v(code_src) + 0.5)/8))
Bload_code3 load_code3 0   v={vdd}*(floor((v(code_src) + 0.5)/8)   - 2*floor((v(code_src) + 0.5)/16))
Bload_code4 load_code4 0   v={vdd}*(floor((v(code_src) + 0.5)/16)  - 2*floor((v(code_src) + 0.5)/32))
Bload_code5 load_code5 0   v={vdd}*(floor((v(code_src) + 0.5)/32)  - 2*floor((v(code_src) + 0.5)/64))
Bload_code6 load_code6 0   v={vdd}*(floor((v(code_src) + 0.5)/64)  - 2*floor((v(code_src) + 0.5)/128))
Bload_code7 load_code7 0   v={vdd}*(floor((v(code_src) + 0.5)/128) - 2*floor((v(code_src) + 0.5)/256))

abridge_in [pi_clk logic_rst load late] [d_pi_clk d_rst_n d_load d_late] logic_in
abridge_code [load_code7 load_code6 load_code5 load_code4 load_code3
+ load_code2 load_code1 load_code0] [d_load_code7 d_load_code6 d_load_code5
+ d_load_code4 d_load_code3 d_load_code2 d_load_code1 d_load_code0] logic_in
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)

* registered outputs due 2 ns after pi_clk, the late end of their window
.model kitap_ctrl d_cosim (simulation="$ROOT/build/cosim/kitap_ctrl_cosim.so" delay={control_delay})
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
abridge_code_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6
+ d_code7 d_locked] [code0 code1 code2 code3 code4 code5 code6 code7 locked]
+ readout
.model readout dac_bridge (out_low=0 out_high=1 t_rise=100p t_fall=100p)
Bcode    code     0        v=v(code0)+2*v(code1)+4*v(code2)+8*v(code3)
+                          +16*v(code4)+32*v(code5)+64*v(code6)+128*v(code7)

* ==============================================================================
* Interpolator from the pre-run's steady state
* ==============================================================================

Xinterp  vddi 0 tri0 tri1 tri2 tri3 neg_a neg_b vgate vbn coarse_select0
+        coarse_select1 coarse_select2 coarse_select3 coarse_select4
+        coarse_select5 coarse_select6 fine_select0 fine_select1 fine_select2
+        fine_select3 fine_select4 fine_select5 fine_select6 fine_select7
+        pi_clk kitap_interp

* estimated load of the slicer clock input, the retiming latches and the logic
Cpi_clk  pi_clk   0        30f

.ic v(tri0)={ic_tri0} v(tri1)={ic_tri1} v(tri2)={ic_tri2} v(tri3)={ic_tri3}
.ic v(xinterp.ga_p)={ic_ga_p} v(xinterp.ga_n)={ic_ga_n}
.ic v(xinterp.gb_p)={ic_gb_p} v(xinterp.gb_n)={ic_gb_n}
.ic v(vcm)={ic_vcm} v(vgate)={ic_vgate} v(vbn)={ic_vbn} v(vbp)={ic_vbp}
.ic v(xquad.xdiv.sx)={ic_sx} v(xquad.xdiv.sxb)={ic_sxb}
.ic v(xquad.xdiv.mx)={ic_mx} v(xquad.xdiv.mxb)={ic_mxb}
.ic v(xquad.xpump0.nsrc)={ic_pump0_nsrc} v(xquad.xpump0.nsnk)={ic_pump0_nsnk}
.ic v(xquad.xpump1.nsrc)={ic_pump1_nsrc} v(xquad.xpump1.nsnk)={ic_pump1_nsnk}
.ic v(xquad.xpump2.nsrc)={ic_pump2_nsrc} v(xquad.xpump2.nsnk)={ic_pump2_nsnk}
.ic v(xquad.xpump3.nsrc)={ic_pump3_nsrc} v(xquad.xpump3.nsnk)={ic_pump3_nsnk}

.endif

* Plain trapezoidal integration with a relative tolerance of 1e-3 runs a
* quarter faster than gear here. Damping by xmu = 0.45 moved the INL by
* 0.2 LSB and a tolerance of 2e-3 by 0.4 LSB at typical (design note 4.13).
.option method=trap reltol=1e-3

.csparam vhalf={vdd/2}

* ==============================================================================
* Pre-run, main run and pi_clk edges
* ==============================================================================

.control
set noaskquit

* pre-run, 150 whole periods
save tri0 tri1 tri2 tri3 vcm vgate vbn vbp
+ xinterp.ga_p xinterp.ga_n xinterp.gb_p xinterp.gb_n
+ xquad.xdiv.sx xquad.xdiv.sxb xquad.xdiv.mx xquad.xdiv.mxb
+ xquad.xpump0.nsrc xquad.xpump1.nsrc xquad.xpump2.nsrc xquad.xpump3.nsrc
+ xquad.xpump0.nsnk xquad.xpump1.nsnk xquad.xpump2.nsnk xquad.xpump3.nsnk
tran 0.1n 1.5001u
foreach node tri0 tri1 tri2 tri3 vcm vgate vbn vbp
  meas tran value find v($node) at=1.5u
  alterparam ic_$node=$&value
end
foreach node ga_p ga_n gb_p gb_n
  meas tran value find v(xinterp.$node) at=1.5u
  alterparam ic_$node=$&value
end
foreach node sx sxb mx mxb
  meas tran value find v(xquad.xdiv.$node) at=1.5u
  alterparam ic_$node=$&value
end
foreach node nsrc nsnk
  meas tran value find v(xquad.xpump0.$node) at=1.5u
  alterparam ic_pump0_$node=$&value
  meas tran value find v(xquad.xpump1.$node) at=1.5u
  alterparam ic_pump1_$node=$&value
  meas tran value find v(xquad.xpump2.$node) at=1.5u
  alterparam ic_pump2_$node=$&value
  meas tran value find v(xquad.xpump3.$node) at=1.5u
  alterparam ic_pump3_$node=$&value
end
rusage all
alterparam pss=0
reset

* main run, 0.1 us of settling before first
save pi_clk code ph0 ph1 ph2 ph3 vinterp#branch tri0 tri1 tri2 tri3
+ xinterp.ga_p xinterp.ga_n xinterp.gb_p xinterp.gb_n xinterp.out_p xinterp.out_n
+ vcm vgate vbn vbp
tran 0.2n $&stop

* Every rising edge after first, each found 5 to 15 ns after the one before,
* so a missing edge stops the run. The code in force is read 0.5 ns before
* the edge, long after the outputs of the previous edge have landed.
let room = floor(stop/10n) + 2
let edge_time = vector(room)
let edge_code = vector(room)
let edges = 0
let from = first
let to = first + 10.5n
while to le stop
  let edge = -1
  meas tran edge when v(pi_clk)=vhalf rise=1 from=$&from to=$&to
  if edge lt 0
    echo "Error: no pi_clk edge between $&from and $&to s"
    quit 1
  end
  let sample = edge - 0.5n
  meas tran in_force find v(code) at=$&sample
  let edge_time[edges] = edge
  let edge_code[edges] = floor(in_force + 0.5)
  let edges = edges + 1
  let from = edge + 5n
  let to = edge + 15n
end
if edges lt 2
  echo "Error: fewer than two pi_clk edges after first"
  quit 1
end
let edge_time = edge_time[0, edges - 1]
let edge_code = edge_code[0, edges - 1]
let edge_phase = (edge_time - 10n*floor(edge_time/10n))*1e12

* For each code the last edge before the next code, about 18 ns after the
* array changed. A code needs two edges, or its last one is not settled.
let settled_time = 0*vector(edges)
let settled_code = 0*vector(edges)
let settled_count = 0*vector(edges)
let settled = 0
let k = 0
while k lt edges
  let previous = -1
  if settled gt 0
    let previous = settled_code[settled - 1]
  end
  if edge_code[k] ne previous
    let settled = settled + 1
  end
  let settled_code[settled - 1] = edge_code[k]
  let settled_time[settled - 1] = edge_time[k]
  let settled_count[settled - 1] = settled_count[settled - 1] + 1
  let k = k + 1
end

let k = 0
while k lt settled
  if settled_count[k] lt 2
    let held = settled_code[k]
    echo "Error: code $&held held for fewer than two pi_clk edges"
    quit 1
  end
  let k = k + 1
end

* The counts are checked before trimming, because a slice of one element
* is a scalar, which cannot be indexed.
let settled_time = settled_time[0, settled - 1]
let settled_code = settled_code[0, settled - 1]
let settled_phase = (settled_time - 10n*floor(settled_time/10n))*1e12

* edge list for the record
shell rm -f edges.txt
let k = 0
while k lt edges
  let time_ns = edge_time[k]*1e9
  let held = edge_code[k]
  let value = edge_phase[k]
  echo "$&time_ns $&held $&value" >> edges.txt
  let k = k + 1
end

.endc
