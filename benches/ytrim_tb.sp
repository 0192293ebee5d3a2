ytrim function: held code, code gate, clock gates and sampler
* ==============================================================================
* ytrim_tb.sp  Functional testbench of the always-on logic
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The loads have their own supply so that vddd carries ytrim alone.
Vddd   vddd   0  {vdd}
Vddc   vddc   0  {vdd}
Vload  vload  0  {vdd}

* ------------------------------------------------------------------------------
* Stored code and its strobe
* ------------------------------------------------------------------------------
* trim_in is 109 (0x6D) until 6 us, then 146 (0x92)
Vtin0  stin0  0  pwl(0 {vdd} 6u {vdd} 6.01u 0)
Vtin1  stin1  0  pwl(0 0     6u 0     6.01u {vdd})
Vtin2  stin2  0  pwl(0 {vdd} 6u {vdd} 6.01u 0)
Vtin3  stin3  0  pwl(0 {vdd} 6u {vdd} 6.01u 0)
Vtin4  stin4  0  pwl(0 0     6u 0     6.01u {vdd})
Vtin5  stin5  0  pwl(0 {vdd} 6u {vdd} 6.01u 0)
Vtin6  stin6  0  pwl(0 {vdd} 6u {vdd} 6.01u 0)
Vtin7  stin7  0  pwl(0 0     6u 0     6.01u {vdd})
Rtin0  stin0  trim_in0  10k
Rtin1  stin1  trim_in1  10k
Rtin2  stin2  trim_in2  10k
Rtin3  stin3  trim_in3  10k
Rtin4  stin4  trim_in4  10k
Rtin5  stin5  trim_in5  10k
Rtin6  stin6  trim_in6  10k
Rtin7  stin7  trim_in7  10k

Vtld   stld   0  pwl(0 0 2u 0 2.01u {vdd} 4u {vdd} 4.01u 0 10u 0 10.01u {vdd} 12u {vdd} 12.01u 0)
Rtld   stld   trim_load  10k

* ------------------------------------------------------------------------------
* Calibration side
* ------------------------------------------------------------------------------
* cal_code is 0, 60 (0x3C) from 14 us, 195 (0xC3) from 24 us, 0 from 34 us
Vcc0   scc0   0  pwl(0 0 24u 0 24.01u {vdd} 34u {vdd} 34.01u 0)
Vcc1   scc1   0  pwl(0 0 24u 0 24.01u {vdd} 34u {vdd} 34.01u 0)
Vcc2   scc2   0  pwl(0 0 14u 0 14.01u {vdd} 24u {vdd} 24.01u 0)
Vcc3   scc3   0  pwl(0 0 14u 0 14.01u {vdd} 24u {vdd} 24.01u 0)
Vcc4   scc4   0  pwl(0 0 14u 0 14.01u {vdd} 24u {vdd} 24.01u 0)
Vcc5   scc5   0  pwl(0 0 14u 0 14.01u {vdd} 24u {vdd} 24.01u 0)
Vcc6   scc6   0  pwl(0 0 24u 0 24.01u {vdd} 34u {vdd} 34.01u 0)
Vcc7   scc7   0  pwl(0 0 24u 0 24.01u {vdd} 34u {vdd} 34.01u 0)
Rcc0   scc0   cal_code0  10k
Rcc1   scc1   cal_code1  10k
Rcc2   scc2   cal_code2  10k
Rcc3   scc3   cal_code3  10k
Rcc4   scc4   cal_code4  10k
Rcc5   scc5   cal_code5  10k
Rcc6   scc6   cal_code6  10k
Rcc7   scc7   cal_code7  10k

* The first cal_load pulse comes with cal_en low and must be ignored.
Vcld   scld   0  pwl(0 0 16u 0 16.01u {vdd} 18u {vdd} 18.01u 0 27u 0 27.01u {vdd} 29u {vdd} 29.01u 0)
Rcld   scld   cal_load  10k

* cal_en rises and falls while ref_clk is high, to catch a cut clock pulse
Vcen   scen   0  pwl(0 0 20.7u 0 20.71u {vdd} 31.7u {vdd} 31.71u 0)
Rcen   scen   cal_en  10k

* ------------------------------------------------------------------------------
* Clocks and data
* ------------------------------------------------------------------------------
Vref   sref   0  pulse(0 {vdd} 0.5u 10n 10n 0.49u 1u 36)
Rref   sref   ref_clk  10k
Vrx    srx    0  pulse(0 {vdd} 1u 10n 10n 1.24u 2.5u 15)
Rrx    srx    rx_clk  10k

