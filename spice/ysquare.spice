* ==============================================================================
* ysquare.spice  Current-limited inverting square-up chain
* ==============================================================================

.subckt ysquare in out hold vbn vbp vdd vss

* ------------------------------------------------------------------------------
* First stage, two halves with opposite trip points
* ------------------------------------------------------------------------------
* On a slow ramp a limited inverter moves its output only once the outgoing
* switch drops below the other side's limit. A single stage with both limits
* at iin/2 therefore tripped at the NMOS switch's threshold for both edges,
* because the PMOS limit gave 0.51 iin and the NMOS one 0.77 iin (operating
* points of the schematic mirror, drain at mid-rail, tt). Rising edges came
* early and falling ones late.
*
* Here lo has the weaker pull-up and trips where its NMOS switch carries it,
* hi has the weaker pull-down and trips at vdd less its PMOS switch's
* threshold at that current. The switches need 0.28 and 0.27 V for about
* 5 nA at tt, 0.39 and 0.35 V at slow and 0.16 and 0.18 V at fast (gm/ID
* tables), so the two trip points sit about equally far either side of
* mid-rail, and the second stage waits for the later one.
*
* Switches first, so the input's wire stays short in the drawn row.
XMPLS  lo    in    plo   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMPHS  hi    in    phi   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMNLS  lo    in    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNHS  hi    in    qhi   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* 13 um gives 0.75 to 0.79 iin over the corners, against 0.71 to 0.85 iin
* for hi's 20 um NMOS, so both halves trip at about the same current and
* move their nodes equally fast (same operating points). lo's pull-down needs
* no limit, since its pull-up caps the current.
XMPLL  plo   vbp   vdd   vdd  sg13_lv_pmos  w=0.50u  l=13.0u  ng=1

* Two unit fingers, about 2 iin, so hi's pull-up wins clearly over its
* pull-down at every corner
XMPHL  phi   vbp   vdd   vdd  sg13_lv_pmos  w=1.00u  l=10.0u  ng=2
XMNHL  qhi   vbn   vss   vss  sg13_lv_nmos  w=0.50u  l=20.0u  ng=1

* hold keeps lo and hi low whatever the input does. In power-down vbp is at
* the rail, so a floating input draws nothing; while the ring is held (the
* clock chain's hold), the ring keeps its input high. A PMOS switch on hold in
* series with the pull-up left a node floating between two off devices
* whenever the input was high, and the operating point failed at slow.
XMNLH  lo    hold  vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNHH  hi    hold  vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Second stage, C-element of lo and hi
* ------------------------------------------------------------------------------
* n2 follows lo and hi once they agree. While they differ a keeper of about
* iin each way holds it, so the late input turns n2 about a threshold from
* its own rail. Left floating, n2 crept up by 0.36 V in 15 us at fast and the
* output stage drew a microamp (schematic, the chain alone behind a ring
* stage). Full-strength hold paths, with the old pull-down limit under both
* networks, turned n2 only once lo was near vdd: on the extracted core at
* fast, din_b then rose 6.2 us after a falling din and fell 2.2 us after a
* rising one.
XMP2A  p2    lo    vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMP2B  n2    hi    p2    vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMN2A  n2    lo    q2    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMN2B  q2    hi    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* Keeper limits, one unit finger each. Both are off in power-down, where the
* PMOS stack holds n2 high.
XMP2L  pk    vbp   vdd   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMP2K  n2    out   pk    vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMN2K  n2    out   qk    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMN2L  qk    vbn   vss   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* n2 takes up to 0.6 us from 20 to 80% (extracted core, tt, slow and fast).
* A 13 um limit device here kicked vbn hard enough to stall the solver.
XMP3S  out   n2    vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMN3S  out   n2    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

.ends ysquare
