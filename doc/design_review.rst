===============================
Yamgate design review findings
===============================

1. Findings on the plan
=======================

The plan was read by reviewers who had no part in it, each working concrete
cases through it. Every finding below was fixed in the plan before any
circuit was drawn. The table gives the failing case, its severity, the fix and
the bench, row or test that covers it.

+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| #   | Severity | Failing case                                | Fix                                         | Covered by                               |
+=====+==========+=============================================+=============================================+==========================================+
| R1  | blocking | With two inversions in each square-up chain | Every ysquare is an odd chain. ddin_b has   | edge bench (both edge polarities, fails  |
|     |          | and one in the delay stage, ddin was the    | the polarity of din_b and rx_clk is the     | if rx_clk is high while gate is low);    |
|     |          | inverse of din, XNOR stayed low and the     | inverse of O3, so reset (1 0 1) holds       | macro_typical, macro_corners             |
|     |          | ring never ran. A non-inverting clock path  | rx_clk low and a reset can only end a high  |                                          |
|     |          | put the first rising edge a whole bit late. | phase.                                      |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R2  | blocking | The DAC gate line (about 20 pF with the     | A release branch nine times the master, at  | pdrel bench at every corner              |
|     |          | offset units and the master) took 243 to    | the same current density, joins the master  | (pd_release_dac, pd_release_period)      |
|     |          | 263 us to settle at slow with the 20 nA     | for a window timed by the reference         |                                          |
|     |          | master alone, against 200 us.               | current.                                    |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R3  | serious  | The run-length budget used a 50% bound, but | The delay stage is a ring stage on a x3     | macro rows at -0.5% and +0.5% rate with  |
|     |          | the ring is reset at the din edge, tau_d    | bias leg (tau_d about tau_p/3, late bound   | 12-bit runs of both polarities;          |
|     |          | before the delayed bit ends. With data 0.5% | 44%), and the search ends at the smallest   | long_packet in the model                 |
|     |          | fast and a slow ring the 12th sample fell   | code counting at least 1250, so the trim    |                                          |
|     |          | after the reset.                            | error lies on the fast side.                |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R4  | serious  | DAC bits built with m share one W and L     | Bit k is one instance of width 2^k W_u in   | dac_monotonic, 20 mismatch samples       |
|     |          | draw, so the MSB moved 0.5 LSB as one unit  | fingers, never m.                           |                                          |
|     |          | and about 7% of samples were not monotonic. |                                             |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R5  | serious  | Decap fill leaked 90 to 210 nW, plain       | Fill cells only, current-limited square-up  | rx_power, standby_power and              |
|     |          | inverters after microsecond edges burned    | stages, latches for the held code, clocks   | pd_logic_leakage, each from a transient  |
|     |          | about 90 nW, and ytrim and ycal leakage     | of ycal gated by cal_en, idle currents from |                                          |
|     |          | were under-counted.                         | a transient after reset.                    |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R6  | serious  | The range lever fired at a fixed-code       | Lever at a measured spread above 2.6, with  | ring bench at every corner, spread       |
|     |          | spread of 3.0, but freq_low and freq_high   | f(0) centred for 4.4% margin at each end.   | printed; crossed corners outside CI      |
|     |          | need a spread under 2.68.                   |                                             |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R7  | serious  | A fault aimed at the macro rows would rerun | Circuit faults aim at the dac, ring and     | CI wall time, stated in the README       |
|     |          | six long macro runs after the main phase,   | pdrel decks. The macro run aims at under 4  |                                          |
|     |          | for 40 to 50 minutes of CI.                 | minutes.                                    |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R8  | minor    | first_edge seemed impossible to judge on an | A pending row states that first_edge is     | first_edge once ycore has its layout key |
|     |          | extracted core. The sign-off simulates the  | judged on the schematic until ycore is      |                                          |
|     |          | extracted netlist of a cell once it has a   | drawn.                                      |                                          |
|     |          | layout key, so the row passes on the        |                                             |                                          |
|     |          | schematic only until then.                  |                                             |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+

The release branch of R2 was built as planned, nine times the master at the
same density, but its window is closed by the start-up pulse of yref after 0.5
to 0.7 us, and the gate line carries 12 to 13.5 pF rather than 20 pF (design
notes, Section 2.4). The pdrel bench covers the change.

