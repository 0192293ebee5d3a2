* ==============================================================================
* ycore.spice  Timing core: gated ring, delay stage, square-up
* ==============================================================================

.include ystage.spice
.include ysquare.spice
.include yxnor.spice
.include ymirror.spice

.subckt ycore din iin cal_en stby pd rx_clk ddin_b vdda vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xmirror  iin  pd  vbn  vbp  vbn3  vbp3  vdda  vss  ymirror

* The square-up limits take their gate lines through an RC of about 0.14 us,
* so their gate charge at each data edge does not kick the ring's own lines.
XRSN     vbn   vbns  vss   rhigh     w=0.50u  l=100.0u
XRSP     vbp   vbps  vss   rhigh     w=0.50u  l=100.0u
XCSN     vbns  vss   cap_cmim      w=18.00u  l=18.00u
XCSP     vbps  vdda  cap_cmim      w=18.00u  l=18.00u

* ------------------------------------------------------------------------------
* Data path
* ------------------------------------------------------------------------------
Xsqdin   din     din_b   pd    vbns  vbps  vdda  vss  ysquare

* Delay stage, the same cell as the ring on the x3 lines, reset pair off
Xdelay   din_b   ddly    vdda  vss     vdda  vbn3  vbp3  vdda  vss  ystage
Xsqdly   ddly    ddin_b  pd    vbns  vbps  vdda  vss  ysquare

Xxnor    din_b   ddin_b  cal_en  stby  pd  gate  gate_b  vdda  vss  yxnor

* ------------------------------------------------------------------------------
* Ring, held at o1 o2 o3 = 1 0 1 while gate is low
* ------------------------------------------------------------------------------
* Xring1 is held high while its input o3 is high, so gate also opens its
* pull-down. The other stages keep theirs closed and match it while running.
Xring1   o3   o1   gate  vss     gate  vbn  vbp  vdda  vss  ystage
Xring2   o1   o2   vdda  gate_b  vdda  vbn  vbp  vdda  vss  ystage
Xring3   o2   o3   gate  vss     vdda  vbn  vbp  vdda  vss  ystage

* gate_b holds the clock chain's first node low while the ring is held, so a
* reset ends a high clock phase at once, not through the iin/2 pull-down and
* the node's wiring; it is high in power-down and standby as pd would be.
Xsqclk   o3   rx_clk  gate_b  vbns vbps vdda  vss  ysquare

.ends ycore
