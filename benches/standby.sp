standby supply power of the whole macro
* ==============================================================================
* standby.sp  Standby power with the calibration supply cut
* ==============================================================================

.include ../spice/yamgate.spice

* ------------------------------------------------------------------------------
* Supplies, one ammeter each
* ------------------------------------------------------------------------------
* ramped from zero, so the run starts from a trivial operating point
Vvdda  vdda  0  pwl(0 0 2u {vdd})
Vvddd  vddd  0  pwl(0 0 2u {vdd})

* vddc is switched off, its rail discharged through the switch resistance
Vvddc  vddc_src  0  0
Rvddc  vddc_src  vddc  1k

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* din held low through the comparator's output resistance
Vdin   din_src   0  0
Rdin   din_src   din  20k

* standby from power-up, pd low
Vpd    pd_src    0  0
Rpd    pd_src    pd  10k
Vstby  stby_src  0  pwl(0 0 2u {vdd})
Rstby  stby_src  stby  10k
Vcal   cal_src   0  0
Rcal   cal_src   cal_en  10k
Rtrk   cal_src   track   10k

* ref_clk floats with vddc cut, held near mid-rail through a high resistance
Vref   ref_src   0  {vdd / 2}
Rref   ref_src   ref_clk  10Meg

* rst_n low while vddd comes up
Vrst   rst_src   0  pwl(0 0 5u 0 5.01u {vdd})
Rrst   rst_src   rst_n  10k

* ycal's outputs low, as in its reset
Vcallow  cal_low  0  0
Rcal0    cal_low  cal_code0  10k
Rcal1    cal_low  cal_code1  10k
Rcal2    cal_low  cal_code2  10k
Rcal3    cal_low  cal_code3  10k
Rcal4    cal_low  cal_code4  10k
Rcal5    cal_low  cal_code5  10k
Rcal6    cal_low  cal_code6  10k
Rcal7    cal_low  cal_code7  10k
Rcal8    cal_low  cal_load   10k

* held code 109 (0x6D)
Vtrim0  trim_src0  0  pwl(0 0 2u {vdd})
Vtrim1  trim_src1  0  0
Vtrim2  trim_src2  0  pwl(0 0 2u {vdd})
Vtrim3  trim_src3  0  pwl(0 0 2u {vdd})
Vtrim4  trim_src4  0  0
Vtrim5  trim_src5  0  pwl(0 0 2u {vdd})
Vtrim6  trim_src6  0  pwl(0 0 2u {vdd})
Vtrim7  trim_src7  0  0
Rtrim0  trim_src0  trim_in0  10k
Rtrim1  trim_src1  trim_in1  10k
Rtrim2  trim_src2  trim_in2  10k
Rtrim3  trim_src3  trim_in3  10k
Rtrim4  trim_src4  trim_in4  10k
Rtrim5  trim_src5  trim_in5  10k
Rtrim6  trim_src6  trim_in6  10k
Rtrim7  trim_src7  trim_in7  10k
Vload  load_src  0  pwl(0 0 10u 0 10.01u {vdd} 15.99u {vdd} 16u 0)
Rload  load_src  trim_load  10k

* ------------------------------------------------------------------------------
* Macro and its loads
* ------------------------------------------------------------------------------
X1  din pd stby cal_en track rst_n
+   trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7 trim_load
+   trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7
+   ref_clk cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_code6 cal_code7
+   cal_load cal_ref_clk cal_ring_clk cal_track
+   cal_held0 cal_held1 cal_held2 cal_held3 cal_held4 cal_held5 cal_held6 cal_held7
+   cal_rx_data cal_stby cal_pd rx_clk rx_data vdda vddd vddc 0  yamgate_rx

* ycal's inputs on the levels that ytrim gates with cal_en
Ctrk    cal_track    0  2f
Chld0   cal_held0    0  2f
Chld1   cal_held1    0  2f
Chld2   cal_held2    0  2f
Chld3   cal_held3    0  2f
Chld4   cal_held4    0  2f
Chld5   cal_held5    0  2f
Chld6   cal_held6    0  2f
Chld7   cal_held7    0  2f
Cgdat   cal_rx_data  0  2f
Cgsby   cal_stby     0  2f
Cgpd    cal_pd       0  2f


Cclk   rx_clk   0  10f
Cdata  rx_data  0  10f

* ------------------------------------------------------------------------------
* Power once the reference and DAC have settled
* ------------------------------------------------------------------------------
* Nothing switches after the load pulse, so steps of up to 1 us are taken
* (run at each corner). The supply currents are within 0.1% of their values
* at 500 us from 200 us on (this deck to 500 us at tt, extracted ycore).
.tran 0.1u 300u 0 1u
.meas tran analog_a  avg i(Vvdda) from=200u to=300u
.meas tran logic_a   avg i(Vvddd) from=200u to=300u
.meas tran power_nw  param='-(analog_a + logic_a) * vdd * 1e9'

.end
