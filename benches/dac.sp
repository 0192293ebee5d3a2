dac output current over all 256 codes
* ==============================================================================
* dac.sp  DAC transfer, monotonicity and DNL
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and power-down
* ------------------------------------------------------------------------------
Vdd    vdda  0     {vdd}
Vpd    pd    0     0

* ------------------------------------------------------------------------------
* Reference and DAC
* ------------------------------------------------------------------------------
Xref   vbnr  pd    vdda  0     yref
Xdac   iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  0  ydac

* ymirror input stand-in, through an ammeter
Vout   iout  nl    0
XMl    nl    nl    0     0     sg13_lv_nmos  w=2u  l=10u  ng=1

* ------------------------------------------------------------------------------
* Code word from cell drivers
* ------------------------------------------------------------------------------
Vc0    s0    0     0
Vc1    s1    0     0
Vc2    s2    0     0
Vc3    s3    0     0
Vc4    s4    0     0
Vc5    s5    0     0
Vc6    s6    0     0
Vc7    s7    0     0
Rc0    s0    c0    2k
Rc1    s1    c1    2k
Rc2    s2    c2    2k
Rc3    s3    c3    2k
Rc4    s4    c4    2k
Rc5    s5    c5    2k
Rc6    s6    c6    2k
Rc7    s7    c7    2k

* Each op is seeded near the running point. The reference also has a state
* without current, and one op in a slow mismatch sample fell into it.
.nodeset v(xref.run)={vdd} v(vbnr)=0.2 v(xref.vbp)={vdd - 0.3}
.nodeset v(xdac.vg)={vdd - 0.25} v(xdac.vs)={vdd} v(xdac.w)=0 v(xdac.winb)={vdd}

.control
op
let supply = v(vdda)
set first = $curplot
setplot new
set results = $curplot
let vhigh = {$first}.supply
let iout = vector(256)
let code = 0
while code < 256
  let b0 = vhigh * (code - 2 * floor(code / 2))
  let b1 = vhigh * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vhigh * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = vhigh * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = vhigh * (floor(code / 16) - 2 * floor(code / 32))
  let b5 = vhigh * (floor(code / 32) - 2 * floor(code / 64))
  let b6 = vhigh * (floor(code / 64) - 2 * floor(code / 128))
  let b7 = vhigh * floor(code / 128)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  alter vc6 dc = $&b6
  alter vc7 dc = $&b7
  op
  let sample = i(vout)
  set last = $curplot
  setplot $results
  let iout[code] = {$last}.sample
  destroy $last
  let code = code + 1
end

* steps and monotonicity
let lsb = (iout[255] - iout[0]) / 255
let nonmono = 0
let dnl = 0
let code = 1
while code < 256
  let step = iout[code] - iout[code - 1]
  if step <= 0
    let nonmono = nonmono + 1
  end
  let err = abs(step / lsb - 1)
  if err > dnl
    let dnl = err
  end
  let code = code + 1
end

let i0 = iout[0] * 1e9
let i109 = iout[109] * 1e9
let i255 = iout[255] * 1e9
echo nonmonotonic_codes = $&nonmono
echo iout_code0_na = $&i0
echo iout_code109_na = $&i109
echo iout_code255_na = $&i255
echo dnl_max_lsb = $&dnl
.endc

.end
