* ==============================================================================
* yamgate.spice  Gated-oscillator CDR macro, top level
* ==============================================================================
* The leaves (yref, ydac, ycore, ytrim) are supplied by the sign-off run or by
* yamgate/sim.py, so this file includes none of them.

.subckt yamgate din pd stby cal_en
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7 trim_load
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7
+ ref_clk cal_done cal_timeout rx_clk rx_data vdda vddd vddc vss

* ------------------------------------------------------------------------------
* Bias: reference and DAC
* ------------------------------------------------------------------------------
Xref   vbnr  pd  vdda  vss  yref
Xdac   iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  vss  ydac

* ------------------------------------------------------------------------------
* Timing core
* ------------------------------------------------------------------------------
Xcore  din  iout  cal_en  stby  pd  rx_clk  ddin_b  vdda  vss  ycore

* ------------------------------------------------------------------------------
* Always-on logic
* ------------------------------------------------------------------------------
Xtrim  rx_clk  ddin_b  rx_data
+      trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7  trim_load
+      trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7
+      cal_en  ref_clk  c0 c1 c2 c3 c4 c5 c6 c7
+      cal_low cal_low cal_low cal_low cal_low cal_low cal_low cal_low
+      cal_low  cal_ref_clk  cal_ring_clk
+      vddd  vddc  vss  ytrim

* ------------------------------------------------------------------------------
* Calibration logic port
* ------------------------------------------------------------------------------
* ycal is not part of this netlist yet. Tie devices on vddd hold its outputs low,
* so the held code comes from trim_in and the calibration pins read 0, with vddc
* on or cut.
XMtie0  cal_low      vddd  vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XMtie1  cal_done     vddd  vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XMtie2  cal_timeout  vddd  vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

.ends yamgate
