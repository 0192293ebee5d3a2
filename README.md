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
other blocks are schematics. The table below comes from a clean-clone CI run
of commit 340e153 (`env HOME=$(mktemp -d) CI=true bash .ci/run`, 2026-12-21),
which ended in SIGNOFF OPEN for `signoff/yamgate.toml` and SIGNOFF PASS for
`signoff/ycore.toml`; the commits after it change only the crossed-corner
script, its record, the documents and the pending list. The source column says which netlist of
ycore each row used ("extracted ycore" with the other blocks as schematics),
and the margin is the distance to the limit in percent of the limit, at the
worst corner. The model, calibration-logic and flow rows have nothing built
yet and are listed in `signoff/pending`, like every other open item.

| Row | Limit | tt | slow | fast | Worst margin | Source |
|---|---|---|---|---|---|---|
| macro_typical: bit errors, data 0.5% off rate either way | 0 | 0, 0 | | | | extracted ycore, macro bench |
| macro_corners: as macro_typical at every corner | 0 | 0, 0 | 0, 0 | 0, 0 | | extracted ycore, macro bench |
| trimmed code (smallest code at or above 10 kHz) | | 108 | 159 | 59 | | extracted ycore, trim search of the macro bench |
| frequency error at code 109 (before trim) and at the trimmed code | | +0.53%, +0.10% | -17.6%, +0.02% | +26.7%, +0.33% | | as above |
| first_edge: first sampling edge from the delayed bit's centre | 10% of a bit | 5.53% | 6.03% | 6.59% | 34.1% | extracted ycore, edge bench |
| freq_low: free-running frequency at code 0 | 9 kHz max | 5.40 kHz | 4.42 kHz | 6.97 kHz | 22.5% | extracted ycore, ring deck |
| freq_high: free-running frequency at code 255 | 11 kHz min | 16.39 kHz | 13.42 kHz | 20.52 kHz | 22.0% | extracted ycore, ring deck |
| freq_step: largest step between adjacent codes | 1% | 0.78% | 0.79% | 0.74% | 21.4% | extracted ycore, ring deck |
| freq_monotonic: steps that do not rise | 0 | 0 | 0 | 0 | | extracted ycore, ring deck |
| dac_monotonic: non-monotonic codes, 20 mismatch samples | 0 | 0 | | | | schematic (ydac), dac deck |
| pd_release_dac: DAC current 200 us after pd falls | 2% | 0.024% | 0.22% | 0.13% | 88.8% | extracted ycore, pdrel deck |
| pd_release_period: first ring period after 200 us | 2% | 0.022% | 0.0016% | 0.0097% | 98.9% | extracted ycore, pdrel deck |
| startup: reference current 200 us after a 1 us and a 1 ms ramp | 2% | 0.00007% | 0.0011% | 0.00009% | 99.9% | schematic (yref), startup deck |
| startup_mismatch: as startup, 1 ms ramp, 20 samples at slow | 2% | | 0.0002% | | 99.9% | schematic (yref), startup deck |
| rx_power: receiving power, ycal not yet in the netlist | 300 nW | 171.2 nW | | | 42.9% | extracted ycore, macro bench |
| pd_current: analog current in power-down, 70 C | 5 nA | 1.24 nA | | | 75.2% | extracted ycore, pdcur deck |
| standby_power (stretch) | 60 nW | 71.4 nW | | | missed by 19% | extracted ycore, standby deck |
| freq_high_slow_high_supply: code 255, slow silicon at 1.32 V | 11 kHz min | | 11.27 kHz | | 2.5% | extracted ycore, range bench |
| freq_low_fast_low_supply: code 0, fast silicon at 1.08 V | 9 kHz max | | | 8.56 kHz | 4.9% | extracted ycore, range bench |
| stage_match: 3 delay-stage delays over a ring-stage delay | 0.82 to 1.06 | 0.927 | 0.951 | 0.968 | 8.7% | extracted ycore, match deck (`signoff/ycore.toml`) |
| stage_match_mismatch: as stage_match, 10 samples at tt | 0.70 to 1.25 | 0.871 to 1.011 | | | 19.1% | extracted ycore, match deck |

