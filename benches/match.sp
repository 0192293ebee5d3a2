match of the delay stage to a ring stage at a fixed bias
* ==============================================================================
* match.sp  Delay stage against ring stage, timing core alone
* ==============================================================================

.param ibias=10n
.param tedge=1u
.param tstart=100u
.param tbit=25u

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vvdda  vdda  0  {vdd}

* DAC output stand-in: the code-109 current with the output resistance and
* wire load of the PMOS array
Iin    vdda  iin  {ibias}
Rin    vdda  iin  2g
XCin   iin   0    cparasitic  c=10f

* ------------------------------------------------------------------------------
* Control pins from cell drivers
* ------------------------------------------------------------------------------
* cal_en holds gate high, so the ring free-runs while din moves the delay stage
Vstby  stby_src  0  pwl(0 {vdd} 20u {vdd} 20.01u 0)
Rstby  stby_src  stby    10k
Rpd    pd        0       10k
Vcal   cal_src   0  pwl(0 0 20u 0 20.01u {vdd})
Rcal   cal_src   cal_en  10k

* din toggles every tbit from tstart on, 1 us edges through the comparator's
* output resistance
Vdin   din_src   0  pulse(0 {vdd} {tstart} {tedge} {tedge} {tbit - tedge} {2 * tbit})
Rdin   din_src   din     20k

Xcore  din  iin  cal_en  stby  pd  rx_clk  ddin_b  vdda  0  ycore

* sampler and clock-gate inputs of ytrim, with their wires
XCclk  rx_clk  0  cparasitic  c=7f
XCddin ddin_b  0  cparasitic  c=7f

.tran 0.1u {tstart + 11 * tbit} 0 0.5u

* ------------------------------------------------------------------------------
* Ring period on o3, once the start has settled
* ------------------------------------------------------------------------------
.meas tran ring_first  when v(xcore.o3)={vdd/2} rise=1 td={tstart}
.meas tran ring_last   when v(xcore.o3)={vdd/2} rise=2 td={tstart}
.meas tran period_us   param='(ring_last - ring_first) * 1e6'

* ------------------------------------------------------------------------------
* Delay stage, din_b to ddly, one edge of each polarity after the first pair
* ------------------------------------------------------------------------------
.meas tran tau_rise  trig v(xcore.din_b) val={vdd/2} rise=1 td={tstart + 2 * tbit}
+                    targ v(xcore.ddly) val={vdd/2} fall=1 td={tstart + 2 * tbit}
.meas tran tau_fall  trig v(xcore.din_b) val={vdd/2} fall=1 td={tstart + 2 * tbit}
+                    targ v(xcore.ddly) val={vdd/2} rise=1 td={tstart + 2 * tbit}
.meas tran delay_rise_us  param='tau_rise * 1e6'
.meas tran delay_fall_us  param='tau_fall * 1e6'

* three times the mean delay over the mean stage delay, a sixth of the period
.meas tran match_ratio  param='9 * (tau_rise + tau_fall) / (ring_last - ring_first)'

.end
