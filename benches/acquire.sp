KITAP acquire bench: whole loop locking from 96 codes or more away

* ------------------------------------------------------------------------------
* acquire.sp : whole-loop acquisition from a distant start code
* ------------------------------------------------------------------------------

.param pss=1
.param start_code=0 delay=0 amplitude=0.2 release=50n reset_at=1n

* Start 110 codes above the typical lock code (codes are circular)
.param lock_typical=40
.param start_offset=110

.include $ROOT/benches/kitap_loop.inc


.csparam vhalf={vdd/2}
.csparam release_time={release}
.csparam start_default={lock_typical+start_offset-256*floor((lock_typical+start_offset)/256)}

.control
set noaskquit

* vectors carried across reset must exist before the first analysis
let first_code = -1
let steps = 0
let period = 10e-9
let codes = vector(140)
let edges = vector(140)
let recorded = 0
let fine_from = -1
let wanted = 132
let running = 1
let value = 0
let step = 0
let last_time = 0
let from = 0
let look = 0

* pre-run to periodic steady state
alterparam start_code=$&start_default
reset
save xcore.tri0 xcore.tri1 xcore.tri2 xcore.tri3 xcore.vcm xcore.vgate xcore.vbn xcore.vbp
+    xcore.xinterp.ga_p xcore.xinterp.ga_n xcore.xinterp.gb_p xcore.xinterp.gb_n
+    xcore.xquad.xdiv.sx xcore.xquad.xdiv.sxb xcore.xquad.xdiv.mx xcore.xquad.xdiv.mxb
+    xcore.xquad.xpump0.nsrc xcore.xquad.xpump1.nsrc xcore.xquad.xpump2.nsrc xcore.xquad.xpump3.nsrc
+    xcore.xquad.xpump0.nsnk xcore.xquad.xpump1.nsnk xcore.xquad.xpump2.nsnk xcore.xquad.xpump3.nsnk
tran 0.1n 1.5001u
foreach node tri0 tri1 tri2 tri3 vcm vgate vbn vbp
  meas tran value find v(xcore.$node) at=1.5u
  alterparam ic_$node=$&value
end
foreach node ga_p ga_n gb_p gb_n
  meas tran value find v(xcore.xinterp.$node) at=1.5u
  alterparam ic_$node=$&value
end
foreach node sx sxb mx mxb
  meas tran value find v(xcore.xquad.xdiv.$node) at=1.5u
  alterparam ic_$node=$&value
end
foreach node nsrc nsnk
  meas tran value find v(xcore.xquad.xpump0.$node) at=1.5u
  alterparam ic_pump0_$node=$&value
  meas tran value find v(xcore.xquad.xpump1.$node) at=1.5u
  alterparam ic_pump1_$node=$&value
  meas tran value find v(xcore.xquad.xpump2.$node) at=1.5u
  alterparam ic_pump2_$node=$&value
  meas tran value find v(xcore.xquad.xpump3.$node) at=1.5u
  alterparam ic_pump3_$node=$&value
end
alterparam pss=0
reset

* Whole loop, 50 ns of settling and then until the code record holds the
* 40 cycles after the fine steps began (scripts/measure.tcl): lock within
* 8 cycles of that start and the 32 cycles that define the final code. The
* run looks at the record every 10 cycles from cycle 40 and ends at 132
* cycles at most, enough for fine steps from cycle 92.
delete all
save pi_clk code ph0
* An edge within 0.1 ns of the release can still load the preset, so the
* record starts after it.
let from = release_time + 0.1e-9
let look = release_time + 40 * period
stop when time > $&look
tran 0.1n 1.38u
while running > 0
  * an edge is looked for only where a whole cycle of the run is in
  let last_time = time[length(time) - 1]
  while recorded < wanted
    if from + 9.5e-9 > last_time
      break
    end
    let edge = -1
    meas tran edge when v(pi_clk)=vhalf rise=1 from=$&from
    if edge < 0
      break
    end
    let sample = edge - 0.3e-9
    meas tran value find v(code) at=$&sample
    let codes[recorded] = value
    let edges[recorded] = edge
    if recorded > 0
      let step = value - codes[recorded - 1]
      let step = step - 256 * floor((step + 128) / 256)
      if (fine_from < 0) and ((abs(step) < 1.5) or (abs(step) > 2.5))
        let fine_from = recorded
        if fine_from + 40 < wanted
          let wanted = fine_from + 40
        end
      end
    end
    let recorded = recorded + 1
    let from = edge + 1e-9
  end
  let running = 0
  if (recorded < wanted) and (last_time < 1.38u - 1e-12)
    let running = 1
    let look = last_time + 10 * period
    if (fine_from >= 0) and (recorded > 0)
      let look = edges[recorded - 1] + (wanted - recorded) * period + 2e-9
    end
    if look < last_time + period / 2
      let look = last_time + period
    end
    delete all
    stop when time > $&look
    resume
  end
end
rusage all
echo "acquire: $&recorded cycles recorded, fine steps from cycle $&fine_from"

* code in force at each rising pi_clk edge after release
shell rm -f codes.txt
let cycle = 0
while cycle < recorded
  let value = codes[cycle]
  echo "$&cycle $&value" >> codes.txt
  let cycle = cycle + 1
end
if recorded > 0
  let first_code = codes[0]
end
if recorded > 20
  let moved = first_code - codes[20]
  let moved = moved - 256 * floor((moved + 128) / 256)
  let steps = moved / 20 / 2
end

* first ph0 edge after reset, and coarse steps per pi_clk edge
meas tran first_ph0 when v(ph0)=vhalf rise=1
let first_ph0_edge_ns = first_ph0 * 1e9
echo "first_ph0_edge_ns = $&first_ph0_edge_ns"
echo "start_code = $&first_code"
echo "coarse_steps_per_edge = $&steps"
.endc

.end
