KITAP interpolator sweep bench: codes 56 to 120 and back
* ------------------------------------------------------------------------------
* interp_sweep.sp : phase hysteresis across a channel sign swap
* ------------------------------------------------------------------------------

.param pss=1
.param ic_tri0=0 ic_tri1=0 ic_tri2=0 ic_tri3=0
.param ic_ga_p=0 ic_ga_n=0 ic_gb_p=0 ic_gb_n=0

.include $ROOT/spice/kitap_quadgen.spice
.include $ROOT/spice/kitap_interp.spice

* ==============================================================================
* Supplies, reference clock and reset
* ==============================================================================

Vdd      vdd      0        {vdd}
Vinterp  vdd      vddi     0

* clk200 starts high and falls at 2.5 ns, so the divider's reset state equals
* its running state at every multiple of 10 ns
Vclk     clk_src  0        pulse({vdd} 0 2.475n 50p 50p 2.45n 5n)
Rclk     clk_src  clk200   50

* reset released while clk200 is high
Vrst     rst_src  0        pwl(0 0 1n 0 1.05n {vdd})
Rrst     rst_src  rst_n    1k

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

* channel signs of the first code
Vneg_a   neg_a    0        0
Vneg_b   neg_b    0        0
Xinterp  vdd 0 tri0 tri1 tri2 tri3 neg_a neg_b vgate kitap_pss_input

* Same instance and net names as kitap_interp, so the main run's .ic finds
* the gate lines. The array loads each gate line with 0.18 pF at 100 MHz
* (0.177 to 0.187 pF over the corners and codes).
.subckt kitap_pss_input vdd vss tri0 tri1 tri2 tri3 neg_a neg_b vgate
Xinput   vdd vss tri0 tri1 tri2 tri3 neg_a neg_b vgate ga_p ga_n gb_p gb_n
+        kitap_pi_input
Cga_p    ga_p     vss      0.18p
Cga_n    ga_n     vss      0.18p
Cgb_p    gb_p     vss      0.18p
Cgb_n    gb_n     vss      0.18p
.ends kitap_pss_input

* start near the mean levels, so the leak has little to undo
.ic v(tri0)={vdd/2} v(tri1)={vdd/2} v(tri2)={vdd/2} v(tri3)={vdd/2}

.else

* ==============================================================================
* Interpolator from the pre-run's steady state
* ==============================================================================

