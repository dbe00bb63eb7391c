KITAP reset phase bench: locked code with the reset one clk200 cycle later

* ------------------------------------------------------------------------------
* reset_phase.sp : locked code against the reset's clk200 cycle
* ------------------------------------------------------------------------------

.param pss=1
.param start_code=0 delay=0 amplitude=0.2 release=50n reset_at=1n

* Both runs load a code near the typical lock at zero delay. The late run
* releases the reset, the tone and load one clk200 cycle later, so its ph0
* and tone are those of the early run 5 ns later.
.param preset=24
.param shift_time=5n

* averaged cycles, counted from the first pi_clk edge after release
.param window_start=24 window_cycles=32

.include $ROOT/benches/kitap_loop.inc


.csparam vhalf={vdd/2}
.csparam preset_code={preset}
.csparam late_shift={shift_time}
.csparam release_default={release}
.csparam reset_default={reset_at}
.csparam first={window_start}
.csparam averaged={window_cycles}

.control
set noaskquit
shell rm -f reset_phase.txt

* vectors carried across reset must exist before the first analysis
let period = 10e-9
let early_release = release_default
let early_reset = reset_default
let locked = vector(2)
let drift_mv = vector(2)
let codes = vector(80)
let edges = vector(80)
let first_mean = vector(4)
let last_mean = vector(4)
let wanted = first + averaged
let last = wanted - 1
let recorded = 0
let fine_from = -1
let running = 0
let look = 0
let from = 0
let to = 0
let last_time = 0
let run_stop = 0
let release_time = 0
let value = 0
let step = 0
let sum = 0
let cycle = 0
let k = 0
let early = 0
let later = 0
let difference = 0
alterparam start_code=$&preset_code

foreach late 0 1

  * ============================================================================
  * Pre-run to periodic steady state, divider reset at reset_at
  * ============================================================================

  let value = early_reset + $late * late_shift
  alterparam reset_at=$&value
  alterparam pss=1
  reset
  delete all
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
  rusage all

  * ============================================================================
  * Whole loop, stopped once the window is in
  * ============================================================================

  let value = $late * late_shift
  alterparam delay=$&value
  let release_time = early_release + $late * late_shift
  alterparam release=$&release_time
  alterparam pss=0
  reset
  delete all
  save pi_clk code xcore.tri0 xcore.tri1 xcore.tri2 xcore.tri3
  +    xcore.xinterp.ga_p xcore.xinterp.ga_n xcore.xinterp.gb_p xcore.xinterp.gb_n

  * The code record starts after the release, because an edge within 0.1 ns
  * of it can still load the preset.
  let recorded = 0
  let fine_from = -1
  let run_stop = release_time + (wanted + 4) * period
  let from = release_time + 0.1e-9
  let look = release_time + 24 * period
  stop when time > $&look
  tran 0.1n $&run_stop
  let running = 1
  while running > 0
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
        end
      end
      let recorded = recorded + 1
      let from = edge + 1e-9
    end
    let running = 0
    if (recorded < wanted) and (last_time < run_stop - 1e-12)
      let running = 1
      let look = last_time + 10 * period
      if recorded > 0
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

  if fine_from < 0
    echo "Error: run $late never left its 2 LSB steps"
    quit 1
  end
  if recorded < wanted
    echo "Error: run $late holds $&recorded cycles, fewer than $&wanted"
    quit 1
  end
  if fine_from + 8 > first
    echo "Error: run $late began its fine steps at cycle $&fine_from, less than 8 cycles before its window"
    quit 1
  end

  * locked code over the window, unwrapped against its last cycle
  let sum = 0
  let cycle = first
  while cycle <= last
    let step = codes[cycle] - codes[last]
    let sum = sum + step - 256 * floor((step + 128) / 256)
    let cycle = cycle + 1
  end
  let value = codes[last] + sum / averaged
  let locked[$late] = value - 256 * floor(value / 256)

  * code record for the plot
  let cycle = 0
  while cycle < recorded
    let value = codes[cycle]
    echo "$late $&cycle $&value" >> reset_phase.txt
    let cycle = cycle + 1
  end

  * Slow nets over the window's first and last 8 cycles: the triangle and
  * gate-line differences must hold still while the code is averaged.
  let tri_i_difference = v(xcore.tri0)-v(xcore.tri2)
  let tri_q_difference = v(xcore.tri1)-v(xcore.tri3)
  let gate_a_difference = v(xcore.xinterp.ga_p)-v(xcore.xinterp.ga_n)
  let gate_b_difference = v(xcore.xinterp.gb_p)-v(xcore.xinterp.gb_n)
  let to = edges[first + 8]
  let from = to - 8 * period
  meas tran tri_i avg tri_i_difference from=$&from to=$&to
  meas tran tri_q avg tri_q_difference from=$&from to=$&to
  meas tran gate_a avg gate_a_difference from=$&from to=$&to
  meas tran gate_b avg gate_b_difference from=$&from to=$&to
  let first_mean[0] = tri_i
  let first_mean[1] = tri_q
  let first_mean[2] = gate_a
  let first_mean[3] = gate_b
  let to = edges[last]
  let from = to - 8 * period
  meas tran tri_i avg tri_i_difference from=$&from to=$&to
  meas tran tri_q avg tri_q_difference from=$&from to=$&to
  meas tran gate_a avg gate_a_difference from=$&from to=$&to
  meas tran gate_b avg gate_b_difference from=$&from to=$&to
  let last_mean[0] = tri_i
  let last_mean[1] = tri_q
  let last_mean[2] = gate_a
  let last_mean[3] = gate_b
  let drift_mv[$late] = vecmax(abs(last_mean - first_mean))*1e3
  let value = locked[$late]
  let step = drift_mv[$late]
  echo "run $late: fine steps from cycle $&fine_from, locked code $&value, slow-net drift $&step mV"
end

* ==============================================================================
* Figures
* ==============================================================================

let early = locked[0]
let later = locked[1]
let difference = later - early
let difference = difference - 256 * floor((difference + 128) / 256)
let value = vecmax(drift_mv)
echo "window_drift_mv = $&value"
echo "reset_1ns_code = $&early"
echo "reset_6ns_code = $&later"
echo "reset_phase_difference_lsb = $&difference"
.endc

.end
