* ==============================================================================
* ymirror.spice  Starving bias lines from the DAC current
* ==============================================================================

.subckt ymirror iin pd vbn vbp vbn3 vbp3 vdd vss

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
XMPP   pd_b  pd     vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMNP   pd_b  pd     vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* Every line stays biased in standby and stops only in power-down. At iin/4 a
* line takes tens of microseconds to come back from a rail, and the square-up
* chains need both lines to keep their outputs defined.

* ------------------------------------------------------------------------------
* NMOS diode
* ------------------------------------------------------------------------------
* One unit finger (0.5 um by 10 um) keeps the diode at about 3 U_T at fast,
* 70 C and code 0. A wider diode drops out of saturation there.
* The gate line hangs off the DAC node through a short rhigh strip. A series
* NMOS switch here, with almost no voltage across it, stalled the solver.
XMND   iin   vbn    vss   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XRIN   iin   vbn    vss   rhigh  w=0.50u  l=18.40u
XMNO   vbn   pd     vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* PMOS diode, ring bias
* ------------------------------------------------------------------------------
* A stack of four unit fingers copies about iin/4 into a stack of four PMOS
* fingers, so a single PMOS finger on vbp carries iin again.
XMNK1  k1    vbn    vss   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNK2  k2    vbn    k1    vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNK3  k3    vbn    k2    vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNK4  k4    vbn    k3    vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNKS  vbp   pd_b   k4    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

XMPD1  pd1   vbp    vdd   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPD2  pd2   vbp    pd1   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPD3  pd3   vbp    pd2   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPD4  vbp   vbp    pd3   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPU   vbp   pd_b   vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1

* ------------------------------------------------------------------------------
* Release branch for vbp
* ------------------------------------------------------------------------------
* After power-down vbp must fall about 0.4 V with 0.8 pF on it, mostly the
* square-up filter cap, which the iin/4 leg alone takes 250 us to slew at
* slow. For a window after pd falls, a sink of three legs and a diode of
* three stacks at the density of the leg join it, so the line settles four
* times faster. Each of their devices is three unit fingers.
XMNR1  r1    vbn    vss   vss  sg13_lv_nmos  w=1.50u  l=10.0u  ng=3
XMNR2  r2    vbn    r1    vss  sg13_lv_nmos  w=1.50u  l=10.0u  ng=3
XMNR3  r3    vbn    r2    vss  sg13_lv_nmos  w=1.50u  l=10.0u  ng=3
XMNR4  r4    vbn    r3    vss  sg13_lv_nmos  w=1.50u  l=10.0u  ng=3
XMSN   vbp   winb   r4    vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1

* The release diode has a gate node of its own, joined to vbp in the window
* and held at vdd outside it. With its gates on vbp, its stack nodes rose to
* vdd as the window closed and kicked vbp by millivolts through the oxide.
* Its switch is long because at L = 0.5 um it leaked 80 pA from vdd into
* vbp at fast, which weakened the ring's PMOS by 4%.
XMPR1  q1    rd     vdd   vdd  sg13_lv_pmos  w=1.50u  l=10.0u  ng=3
XMPR2  q2    rd     q1    vdd  sg13_lv_pmos  w=1.50u  l=10.0u  ng=3
XMPR3  q3    rd     q2    vdd  sg13_lv_pmos  w=1.50u  l=10.0u  ng=3
XMPR4  rd    rd     q3    vdd  sg13_lv_pmos  w=1.50u  l=10.0u  ng=3
XMSP   vbp   winb   rd    vdd  sg13_lv_pmos  w=0.30u  l=2.00u  ng=1
XMPQ   rd    win    vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1

* Window. w is precharged in power-down and discharged by a copy of iin/2,
* so it runs only once vbn is back and scales with the current.
XMPW   w     pd_b   vdd   vdd  sg13_lv_pmos  w=0.15u  l=0.50u  ng=1
XCW    w     vss    cap_cmim  w=18.00u  l=18.00u
XMSW   w     pd_b   nw    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNW1  nw    vbn    nw1   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNW2  nw1   vbn    vss   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1

* winb is low while w is high and pd is low. The long PMOS limits the
* crowbar current on the slow edge of w. Two inverters sharpen winb, because
* on an edge of a few microseconds the sink and the diode let go at
* different moments and kicked vbp by up to 15 mV at slow.
XMGPA  wn    w      vdd   vdd  sg13_lv_pmos  w=0.15u  l=4.00u  ng=1
XMGPB  wn    pd_b   vdd   vdd  sg13_lv_pmos  w=0.15u  l=0.50u  ng=1
XMGNA  wn    w      ng1   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMGNB  ng1   pd_b   vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMGIP  win   wn     vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMGIN  win   wn     vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMGBP  winb  win    vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1
XMGBN  winb  win    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Delay stage bias, three times the ring density
* ------------------------------------------------------------------------------
* The same iin/4 legs feed diodes of twelve fingers in series, so a unit
* finger on vbn3 or vbp3 carries about 3 iin.
XMNL1  l1    vbn    vss   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNL2  l2    vbn    l1    vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNL3  l3    vbn    l2    vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNL4  l4    vbn    l3    vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNLS  vbp3  pd_b   l4    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

XMPE1  pe1   vbp3   vdd   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE2  pe2   vbp3   pe1   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE3  pe3   vbp3   pe2   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE4  pe4   vbp3   pe3   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE5  pe5   vbp3   pe4   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE6  pe6   vbp3   pe5   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE7  pe7   vbp3   pe6   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE8  pe8   vbp3   pe7   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE9  pe9   vbp3   pe8   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE10 pe10  vbp3   pe9   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE11 pe11  vbp3   pe10  vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPE12 vbp3  vbp3   pe11  vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPU3  vbp3  pd_b   vdd   vdd  sg13_lv_pmos  w=0.30u  l=0.50u  ng=1

XMPM1  m1    vbp    vdd   vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPM2  m2    vbp    m1    vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPM3  m3    vbp    m2    vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1
XMPM4  vbn3  vbp    m3    vdd  sg13_lv_pmos  w=0.50u  l=10.0u  ng=1

XMNE1  ne1   vbn3   vss   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE2  ne2   vbn3   ne1   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE3  ne3   vbn3   ne2   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE4  ne4   vbn3   ne3   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE5  ne5   vbn3   ne4   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE6  ne6   vbn3   ne5   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE7  ne7   vbn3   ne6   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE8  ne8   vbn3   ne7   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE9  ne9   vbn3   ne8   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE10 ne10  vbn3   ne9   vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE11 ne11  vbn3   ne10  vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNE12 vbn3  vbn3   ne11  vss  sg13_lv_nmos  w=0.50u  l=10.0u  ng=1
XMNO3  vbn3  pd     vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Line decoupling
* ------------------------------------------------------------------------------
* Drain kicks from the starving and square-up devices land on vbn, which also
* biases the first square-up stage. About 1 pF keeps each kick under a
* millivolt. vbp gets none because its iin/4 leg would slew it too slowly
* after power-down.
XCN    vbn   vss    cap_cmim  w=25.80u  l=25.80u

.ends ymirror
