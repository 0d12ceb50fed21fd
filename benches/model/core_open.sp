Malgap model block run: the core with VREF held, its feedback factor and noise at the run's temperature
* HEADER and NETLIST are replaced by the run's models and cells, and vref_hold is set to the
* VREF that the ideal loop of core.sp reaches at this temperature (malgap/model.py)
.include HEADER
.include NETLIST

XCORE VREF VA VB 0 malgap_core

* VREF HELD
* test fixture only: with VREF from a quiet source the core's own noise appears between VA
* and VB, where the error amplifier's offset and noise also sit
VHOLD VREF 0 DC {vref_hold} AC 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
* VA - VB stays within a few microvolts when vref_hold is the loop's own point
let balance = v(va) - v(vb)
wrdata core_balance.dat balance
* the feedback factor: VA - VB per volt of VREF; the noise gain N is its inverse
ac lin 1 1 1
let beta = real(v(va) - v(vb))
wrdata core_beta.dat beta
noise v(va,vb) VHOLD dec 10 10 1meg
setplot previous
wrdata core_noise.dat onoise_spectrum
.endc
.end
