# Yamgate

Yamgate is a gated-oscillator clock and data recovery hard macro in IHP SG13G2
for the always-on wake-up receiver of a sensor-node radio. It recovers a
10 kbps OOK bitstream after a three-bit preamble and is budgeted under 300 nW.
An XNOR edge detector resets a three-stage current-starved ring oscillator at
every data transition, so phase error clears at each edge and the first
sampling clock rises half a period later, in the centre of the delayed bit. An
8-bit current-steering DAC with an offset of 130 units sets the starving
current, and its code is trimmed once against a 32.768 kHz crystal.

## 1. Block diagram

The data path and the bias chain are shown below. Every square-up chain
(ysquare) is an odd chain of current-limited inverters, so it inverts.

```
 din ─► ysquare ─► din_b ─┬──────────────────────────────► yxnor ─► gate (low = reset)
                          └─► ystage (delay copy, x3 bias) ─► ysquare ─► ddin_b ─┘  │
 yref ─► ydac ─► ymirror ─► vbn, vbp ─► ring (ystage x3, reset to O1 O2 O3 = 1 0 1) ◄┘
   ▲        ▲ code[7:0]                     O3 ─► ysquare ─► rx_clk ─► sampler ─► rx_data
  pd      ytrim (held code, code gate, clock gating, sampler)
```

The blocks are one SPICE file each in `spice/`.

| Block | File | Contents |
|---|---|---|
| yref | `spice/yref.spice` | weak-inversion beta multiplier, K = 8, rhigh with a triode PMOS string, start-up, power-down switches |
| ydac | `spice/ydac.spice` | 255 binary-weighted PMOS units and 130 offset units (0.4/40 um fingers), master, release branch for power-down exit |
| ycore | `spice/ycore.spice`, `layout/ycore.py` | ring of three ystage, delay stage on a x3 bias leg, yxnor, three ysquare chains, ymirror with a release branch for vbp; drawn, and simulated from its extracted layout |
| ytrim | `spice/ytrim.spice` | kit cells: held code in latches, code gate by cal_en, clock gating for calibration, rx_data sampler |
| yamgate | `spice/yamgate.spice` | top level with the pins below |

## 2. Results

The timing core is drawn (`layout/ycore.py`), DRC clean and LVS matched, and
every bench of `signoff/yamgate.toml` simulates its extracted netlist; the
other blocks are schematics. The table below gives each row from single-bench
runs (`signoff sim signoff/yamgate.toml BENCH --corner C`, or the one named)
made on 2026-12-20; the source column says
which netlist of ycore each used, and the margin is the distance to the limit
in percent of the limit. The whole-macro rows (macro_typical, macro_corners,
first_edge, rx_power) on the extracted core come only from the whole CI run,
which had not finished when this was written. In the clean-clone run of
798a5fb the edge bench stopped at tt and slow, because a reset that ends a high phase of rx_clk took
1.78 us to reach it on the drawn core against the bench's 1 us (design notes,
Section 6.5), so first_edge is not met on the extracted core yet and the
sign-off fails on it. On the schematic of the first
build (clean-clone CI run of 5144d2a) they gave 0 bit errors at every corner
and both rate offsets, a first sampling edge within 3.1% of a bit and 112.7 nW
at tt. The model rows have no model yet and are listed in `signoff/pending`,
like every other open item.

| Row | Limit | tt | slow | fast | Worst margin | Source |
|---|---|---|---|---|---|---|
| trimmed code (smallest code at or above 10 kHz) | | 109 | 160 | 59 | | extracted, trim search of the macro bench, clean-clone run of 798a5fb |
| frequency error before trim (code 109) and after | | +0.31%, +0.31% | -17.8%, +0.14% | +26.4%, +0.09% | | as above |
| freq_low: free-running frequency at code 0 | 9 kHz max | | 4.41 kHz | 6.95 kHz | 22.7% | extracted, range bench at 16.55 um |
| freq_high: free-running frequency at code 255 | 11 kHz min | | 13.38 kHz | 20.47 kHz | 21.7% | extracted, range bench at 16.55 um |
| freq_step: largest step between adjacent codes | 1% | 0.78% | 0.78% | 0.74% | 21.7% | extracted, ring deck at 17.15 um |
| freq_monotonic: steps that do not rise | 0 | 0 | 0 | 0 | | extracted, ring deck at 17.15 um |
| dac_monotonic: non-monotonic codes | 0 | 0 | | | | schematic (ydac), dac deck, tt |
| pd_release_dac: DAC current 200 us after pd falls | 2% | 0.008% | 0.029% | 0.009% | 98% | schematic, pdrel deck, 112 offset units |
| pd_release_period: first ring period after 200 us | 2% | 0.025% | 0.013% | 0.007% | 98% | schematic, pdrel deck, 112 offset units |
| startup: reference current 200 us after a 1 ms ramp | 2% | | 0.00005% | | 99% | schematic (yref), startup deck |
| startup_mismatch: as startup, 20 samples at slow | 2% | | 0.00018% | | 99% | schematic (yref), startup deck |
| stage_match: 3 delay-stage delays over a ring-stage delay | 0.82 to 1.06 | 0.93 | 0.94 | 1.00 | 5.7% | extracted, match deck (`signoff/ycore.toml`) at 17.15 um |
| stage_match_mismatch: as stage_match, 10 samples at tt | 0.70 to 1.25 | 0.84 to 1.00 | | | 20% | schematic, match deck |
| standby_power (stretch) | 60 nW | 71.4 nW | | | missed | extracted, standby deck |
| freq_high_slow_high_supply: code 255, slow silicon at 1.32 V | 11 kHz min | | 11.25 kHz | | 2.3% | extracted, range bench at 16.55 um |
| freq_low_fast_low_supply: code 0, fast silicon at 1.08 V | 9 kHz max | | | 8.54 kHz | 5.1% | extracted, range bench at 16.55 um |

