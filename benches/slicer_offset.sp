KITAP slicer offset, clock slid past the tone's rising crossing
* ------------------------------------------------------------------------------
* slicer_offset.sp : slicer and retime decision flip against clock phase
* ------------------------------------------------------------------------------

.param lsb        = 39.0625p
.param tone_phase = -3
.param clk_start  = 9n
.param clk_period = {10n + lsb}
.csparam half_vdd   = {vdd/2}
.csparam tone_phase = {tone_phase}

* ==============================================================================
* Supplies and bias
* ==============================================================================

Vdd        vdd        0             {vdd}
Vsense     vdd        vdd_detector  0
Xbias      vdd 0 vbn vbp vcm vgate kitap_bias

* ==============================================================================
* Tone, 100 mV peak differential, 1 kOhm a side
* ==============================================================================

* The tone starts at -3 degrees, the phase advance of the slicer's coupling network, so
* the coupling capacitors start near their steady charge and one warm-up
* cycle is enough.
Vtone_p    tone_p     0  SIN({vdd/2}  0.05 100meg 0 0 {tone_phase})
Vtone_n    tone_n     0  SIN({vdd/2} -0.05 100meg 0 0 {tone_phase})
Rsource_p  tone_p     sig_p  1k
Rsource_n  tone_n     sig_n  1k

* ==============================================================================
* Clock, pulse through an inverter pair
* ==============================================================================

Vclock     clk_source 0  PULSE(0 {vdd} {clk_start} 50p 50p {clk_period/2 - 50p} {clk_period})
XM1   clk_mid    clk_source vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u  pd=4.58u
XM2   clk_mid    clk_source 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u  pd=2.58u
XM3   pi_clk     clk_mid    vdd  vdd  sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM4   pi_clk     clk_mid    0    0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u  pd=8.58u

* logic clock input, about 30 fF
XM5   logic_clk  pi_clk     vdd  vdd  sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM6   logic_clk  pi_clk     0    0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u  pd=8.58u
Cw_pi_clk  pi_clk     0  20f    $ estimated wire load

* ==============================================================================
* Slicer and retime
* ==============================================================================

Xslicer    vdd_detector 0 sig_p sig_n pi_clk vbn dec kitap_slicer
Xretime    vdd_detector 0 dec pi_clk late kitap_retime
Cw_dec     dec        0  5f     $ estimated wire load

* logic input on late, about 5 fF
XM7   logic_late late       vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u  pd=4.58u
XM8   logic_late late       0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u  pd=2.58u

* ==============================================================================
* Coarse and fine slides
* ==============================================================================

.control
save v(pi_clk) v(late) i(vsense)

let lsb        = 39.0625e-12
let period     = 10e-9
let warmup     = 1
let driver     = 100e-12
let shift      = -tone_phase/360*period
let late_100ps = -1
let idd_ua     = -1
let new_file   = 1
let stage      = 0

* Stage 0 moves the clock 1 LSB a cycle from about -18 to +18 LSB, with one cycle
* at +100 ps. Stage 1 moves it 1/8 LSB a cycle across the bracket found.
while stage lt 2
  if stage eq 0
    let cycles = warmup + 37
    let step   = lsb
    let start  = 100e-12 - (21 + warmup)*lsb
  else
    let cycles = warmup + 16
    let step   = lsb/8
    let start  = (zero_high + one_low)/2*lsb - 15/16*lsb - warmup*step
    let driver = delay_sum/delay_count
  end
  let clock_period = period + step
  let clock_start  = start + period + shift - 25e-12 - driver
  let stop         = clock_start + cycles*clock_period + 6.5e-9
  alterparam clk_start = $&clock_start
  alterparam clk_period = $&clock_period
  reset
  tran 10p $&stop 0 100p

  let zero_high   = -1e3
  let one_low     = 1e3
  let delay_sum   = 0
  let delay_count = 0
  let n = 0
  while n lt cycles

    * clock edge at half vdd on the slicer pin
    let expect = clock_start + 25e-12 + n*clock_period + driver
    let search = expect - 2e-9
    let edge   = 0
    meas tran edge when v(pi_clk)=$&half_vdd rise=1 td=$&search
    if abs(edge - expect) gt 1e-9
      echo "Error: no clock edge near $&expect s"
      quit 1
    end
    let delay_sum   = delay_sum + edge - (clock_start + 25e-12 + n*clock_period)
    let delay_count = delay_count + 1

    * position against the ideal crossing at the source
    let crossing = floor((edge - shift)/period + 0.5)*period + shift
    let position = (edge - crossing)/lsb

    * decision, read from late after the falling edge
    let sample = edge + 6e-9
    let level  = -1
    meas tran level find v(late) at=$&sample
    if level lt -0.5
      echo "Error: late not found at $&sample s"
      quit 1
    end
    if abs(level - half_vdd) lt 0.6*half_vdd
      echo "Error: late at $&level V is no logic level at $&sample s"
      quit 1
    end
    let decision = level gt half_vdd

    if n ge warmup
      if new_file eq 1
        echo "$&position $&decision" > decisions.txt
        let new_file = 0
      else
        echo "$&position $&decision" >> decisions.txt
      end
      if decision eq 0
        if position gt zero_high
          let zero_high = position
        end
      else
        if position lt one_low
          let one_low = position
        end
      end
      if stage eq 0
        if abs(position - 100e-12/lsb) lt 0.5
          let late_100ps = decision
        end
      end
    end
    let n = n + 1
  end

  if zero_high lt -1e2
    echo "Error: no decision of 0 in stage $&stage"
    quit 1
  end
  if one_low gt 1e2
    echo "Error: no decision of 1 in stage $&stage"
    quit 1
  end

  if stage eq 0
    let from = clock_start + warmup*clock_period
    let to   = clock_start + cycles*clock_period
    let idd  = 0
    meas tran idd avg i(vsense) from=$&from to=$&to
    if idd le 0
      echo "Error: no slicer supply current"
      quit 1
    end
    let idd_ua = idd*1e6
  end
  let stage = stage + 1
end

if late_100ps lt 0
  echo "Error: no coarse cycle within 0.5 LSB of 100 ps"
  quit 1
end
echo "dec_late_100ps = $&late_100ps"
echo "idd_ua = $&idd_ua"
.endc

.end
