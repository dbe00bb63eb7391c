KITAP tracking bench: locked phase at four applied delays

* ------------------------------------------------------------------------------
* tracking.sp : locked code against applied tone delay
* ------------------------------------------------------------------------------

.param pss=1
.param start_code=0 delay=0 amplitude=0.2 release=50n reset_at=1n

* The search run starts from a code near the lock at typical, and every
* scored run is then preset 3 codes above its expected lock.
.param search_start=40
.param preset_offset=3

.include $ROOT/benches/kitap_loop.inc


.csparam vhalf={vdd/2}
.csparam release_time={release}
.csparam search_code={search_start}
.csparam offset={preset_offset}

.control
set noaskquit
shell rm -f tracking.txt
let lsb = 39.0625e-12
let period = 10e-9

* vectors carried across reset must exist before the first analysis
let preset = 0
let delay_ps = 0
let idd_ma = 0
let zero_lock = 0
let codes = vector(80)
let edges = vector(80)
let recorded = 0
let fine_from = -1
let wanted = 0
let after_fine = 0
let running = 0
let look = 0
let from = 0
let last_time = 0
let run_stop = 0
let value = 0
let step = 0
let sum = 0
let cycle = 0
let change_of = 0*vector(10)
let run_change = 0*vector(10)
let settle_triangle_mv = 0
let settle_gate_mv = 0
let settle_bias_mv = 0

* ==============================================================================
* Pre-run to periodic steady state
* ==============================================================================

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

* ==============================================================================
* Search run and scored runs
* ==============================================================================

* The search run, marked by an applied delay of -1, runs at zero delay from
* search_code and gives this corner's lock from its last 8 cycles. It needs
* 12 cycles after its fine steps began and lasts at most 33 cycles. Each
* scored run is then preset 3 codes above its expected lock and averages
* the 32 cycles that begin 8 cycles after its fine steps began, so it needs
* 40 cycles after that start. It lasts at most 65 cycles.
*
* Every run stops once the cycles its figures need are in. It first stops
* 24 cycles after the release, finds the cycle whose change is not a 2 LSB
* step (its fine steps' start, as scripts/measure.tcl defines it), and then
* resumes to the edge of the last cycle it needs, or to its end. The code
* record starts after the release, because an edge within 0.1 ns of it can
* still load the preset.
foreach applied -1 0 1.3e-9 4.6e-9 8.1e-9

  if $applied < 0
    let preset = search_code
    let after_fine = 12
    let wanted = 33
    let run_stop = 0.38u
    alterparam delay=0
  else
    let preset = zero_lock + $applied / lsb + offset
    let preset = floor(preset + 0.5)
    let preset = preset - 256 * floor(preset / 256)
    let after_fine = 40
    let wanted = 65
    let run_stop = 0.70u
    alterparam delay=$applied
  end
  alterparam start_code=$&preset
  reset
  delete all
  save pi_clk code vdd#branch
  save xcore.tri0 xcore.tri1 xcore.tri2 xcore.tri3 xcore.vcm xcore.vgate xcore.vbn xcore.vbp
  save xcore.xinterp.ga_p xcore.xinterp.ga_n xcore.xinterp.gb_p xcore.xinterp.gb_n
  let delay_ps = $applied * 1e12
  let recorded = 0
  let fine_from = -1
  let from = release_time + 0.1e-9
  let look = release_time + 24 * period
  stop when time > $&look
  tran 0.1n $&run_stop
  let running = 1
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
          if fine_from + after_fine < wanted
            let wanted = fine_from + after_fine
          end
        end
      end
      let recorded = recorded + 1
      let from = edge + 1e-9
    end
    let running = 0
    if (recorded < wanted) and (last_time < run_stop - 1e-12)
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

  if $applied < 0
    if fine_from < 0
      echo "Error: the search run never left its 2 LSB steps"
      quit 1
    end
    if recorded < wanted
      echo "Error: the search run holds $&recorded cycles, fewer than $&wanted"
      quit 1
    end
    let sum = 0
    let cycle = wanted - 8
    while cycle < wanted
      let step = codes[cycle] - codes[wanted - 1]
      let sum = sum + step - 256 * floor((step + 128) / 256)
      let cycle = cycle + 1
    end
    let zero_lock = codes[wanted - 1] + sum / 8
    echo "search_fine_start_cycle = $&fine_from"
    echo "search_cycles = $&recorded"
    echo "search_lock_code = $&zero_lock"
  else
    let cycle = 0
    while cycle < recorded
      let value = codes[cycle]
      echo "$&delay_ps $&preset $&cycle $&value" >> tracking.txt
      let cycle = cycle + 1
    end
    if fine_from < 0
      echo "Error: tracking run at $&delay_ps ps never left its 2 LSB steps"
      quit 1
    end
    if recorded < wanted
      echo "Error: tracking run at $&delay_ps ps holds $&recorded cycles, fewer than $&wanted"
      quit 1
    end
    echo "tracking run at $&delay_ps ps: $&recorded cycles, fine steps from cycle $&fine_from"

    * Settled state: the cycle means of the slow nodes in the first and the
    * last of the 32 averaged cycles, the largest change of each kind over
    * the scored runs printed at the end
    foreach node tri0 tri1 tri2 tri3 vcm vgate vbn vbp
      let slow_$node = integ(v(xcore.$node))
    end
    let slow_ga = integ(v(xcore.xinterp.ga_p) - v(xcore.xinterp.ga_n))
    let slow_gb = integ(v(xcore.xinterp.gb_p) - v(xcore.xinterp.gb_n))
    let at0 = edges[fine_from + 8]
    let at1 = at0 + period
    let at3 = edges[fine_from + 39]
    let at2 = at3 - period
    let n = 0
    foreach node tri0 tri1 tri2 tri3 ga gb vcm vgate vbn vbp
      meas tran level0 find slow_$node at=$&at0
      meas tran level1 find slow_$node at=$&at1
      meas tran level2 find slow_$node at=$&at2
      meas tran level3 find slow_$node at=$&at3
      let change = abs(level3 - level2 - level1 + level0) / period * 1e3
      let run_change[n] = change
      if change > change_of[n]
        let change_of[n] = change
      end
      let n = n + 1
    end
    let run_triangles = vecmax(run_change[0,3])
    let run_gates = vecmax(run_change[4,5])
    let run_bias = vecmax(run_change[6,9])
    echo "settled state at $&delay_ps ps: triangles $&run_triangles mV, gate lines $&run_gates mV, bias lines $&run_bias mV"
  end

  * supply current over the averaged cycles, and the lock that places the
  * next presets
  if $applied = 0
    let first = fine_from + 8
    let last = fine_from + 39
    let average_from = edges[first]
    let average_to = edges[last]
    meas tran supply avg vdd#branch from=$&average_from to=$&average_to
    let idd_ma = -supply * 1e3
    echo "idd_ma = $&idd_ma"
    let sum = 0
    let cycle = first
    while cycle <= last
      let step = codes[cycle] - codes[last]
      let sum = sum + step - 256 * floor((step + 128) / 256)
      let cycle = cycle + 1
    end
    let zero_lock = codes[last] + sum / 32
  end

end

let settle_triangle_mv = vecmax(change_of[0,3])
let settle_gate_mv = vecmax(change_of[4,5])
let settle_bias_mv = vecmax(change_of[6,9])
echo "settle_triangle_mv = $&settle_triangle_mv"
echo "settle_gate_mv = $&settle_gate_mv"
echo "settle_bias_mv = $&settle_bias_mv"
.endc

.end
