* ==============================================================================
* yamgate.spice  Gated-oscillator CDR macro, top level
* ==============================================================================
* The leaves (yref, ydac, ycore, ytrim) are supplied by the sign-off run or by
* yamgate/sim.py, and ycal by build/ycal/ycal.spice from make synth, so this
* file includes none of them.

* ------------------------------------------------------------------------------
* Receiver without the calibration logic
* ------------------------------------------------------------------------------
* ycal's ports are ports here, so the receive benches can drive its outputs low
* as ycal does in reset.
.subckt yamgate_rx din pd stby cal_en track rst_n
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7 trim_load
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7
+ ref_clk cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_code6 cal_code7
+ cal_load cal_ref_clk cal_ring_clk cal_track
+ cal_held0 cal_held1 cal_held2 cal_held3 cal_held4 cal_held5 cal_held6 cal_held7
+ cal_rx_data cal_stby cal_pd rx_clk rx_data vdda vddd vddc vss

* bias: reference and DAC
Xref   vbnr  pd  vdda  vss  yref
Xdac   iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  vss  ydac

* timing core, free-running only in search
Xcore  din  iout  search  stby  pd  rx_clk  ddin_b  vdda  vss  ycore

* always-on logic
Xtrim  rx_clk  ddin_b  rx_data
+      trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7  trim_load  rst_n
+      trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7
+      cal_en  track  stby  pd  search  ref_clk  c0 c1 c2 c3 c4 c5 c6 c7
+      cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_code6 cal_code7
+      cal_load  cal_ref_clk  cal_ring_clk  cal_track
+      cal_held0 cal_held1 cal_held2 cal_held3 cal_held4 cal_held5 cal_held6 cal_held7
+      cal_rx_data  cal_stby  cal_pd  vddd  vddc  vss  ytrim

.ends yamgate_rx

* ------------------------------------------------------------------------------
* Whole macro
* ------------------------------------------------------------------------------
.subckt yamgate din pd stby cal_en track rst_n
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7 trim_load
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7
+ ref_clk cal_done cal_timeout rx_clk rx_data vdda vddd vddc vss

Xrx   din  pd  stby  cal_en  track  rst_n
+     trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7  trim_load
+     trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7
+     ref_clk  cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_code6 cal_code7
+     cal_load  cal_ref_clk  cal_ring_clk  cal_track
+     cal_held0 cal_held1 cal_held2 cal_held3 cal_held4 cal_held5 cal_held6 cal_held7
+     cal_rx_data  cal_stby  cal_pd  rx_clk  rx_data  vdda  vddd  vddc  vss  yamgate_rx

Xcal  cal_en  cal_track  cal_ref_clk  cal_ring_clk
+     cal_held0 cal_held1 cal_held2 cal_held3 cal_held4 cal_held5 cal_held6 cal_held7
+     cal_rx_data  cal_stby  cal_pd
+     cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_code6 cal_code7
+     cal_load  cal_done  cal_timeout  vddc  vss  ycal

.ends yamgate