* logic lines on vddd, 50 ps edges through 100 Ohm, changing 1 ns into
* each code's first cycle
Vtherm0   therm0_src 0 {vddd}
Rtherm0   therm0_src therm0 100
Vtherm1   therm1_src 0 {vddd}
Rtherm1   therm1_src therm1 100
Vtherm2   therm2_src 0 {vddd}
Rtherm2   therm2_src therm2 100
Vtherm3   therm3_src 0 {vddd}
Rtherm3   therm3_src therm3 100
Vtherm4   therm4_src 0 {vddd}
Rtherm4   therm4_src therm4 100
Vtherm5   therm5_src 0 {vddd}
Rtherm5   therm5_src therm5 100
Vtherm6   therm6_src 0 {vddd}
Rtherm6   therm6_src therm6 100
Vtherm7   therm7_src 0 {vddd}
Rtherm7   therm7_src therm7 100
Vtherm8   therm8_src 0 pwl(0n {vddd} 261n {vddd} 261.05n 0 281n 0 281.05n
+ {vddd})
Rtherm8   therm8_src therm8 100
Vtherm9   therm9_src 0 pwl(0n {vddd} 261n {vddd} 261.05n 0 281n 0 281.05n
+ {vddd})
Rtherm9   therm9_src therm9 100
Vtherm10  therm10_src 0 pwl(0n {vddd} 261n {vddd} 261.05n 0 281n 0 281.05n
+ {vddd})
Rtherm10  therm10_src therm10 100
Vtherm11  therm11_src 0 pwl(0n {vddd} 261n {vddd} 261.05n 0 281n 0 281.05n
+ {vddd})
Rtherm11  therm11_src therm11 100
Vtherm12  therm12_src 0 pwl(0n {vddd} 261n {vddd} 261.05n 0 281n 0 281.05n
+ {vddd})
Rtherm12  therm12_src therm12 100
Vtherm13  therm13_src 0 pwl(0n {vddd} 261n {vddd} 261.05n 0 281n 0 281.05n
+ {vddd})
Rtherm13  therm13_src therm13 100
Vtherm14  therm14_src 0 pwl(0n {vddd} 261n {vddd} 261.05n 0 281n 0 281.05n
+ {vddd})
Rtherm14  therm14_src therm14 100
Vtherm15  therm15_src 0 pwl(0n {vddd} 261n {vddd} 261.05n 0 281n 0 281.05n
+ {vddd})
Rtherm15  therm15_src therm15 100
Vtherm16  therm16_src 0 pwl(0n {vddd} 241n {vddd} 241.05n 0 301n 0 301.05n
+ {vddd})
Rtherm16  therm16_src therm16 100
Vtherm17  therm17_src 0 pwl(0n {vddd} 241n {vddd} 241.05n 0 301n 0 301.05n
+ {vddd})
Rtherm17  therm17_src therm17 100
Vtherm18  therm18_src 0 pwl(0n {vddd} 241n {vddd} 241.05n 0 301n 0 301.05n
+ {vddd})
Rtherm18  therm18_src therm18 100
Vtherm19  therm19_src 0 pwl(0n {vddd} 241n {vddd} 241.05n 0 301n 0 301.05n
+ {vddd})
Rtherm19  therm19_src therm19 100
Vtherm20  therm20_src 0 pwl(0n {vddd} 241n {vddd} 241.05n 0 301n 0 301.05n
+ {vddd})
Rtherm20  therm20_src therm20 100
Vtherm21  therm21_src 0 pwl(0n {vddd} 241n {vddd} 241.05n 0 301n 0 301.05n
+ {vddd})
Rtherm21  therm21_src therm21 100
Vtherm22  therm22_src 0 pwl(0n {vddd} 241n {vddd} 241.05n 0 301n 0 301.05n
+ {vddd})
Rtherm22  therm22_src therm22 100
Vtherm23  therm23_src 0 pwl(0n {vddd} 241n {vddd} 241.05n 0 301n 0 301.05n
+ {vddd})
Rtherm23  therm23_src therm23 100
Vtherm24  therm24_src 0 pwl(0n {vddd} 221n {vddd} 221.05n 0 321n 0 321.05n
+ {vddd})
Rtherm24  therm24_src therm24 100
Vtherm25  therm25_src 0 pwl(0n {vddd} 221n {vddd} 221.05n 0 321n 0 321.05n
+ {vddd})
Rtherm25  therm25_src therm25 100
Vtherm26  therm26_src 0 pwl(0n {vddd} 221n {vddd} 221.05n 0 321n 0 321.05n
+ {vddd})
Rtherm26  therm26_src therm26 100
Vtherm27  therm27_src 0 pwl(0n {vddd} 221n {vddd} 221.05n 0 321n 0 321.05n
+ {vddd})
Rtherm27  therm27_src therm27 100
Vtherm28  therm28_src 0 pwl(0n {vddd} 221n {vddd} 221.05n 0 321n 0 321.05n
+ {vddd})
Rtherm28  therm28_src therm28 100
Vtherm29  therm29_src 0 pwl(0n {vddd} 221n {vddd} 221.05n 0 321n 0 321.05n
+ {vddd})
Rtherm29  therm29_src therm29 100
Vtherm30  therm30_src 0 pwl(0n {vddd} 221n {vddd} 221.05n 0 321n 0 321.05n
+ {vddd})
Rtherm30  therm30_src therm30 100
Vtherm31  therm31_src 0 pwl(0n {vddd} 221n {vddd} 221.05n 0 321n 0 321.05n
+ {vddd})
Rtherm31  therm31_src therm31 100
Vtherm32  therm32_src 0 pwl(0n {vddd} 201n {vddd} 201.05n 0 341n 0 341.05n
+ {vddd})
Rtherm32  therm32_src therm32 100
Vtherm33  therm33_src 0 pwl(0n {vddd} 201n {vddd} 201.05n 0 341n 0 341.05n
+ {vddd})
Rtherm33  therm33_src therm33 100
Vtherm34  therm34_src 0 pwl(0n {vddd} 201n {vddd} 201.05n 0 341n 0 341.05n
+ {vddd})
Rtherm34  therm34_src therm34 100
Vtherm35  therm35_src 0 pwl(0n {vddd} 201n {vddd} 201.05n 0 341n 0 341.05n
+ {vddd})
Rtherm35  therm35_src therm35 100
Vtherm36  therm36_src 0 pwl(0n {vddd} 201n {vddd} 201.05n 0 341n 0 341.05n
+ {vddd})
Rtherm36  therm36_src therm36 100
Vtherm37  therm37_src 0 pwl(0n {vddd} 201n {vddd} 201.05n 0 341n 0 341.05n
+ {vddd})
Rtherm37  therm37_src therm37 100
Vtherm38  therm38_src 0 pwl(0n {vddd} 201n {vddd} 201.05n 0 341n 0 341.05n
+ {vddd})
Rtherm38  therm38_src therm38 100
Vtherm39  therm39_src 0 pwl(0n {vddd} 201n {vddd} 201.05n 0 341n 0 341.05n
+ {vddd})
Rtherm39  therm39_src therm39 100
Vtherm40  therm40_src 0 pwl(0n {vddd} 181n {vddd} 181.05n 0 361n 0 361.05n
+ {vddd})
Rtherm40  therm40_src therm40 100
Vtherm41  therm41_src 0 pwl(0n {vddd} 181n {vddd} 181.05n 0 361n 0 361.05n
+ {vddd})
Rtherm41  therm41_src therm41 100
Vtherm42  therm42_src 0 pwl(0n {vddd} 181n {vddd} 181.05n 0 361n 0 361.05n
+ {vddd})
Rtherm42  therm42_src therm42 100
Vtherm43  therm43_src 0 pwl(0n {vddd} 181n {vddd} 181.05n 0 361n 0 361.05n
+ {vddd})
Rtherm43  therm43_src therm43 100
Vtherm44  therm44_src 0 pwl(0n {vddd} 181n {vddd} 181.05n 0 361n 0 361.05n
+ {vddd})
Rtherm44  therm44_src therm44 100
Vtherm45  therm45_src 0 pwl(0n {vddd} 181n {vddd} 181.05n 0 361n 0 361.05n
+ {vddd})
Rtherm45  therm45_src therm45 100
Vtherm46  therm46_src 0 pwl(0n {vddd} 181n {vddd} 181.05n 0 361n 0 361.05n
+ {vddd})
Rtherm46  therm46_src therm46 100
Vtherm47  therm47_src 0 pwl(0n {vddd} 181n {vddd} 181.05n 0 361n 0 361.05n
+ {vddd})
Rtherm47  therm47_src therm47 100
Vtherm48  therm48_src 0 pwl(0n {vddd} 161n {vddd} 161.05n 0 381n 0 381.05n
+ {vddd})
Rtherm48  therm48_src therm48 100
Vtherm49  therm49_src 0 pwl(0n {vddd} 161n {vddd} 161.05n 0 381n 0 381.05n
+ {vddd})
Rtherm49  therm49_src therm49 100
Vtherm50  therm50_src 0 pwl(0n {vddd} 161n {vddd} 161.05n 0 381n 0 381.05n
+ {vddd})
Rtherm50  therm50_src therm50 100
Vtherm51  therm51_src 0 pwl(0n {vddd} 161n {vddd} 161.05n 0 381n 0 381.05n
+ {vddd})
Rtherm51  therm51_src therm51 100
Vtherm52  therm52_src 0 pwl(0n {vddd} 161n {vddd} 161.05n 0 381n 0 381.05n
+ {vddd})
Rtherm52  therm52_src therm52 100
Vtherm53  therm53_src 0 pwl(0n {vddd} 161n {vddd} 161.05n 0 381n 0 381.05n
+ {vddd})
Rtherm53  therm53_src therm53 100
Vtherm54  therm54_src 0 pwl(0n {vddd} 161n {vddd} 161.05n 0 381n 0 381.05n
+ {vddd})
Rtherm54  therm54_src therm54 100
Vtherm55  therm55_src 0 pwl(0n {vddd} 161n {vddd} 161.05n 0 381n 0 381.05n
+ {vddd})
Rtherm55  therm55_src therm55 100
Vtherm56  therm56_src 0 pwl(0n 0 121n 0 121.05n {vddd} 141n {vddd} 141.05n 0
+ 401n 0 401.05n {vddd} 421n {vddd} 421.05n 0)
Rtherm56  therm56_src therm56 100
Vtherm57  therm57_src 0 pwl(0n 0 121n 0 121.05n {vddd} 141n {vddd} 141.05n 0
+ 401n 0 401.05n {vddd} 421n {vddd} 421.05n 0)
Rtherm57  therm57_src therm57 100
Vtherm58  therm58_src 0 pwl(0n 0 121n 0 121.05n {vddd} 141n {vddd} 141.05n 0
+ 401n 0 401.05n {vddd} 421n {vddd} 421.05n 0)
Rtherm58  therm58_src therm58 100
Vtherm59  therm59_src 0 pwl(0n 0 121n 0 121.05n {vddd} 141n {vddd} 141.05n 0
+ 401n 0 401.05n {vddd} 421n {vddd} 421.05n 0)
Rtherm59  therm59_src therm59 100
Vtherm60  therm60_src 0 pwl(0n 0 121n 0 121.05n {vddd} 141n {vddd} 141.05n 0
+ 401n 0 401.05n {vddd} 421n {vddd} 421.05n 0)
Rtherm60  therm60_src therm60 100
Vtherm61  therm61_src 0 pwl(0n 0 121n 0 121.05n {vddd} 141n {vddd} 141.05n 0
+ 401n 0 401.05n {vddd} 421n {vddd} 421.05n 0)
Rtherm61  therm61_src therm61 100
Vtherm62  therm62_src 0 pwl(0n 0 121n 0 121.05n {vddd} 141n {vddd} 141.05n 0
+ 401n 0 401.05n {vddd} 421n {vddd} 421.05n 0)
Rtherm62  therm62_src therm62 100
Vtherm63  therm63_src 0 pwl(0n 0 121n 0 121.05n {vddd} 141n {vddd} 141.05n 0
+ 401n 0 401.05n {vddd} 421n {vddd} 421.05n 0)
Rtherm63  therm63_src therm63 100
Vneg_a    neg_a_src 0 pwl(0n 0 121n 0 121.05n {vddd} 421n {vddd} 421.05n 0)
Rneg_a    neg_a_src neg_a 100
Vneg_b    neg_b_src 0 0
Rneg_b    neg_b_src neg_b 100

