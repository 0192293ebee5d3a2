reference start-up from a supply ramp
* ==============================================================================
* startup.sp  Reference current after a supply ramp of ramp_us
* ==============================================================================

.param t0=10u
.param tramp={ramp_us*1e-6}
.param tend={t0 + tramp}

* ------------------------------------------------------------------------------
* Supply ramp through the source resistance of the supply
* ------------------------------------------------------------------------------
Vsup   sup   0     pwl(0 0 {t0} 0 {tend} {vdd})
Rsup   sup   vdda  10
Rpd    pd    0     10k

* ------------------------------------------------------------------------------
* Reference with its DAC load
* ------------------------------------------------------------------------------
Xref   vbnr  pd    vdda  0     yref
Xdac   iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  0  ydac
Vout   iout  nl    0
XMl    nl    nl    0     0     sg13_lv_nmos  w=2u  l=10u  ng=1

* code 109 from cells on the same supply
Rc0    vdda  c0    10k
Rc1    c1    0     10k
Rc2    vdda  c2    10k
Rc3    vdda  c3    10k
Rc4    c4    0     10k
Rc5    vdda  c5    10k
Rc6    vdda  c6    10k
Rc7    c7    0     10k

* ------------------------------------------------------------------------------
* Reference current, one finger of the vbnr diode
* ------------------------------------------------------------------------------
Vref   vdda  ncp   0
XMCA   ncp   vbnr  ncm   0     sg13_lv_nmos  w=0.30u  l=10.00u  ng=1
XMCB   ncm   vbnr  0     0     sg13_lv_nmos  w=0.30u  l=10.00u  ng=1

* Both currents are within 0.01% of their values at 2.2 ms from 400 us after
* the ramp on (this deck to 2.4 ms, each corner, schematic), so the settled values are taken
* at 1 ms.
.tran 0.5u {tend + 1.01m}

.meas tran iref_200us  find i(vref) at={tend + 200u}
.meas tran iref_late   find i(vref) at={tend + 1m}
.meas tran iref_early  find i(vref) at={tend + 0.8m}
.meas tran iout_200us  find i(vout) at={tend + 200u}
.meas tran iout_late   find i(vout) at={tend + 1m}
.meas tran iref_error_pct  param='abs(iref_200us / iref_late - 1) * 100'
.meas tran iref_drift_pct  param='abs(iref_early / iref_late - 1) * 100'
.meas tran iout_error_pct  param='abs(iout_200us / iout_late - 1) * 100'
.meas tran iref_na         param='abs(iref_late) * 1e9'

.end
