KITAP tracking bench: locked phase at four applied delays

* ------------------------------------------------------------------------------
* tracking.sp : locked code against applied tone delay
* ------------------------------------------------------------------------------

.param pss=1
.param start_code=0 delay=0 amplitude=0.2 release=50n
.param ic_tri0=0 ic_tri1=0 ic_tri2=0 ic_tri3=0
.param ic_ga_p=0 ic_ga_n=0 ic_gb_p=0 ic_gb_n=0

* The search run starts from a code near the lock at typical. It reaches
* its fine steps by cycle 28 from anywhere within 40 codes, and every scored
* run is then preset 3 codes above its expected lock.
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

* vectors carried across reset must exist before the first analysis
let preset = 0
let delay_ps = 0
let average_from = 0
let average_to = 0
let idd_ma = 0
let zero_lock = 0
let found = 0
let codes = vector(60)

* ==============================================================================
* Pre-run to periodic steady state
* ==============================================================================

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

* ==============================================================================
* Search run: this corner's lock at zero delay
* ==============================================================================

alterparam start_code=$&search_code
alterparam delay=0
reset
save pi_clk code
tran 0.1n 0.38u

* The fine steps must have begun before the last 4 cycles, whose mean is the
* lock. Coarse steps change the code by exactly 2. An edge within 0.1 ns of
* the release can still load the preset, so the record starts after it.
let from = release_time + 0.1e-9
let cycle = 0
let previous = search_code
let fine_from = -1
let sum = 0
while cycle < 32
  let edge = -1
  meas tran edge when v(pi_clk)=vhalf rise=1 from=$&from
  if edge < 0
    echo "Error: search run has no pi_clk edge after $&from s"
    quit 1
  end
  let sample = edge - 0.3e-9
  meas tran value find v(code) at=$&sample
  let step = value - previous
  let step = step - 256 * floor((step + 128) / 256)
  if (fine_from < 0) and (cycle > 0) and ((abs(step) < 1.5) or (abs(step) > 2.5))
    let fine_from = cycle
  end
  if cycle = 28
    let found = value
  end
  if cycle > 28
    let step = value - found
    let sum = sum + step - 256 * floor((step + 128) / 256)
  end
  let previous = value
  let from = edge + 1e-9
  let cycle = cycle + 1
end
if (fine_from < 0) or (fine_from > 28)
  echo "Error: the search run was still in coarse steps at cycle 28"
  quit 1
end
let zero_lock = found + sum / 4
echo "search_fine_start_cycle = $&fine_from"
echo "search_lock_code = $&zero_lock"

* ==============================================================================
* Scored runs
* ==============================================================================

foreach applied 0 1.3e-9 4.6e-9 8.1e-9

  let preset = zero_lock + $applied / lsb + offset
  let preset = floor(preset + 0.5)
  let preset = preset - 256 * floor(preset / 256)
  alterparam start_code=$&preset
  alterparam delay=$applied
  reset

  * 50 ns of settling then 60 cycles, enough for fine steps from cycle 20
  * and the 32 averaged cycles 8 cycles later
  save pi_clk code vdd#branch
  tran 0.1n 0.66u
  rusage all

  let delay_ps = $applied * 1e12
  let from = release_time + 0.1e-9
  let cycle = 0
  while cycle < 60
    let edge = -1
    meas tran edge when v(pi_clk)=vhalf rise=1 from=$&from
    if edge < 0
      echo "Error: tracking run at $&delay_ps ps has no pi_clk edge after $&from s"
      quit 1
    end
    let sample = edge - 0.3e-9
    meas tran value find v(code) at=$&sample
    let codes[cycle] = value
    echo "$&delay_ps $&preset $&cycle $&value" >> tracking.txt
    if cycle = 20
      let average_from = edge
    end
    if cycle = 51
      let average_to = edge
    end
    let from = edge + 1e-9
    let cycle = cycle + 1
  end

  * supply current over cycles 20 to 51, and the lock that places the next
  * presets from cycles 36 to 51
  if $applied = 0
    meas tran supply avg vdd#branch from=$&average_from to=$&average_to
    let idd_ma = -supply * 1e3
    echo "idd_ma = $&idd_ma"
    let sum = 0
    let cycle = 36
    while cycle < 52
      let step = codes[cycle] - codes[51]
      let sum = sum + step - 256 * floor((step + 128) / 256)
      let cycle = cycle + 1
    end
    let zero_lock = codes[51] + sum / 16
  end

end
.endc

.end