The ring load was reduced from 17.15 to 16.55 um after the ring deck runs, so
the ring deck's frequencies are not quoted; the step and monotonicity figures
are ratios and move by well under a tenth of their margin. The last two rows
are the project's own, at supply crossings that the specification's ranges
allow beside the locked corners. Their margins are thin because a 130-unit
offset, which freq_step needs, leaves the DAC a span of only 2.96 to share
between process, supply and temperature (design notes, Section 2.5).
`make crossed` records the shortest bench of every block at the supply and
passive crossings in `doc/crossed_corners.rst`.

The drawn core is 262.7 by 191.5 um. o3 and rx_clk run on opposite sides of
a grounded shield track, and the extraction reports no coupling capacitor
between them (`layout/coupling.py` prints 0.000 fF and a 0.00 mV kick on o3;
the layout before the last change had 0.10 fF, 0.23 mV), far too little to
trip a ring stage that switches near mid-rail.

![Timing core layout](doc/img/ycore_layout.png)

The layout picture is made by `doc/plot_layout.py` from the GDS that
`make layout` builds.

## 3. Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout
(for the kit's PCells), gdstk from PyPI and the `signoff` command on the
path. Only a run that ends in SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The main job, the sign-off of every configuration in `signoff/` after the
timing core's GDS is built from `layout/ycore.py`:

    make signoff

The tests, which install nothing by themselves and run the unit tests and then
the whole sign-off:

    make test

`.ci/run` installs the packages the project uses (make, patch, numpy, pytest,
gdstk, and matplotlib for the plot script), rebuilds the gm/ID tables
(`make build`) and the GDS (`make layout`), and runs `make test`.

The sign-off now simulates the extracted timing core, and a receive transient
on it costs about 36 CPU-minutes at tt, judged from the first 168 us of one
(about 15 to 20 minutes on the schematic). Counted from the single-bench runs,
the whole sign-off with its planted faults is about 450 CPU-minutes (macro
about 265, edge 85, ring 45, the rest under 100), three times the budget of
150, and the six macro runs set a wall time near 60 to 80 minutes on 8 cores.
That is an estimate: a clean-clone run of commit 798a5fb
(`env HOME=$(mktemp -d) CI=true bash .ci/run`) was started on 2026-12-20 on
8 cores shared with other simulations, and its macro transients were still
running when this was written. An earlier clean-clone run, with the 30-minute
time-outs of the schematic, stopped the tt macro transient at 1800 s. The
receive transients have 70 minutes each, the macro bench 80, edge 60, and the
ring and release decks 45. On a 2-core machine the sign-off would take longer than
CI's limit of 120 minutes.

Other targets: `make tables` rebuilds the gm/ID and stage-delay tables (about
ten minutes), `make sizes` prints the first-cut sizes from them, `make unit`
runs the unit tests alone, `make layout` draws the timing core into
`build/gds/ycore.gds`, and `make crossed` runs the shortest bench of each block
at the crossed corners and writes `doc/crossed_corners.rst` (about 25 minutes
on four cores, outside CI). While designing, one bench runs at one corner with
`signoff sim signoff/yamgate.toml ring --corner tt`.

## 4. Pins

The macro has three supplies at the same voltage (1.08 to 1.32 V), so that
analog current, always-on logic and calibration logic are measured apart.

| Pin | Dir | Domain | Function |
|---|---|---|---|
| vdda, vss | supply | | analog supply and ground |
| vddd | supply | | always-on logic |
| vddc | supply | | calibration logic, may be cut while cal_en is low |
| din | in | vdda | OOK data from the comparator |
| pd | in | vddd | power-down: every analog current off, held code kept |
| stby | in | vddd | standby: reference and DAC alive, ring and data path stopped |
| trim_in[7:0], trim_load | in | vddd | a stored code and its load strobe |
| trim_out[7:0] | out | vddd | the held code |
| cal_en | in | vddd | high during calibration: the ring free-runs |
| ref_clk | in | vddc | 32.768 kHz reference for calibration |
| cal_done, cal_timeout | out | vddc | calibration status, held low until the calibration logic is part of the netlist |
| rx_clk, rx_data | out | vdda, vddd | recovered clock and data |

## 5. Documents

The design review findings and their coverage are in `doc/design_review.rst`,
and each design failure met while building, with its cause and fix, is in
`doc/design_notes.rst`. The technique follows D'Addato et al., "A Gated
Oscillator Clock and Data Recovery Circuit for Nanowatt Wake-Up and Data
Receivers", Electronics 10 (2021) 780, Sections 2 and 3.2.
