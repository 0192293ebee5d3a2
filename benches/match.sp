match of the delay stage to a ring stage at a fixed bias
* ==============================================================================
* match.sp  Delay stage against ring stage 1, timing core alone
* ==============================================================================

.param ibias=10n
.param tedge=1u
.param tstart=100u
.param tbit=60u

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vvdda  vdda  0  {vdd}

* DAC output stand-in: the code-109 current with the output resistance and
* the drain and wire capacitance of the PMOS array
Iin    vdda  iin  {ibias}
Rin    vdda  iin  2g
XCin   iin   0    cparasitic  c=70f

* ------------------------------------------------------------------------------
* Control pins from cell drivers
* ------------------------------------------------------------------------------
Vstby  stby_src  0  pwl(0 {vdd} 20u {vdd} 20.01u 0)
Rstby  stby_src  stby    10k
Rpd    pd        0       10k
Rcal   cal_en    0       10k

* one data bit, 1 us edges through the comparator's output resistance
Vdin   din_src   0  pwl(0 0 {tstart} 0 {tstart + tedge} {vdd}
+                       {tstart + tbit} {vdd} {tstart + tbit + tedge} 0)
Rdin   din_src   din     20k

Xcore  din  iin  cal_en  stby  pd  rx_clk  ddin_b  vdda  0  ycore

* sampler and clock-gate inputs of ytrim, with their wires
XCclk  rx_clk  0  cparasitic  c=7f
XCddin ddin_b  0  cparasitic  c=7f

* Steps are capped at 0.1 us, as in the receive runs: at 0.5 us a mismatch
* sample at tt stopped with "timestep too small" on iin after the data edge
.tran 0.1u {tstart + tbit + 40u} 0 0.1u

* ------------------------------------------------------------------------------
* Pull-down delays after the falling data edge
* ------------------------------------------------------------------------------
* Both stages see a sharp input edge here, din_b from its square-up chain and
* gate from the XNOR as the ring is released, so their delays compare at
* every corner. The delay stage runs at three times the ring's current.
* The run ends before the ring's next cycle, so the last edges are these.
.meas tran tau_delay  trig v(xcore.din_b) val={vdd/2} rise=last
+                     targ v(xcore.ddly)  val={vdd/2} fall=last
.meas tran tau_ring   trig v(xcore.gate)  val={vdd/2} rise=last
+                     targ v(xcore.o1)    val={vdd/2} fall=last
.meas tran delay_stage_us  param='tau_delay * 1e6'
.meas tran ring_stage_us   param='tau_ring * 1e6'
.meas tran match_ratio     param='3 * tau_delay / tau_ring'

.end
