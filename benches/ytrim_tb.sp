ytrim function through the yamgate_rx ports: reset, held code, search and track paths, floating inputs
* ==============================================================================
* ytrim_tb.sp  Held code, its reset and the calibration path of the receiver
* ==============================================================================

.include ../spice/yamgate.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* ramped from zero, so the run starts from a trivial operating point
Vvdda  vdda  0  pwl(0 0 2u {vdd})
Vvddd  vddd  0  pwl(0 0 2u {vdd})

* vddc is cut at 47 us, its rail discharged through the switch resistance
Vvddc  vddc_src  0  pwl(0 0 2u {vdd} 47u {vdd} 47.01u 0)
Rvddc  vddc_src  vddc  1k

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------
* pd keeps the analog blocks quiet, so rx_clk stays low
Vpd    pd_src    0  pwl(0 0 2u {vdd})
Rpd    pd_src    pd  10k
Vstby  stby_src  0  pwl(0 0 40.2u 0 40.21u {vdd})
Rstby  stby_src  stby  10k
Vdin   din_src   0  0
Rdin   din_src   din  20k

* rst_n low while vddd comes up
Vrst   rst_src   0  pwl(0 0 5u 0 5.01u {vdd})
Rrst   rst_src   rst_n  10k

* cal_en high from 24.2 us to 37.2 us for a search and from 38.2 us to
* 43.2 us in track, every edge while ref_clk is low
Vcen   cen_src   0  pwl(0 0 24.2u 0 24.21u {vdd} 37.2u {vdd} 37.21u 0
+                    38.2u 0 38.21u {vdd} 43.2u {vdd} 43.21u 0)
Rcen   cen_src   cal_en  10k
Vtrk   trk_src   0  pwl(0 0 37.8u 0 37.81u {vdd})
Rtrk   trk_src   track   10k

* ------------------------------------------------------------------------------
* Stored code and its strobe
* ------------------------------------------------------------------------------
* trim_in is 146 (0x92), then its complement 109 from 13 us without a strobe
Vtin0  tin_src0  0  pwl(0 0 13u 0     13.01u {vdd})
Vtin1  tin_src1  0  pwl(0 0 2u {vdd} 13u {vdd} 13.01u 0)
Vtin2  tin_src2  0  pwl(0 0 13u 0     13.01u {vdd})
Vtin3  tin_src3  0  pwl(0 0 13u 0     13.01u {vdd})
Vtin4  tin_src4  0  pwl(0 0 2u {vdd} 13u {vdd} 13.01u 0)
Vtin5  tin_src5  0  pwl(0 0 13u 0     13.01u {vdd})
Vtin6  tin_src6  0  pwl(0 0 13u 0     13.01u {vdd})
Vtin7  tin_src7  0  pwl(0 0 2u {vdd} 13u {vdd} 13.01u 0)
Rtin0  tin_src0  trim_in0  10k
Rtin1  tin_src1  trim_in1  10k
Rtin2  tin_src2  trim_in2  10k
Rtin3  tin_src3  trim_in3  10k
Rtin4  tin_src4  trim_in4  10k
Rtin5  tin_src5  trim_in5  10k
Rtin6  tin_src6  trim_in6  10k
Rtin7  tin_src7  trim_in7  10k

Vtld   tld_src   0  pwl(0 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0)
Rtld   tld_src   trim_load  10k

* ------------------------------------------------------------------------------
* Calibration side, as ycal drives it
* ------------------------------------------------------------------------------
* cal_code is 0, 43 (0x2B) from 16 us and 212 (0xD4) from 33 us. 0x2B reads
* 0xD4 with its bit order reversed, so a swapped bus fails every check. In
* track it is 211 (0xD3), one LSB under the held 212, from 39.5 us. The code
* clears 10 ns after cal_en has fallen, as ycal's reset clears it.
Vcc0   cc_src0  0  pwl(0 0 16u 0 16.01u {vdd} 33u {vdd} 33.01u 0
+                    39.5u 0 39.51u {vdd} 43.21u {vdd} 43.22u 0)
Vcc1   cc_src1  0  pwl(0 0 16u 0 16.01u {vdd} 33u {vdd} 33.01u 0
+                    39.5u 0 39.51u {vdd} 43.21u {vdd} 43.22u 0)
Vcc2   cc_src2  0  pwl(0 0 33u 0 33.01u {vdd} 37.21u {vdd} 37.22u 0)
Vcc3   cc_src3  0  pwl(0 0 16u 0 16.01u {vdd} 33u {vdd} 33.01u 0)
Vcc4   cc_src4  0  pwl(0 0 33u 0 33.01u {vdd} 37.21u {vdd} 37.22u 0
+                    39.5u 0 39.51u {vdd} 43.21u {vdd} 43.22u 0)
Vcc5   cc_src5  0  pwl(0 0 16u 0 16.01u {vdd} 33u {vdd} 33.01u 0)
Vcc6   cc_src6  0  pwl(0 0 33u 0 33.01u {vdd} 37.21u {vdd} 37.22u 0
+                    39.5u 0 39.51u {vdd} 43.21u {vdd} 43.22u 0)
Vcc7   cc_src7  0  pwl(0 0 33u 0 33.01u {vdd} 37.21u {vdd} 37.22u 0
+                    39.5u 0 39.51u {vdd} 43.21u {vdd} 43.22u 0)

