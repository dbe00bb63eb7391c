KITAP acquire bench: whole loop locking from 96 codes or more away

* ------------------------------------------------------------------------------
* acquire.sp : whole-loop acquisition from a distant start code
* ------------------------------------------------------------------------------

.param pss=1
.param start_code=0 delay=0 amplitude=0.2 release=50n
.param ic_tri0=0 ic_tri1=0 ic_tri2=0 ic_tri3=0
.param ic_ga_p=0 ic_ga_n=0 ic_gb_p=0 ic_gb_n=0

* Start 110 codes above the typical lock code (codes are circular)
.param lock_typical=40
.param start_offset=110

.include $ROOT/benches/kitap_loop.inc


.csparam vhalf={vdd/2}
.csparam release_time={release}
.csparam start_default={lock_typical+start_offset-256*floor((lock_typical+start_offset)/256)}

.control
set noaskquit

* pre-run to periodic steady state
let first_code = -1
let steps = 0
alterparam start_code=$&start_default
reset
save xcore.tri0 xcore.tri1 xcore.tri2 xcore.tri3
+    xcore.xinterp.ga_p xcore.xinterp.ga_n xcore.xinterp.gb_p xcore.xinterp.gb_n
tran 0.1n 1.5001u
foreach node tri0 tri1 tri2 tri3
  meas tran ic_$node find v(xcore.$node) at=1.5u
end
foreach node ga_p ga_n gb_p gb_n
  meas tran ic_$node find v(xcore.xinterp.$node) at=1.5u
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

* whole loop, 50 ns of settling then 112 cycles, enough for a lock at
* cycle 80 to be followed by the 32 cycles that define the final code
save pi_clk code ph0
tran 0.1n 1.18u
rusage all

* code in force at each rising pi_clk edge after release
shell rm -f codes.txt
* An edge within 0.1 ns of the release can still load the preset, so the
* record starts after it.
let from = release_time + 0.1e-9
let cycle = 0
while cycle < 112
  let edge = -1
  meas tran edge when v(pi_clk)=vhalf rise=1 from=$&from
  if edge < 0
    echo "acquire: no pi_clk edge after $&from s"
    break
  end
  let sample = edge - 0.3e-9
  meas tran value find v(code) at=$&sample
  echo "$&cycle $&value" >> codes.txt
  if cycle = 0
    let first_code = value
  end
  if cycle = 20
    let moved = first_code - value
    let moved = moved - 256 * floor((moved + 128) / 256)
    let steps = moved / 20 / 2
  end
  let from = edge + 1e-9
  let cycle = cycle + 1
end

* first ph0 edge after reset, and coarse steps per pi_clk edge
meas tran first_ph0 when v(ph0)=vhalf rise=1
let first_ph0_edge_ns = first_ph0 * 1e9
echo "first_ph0_edge_ns = $&first_ph0_edge_ns"
echo "start_code = $&first_code"
echo "coarse_steps_per_edge = $&steps"
.endc

.end
