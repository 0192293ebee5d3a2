ring free-running frequency against DAC code
* ==============================================================================
* ring.sp  Free-running frequency at the code ends and carries
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vvdda  vdda  0  {vdd}

* ------------------------------------------------------------------------------
* Reference and DAC
* ------------------------------------------------------------------------------
Xref   vbnr  pd  vdda  0  yref
Xdac   iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  0  ydac

* code bits from the held-code gates, set per run below
Vc0  c0_src  0  0
Vc1  c1_src  0  0
Vc2  c2_src  0  0
Vc3  c3_src  0  0
Vc4  c4_src  0  0
Vc5  c5_src  0  0
Vc6  c6_src  0  0
Vc7  c7_src  0  0
Rc0  c0_src  c0  10k
Rc1  c1_src  c1  10k
Rc2  c2_src  c2  10k
Rc3  c3_src  c3  10k
Rc4  c4_src  c4  10k
Rc5  c5_src  c5  10k
Rc6  c6_src  c6  10k
Rc7  c7_src  c7  10k

* ------------------------------------------------------------------------------
* Timing core
* ------------------------------------------------------------------------------
* din held low by the comparator
Vdin   din_src   0  0
Rdin   din_src   din  20k

* stby is held for the first 10 us so that every run starts from the reset
* state. With the ring free at the operating point, the solver lands on the
* ring's metastable mid-rail point or fails to converge.
Vstby  stby_src  0  pwl(0 {vdd} 10u {vdd} 10.01u 0)
Rstby  stby_src  stby  10k
Vpd    pd_src    0  0
Rpd    pd_src    pd  10k
Vcal   cal_src   0  0
Rcal   cal_src   cal_en  10k

Xcore  din  iout  cal_en  stby  pd  rx_clk  ddin_b  vdda  0  ycore

* Each op is seeded near the running point, as in the dac deck. The reference
* also has a state without current; an op at slow on the drawn core fell into
* it, and the ring then started only after about 400 us.
.nodeset v(xref.run)={vdd} v(vbnr)=0.2 v(xref.vbp)={vdd - 0.3}
.nodeset v(xdac.vg)={vdd - 0.25} v(xdac.vs)={vdd} v(xdac.w)=0 v(xdac.winb)={vdd}

* flip-flop and clock-gate inputs in ytrim
Cclk   rx_clk  0  5f
XCclk  rx_clk  0  cparasitic  c=2f
Cddin  ddin_b  0  5f
XCddin ddin_b  0  cparasitic  c=2f

* ------------------------------------------------------------------------------
* Frequency per code
* ------------------------------------------------------------------------------
* Each run may last 3.5 periods of a 3.5 kHz ring at code 0, scaled with the
* code, which covers the slow corner, but autostop ends it at the third rising
* edge of rx_clk, so its length follows the corner's own period. The period
* is measured from the second rising edge to the third. The first period after
* the reset runs up to 0.5% short, while the second is within 0.03% of the
* three after it and moves no step between adjacent codes by more than 0.002%
* (this deck with six edges, each corner, extracted ycore).
*
* Steps are capped at 0.25 us. At 0.5 us the run at code 255 and tt stopped
* with "timestep too small" on an rx_clk edge: a step across the square-up
* edge drove the Newton iteration far outside the rails and into NaN.
.csparam vdd          = {vdd}
.csparam offset_units = 130
.csparam step_cap     = 0.25u

.option autostop
.meas tran ring_edge_third when v(rx_clk)={vdd/2} rise=3

.control
let half = vdd / 2
let freq = vector(18)
let index = 0
save rx_clk
foreach code 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 254 255 109
  let value = $code
  let rest = value
  let bit = 0
  repeat 8
    let level = (rest - 2 * floor(rest / 2)) * vdd
    let rest = floor(rest / 2)
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let stop = 10e-6 + 3.5 * offset_units / (3.5e3 * (offset_units + value))
  tran 0.1u $&stop 0 $&step_cap
  meas tran ring_edge_first when v(rx_clk)=$&half rise=2
  meas tran ring_edge_last  when v(rx_clk)=$&half rise=3
  let measured = 1 / (ring_edge_last - ring_edge_first)
  let const.freq[const.index] = measured
  echo "freq_code{$code}_hz = $&measured"
  if value = 109
    meas tran ring_fall_2 when v(rx_clk)=$&half fall=2
    let high = ring_fall_2 - ring_edge_first
    let duty = 100 * high / (ring_edge_last - ring_edge_first)
    echo "duty_code109_pct = $&duty"
  end
  let const.index = const.index + 1
  destroy
end

* steps across each adjacent pair, in percent
setplot const
compose steps values 0 0 0 0 0 0 0 0 0
let steps[0] = 100 * (freq[1] / freq[0] - 1)
let steps[1] = 100 * (freq[2] / freq[1] - 1)
let steps[2] = 100 * (freq[4] / freq[3] - 1)
let steps[3] = 100 * (freq[6] / freq[5] - 1)
let steps[4] = 100 * (freq[8] / freq[7] - 1)
let steps[5] = 100 * (freq[10] / freq[9] - 1)
let steps[6] = 100 * (freq[12] / freq[11] - 1)
let steps[7] = 100 * (freq[14] / freq[13] - 1)
let steps[8] = 100 * (freq[16] / freq[15] - 1)
let step_max = vecmax(steps)
let falling = mean(steps le 0) * length(steps)

echo "step_max_pct = $&step_max"
echo "nonmonotonic_steps = $&falling"

* quit before batch mode runs the autostop measure again on the const plot
quit
.endc

.end