* The first cal_load pulse comes with cal_en low and must be ignored. cal_en
* falls inside the third, which must keep 212 whole. The fourth loads 211 in
* track.
Vcld   cld_src  0  pwl(0 0 18u 0 18.01u {vdd} 20u {vdd} 20.01u 0 28u 0 28.01u {vdd} 30u {vdd} 30.01u 0
+                    36u 0 36.01u {vdd} 37.6u {vdd} 37.61u 0 41.2u 0 41.21u {vdd} 42.2u {vdd} 42.21u 0)

* ref_clk at 500 kHz, eleven pulses from 22.5 us to 42.5 us, ten of them
* inside cal_en
Vref   ref_src  0  pulse(0 {vdd} 22.5u 10n 10n 0.49u 2u 11)

* Each vddc-domain input is driven through the 10 kOhm on-resistance of its
* driver until vddc is cut at 47 us. The drivers then let go, and a 10 MOhm
* leak holds every input near mid-rail, the worst case for the input gates.
.model padswitch sw vt={vdd / 2} vh=0.01 ron=10k roff=1e12
Vpad   pad_on   0  pwl(0 {vdd} 47u {vdd} 47.01u 0)
Vmid   mid      0  {vdd / 2}

Scc0   cc_src0  cal_code0  pad_on  0  padswitch
Scc1   cc_src1  cal_code1  pad_on  0  padswitch
Scc2   cc_src2  cal_code2  pad_on  0  padswitch
Scc3   cc_src3  cal_code3  pad_on  0  padswitch
Scc4   cc_src4  cal_code4  pad_on  0  padswitch
Scc5   cc_src5  cal_code5  pad_on  0  padswitch
Scc6   cc_src6  cal_code6  pad_on  0  padswitch
Scc7   cc_src7  cal_code7  pad_on  0  padswitch
Scld   cld_src  cal_load   pad_on  0  padswitch
Sref   ref_src  ref_clk    pad_on  0  padswitch

Rlk0   mid  cal_code0  10Meg
Rlk1   mid  cal_code1  10Meg
Rlk2   mid  cal_code2  10Meg
Rlk3   mid  cal_code3  10Meg
Rlk4   mid  cal_code4  10Meg
Rlk5   mid  cal_code5  10Meg
Rlk6   mid  cal_code6  10Meg
Rlk7   mid  cal_code7  10Meg
Rlkl   mid  cal_load   10Meg
Rlkr   mid  ref_clk    10Meg

* ------------------------------------------------------------------------------
* Receiver and its loads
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


* ycal's clock inputs, the SoC's trim_out register and rx_data receiver
Cref    cal_ref_clk   0  5f
Cring   cal_ring_clk  0  5f
Cclk    rx_clk        0  10f
Cdata   rx_data       0  10f
XCo0    trim_out0     0  cparasitic  c=5f
XCo1    trim_out1     0  cparasitic  c=5f
XCo2    trim_out2     0  cparasitic  c=5f
XCo3    trim_out3     0  cparasitic  c=5f
XCo4    trim_out4     0  cparasitic  c=5f
XCo5    trim_out5     0  cparasitic  c=5f
XCo6    trim_out6     0  cparasitic  c=5f
XCo7    trim_out7     0  cparasitic  c=5f

* ------------------------------------------------------------------------------
* Analysis and checks
* ------------------------------------------------------------------------------
* Steps are capped at 20 ns. At 0.1 us the slow run stopped at a ref_clk edge
* with "timestep too small" on pd, the first node that ngspice checks, and at
* 50 ns it stopped at the trim_load edge once the select latch was added.
.tran 10n 56u 0 20n

.control
run
linearize v(vddd) v(cal_ref_clk) v(cal_ring_clk) v(rx_data) i(vvddd)
+ v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3)
+ v(trim_out4) v(trim_out5) v(trim_out6) v(trim_out7)
+ v(x1.c0) v(x1.c1) v(x1.c2) v(x1.c3) v(x1.c4) v(x1.c5) v(x1.c6) v(x1.c7)
+ v(x1.search) v(cal_track) v(cal_stby) v(cal_pd) v(cal_rx_data)
+ v(cal_held0) v(cal_held1) v(cal_held2) v(cal_held3)
+ v(cal_held4) v(cal_held5) v(cal_held6) v(cal_held7)

