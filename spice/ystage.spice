* ==============================================================================
* ystage.spice  Current-starved ring stage with reset pair
* ==============================================================================

.subckt ystage in out set_b reset enable vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Starved inverter
* ------------------------------------------------------------------------------
* Two unit fingers, twice the diode current. Every mirror device in the core
* uses the same 0.5 um finger, because the kit's current density per um moves
* with finger width by up to 2x at the slow corner.
XMPB  np    vbp    vdd   vdd  sg13_lv_pmos  w=1.00u  l=10.0u  ng=2
XMPS  out   in     np    vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMNC  out   enable nc    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNS  nc    in     ns    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNB  ns    vbn    vss   vss  sg13_lv_nmos  w=1.00u  l=10.0u  ng=2

* ------------------------------------------------------------------------------
* Reset pair
* ------------------------------------------------------------------------------
* set_b low holds out high, reset high holds it low. A stage held high while
* its input is high must also take enable low, which opens its pull-down and
* makes the stage a NAND, so it does not pull against its reset. A reset
* that comes while in is low leaves nc between two off devices until in rises.
* Such nodes stalled the solver before the sign-off options held
* chgtol=1e-16, and run clean with it.
XMPR  out   set_b  vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMNR  out   reset  vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
XC1   out   vss    cap_cmim  w=16.55u  l=16.55u

.ends ystage