2. Findings of the second review
================================

A second reading of the plan and the specification found the two cases below.
Each was checked by the shortest run that shows it.

+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| #   | Severity | Failing case                                | Fix or state                                | Covered by                               |
+=====+==========+=============================================+=============================================+==========================================+
| S1  | serious  | The plan's frequency spread pairs slow      | Handled in the built design. The composite  | rows freq_high_slow_high_supply and      |
|     |          | silicon with 1.08 V and fast silicon with   | resistor of yref cut the fixed-code spread  | freq_low_fast_low_supply of the project  |
|     |          | 1.32 V. The supply range also allows the    | to 1.57, so at slow with 1.32 V code 255    | configuration (range bench); make        |
|     |          | reverse pairs, where code 255 could stay    | runs at 11.22 kHz and at fast with 1.08 V   | crossed                                  |
|     |          | under 11 kHz and code 0 above 9 kHz, and a  | code 0 runs at 7.92 kHz (schematic,         |                                          |
|     |          | 12-bit run would then lose a bit after a    | benches/crossed.py). The ring still goes    |                                          |
|     |          | calibration that ends short of 10 kHz.      | about as VDD^-1.24 at a fixed current, so   |                                          |
|     |          |                                             | the margin at 11 kHz is 2%.                 |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| S2  | serious  | ycal has no reset pin, and cal_en gates its | Not built yet. The rule is part of the      | pending items ycal and ytrim_reset       |
|     |          | clocks, so after a first search it never    | ycal item on the pending list: reset ycal   |                                          |
|     |          | sees cal_en rise again, and with vddc cut   | asynchronously while cal_en is low, after   |                                          |
|     |          | its state is random. The held latches'      | the held latches close, with synchronised   |                                          |
|     |          | reset code 109 has no source either.        | release in both clock domains. The held     |                                          |
|     |          |                                             | latches have no reset; a vddd power-on      |                                          |
|     |          |                                             | reset loading code 109 (latches with reset  |                                          |
|     |          |                                             | storing the complement for the 1 bits) is   |                                          |
|     |          |                                             | on the pending list.                        |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+

3. Findings on the first build
==============================

The whole macro in first-cut transistors was reviewed from its netlists, its
benches and the waveforms of a clean-clone CI run. The table gives each
finding with its fix as built.

