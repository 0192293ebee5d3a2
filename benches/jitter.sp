jitter estimate of one loaded ring stage from .noise
* ==============================================================================
* jitter.sp  Ring period jitter estimated from stage noise
* ==============================================================================

.include ../spice/ymirror.spice
.include ../spice/ystage.spice

* ------------------------------------------------------------------------------
* Supply, reference and DAC at the reset code
* ------------------------------------------------------------------------------
Vdd    vdda  0  {vdd}
Vpd    pd    0  0

Xref   vbnr  pd  vdda  0  yref
Xdac   iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  0  ydac

* code 109 (0x6D)
Vc0    c0  0  {vdd}
Vc1    c1  0  0
Vc2    c2  0  {vdd}
Vc3    c3  0  {vdd}
Vc4    c4  0  0
Vc5    c5  0  {vdd}
Vc6    c6  0  {vdd}
Vc7    c7  0  0

.nodeset v(xref.run)={vdd} v(vbnr)=0.2 v(xref.vbp)={vdd - 0.3}
.nodeset v(xdac.vg)={vdd - 0.25} v(xdac.vs)={vdd} v(xdac.w)=0 v(xdac.winb)={vdd}

* ------------------------------------------------------------------------------
* Mirror and the stage under test
* ------------------------------------------------------------------------------
Xmirror  iout  pd  vbn  vbp  vbn3  vbp3  vdda  0  ymirror

* The stage output is held at mid-rail through an ammeter, so the ammeter
* carries the stage's charging current and its short-circuit noise current.
* Hsense turns that current into a voltage (1 V/A) for the noise output.
Vin    in    0  dc 0  ac 1
Xstage in    out   vdda  0  vdda  vbn  vbp  vdda  0  ystage
Vhold  out   hold  0
Vmid   hold  0  {vdd / 2}
Hsense sense 0  Vhold  1

* next stage as the load, with its wire
Xnext  out   next  vdda  0  vdda  vbn  vbp  vdda  0  ystage
XCw    out   0  cparasitic  c=2f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* An edge integrates the charging path's noise current for about one stage
* delay, a sixth of the 100 us target period. The window weight
* (sin(pi f T) / (pi f))^2 keeps the flicker part of the spectrum.
* KLU breaks .noise in ngspice, so the sparse solver is used.
.options sparse

.control
set num_threads=1
let window = 100u / 6

* PMOS path, input low: the rising edge
alter vin dc = 0
op
let supply = v(vdda)
set high = "$&supply"
let current = abs(i(vhold))
set i_rise = "$&current"
noise v(sense) vin dec 20 0.1 100meg
setplot noise1
let f = frequency
let n = length(f)
let weight = (sin(pi * f * window) / (pi * f))^2
let density = onoise_spectrum^2 * weight
let area = mean((f[1,n-1] - f[0,n-2]) * (density[1,n-1] + density[0,n-2]) / 2) * (n - 1)
set area_rise = "$&area"

* NMOS path, input high: the falling edge
alter vin dc = $high
op
let current = abs(i(vhold))
set i_fall = "$&current"
noise v(sense) vin dec 20 0.1 100meg
setplot noise3
let f = frequency
let n = length(f)
let weight = (sin(pi * f * window) / (pi * f))^2
let density = onoise_spectrum^2 * weight
let area = mean((f[1,n-1] - f[0,n-2]) * (density[1,n-1] + density[0,n-2]) / 2) * (n - 1)
set area_fall = "$&area"

* three rising and three falling edges a period, taken as independent
setplot const
let edge_rise = sqrt($area_rise) / $i_rise
let edge_fall = sqrt($area_fall) / $i_fall
let period_rms = sqrt(3 * edge_rise^2 + 3 * edge_fall^2)
let i_rise_na = $i_rise * 1e9
let i_fall_na = $i_fall * 1e9
let edge_rise_ns = edge_rise * 1e9
let edge_fall_ns = edge_fall * 1e9
let rms_ns = period_rms * 1e9
let period_ppm = period_rms / 100u * 1e6
let run12_ns = sqrt(12) * rms_ns
echo "i_rise_na = $&i_rise_na"
echo "i_fall_na = $&i_fall_na"
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"
echo "rms_ns = $&rms_ns"
echo "period_ppm = $&period_ppm"
echo "run12_ns = $&run12_ns"
.endc

.end
