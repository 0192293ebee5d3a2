release from power-down, reference, DAC and ring
* ==============================================================================
* pdrel.sp  DAC current and ring period after power-down release
* ==============================================================================

.param tpd=100u
.param t200={tpd + 200u}
.param tlate={tpd + 0.8m}

* ------------------------------------------------------------------------------
* Supply and control pins from cell drivers
* ------------------------------------------------------------------------------
* The supply ramps from zero with pd asserted, so the run starts from a
* trivial operating point rather than the solver's transient fallback.
Vdd    vdda  0     pwl(0 0 2u {vdd})
Vpd    spd   0     pwl(0 0 2u {vdd} {tpd} {vdd} {tpd + 20n} 0)
Rpd    spd   pd    2k
XCpd   pd    0     cparasitic  c=20f
Rstby  stby  0     10k
Rcal   cal   0     10k

* din held high, so that din_b keeps its power-down level and the delayed
* data path does not move during the release
Rdin   vdda  din   20k

* ------------------------------------------------------------------------------
* Reference, DAC and timing core
* ------------------------------------------------------------------------------
Xref   vbnr  pd    vdda  0     yref
Xdac   iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  0  ydac
Vout   iout  iin   0
Xcore  din   iin   cal   stby  pd  rx_clk  ddin_b  vdda  0  ycore

* flip-flop and clock-gate inputs in ytrim, with their wires
XCclk  rx_clk  0   cparasitic  c=7f
XCddin ddin_b  0   cparasitic  c=7f

* ------------------------------------------------------------------------------
* Reset code 109 from cell drivers
* ------------------------------------------------------------------------------
Vhi    shi   0     pwl(0 0 2u {vdd})
Rc0    shi   c0    2k
Rc1    c1    0     2k
Rc2    shi   c2    2k
Rc3    shi   c3    2k
Rc4    c4    0     2k
Rc5    shi   c5    2k
Rc6    shi   c6    2k
Rc7    c7    0     2k

* The step cap keeps the solver off the slow mirror nodes. The run may last
* until three periods of a 3.5 kHz ring after the late mark, but autostop ends
* it at the last edge measured.
.option autostop
.tran 0.1u {tlate + 0.9m} 0 0.1u

* ------------------------------------------------------------------------------
* DAC current
* ------------------------------------------------------------------------------
* From 300 us after the release on, the current stays within 0.16% of its
* value at 1.6 ms (this deck to 2.4 ms, each corner, extracted ycore), so the
* settled value is taken at 0.8 ms.
.meas tran iout_200us  find i(vout) at={t200}
.meas tran iout_early  find i(vout) at={tpd + 0.6m}
.meas tran iout_late   find i(vout) at={tlate}
.meas tran dac_error_pct    param='abs(iout_200us / iout_late - 1) * 100'
.meas tran dac_drift_pct    param='abs(iout_early / iout_late - 1) * 100'
.meas tran iout_settled_na  param='abs(iout_late) * 1e9'
.meas tran window_end  when v(xdac.winb)={vdd/2} rise=1 td={tpd}
.meas tran release_window_us  param='(window_end - tpd) * 1e6'

* ------------------------------------------------------------------------------
* Ring period on rx_clk rising edges
* ------------------------------------------------------------------------------
.meas tran edge1  when v(rx_clk)={vdd/2} rise=1 td={t200}
.meas tran edge2  when v(rx_clk)={vdd/2} rise=2 td={t200}
.meas tran late1  when v(rx_clk)={vdd/2} rise=1 td={tlate}
.meas tran late2  when v(rx_clk)={vdd/2} rise=2 td={tlate}
.meas tran late3  when v(rx_clk)={vdd/2} rise=3 td={tlate}
.meas tran period_error_pct  param='abs((edge2 - edge1) / (late3 - late2) - 1) * 100'
.meas tran period_drift_pct  param='abs((late2 - late1) / (late3 - late2) - 1) * 100'
.meas tran period_settled_us param='(late3 - late2) * 1e6'

.end