* vddd current with the vddc inputs driven, then floating
meas tran driven_a avg i(vvddd) from=44u to=46u
meas tran float_a  avg i(vvddd) from=51u to=56u
let driven_na = -driven_a * 1e9
let float_na  = -float_a * 1e9
let extra_na  = float_na - driven_na
echo "idle_na = $&driven_na"
echo "ref_float_na = $&float_na"
echo "ref_float_extra_na = $&extra_na"

let failures = 0
let high = 0.8 * v(vddd)[200]
let low  = 0.2 * v(vddd)[200]

* held code and DAC code: reset, trim_load, trim_in without strobe,
* cal_load with cal_en low, gated code, cal_load, new code without
* strobe, cal_en low inside a cal_load, track entry, track code without
* strobe, cal_load in track, track held with cal_en low, vddc cut with
* floating inputs
compose check_time  values 4.5u 12u 15u 22u 26u 32u 35u 37.7u 39.2u 41u 43u 45u 50u 55.5u
compose held_code   values 109  146 146 146 146 43  43  212   212   212 211 211 211 211
compose dac_code    values 109  146 146 146 43  43  212 212   212   212 211 211 211 211
compose want_search values 0    0   0   0   1   1   1   0     0     0   0   0   0   0
compose want_en     values 0    0   0   0   1   1   1   0     1     1   1   0   0   0
compose want_track  values 0    0   0   0   0   0   0   0     1     1   1   1   1   1
compose want_stby   values 0    0   0   0   0   0   0   0     0     1   1   1   1   1

* pd and rx_data are high from reset on, so their gated levels follow cal_en
let want_pd      = 0 * check_time + 1
let want_rx_data = 0 * check_time + 1

let k = 0
while k < length(check_time)
  let when = check_time[k]
  let index = floor(when / 10n + 0.5)
  foreach bit 0 1 2 3 4 5 6 7
    let weight = 2^$bit
    let want_held = floor(held_code[k] / weight) - 2 * floor(held_code[k] / (2 * weight))
    let want_dac  = floor(dac_code[k] / weight) - 2 * floor(dac_code[k] / (2 * weight))
    let want_gate = want_en[k] * want_held
    let got_held  = v(trim_out$bit)[index]
    let got_dac   = v(x1.c$bit)[index]
    let got_gate  = v(cal_held$bit)[index]
    let ok_held = want_held * (got_held gt high) + (1 - want_held) * (got_held lt low)
    let ok_dac  = want_dac * (got_dac gt high) + (1 - want_dac) * (got_dac lt low)
    let ok_gate = want_gate * (got_gate gt high) + (1 - want_gate) * (got_gate lt low)
    if ok_held < 1
      let failures = failures + 1
      echo FAIL trim_out$bit at $&when
    end
    if ok_dac < 1
      let failures = failures + 1
      echo FAIL c$bit at $&when
    end
    if ok_gate < 1
      let failures = failures + 1
      echo FAIL cal_held$bit at $&when
    end
  end

  * search only with cal_en high and track low
  let got = v(x1.search)[index]
  let ok = want_search[k] * (got gt high) + (1 - want_search[k]) * (got lt low)
  if ok < 1
    let failures = failures + 1
    echo FAIL search at $&when
  end

  * levels into ycal: their source with cal_en high, low with cal_en low
  foreach level track stby pd rx_data
    let source = want_$level
    let want = want_en[k] * source[k]
    let got = v(cal_$level)[index]
    let ok = want * (got gt high) + (1 - want) * (got lt low)
    if ok < 1
      let failures = failures + 1
      echo FAIL cal_$level at $&when
    end
  end
  let k = k + 1
end

* the sampler is cleared by rst_n, and rx_clk never rises under pd
foreach when 4.5e-6 12e-6 55.5e-6
  let index = floor($when / 10n + 0.5)
  if v(rx_data)[index] lt high
    let failures = failures + 1
    echo FAIL rx_data not high at $when
  end
end

* gated clocks: whole ref_clk pulses while cal_en is high, no ring clock
let count = length(v(cal_ref_clk))
let ref_on  = v(cal_ref_clk) gt 0.5 * v(vddd)
let ring_on = v(cal_ring_clk) gt 0.5 * v(vddd)
let ref_rises  = floor(mean((ref_on[1,count-1] - ref_on[0,count-2]) gt 0) * (count - 1) + 0.5)
let ring_rises = floor(mean((ring_on[1,count-1] - ring_on[0,count-2]) gt 0) * (count - 1) + 0.5)
echo "ref_clk_pulses = $&ref_rises"
if ref_rises ne 10
  let failures = failures + 1
  echo FAIL cal_ref_clk rises $&ref_rises times
end
if ring_rises ne 0
  let failures = failures + 1
  echo FAIL cal_ring_clk rises $&ring_rises times
end

* floating vddc inputs: the extra vddd current must stay under a fifth of
* the 50 nA standby budget of the always-on logic
if extra_na gt 10
  let failures = failures + 1
  echo FAIL vddd current rises by $&extra_na nA with floating vddc inputs
end

echo "failures = $&failures"
.endc

.end
