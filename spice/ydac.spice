* ==============================================================================
* ydac.spice  8-bit PMOS current-steering DAC with 130-unit offset
* ==============================================================================
* Sizes come from sizing/size_ydac.py.

.subckt ydac iout c0 c1 c2 c3 c4 c5 c6 c7 vbnr pd vdda vss

* ------------------------------------------------------------------------------
* Array rail and power-down
* ------------------------------------------------------------------------------
* Master, units and switches share one well on the rail vs. In power-down the
* header opens and the gate line is tied to vs, so every PMOS of the array
* sits at zero gate voltage while vs sinks until the drain junctions stop
* leaking. With the well on vdda the array leaked 0.75 nA at 70 C.
XMPH    vs     pd     vdda   vdda   sg13_lv_pmos  w=1.00u    l=1.00u   ng=1
XMNU    vg     pd     vs     vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1

* output clamp, as the ymirror input opens in power-down
XMNOA   iout   pd     no1    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMNOB   no1    pd     vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1

* ------------------------------------------------------------------------------
* Master
* ------------------------------------------------------------------------------
* copy of the reference, four fingers of the yref diode
XMNCA   nc     vbnr   nc1    vss    sg13_lv_nmos  w=1.20u    l=10.00u  ng=4
XMNCB   nc1    vbnr   vss    vss    sg13_lv_nmos  w=1.20u    l=10.00u  ng=4
XMSC    nc     pd     vg     vs     sg13_lv_pmos  w=0.30u    l=1.00u   ng=1

* The master keeps the finger width of the units because the narrow-width
* shift of this PMOS moves with corner. At 4 um it tracks the 40 um units
* within 1.5% over the corners, against 13% at 1 um.
XMPM    vg     vg     vs     vs     sg13_lv_pmos  w=20.80u   l=4.00u   ng=52

* ------------------------------------------------------------------------------
* Release branch
* ------------------------------------------------------------------------------
* After power-down the gate line must fall 0.13 to 0.30 V with about 12 pF on
* it, which the master copy alone slews in over 200 us at slow. For a window
* after pd falls a sink of nine times the copy and a diode of nine times the
* master join the master. The sink slews the line while the start-up
* injection of yref lifts vbnr, and the diode keeps the line from falling far
* below its final level. The diode is at 1 um, within 6% of the master density
* over the corners, and what is left after the window decays with the master
* alone.
XMPR    rd     vg     vs     vs     sg13_lv_pmos  w=61.20u   l=1.00u   ng=153
XMSR    vg     winb   rd     vs     sg13_lv_pmos  w=0.30u    l=1.00u   ng=1

* single 10 um fingers track the stacked copy within 2% at a quarter of the
* gate area on vbnr
XMNR    nr     vbnr   vss    vss    sg13_lv_nmos  w=4.80u    l=10.00u  ng=16
XMSN    nr     winb   vg     vs     sg13_lv_pmos  w=0.30u    l=1.00u   ng=1

* Window. w is precharged in power-down and discharged by one finger of the
* reference copy. The start-up injection of yref multiplies that current for
* about a microsecond, which both ends the window early and slews the line.
XMIP    pdb    pd     vdda   vdda   sg13_lv_pmos  w=0.15u    l=1.00u   ng=1
XMIN    pdb    pd     vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMPW    w      pdb    vdda   vdda   sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XCW     w      vss    cap_cmim                    w=7.00u    l=7.00u
XMSW    w      pdb    nw     vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMNWA   nw     vbnr   nw1    vss    sg13_lv_nmos  w=0.30u    l=10.00u  ng=1
XMNWB   nw1    vbnr   vss    vss    sg13_lv_nmos  w=0.30u    l=10.00u  ng=1

* winb is low while w is high and pd is low. The long PMOS limits the
* crowbar current on the slow edge of w.
XMGPA   winb   w      vdda   vdda   sg13_lv_pmos  w=0.15u    l=4.00u   ng=1
XMGPB   winb   pdb    vdda   vdda   sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XMGNA   winb   w      ng1    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMGNB   ng1    pdb    vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1

* ------------------------------------------------------------------------------
* Offset, 130 units
* ------------------------------------------------------------------------------
* The first step is one unit against the offset, so 130 units keep it near
* 0.78%, with room under the 1% step limit for the ring's nonlinearity.
XMPO    dof    vg     vs     vs     sg13_lv_pmos  w=52.00u   l=40.00u  ng=130
XMSO    iout   vss    dof    vs     sg13_lv_pmos  w=19.50u   l=0.50u   ng=130