+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| #   | Severity | Failing case                                | Fix or state                                | Covered by                               |
+=====+==========+=============================================+=============================================+==========================================+
| R9  | serious  | pd_release_period missed at slow with       | A release branch of three legs and three    | pdrel bench at every corner              |
|     |          | 3.17%: vbp came back from the rail through  | PMOS stacks at the leg's density joins vbp  | (pd_release_period)                      |
|     |          | the iin/4 leg, and the ring started about   | for a window timed by a copy of iin/2       |                                          |
|     |          | 280 us after pd fell.                       | (design notes, Section 3.7). 0.022%,        |                                          |
|     |          |                                             | 0.0016% and 0.0097% at tt, slow and fast    |                                          |
|     |          |                                             | (extracted ycore, clean-clone CI run of     |                                          |
|     |          |                                             | 340e153).                                   |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R10 | serious  | While gate was low, ring stage 1 held its   | A series cut device in every ystage, driven | standby bench; stage_match of the ycore  |
|     |          | output high against its input with twice    | by gate in stage 1 and tied on in the       | configuration; edge and macro rows       |
|     |          | the DAC current, about 18 nA for all of     | others, so the four stages stay identical   |                                          |
|     |          | standby.                                    | (design notes, Section 3.6).                |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R11 | serious  | A receive transient took 15 to 20 minutes   | Free-running runs end at their last counted | CI wall time and sign-off CPU time in    |
|     |          | at a 0.1 us step cap.                       | edge (autostop) with a 0.25 us cap. The     | the README                               |
|     |          |                                             | receive runs keep 0.1 us (design notes,     |                                          |
|     |          |                                             | Section 5.1).                               |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R12 | minor    | Standby was 96 nW against the 60 nW stretch | Open at 71.4 nW after R10. Three trials     | standby_power (stretch), pending list    |
|     |          | row.                                        | with the DAC master at half current gave    |                                          |
|     |          |                                             | 59.6 nW; with the window capacitor at 13 um |                                          |
|     |          |                                             | pd_release_dac holds 0.50% at slow, but the |                                          |
|     |          |                                             | sizing script asks for 28 master fingers,   |                                          |
|     |          |                                             | not 26, which would cost the supply         |                                          |
|     |          |                                             | crossing its margin, so it is not taken     |                                          |
|     |          |                                             | (design notes, Section 5.4).                |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R13 | serious  | Start-up had been shown at three corners    | Project row startup_mismatch: 20 fixed-seed | startup_mismatch                         |
|     |          | only, never under mismatch, and one dac     | samples at slow from the 1 ms ramp, no      |                                          |
|     |          | sample had fallen into the reference's      | nodeset. Every sample settles within        |                                          |
|     |          | zero-current state.                         | 0.0002%.                                    |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R14 | minor    | freq_step had 9% margin at every corner and | Offset raised to 130 units (0.78% step) and | ring bench, range bench, make crossed    |
|     |          | code 255 at slow silicon and 1.32 V had 2%. | the ring load rescaled, so freq_low and     |                                          |
|     |          |                                             | freq_high keep about 22% (design notes,     |                                          |
|     |          |                                             | Section 2.5). The supply and passive        |                                          |
|     |          |                                             | crossings keep 2 to 5%, which the step      |                                          |
|     |          |                                             | limit leaves no room to raise.              |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R19 | minor    | rx_clk's duty cycle was 39% at tt and 34%   | The first ysquare stage tripped at the NMOS | ring bench (duty_code109_pct), edge      |
|     |          | at fast, and din to ddin_b took 4.2 us for  | switch's threshold on both edges (design    | bench (duty_pct, delay_din_rise_us,      |
|     |          | a rising and 7.3 us for a falling din edge. | notes, Section 3.11). It is now two halves  | delay_din_fall_us), datasheet Section 9  |
|     |          |                                             | tripping at the NMOS threshold and at vdd   |                                          |
|     |          |                                             | less the PMOS threshold, joined by a        |                                          |
|     |          |                                             | C-element, so both din polarities and both  |                                          |
|     |          |                                             | rx_clk phases are delayed alike (R21).      |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+

4. Findings on the plan for the remaining steps
===============================================

The plan for the drawn core, the model and the calibration logic was read by
a reviewer who had no part in it. The table gives the findings and their state.

+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| #   | Severity | Failing case                                | Fix or state                                | Covered by                               |
+=====+==========+=============================================+=============================================+==========================================+
| R15 | blocking | The sign-off was near 250 CPU-minutes in    | Not met. The clean-clone CI run of f317ff1, | CI wall time and sign-off CPU time in    |
|     |          | full, over the 120-minute CI limit on two   | with the model, the logic, the flow and the | the README; pending item cpu_budget      |
|     |          | cores.                                      | ytrim deck, took 594 CPU-minutes and 5406 s |                                          |
|     |          |                                             | on 8 cores; the README states both and the  |                                          |
|     |          |                                             | nine receive transients that hold it above  |                                          |
|     |          |                                             | the 150 CPU-minute budget. A characterisa-  |                                          |
|     |          |                                             | tion costs about 6 CPU-minutes, four short  |                                          |
|     |          |                                             | core runs as planned.                       |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R16 | serious  | ref_clk floats with vddc cut but drives the | ref_clk meets cal_en in a nand2_1 whose off | ytrim deck (ref_float_na, held_code row) |
|     |          | clock inverter of ytrim's lgcp directly: 65 | cal_en device is in series with it, then an | and standby deck with ref_clk at mid-    |
|     |          | nA at 0.3 V, 13 uA at 0.6 V.                | inverter, ahead of the clock gate. With     | rail through 10 MOhm                     |
|     |          |                                             | ref_clk at mid-rail through 10 MOhm ytrim   |                                          |
|     |          |                                             | draws 7.6 nA at tt (13.3 uA before).        |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R17 | serious  | No bench simulates the searched code's path | rst_n loads code 109 into latches with      | held_code (ytrim deck, every corner),    |
|     |          | through ytrim, and the held latches come up | reset (bits that are 1 in 109 store their   | cal_bench, cal_reset                     |
|     |          | unknown.                                    | complement) and clears the sampler. The     |                                          |
|     |          |                                             | ytrim deck drives code 0x2B through the     |                                          |
|     |          |                                             | yamgate_rx ports (a reversed bus gave 88    |                                          |
|     |          |                                             | failures in a trial); cal_tb runs ycal      |                                          |
|     |          |                                             | with ytrim's cells around the model.        |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R18 | serious  | Under a layout fault only labelled nets can | gate, o1 to o3, ddly, din_b, vbn and vbp    | stage_match, stage_match_mismatch,       |
|     |          | be probed, and first_edge cannot see node   | are labelled on metal. signoff/ycore.toml   | planted fault ycore_ddly_edge_strap      |
|     |          | capacitance because the calibration re-     | holds stage_match, the delay stage against  |                                          |
|     |          | trims the period.                           | ring stage 1 at a fixed bias, and the       |                                          |
|     |          |                                             | planted ddly strap fault aims at it.        |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+

