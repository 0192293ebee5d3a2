* ==============================================================================
* yref.spice  Weak-inversion beta-multiplier current reference
* ==============================================================================
* Sizes come from sizing/size_yref.py.

.subckt yref vbnr pd vdda vss

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
XMIP   pdb   pd    vdda  vdda  sg13_lv_pmos  w=0.15u  l=1.00u   ng=1
XMIN   pdb   pd    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u   ng=1

* ------------------------------------------------------------------------------
* Beta multiplier, K = 8
* ------------------------------------------------------------------------------
* The weak-inversion pair is PMOS. An NMOS pair would put its diode near
* 0.1 V at fast, where it leaves saturation and widens the current spread.
XMP1   vbp   vbp   vdda  vdda  sg13_lv_pmos  w=2.00u  l=10.00u  ng=1
XMP2   vbnr  vbp   np    vdda  sg13_lv_pmos  w=16.00u l=10.00u  ng=8

* NMOS mirror, diode on vbnr as the output
XMN2A  vbnr  vbnr  n2    vss   sg13_lv_nmos  w=0.30u  l=10.00u  ng=1
XMN2B  n2    vbnr  vss   vss   sg13_lv_nmos  w=0.30u  l=10.00u  ng=1
XMN1A  vbp   vbnr  n1    vss   sg13_lv_nmos  w=0.30u  l=10.00u  ng=1
XMN1B  n1    vbnr  n1s   vss   sg13_lv_nmos  w=0.30u  l=10.00u  ng=1

* ------------------------------------------------------------------------------
* Composite resistor
* ------------------------------------------------------------------------------
* The triode string rises with temperature against rhigh's -2300 ppm/K and
* cuts the slow-to-fast current spread from 2.68 to 1.78. Its gates sit on pd,
* which turns off their gate leakage in power-down.
XR1    vdda  nr1   vss   rhigh         w=0.50u  l=98.00u  b=24
XMR1   nr1   pd    nr2   vdda  sg13_lv_pmos  w=0.15u  l=10.00u  ng=1
XMR2   nr2   pd    nr3   vdda  sg13_lv_pmos  w=0.15u  l=10.00u  ng=1
XMR3   nr3   pd    nr4   vdda  sg13_lv_pmos  w=0.15u  l=10.00u  ng=1
XMR4   nr4   pd    nr5   vdda  sg13_lv_pmos  w=0.15u  l=10.00u  ng=1
XMR5   nr5   pd    nr6   vdda  sg13_lv_pmos  w=0.15u  l=10.00u  ng=1
XMR6   nr6   pd    np    vdda  sg13_lv_pmos  w=0.15u  l=10.00u  ng=1

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------
XMPPD  vbp   pdb   vdda  vdda  sg13_lv_pmos  w=0.15u  l=0.50u   ng=1
XMNPS  n1s   pdb   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u   ng=1
XMNPA  vbnr  pd    npd   vss   sg13_lv_nmos  w=0.15u  l=0.13u   ng=1
XMNPB  npd   pd    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u   ng=1

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Power-down clears run, and the MIM holds it low through a supply ramp. The
* injector then lifts vbnr until the copy of the running current pulls run to
* vdda, where the copy carries no current. The injection also slews the DAC
* gate line after power-down release.
XMPS   run   vbp   vdda  vdda  sg13_lv_pmos  w=2.00u  l=10.00u  ng=1
XMNR   run   pd    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u   ng=1
XCR    run   vss   cap_cmim      w=7.00u  l=7.00u
XMPJ1  nj    pd    vdda  vdda  sg13_lv_pmos  w=0.15u  l=4.00u   ng=1
XMPJ2  vbnr  run   nj    vdda  sg13_lv_pmos  w=0.15u  l=4.00u   ng=1

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
XCVBNR vbnr  vss   cparasitic    c=20f
XCVBP  vbp   vss   cparasitic    c=2f

.ends yref
