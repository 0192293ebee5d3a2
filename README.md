# Yamgate

Yamgate is a gated-oscillator clock and data recovery hard macro in IHP SG13G2
for the always-on wake-up receiver of a sensor-node radio. It recovers a
10 kbps OOK bitstream after a three-bit preamble and is budgeted under 300 nW.
An XNOR edge detector resets a three-stage current-starved ring oscillator at
every data transition, so phase error clears at each edge and the first
sampling clock rises half a period later, in the centre of the delayed bit. An
8-bit current-steering DAC with an offset of 112 units sets the starving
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
| ydac | `spice/ydac.spice` | 255 binary-weighted PMOS units and 112 offset units (0.4/40 um fingers), master, release branch for power-down exit |
| ycore | `spice/ycore.spice` | ring of three ystage, delay stage on a x3 bias leg, yxnor, three ysquare chains, ymirror |
| ytrim | `spice/ytrim.spice` | kit cells: held code in latches, code gate by cal_en, clock gating for calibration, rx_data sampler |
| yamgate | `spice/yamgate.spice` | top level with the pins below |

## 2. Results

RESULTS_TABLE

## 3. Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the
`signoff` command on the path. Only a run that ends in SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The main job, the sign-off of every configuration in `signoff/`:

    make signoff

The tests, which install nothing by themselves and run the unit tests and then
the whole sign-off:

    make test

`.ci/run` installs the packages the project uses (make, patch, numpy, pytest),
rebuilds the gm/ID and stage-delay tables and runs `make test`.

CI_TIME

Other targets: `make tables` rebuilds the sizing tables, `make sizes` prints
the first-cut sizes from them, and `make unit` runs the unit tests alone. While
designing, one bench runs at one corner with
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
