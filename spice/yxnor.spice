* ==============================================================================
* yxnor.spice  Edge detector with calibration and mode gating
* ==============================================================================

.subckt yxnor a b cal_en stby pd gate gate_b vdd vss

* ------------------------------------------------------------------------------
* Input complements
* ------------------------------------------------------------------------------
XMPA   a_b   a      vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMNA   a_b   a      vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMPB   b_b   b      vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMNB   b_b   b      vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* XNOR as AOI22 of (a, b_b) and (a_b, b)
* ------------------------------------------------------------------------------
XMPX1  px    a      vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMPX2  px    b_b    vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMPX3  xnor  a_b    px    vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMPX4  xnor  b      px    vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMNX1  xnor  a      nx1   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNX2  nx1   b_b    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNX3  xnor  a_b    nx2   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNX4  nx2   b      vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Hold request, low while the ring may run
* ------------------------------------------------------------------------------
XMPH1  ph    xnor   vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMPH2  hold  cal_en ph    vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMNH1  hold  xnor   vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNH2  hold  cal_en vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* gate, forced low by stby or pd
* ------------------------------------------------------------------------------
XMPG1  pg1   hold   vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMPG2  pg2   stby   pg1   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMPG3  gate  pd     pg2   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMNG1  gate  hold   vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNG2  gate  stby   vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNG3  gate  pd     vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

XMPGB  gate_b  gate  vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMNGB  gate_b  gate  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

.ends yxnor