5. Findings from the drift record
=================================

The drift record (``make drift``) ran the ring at a fixed code near 10 kHz at
each corner with the supply and the temperature moved. The table gives the
finding and how it is now covered.

+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| #   | Severity | Failing case                                | Fix or state                                | Covered by                               |
+=====+==========+=============================================+=============================================+==========================================+
| R20 | serious  | A code trimmed once drifts with the         | Followed by track (Section 7): ycal keeps   | drift_temp and drift_supply (drift       |
|     |          | conditions: the ring runs 3.6 to 3.8%       | the held code on target while the macro     | bench, every corner); track_ramp_error   |
|     |          | faster per 10 K and 0.7 to 1.0% slower per  | receives. A reference whose current has a   | (track bench, 1 K/s over 0 to 70 C);     |
|     |          | 10 mV, because the reference current is     | flat temperature coefficient is not built   | doc/drift.rst                            |
|     |          | PTAT and the ring swing follows the supply. | and stays on the pending list.              |                                          |
|     |          | A 12-bit run holds for only about 3.5 K or  |                                             |                                          |
|     |          | 15 to 20 mV of change after the trim.       |                                             |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+

6. Findings on the built specification
======================================

The built specification was reviewed from its netlists, benches, layout, model
and logic, and from the waveforms of the clean-clone CI run of 84b18e9. The
table gives each finding with its fix and the bench, row or test that covers
it.

+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| #   | Severity | Failing case                                | Fix                                         | Covered by                               |
+=====+==========+=============================================+=============================================+==========================================+
| R21 | serious  | first_edge judged every first edge against  | Each first edge is judged against the       | first_edge (edge bench, every corner);   |
|     |          | its start edge plus half a bit, but the din | centre of the delayed bit it samples: the   | unit tests of measure.first_edge_errors  |
|     |          | to ddin_b delay differed by polarity (9.0   | midpoint of its two ddin_b edges for a      | with runs shortened and stretched by     |
|     |          | and 16.3 us at tt, 7.9 and 18.6 us at       | one-bit run. The bench prints the signed    | unequal delays, in both orders           |
|     |          | fast), so a one-bit zero at fast was        | error of each polarity. The delay path is   |                                          |
|     |          | sampled 11.5% from its own centre while     | balanced in ysquare (see the datasheet for  |                                          |
|     |          | the bench printed 6.2%.                     | both delays and the duty cycle).            |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R22 | minor    | cal_en falling in the ref_clk period in     | The latch input select lags the strobe, so  | cal_bench (case with cal_en low inside   |
|     |          | which cal_load is high closed the strobe,   | the held latches close before their input   | LOAD); held_code                         |
|     |          | moved every latch input select and cleared  | moves; the SoC lowers cal_en only after     |                                          |
|     |          | cal_code on one edge, so the held code      | cal_done or cal_timeout.                    |                                          |
|     |          | could become a mixture.                     |                                             |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R23 | minor    | The datasheet's power-down row showed vddc  | The power-down row states vddc on, as run,  | pdcur bench; datasheet power table;      |
|     |          | cut, but the pdcur deck kept vddc on and    | with ycal's leakage beside it; the receive  | macro bench (rx_power_nw and             |
|     |          | measured no vddc current, and the power     | power is given at every corner with ycal    | rx_power_vddc_cut_nw at every corner)    |
|     |          | table covered tt only.                      | idle and with vddc cut.                     |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R24 | serious  | The sign-off took 594 CPU-minutes, over     | The receive benches hold every analog block | README table of every bench's CPU time   |
|     |          | CI's 120 minutes on a 2-core machine.       | with the sampler and the ring clock gate,   | from the clean-clone run; pending item   |
|     |          | ytrim's static cells took 57% of a receive  | and the held code as ytrim's output levels; | cpu_budget while over 200                |
|     |          | transient, and every receive run repeated   | the held path stays on transistors in the   |                                          |
|     |          | a characterisation and two free-running     | ytrim deck and ytrim's static current is    |                                          |
|     |          | runs.                                       | added to rx_power from its own transient.   |                                          |
|     |          |                                             | The receive transient, the                  |                                          |
|     |          |                                             | characterisations and the decks were cut,   |                                          |
|     |          |                                             | each cut compared at the worst corner.      |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+

