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
