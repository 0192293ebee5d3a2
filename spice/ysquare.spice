* ==============================================================================
* ysquare.spice  Current-limited inverting square-up chain
* ==============================================================================

.subckt ysquare in out hold vbn vbp vdd vss

* ------------------------------------------------------------------------------
* First stage, limited both ways
* ------------------------------------------------------------------------------
* A unit finger at twice the length limits each side to about iin/2. A
* two-finger stack did the same but its millivolt middle node stalled the
* solver at the output edges. On a slow ramp
* the output moves only once the outgoing switch drops below its limit, so
* the edge lags the mid-rail crossing by a few microseconds.
XMP1L  p1    vbp   vdd   vdd  sg13_lv_pmos  w=0.50u  l=20.0u  ng=1
XMP1S  n1    in    p1    vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMN1S  n1    in    q1    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMN1L  q1    vbn   vss   vss  sg13_lv_nmos  w=0.50u  l=20.0u  ng=1

* hold keeps n1 low whatever the input does. In power-down vbp is at the rail,
* so a floating input draws nothing; while the ring is held (the clock chain's
* hold), the ring keeps its input high. A PMOS switch on hold in series with
* the pull-up left a node floating between two off devices whenever the input
* was high, and the operating point failed at slow.
XMN1H  n1    hold  vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Second stage, limited on the pull-down side
* ------------------------------------------------------------------------------
* vbp is released in power-down, so this stage pulls up without a limit and
* stays defined. Crowbar current is still capped by the pull-down limit.
XMP2S  n2    n1    vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMN2S  n2    n1    q2    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMN2L  q2    vbn   vss   vss  sg13_lv_nmos  w=1.30u  l=0.50u  ng=1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Its input edge is under 0.2 us, so a plain inverter costs about 50 fC an
* edge. A 13 um limit device here kicked vbn hard enough to stall the solver.
XMP3S  out   n2    vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMN3S  out   n2    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

.ends ysquare