Xinterp  vddi 0 tri0 tri1 tri2 tri3 neg_a neg_b vgate vbn therm0 therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39
+ therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57
+ therm58 therm59 therm60 therm61 therm62 therm63 pi_clk kitap_interp

* estimated load of the slicer clock input, the retiming latches and the logic
Cpi_clk  pi_clk   0        30f

.ic v(tri0)={ic_tri0} v(tri1)={ic_tri1} v(tri2)={ic_tri2} v(tri3)={ic_tri3}
.ic v(xinterp.ga_p)={ic_ga_p} v(xinterp.ga_n)={ic_ga_n}
.ic v(xinterp.gb_p)={ic_gb_p} v(xinterp.gb_n)={ic_gb_n}

.endif

.csparam vhalf={vdd/2}
.csparam first=1e-07 slot=2e-08

* ==============================================================================
* Measurements
* ==============================================================================

.control
set noaskquit

* pre-run, 150 whole periods
save tri0 tri1 tri2 tri3 xinterp.ga_p xinterp.ga_n xinterp.gb_p xinterp.gb_n
tran 0.1n 1.5001u
foreach node tri0 tri1 tri2 tri3
  meas tran ic_$node find v($node) at=1.5u
end
foreach node ga_p ga_n gb_p gb_n
  meas tran ic_$node find v(xinterp.$node) at=1.5u
