KITAP interpolator settling bench: code 0 held from the steady-state start
* ------------------------------------------------------------------------------
* interp_settle.sp : phase drift after the steady-state start
* ------------------------------------------------------------------------------

.include $ROOT/benches/kitap_interp.inc

* The fixture's relative tolerance of 1e-3 moves single edges by up to 5 ps
* for one to three cycles at a time with the code held, more than the
* 0.1 LSB (3.9 ps) that this bench resolves; 1e-4 reads the drift without
* them in about half as long again (design note 4.20). The later option
* wins.
.option reltol=1e-4

* ==============================================================================
* Code schedule
* ==============================================================================

* code 0 held for 1.5 us, every edge after 0.1 us
.param first=100n

Vcode    code_src 0        0

.csparam first={first}
.csparam stop=1510n

* ==============================================================================
* Measurements
* ==============================================================================

.control
if length(edge_phase) lt 140
  let found = length(edge_phase)
  echo "Error: $&found pi_clk edges after 0.1 us, 140 expected"
  quit 1
end
if vecmax(abs(edge_code)) gt 0
  echo "Error: a code other than 0 was in force"
  quit 1
end

* drift against the mean of the last ten cycles
let last = length(edge_phase) - 1
let final = mean(edge_phase[last - 9, last])
let drift = edge_phase - final
let drift = drift - 10000*floor((drift + 5000)/10000)
let settle_drift_lsb = vecmax(abs(drift))/39.0625
echo "settle_drift_lsb = $&settle_drift_lsb"

.endc

.end