* ddin_b falls at 17 us while rx_clk is high
Vddin  sddin  0  pwl(0 0 5u 0 5.01u {vdd} 12.5u {vdd} 12.51u 0 15u 0 15.01u {vdd} 17u {vdd} 17.01u 0)
Rddin  sddin  ddin_b  10k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdut   rx_clk  ddin_b  rx_data
+      trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7  trim_load
+      trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7
+      cal_en  ref_clk  c0 c1 c2 c3 c4 c5 c6 c7
+      cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_code6 cal_code7
+      cal_load  cal_ref_clk  cal_ring_clk
+      vddd  vddc  0  ytrim

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* DAC bit complements, ycal clock buffers and the rx_data receiver
Xlc0   nc0  c0  vload  0  sg13g2_inv_1
Xlc1   nc1  c1  vload  0  sg13g2_inv_1
Xlc2   nc2  c2  vload  0  sg13g2_inv_1
Xlc3   nc3  c3  vload  0  sg13g2_inv_1
Xlc4   nc4  c4  vload  0  sg13g2_inv_1
Xlc5   nc5  c5  vload  0  sg13g2_inv_1
Xlc6   nc6  c6  vload  0  sg13g2_inv_1
Xlc7   nc7  c7  vload  0  sg13g2_inv_1
Xlref  nref   cal_ref_clk   vload  0  sg13g2_inv_1
Xlring nring  cal_ring_clk  vload  0  sg13g2_inv_1
Xlrx   nrx    rx_data       vload  0  sg13g2_inv_1

XCo0   trim_out0  0  cparasitic  c=5f
XCo1   trim_out1  0  cparasitic  c=5f
XCo2   trim_out2  0  cparasitic  c=5f
XCo3   trim_out3  0  cparasitic  c=5f
XCo4   trim_out4  0  cparasitic  c=5f
XCo5   trim_out5  0  cparasitic  c=5f
XCo6   trim_out6  0  cparasitic  c=5f
XCo7   trim_out7  0  cparasitic  c=5f

* ------------------------------------------------------------------------------
* Analysis and checks
* ------------------------------------------------------------------------------
.tran 10n 40u

.control
run
meas tran idle_current avg i(Vddd) from=38u to=40u
let idle_na = -idle_current * 1e9
echo "ytrim_idle_na = $&idle_na"
linearize v(vddd) v(ref_clk) v(rx_clk) v(cal_ref_clk) v(cal_ring_clk) v(rx_data)
+ v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3)
+ v(trim_out4) v(trim_out5) v(trim_out6) v(trim_out7)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)

let failures = 0
let high = 0.8 * v(vddd)[100]
let low  = 0.2 * v(vddd)[100]

* held code and DAC code
compose check_time values 5u  9u  13u 19u 23u 26u 30u 33u 36u
compose held_code  values 109 109 146 146 146 146 195 195 195
compose dac_code   values 109 109 146 146 60  195 195 195 195
let k = 0
while k < length(check_time)
  let when = check_time[k]
  let index = floor(when / 10n + 0.5)
  foreach bit 0 1 2 3 4 5 6 7
    let weight = 2^$bit
    let want_held = floor(held_code[k] / weight) - 2 * floor(held_code[k] / (2 * weight))
    let want_dac  = floor(dac_code[k] / weight) - 2 * floor(dac_code[k] / (2 * weight))
    let got_held  = v(trim_out$bit)[index]
    let got_dac   = v(c$bit)[index]
    let ok_held = want_held * (got_held gt high) + (1 - want_held) * (got_held lt low)
    let ok_dac  = want_dac * (got_dac gt high) + (1 - want_dac) * (got_dac lt low)
    if ok_held < 1
      let failures = failures + 1
      echo FAIL trim_out$bit at $&when
    end
    if ok_dac < 1
      let failures = failures + 1
      echo FAIL c$bit at $&when
    end
  end
  let k = k + 1
end

* sampler polarity and edge triggering
compose sample_time values 4.5u 7u 14.5u 16.5u 17.2u 19.5u
compose sample_want values 1    0  1     0     0     1
let k = 0
while k < length(sample_time)
  let when = sample_time[k]
  let index = floor(when / 10n + 0.5)
  let got = v(rx_data)[index]
  let ok = sample_want[k] * (got gt high) + (1 - sample_want[k]) * (got lt low)
  if ok < 1
    let failures = failures + 1
    echo FAIL rx_data at $&when
  end
  let k = k + 1
end

* gated clock edges: whole pulses only, none outside cal_en
let count = length(v(cal_ref_clk))
let ref_on  = v(cal_ref_clk) gt 0.5 * v(vddd)
let ring_on = v(cal_ring_clk) gt 0.5 * v(vddd)
let ref_rises  = floor(mean((ref_on[1,count-1] - ref_on[0,count-2]) gt 0) * (count - 1) + 0.5)
let ring_rises = floor(mean((ring_on[1,count-1] - ring_on[0,count-2]) gt 0) * (count - 1) + 0.5)
if ref_rises ne 11
  let failures = failures + 1
  echo FAIL cal_ref_clk rises $&ref_rises
end
if ring_rises ne 5
  let failures = failures + 1
  echo FAIL cal_ring_clk rises $&ring_rises
end
let index = floor(31.9u / 10n + 0.5)
if v(cal_ref_clk)[index] lt high
  let failures = failures + 1
  echo FAIL cal_ref_clk pulse cut at cal_en fall
end

echo "ytrim_failures = $&failures"
.endc

.end