The edge bench also prints the duty cycle of rx_clk, 40.3%, 44.6% and 35.4%
at tt, slow and fast, and the delay from din to ddin_b, 9.0, 9.6 and 7.9 us
for a rising and 16.3, 15.8 and 18.6 us for a falling din edge. Four rows
keep less than the 20% margin aimed at. freq_high_slow_high_supply and
freq_low_fast_low_supply are the project's own rows, at supply crossings that
the specification's ranges allow beside the locked corners; their margins are thin because a 130-unit offset, which
freq_step needs, leaves the DAC a span of only 2.96 to share between process,
supply and temperature (design notes, Section 2.5). stage_match's limit comes
from the design's own tolerance (a project row, like stage_match_mismatch),
and at fast the match sits 8.7% below its upper end. `make crossed` ran the shortest bench of every block at the supply
and passive crossings on commit bd032f4 (`doc/crossed_corners.rst`): every
judged row was met, the thinnest being code 255 at slow silicon and 1.32 V
(11.27 kHz, 2.5%) and code 0 at fast silicon and 1.08 V (8.56 kHz, 4.9%).

The drawn core is 262.7 by 191.5 um. o3 and rx_clk run on opposite sides of
a grounded shield track, and the extraction reports no coupling capacitor
between them (`layout/coupling.py` prints 0.000 fF and a 0.00 mV kick on o3;
an earlier drawing of the core had 0.10 fF and 0.23 mV), far too little to
trip a ring stage that switches near mid-rail.

![Timing core layout](doc/img/ycore_layout.png)

The layout picture is made by `doc/plot_layout.py` from the GDS that
`make layout` builds.

## 3. Set-up and use

The project needs make, patch, ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout (for the kit's PCells) and the `signoff` command on the
path; each command below first installs the Python packages it imports
(numpy, pytest, matplotlib, gdstk) from PyPI through `make setup`. Only a run that ends in SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The main job, the sign-off of every configuration in `signoff/` after the
timing core's GDS is built from `layout/ycore.py`:

    make signoff

The tests, the unit tests and then the whole sign-off:

    make test

`.ci/run` installs the packages the project uses (make, patch, numpy, pytest,
gdstk, and matplotlib for the plot script), rebuilds the gm/ID tables
(`make build`) and the GDS (`make layout`), and runs `make test`.

The sign-off simulates the extracted timing core, and a receive transient on
it costs about 40 CPU-minutes at tt (design notes, Section 5.1). A clean-clone
CI run of commit d5f4448 on an otherwise idle 8-core machine took 3551 s of
wall time and 427 CPU-minutes (user and system time of the run, from `time`),
with the same figures as the table above, and the run of e406551 took 3973 s
and 463 CPU-minutes with the same figures again; the run of 340e153, which shared
the machine with other simulations for part of its time, took 5049 s and 433
CPU-minutes. That is nearly three times the budget of 150 CPU-minutes. The
nine receive transients (six macro runs and three edge runs) hold it above:
in the run of 340e153 each macro bench took 61 to 66 minutes of wall time, the
edge bench 32 to 38, the ring deck 13 to 27 and everything else under 10. The
receive transients have 70 minutes each, the macro bench 80, edge 60, and the
ring and release decks 45. On a 2-core machine the sign-off would take longer
than CI's limit of 120 minutes.

Other targets: `make tables` rebuilds the gm/ID and stage-delay tables (about
ten minutes), `make sizes` prints the first-cut sizes from them, `make unit`
runs the unit tests alone, `make layout` draws the timing core into
`build/gds/ycore.gds`, and `make crossed` runs the shortest bench of each block
at the crossed corners and writes `doc/crossed_corners.rst` (about 30 minutes
on three cores, outside CI). While designing, one bench runs at one corner with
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
