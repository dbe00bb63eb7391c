KITAP tracking bench: locked phase at four applied delays

* ------------------------------------------------------------------------------
* tracking.sp : locked code against applied tone delay
* ------------------------------------------------------------------------------

.param pss=1
.param start_code=0 delay=0 amplitude=0.2 release=50n
.param ic_tri0=0 ic_tri1=0 ic_tri2=0 ic_tri3=0
.param ic_ga_p=0 ic_ga_n=0 ic_gb_p=0 ic_gb_n=0

* The zero-delay run starts at the typical lock code, and each delayed run
* 5 codes above the lock expected from the zero-delay run.
.param lock_typical=49
.param preset_offset=5

.include $ROOT/benches/kitap_loop.inc

* The whole loop runs a quarter faster with trapezoidal integration than
* with gear, and it converged at all three corners.
.option method=trap

.csparam vhalf={vdd/2}
.csparam release_time={release}
.csparam lock_default={lock_typical}
.csparam offset={preset_offset}

.control
set noaskquit
shell rm -f tracking.txt
let lsb = 39.0625e-12
let zero_lock = lock_default - offset

* vectors carried across reset must exist before the first analysis
let preset = 0
let delay_ps = 0
let average_from = 0
let idd_ma = 0

* pre-run to periodic steady state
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

foreach applied 0 1.3e-9 4.6e-9 8.1e-9

  * preset within 8 codes of the expected lock
  let preset = zero_lock + $applied / lsb + offset
  let preset = floor(preset + 0.5)
  let preset = preset - 256 * floor(preset / 256)
  alterparam start_code=$&preset
  alterparam delay=$applied
  reset

  * whole loop, 50 ns of settling then 64 cycles
  save pi_clk code vdd#branch
  tran 0.1n 0.7u

  let delay_ps = $applied * 1e12
  let from = release_time
  let cycle = 0
  while cycle < 64
    let edge = -1
    meas tran edge when v(pi_clk)=vhalf rise=1 from=$&from
    if edge < 0
      echo "tracking: no pi_clk edge after $&from s"
      break
    end
    let sample = edge - 0.3e-9
    meas tran value find v(code) at=$&sample
    echo "$&delay_ps $&preset $&cycle $&value" >> tracking.txt
    if cycle = 32
      let average_from = edge
    end
    let from = edge + 1e-9
    let cycle = cycle + 1
  end

  * supply current in lock, and the lock code for the presets
  if $applied = 0
    meas tran supply avg vdd#branch from=$&average_from to=$&edge
    let idd_ma = -supply * 1e3
    echo "idd_ma = $&idd_ma"
    let zero_lock = value
  end

end
.endc

.end