end
alterparam ic_tri0=$&ic_tri0
alterparam ic_tri1=$&ic_tri1
alterparam ic_tri2=$&ic_tri2
alterparam ic_tri3=$&ic_tri3
alterparam ic_ga_p=$&ic_ga_p
alterparam ic_ga_n=$&ic_ga_n
alterparam ic_gb_p=$&ic_gb_p
alterparam ic_gb_n=$&ic_gb_n
alterparam pss=0
reset

* main run, 0.1 us of settling, then two cycles a code
save pi_clk vinterp#branch
tran 0.2n 440n

* rising edge in each code's second cycle, as a phase against the clk200 grid
let codes = vector(17)
compose codes values 56 64 72 80 88 96 104 112 120 112 104 96 88 80 72 64 56
let phase = vector(17)
let k = 0
while k < 17
  let from = first + k*slot + slot - 10n
  let to = from + 10n
  let edge = -1
  meas tran edge when v(pi_clk)=$&vhalf rise=1 from=$&from to=$&to
  if edge < 0
    let code = codes[k]
    echo "Error: no pi_clk edge for code $&code"
    quit 1
  end
  let phase[k] = (edge - 10n*floor(edge/10n))*1e12
  let k = k + 1
end

* up and down phases at the same code
let up = vector(9)
let down = vector(9)
let k = 0
while k <= 8
  let up[k] = phase[k]
  let down[k] = phase[16-k]
  let k = k + 1
end
let difference = up - down
let difference = difference - 10000*floor((difference + 5000)/10000)
let difference = difference - mean(difference)
let hysteresis_lsb = vecmax(abs(difference))/39.0625
echo "hysteresis_lsb = $&hysteresis_lsb"

.endc

.end