7. Findings on the plan for track
=================================

The plan for track was given to one reviewer who had no part in it, who
worked its sequences and budgets through concrete cases. The table gives each
finding with its fix and the bench, row or record that covers it.

+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| #   | Severity | Failing case                                | Fix                                         | Covered by                               |
+=====+==========+=============================================+=============================================+==========================================+
| R25 | serious  | Track as first planned counted every        | A window in which rx_data changed (sampled  | track_failures and track_packet_errors   |
|     |          | window: a continuous stream at -0.5% gives  | on ref_clk) or stby or pd was high is       | (track bench: a 20 s stream at -0.5%     |
|     |          | a count of 1243.75 whatever the ring does,  | discarded. The synchronisers are masked for | with no step, stby for 1 ms early and    |
|     |          | so the code walked up about 4% in 5 s, and  | three periods after each wake-up, because   | late in windows)                         |
|     |          | a stby or pd shorter than 3.75 ms stepped   | they still hold the last slot's levels.     |                                          |
|     |          | the code the wrong way.                     |                                             |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R26 | serious  | A +-3% plausibility guard kept track from   | Every kept window steps toward the target;  | track_entry_time and track_failures      |
|     |          | starting from a code stored 8 K away or     | a window with no answer is discarded and    | (track bench: entry from a code trimmed  |
|     |          | after a 35 mV supply step, and a long pd    | track goes on.                              | 40 K away, pd across a window's end and  |
|     |          | across a window end reached the search's    |                                             | start, a later window steps)             |
|     |          | answer timeout, which ended track.          |                                             |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R27 | serious  | Raising cal_en handed the DAC to ycal's     | ytrim selects the DAC code and ycore's      | track bench (entry and exit during a     |
|     |          | cal_code, which is 0 in reset, for at least | free-running input by cal_en AND NOT track  | packet, cal_en lowered at every ref_clk  |
|     |          | the 61 us synchroniser, so the ring ran at  | and feeds the latch input from cal_code     | period around a step); held_code (ytrim  |
|     |          | about 55% of its frequency and bits in      | whenever cal_en is high, so ycal acts only  | deck, track cases); make code-step (a    |
|     |          | flight were lost. Leaving track had no      | through cal_load. cal_done is low from a    | two-LSB step inside a 12-bit run on      |
|     |          | handshake, so cal_en could fall inside a    | window's start until its step is loaded,    | transistors, recorded)                   |
|     |          | strobe.                                     | and the SoC lowers cal_en only while        |                                          |
|     |          |                                             | cal_done is high.                           |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
| R28 | serious  | Track's power was budgeted at 30 nW, but    | One window in eight (one a second), with    | rx_power_track and rx_power_track_step   |
|     |          | ycal's flip-flops clocked continuously draw | ycal's counters and state behind kit clock  | (macro bench, every corner: switching    |
|     |          | about 57 nW, so receive with track came to  | gates in between; a single window per       | power from the gate-level netlist's      |
|     |          | about 287 nW against 300.                   | cal_en pulse with vddc cut between for the  | activity with the kit's Liberty, leakage |
|     |          |                                             | lowest power. Track power is measured on    | from a transient of the netlist)         |
|     |          |                                             | the gate-level netlist.                     |                                          |
+-----+----------+---------------------------------------------+---------------------------------------------+------------------------------------------+