* ------------------------------------------------------------------------------
* Binary bits, out when ck is high
* ------------------------------------------------------------------------------
XMPB0   d0     vg     vs     vs     sg13_lv_pmos  w=0.40u    l=40.00u  ng=1
XMSO0   iout   cb0    d0     vs     sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XMSD0   vss    c0     d0     vs     sg13_lv_pmos  w=0.15u    l=0.50u   ng=1

XMPB1   d1     vg     vs     vs     sg13_lv_pmos  w=0.80u    l=40.00u  ng=2
XMSO1   iout   cb1    d1     vs     sg13_lv_pmos  w=0.30u    l=0.50u   ng=2
XMSD1   vss    c1     d1     vs     sg13_lv_pmos  w=0.30u    l=0.50u   ng=2

XMPB2   d2     vg     vs     vs     sg13_lv_pmos  w=1.60u    l=40.00u  ng=4
XMSO2   iout   cb2    d2     vs     sg13_lv_pmos  w=0.60u    l=0.50u   ng=4
XMSD2   vss    c2     d2     vs     sg13_lv_pmos  w=0.60u    l=0.50u   ng=4

XMPB3   d3     vg     vs     vs     sg13_lv_pmos  w=3.20u    l=40.00u  ng=8
XMSO3   iout   cb3    d3     vs     sg13_lv_pmos  w=1.20u    l=0.50u   ng=8
XMSD3   vss    c3     d3     vs     sg13_lv_pmos  w=1.20u    l=0.50u   ng=8

XMPB4   d4     vg     vs     vs     sg13_lv_pmos  w=6.40u    l=40.00u  ng=16
XMSO4   iout   cb4    d4     vs     sg13_lv_pmos  w=2.40u    l=0.50u   ng=16
XMSD4   vss    c4     d4     vs     sg13_lv_pmos  w=2.40u    l=0.50u   ng=16

XMPB5   d5     vg     vs     vs     sg13_lv_pmos  w=12.80u   l=40.00u  ng=32
XMSO5   iout   cb5    d5     vs     sg13_lv_pmos  w=4.80u    l=0.50u   ng=32
XMSD5   vss    c5     d5     vs     sg13_lv_pmos  w=4.80u    l=0.50u   ng=32

XMPB6   d6     vg     vs     vs     sg13_lv_pmos  w=25.60u   l=40.00u  ng=64
XMSO6   iout   cb6    d6     vs     sg13_lv_pmos  w=9.60u    l=0.50u   ng=64
XMSD6   vss    c6     d6     vs     sg13_lv_pmos  w=9.60u    l=0.50u   ng=64

XMPB7   d7     vg     vs     vs     sg13_lv_pmos  w=51.20u   l=40.00u  ng=128
XMSO7   iout   cb7    d7     vs     sg13_lv_pmos  w=19.20u   l=0.50u   ng=128
XMSD7   vss    c7     d7     vs     sg13_lv_pmos  w=19.20u   l=0.50u   ng=128

* ------------------------------------------------------------------------------
* Code complements
* ------------------------------------------------------------------------------
* stacked NMOS for power-down leakage
XMIP0   cb0    c0     vdda   vdda   sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XMINA0  cb0    c0     ni0    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMINB0  ni0    c0     vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMIP1   cb1    c1     vdda   vdda   sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XMINA1  cb1    c1     ni1    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMINB1  ni1    c1     vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMIP2   cb2    c2     vdda   vdda   sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XMINA2  cb2    c2     ni2    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMINB2  ni2    c2     vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMIP3   cb3    c3     vdda   vdda   sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XMINA3  cb3    c3     ni3    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMINB3  ni3    c3     vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMIP4   cb4    c4     vdda   vdda   sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XMINA4  cb4    c4     ni4    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMINB4  ni4    c4     vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMIP5   cb5    c5     vdda   vdda   sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XMINA5  cb5    c5     ni5    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMINB5  ni5    c5     vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMIP6   cb6    c6     vdda   vdda   sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XMINA6  cb6    c6     ni6    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMINB6  ni6    c6     vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMIP7   cb7    c7     vdda   vdda   sg13_lv_pmos  w=0.15u    l=0.50u   ng=1
XMINA7  cb7    c7     ni7    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1
XMINB7  ni7    c7     vss    vss    sg13_lv_nmos  w=0.15u    l=0.13u   ng=1

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
XCVG    vg     vss    cparasitic  c=40f
XCIOUT  iout   vss    cparasitic  c=10f

.ends ydac
