=====================
Yamgate design notes
=====================

Each entry records a design failure met while building the macro: what
failed, its cause and its fix. Figures are from schematic simulations with
ngspice at the corner named, made by the scripts and decks named.

1. Kit and simulator
====================

1.1 Long NMOS devices are not off at zero gate voltage
-------------------------------------------------------

The gm/ID sweep (``sizing/gmid.py``, W = 1 um, drain at 0.6 V) showed that
sg13_lv_nmos at L = 0.5 to 10 um carries 0.1 to 0.2 nA per um at tt and
27 C with its gate at 0 V, and 1.4 to 5 nA per um at fast and 70 C. The long
devices have a lower threshold than the short ones. A mirror device whose gate
is pulled to ground therefore keeps a current of the order of the nanoampere
currents it was meant to stop. Power-down and standby paths use series
switches of L = 0.13 um, stacks or PMOS devices instead.

1.2 Current density depends on finger width
-------------------------------------------

A single NMOS finger of 4 to 8 um carried up to twice (tt) or three times
(slow) the current per um of a 0.5 um finger, so the first ring drew 33 nA
instead of 18 nA. The DAC master was 33% off its units at fast for the same
reason. Every mirror and starving device in ycore now uses one 0.5/10 um
finger and sets ratios by finger count or stacks, and the DAC master uses the
0.4 um finger of its units.

1.3 Drain-induced barrier lowering in long NMOS
-----------------------------------------------

Even at L = 10 um, NMOS current rises 30 to 40% from Vds = 0.12 V to 0.6 V.
Single long devices in place of stacks put the ring's PMOS to NMOS current
ratio at 1.7. The mirrors keep stacks of unit fingers, and the NMOS diode is
one unit finger so that it stays above 3 U_T at fast, 70 C and code 0.

1.4 Transients stopped with "timestep too small" at data edges
--------------------------------------------------------------

Whole-macro runs, and any run with the real DAC and din edges, stopped with
"timestep too small" on a resistor-driven input node (din, pd or a code bit)
at the first to third data edge. A fixed current into ymirror instead of the
DAC ran clean. No change of reltol, integration method, gmin, maxord or
cshunt helped, and rshunt only moved the failure. The default charge tolerance
of 10 fC is above most charges in this design, whose nodes hold a few
femtofarads at nanoampere currents, so the step control did not see them. The
sign-off options now set ``chgtol=1e-16``, with which the leaf deck that failed
at its first edge ran six edges, and steps stay capped at 0.1 us (at 0.5 us
the same deck still failed).

1.5 Operating points at nanoampere bias
---------------------------------------

The beta multiplier has a zero-current state, and one mismatch sample of the
dac deck at slow fell into it. The dac deck seeds the reference and DAC nodes
with ``.nodeset``. With the ring free at the operating point the solver lands
on its metastable mid-rail point or fails, so every transient starts with
stby asserted, and the macro benches also ramp the supplies from zero, so that
each block passes through its own start-up as on silicon.

The free-running decks (ring deck, trim search, range) started from an
unseeded operating point. On the drawn core at slow, code 109's operating
point failed gmin and source stepping, and the transient operating point put
the reference in its zero-current state: the ring started only about 400 us
later and the trim search's run ended before its sixth edge. These decks now
seed the reference and DAC nodes as the dac deck does; the seeded operating
point converges by gmin stepping and the ring starts 20 us after standby
falls, as before.

2. Reference and DAC
====================

2.1 Reference spread too wide for the DAC range
-----------------------------------------------

An NMOS-core beta multiplier on rhigh alone, with an L = 1 um DAC master,
gave a fast-to-slow DAC current spread of 3.2, above the 2.68 that the range
rows allow. The plan's lever was applied at once: rhigh in series with a
string of six triode PMOS devices, whose resistance rises with temperature
against rhigh's -2300 ppm/K. The reference spread fell to 1.78 and the DAC's
to 1.89 (``sizing/size_yref.py``). The weak-inversion pair is PMOS, because
the low-threshold NMOS sits too close to its drain voltage at fast.

2.2 Unit leakage and master tracking
------------------------------------

At fast, a 1/10 um PMOS unit would carry about 28% leakage at zero gate
voltage, so the units are 0.4/40 um (16 um^2, 1.8% sigma by the kit's
mismatch model, 0.87 LSB at 3 sigma on the 127 to 128 carry). A master at
L = 1 um spread 12.6% against the units over corners; at L = 4 um it tracks
within 1.5% (``sizing/tables/ydac_master.csv``).

2.3 Power-down leakage of the array
-----------------------------------

With the array's well on vdda the DAC leaked 0.75 nA at 70 C in power-down.
The master, units and switches now share a rail fed through a header that
opens in power-down, and the gate line follows that rail, so every array
device sits at zero gate voltage. The DAC output is clamped to ground in
power-down, because ymirror opens its input then and the floating node broke
the operating point.

2.4 Release window
------------------

Without the release branch the slow corner missed the 2% power-down release
bound with 5.2%. A timer fed from the gate line itself closed a loop that broke
the operating point and was dropped. The window is now a small cap_cmim
discharged by a reference copy, and the start-up injection of yref multiplies
that current for about a microsecond, so the window closes after 0.5 to
0.7 us, once the branch has slewed the line. The line carries 12 to 13.5 pF,
not the 20 pF of the plan, because the units are fewer, longer fingers.

2.5 First DAC step near its limit
---------------------------------

The first code step is one unit against the offset, so with 112 offset units
the ring deck gave 0.91% against the 1% step limit at every corner. The offset
is now 130 units, which gives 0.78% at tt (ring deck, extracted core). The
range ends then shrink from 3.28 to 2.96 times code 0, so the ring load was
rescaled to put code 0 at fast and code 255 at slow at about 22% from their
limits each. A margin of 20% at the supply crossings as well (slow silicon at
1.32 V, fast silicon at 1.08 V) would need an offset under about 80 units,
which the step limit forbids, so those crossings keep 2 to 5%
(``doc/crossed_corners.rst``).

3. Timing core
==============

3.1 Standby release glitch
--------------------------

Forcing the square-up outputs in standby made a false din_b edge at release,
which toggled gate. Only pd forces them now.

3.2 Slow return of vbp
----------------------

The iin/4 leg took about 30 us to bring vbp back from the rail after standby.
The legs now stay on in standby, at 6.8 nA.

3.3 Solver stalls inside ycore
------------------------------

A series NMOS switch on iin, two-finger stack limiters in ysquare, a 13 um
third-stage limiter and series cut devices in the ring stages, which left a
node floating between two off devices at every reset, each stalled the solver.
They were replaced by a short rhigh strip on iin, single long limiters, a plain
third stage and reset devices without cut devices. The cut devices came back
in note 3.6 and run clean since the charge tolerance of note 1.4.

3.4 First square-up stage lag
-----------------------------

On a ring-speed ramp the first square-up stage trips only once the outgoing
switch drops below its limit, which adds about 2% of a bit to the first
sampling edge.

3.5 Square-up kicks on the ring bias
------------------------------------

The square-up limiters shared vbn and vbp with the ring, so their gate charge
at every data edge kicked the ring's bias lines. They now take those lines
through an RC of about 0.14 us (rhigh and cap_cmim).

3.6 Reset fight of ring stage 1
-------------------------------

While gate was low, stage 1 held o1 high against its input o3, which was also
high, so its pull-down drew twice the DAC current for as long as the ring was
held: about 18 nA in standby. Every ystage now has a series cut device between
its output and its NMOS switch. Stage 1 drives it from gate, which makes it a
NAND of o3 and gate, and the other three stages tie it on, so the delay stage
still matches the ring device for device. Standby fell from 96.4 to 69.9 nW at
tt (standby bench, schematic). The node between the cut device and the switch
floats whenever a reset comes while the input is low, which stalled the solver
in an earlier attempt (note 3.3); with ``chgtol=1e-16`` the free-running,
release, edge and stage-match runs ran clean.

3.7 Slow return of vbp after power-down
---------------------------------------

After pd fell, vbp came back from the rail through the iin/4 leg alone, with
about 0.8 pF on it (mostly the square-up filter cap), so at slow the ring
started about 280 us after pd fell and its first full period after 200 us was
3.17% long. For a window after pd falls, ymirror now switches a sink of three
legs and a diode of three stacks, at the leg's density, onto vbp, so the line
lands at its final level four times faster. The window is a MIM precharged in
power-down and discharged by a copy of iin/2, so it scales with the current.
pd_release_period is now 0.025%, 0.013% and 0.007% at tt, slow and fast
(pdrel bench, schematic). The branch draws no static current. Four attempts
failed on the way:

- three legs with the diode's gates on vbp and a window of one unit copy: the
  window closed at 95 us at slow with vbp still 48 mV high (0.17%);
- seven legs and a window of iin/2: the slow winb edge opened the sink and
  diode switches at different moments, a 15 mV kick on vbp (0.59% at slow);
- the same with winb squared by two inverters: the diode's stack nodes rose
  to vdd through about 2 pF of gate oxide, a 7 mV kick (0.33% at slow);
- the diode on its own gate node, held at vdd outside the window: the kick
  went, but the 0.3/0.5 um switch leaked 80 pA into vbp at fast and slowed the
  ring by 1.6%. The switch is now 2 um long (22 pA).

3.8 rx_clk duty cycle
---------------------

rx_clk is high for 40%, 44% and 36% of a period at tt, slow and fast (ring
deck, code 109), and din to ddin_b takes about 4.2 us for a rising and 7.5 us
for a falling din edge at tt. The starving lines are not the cause: ring stage
1 rises and falls within 7% (16% at fast) of each other, o3 has a duty cycle
of 49 to 50%, and the delay stage's output rises in 4.2 us and falls in 3.5 us
after din_b. The first stage of ysquare trips well below mid-rail (0.24 V
falling and 0.43 V rising on o3 at tt, 0.09 and 0.33 V at fast), which
shortens the high phase of rx_clk and delays the falling data path. A first
stage that trips near mid-rail is the fix and is not built yet. Unbalancing
the starving lines to hide it would make the ring more sensitive to node
capacitance.

3.9 Ring slowed by the drawn core
---------------------------------

With the cut device of note 3.6 and the wiring of the drawn core (20 to 40 fF
on o1 to o3), the ring ran about 7% slower than the schematic at the 17.15 um
load: code 255 gave 12.5 kHz at slow, 14% above its limit. The load is now
16.55 um square, which puts code 255 at slow at 13.4 kHz and code 0 at fast at
6.95 kHz (range bench, extracted core).

3.10 Floating node in the square-up chain
------------------------------------------

With the clock chain's hold on gate_b (note 6.5), the match deck's operating
point failed at slow, and the transient operating point that followed left
the mirror off, so the stage match came out at 3.5. ysquare's first stage had
a PMOS switch on hold in series with its pull-up: with hold high and the
input high, the node between that switch and the input device floated between
two off devices. A 1 TOhm resistor from that node to the supply, tried as a
test only, made the operating point converge again (0.92). The switch is gone:
in power-down vbp is at the rail, so the limit device draws nothing, and while
the ring is held its o3 keeps the clock chain's input high. The hold NMOS
still holds the first node low in both cases.

3.11 Square-up trip points
--------------------------

The first ysquare stage was limited both ways at iin/2, but its PMOS limit
delivered 0.51 iin and its NMOS limit 0.77 iin (operating points of the
schematic mirror, drain at mid-rail, tt). On a slow ramp a limited inverter
switches only once the outgoing switch falls below the other side's limit,
so the stage tripped at the NMOS switch's threshold on both edges: rising
inputs were early and falling ones late. On the extracted core the din to
ddin_b delay differed by 7.2 us (tt) to 10.7 us (fast) between the two din
polarities, a one-bit run was up to 11% short or long, and rx_clk's duty
cycle was 35 to 45%. No nanoamp stage can trip at mid-rail, because its
switches carry microamps there, but at about 5 nA the NMOS switch (0.15/0.13)
and the PMOS switch (0.30/0.50) need nearly equal gate-source voltages at every corner
(0.28 and 0.27 V at tt, 0.39 and 0.35 V at slow, 0.16 and 0.18 V at fast, from
the gm/ID tables). The first stage is therefore split into a half that trips
at the NMOS threshold and one that trips at vdd less the PMOS threshold, and
the second stage is a C-element that waits for the later of the two, with a
keeper of about iin each way. On the extracted core at the calibrated codes'
currents the two polarities' delays now differ by 0.16, -0.22 and 1.29 us at
tt, slow and fast, and rx_clk's duty cycle is 51 to 52%. About 1 us of the
rest at fast comes from the delay stage itself, which stays the ring's cell.

Three other circuits failed first. A single first stage whose PMOS or NMOS
limit was doubled from the second node (a Schmitt trigger) had the right
thresholds, but its runs stopped with "timestep too small" at tt and slow:
a positive-feedback loop of nanoamp devices whose limit nodes jump as it
regenerates. A C-element without a keeper left its output floating while the
halves disagreed, and at fast it crept up 0.36 V in 15 us through the leaking
PMOS stack, so the output stage drew about 1.2 uA. A C-element with the old
1.3/0.5 pull-down limit under both networks turned only once the late half
had risen almost to the rail, which on the extracted core at fast left din_b
6.2 us late after a falling din and 2.2 us after a rising one.

At fast the lo half falls quickly through its unlimited NMOS and couples
6.6 fF into the hi half, whose high level is held only by a nanoamp limit, so
din_b can fall slightly before din's mid-crossing. An NMOS limit on the lo
half would make the halves alike, at 10 um2 more gate on vbns a chain; it was
tried only in a schematic bench of the chain and is not built.

4. Always-on logic
==================

4.1 ytrim leakage over budget
-----------------------------

ytrim leaks 6.8 nA at tt and 27 C against the 4 nA of the plan (about
0.28 nA a latch, 0.17 nA a mux, 0.32 nA a clock gate and 0.45 nA the flop,
``benches/ytrim_tb.sp``). Each bit needs one select for the latch input and
one for the DAC code, because the held code must survive while the DAC follows
cal_code. NAND or AOI versions would save 0.3 to 0.5 nA only, so the 16 muxes
stay.

4.2 Testbench measures lost after linearize
-------------------------------------------

``meas`` results disappeared after ``linearize``, which switches to a new
plot. The idle current is now computed and printed before ``linearize``.

4.3 Held code with reset and the ref_clk gate
---------------------------------------------

rst_n loads code 109 through latches with reset. A bit that is 1 in 109
(bits 0, 2, 3, 5 and 6) takes its input through an inverter into an
``sg13g2_dlhr_1`` and drives trim_out from Q_N; the other bits use
``sg13g2_dlhrq_1``. rst_n also clears the rx_data sampler, whose reset was
tied high, so rx_data reads high after reset (it comes from Q_N). ref_clk now
meets cal_en in an ``sg13g2_nand2_1`` and an inverter ahead of the clock gate.
With ref_clk at mid-rail through 10 MOhm and cal_en low, ytrim alone drew
13.3 uA at tt and 39.1 uA at fast before and draws 7.57 nA and 249 nA now.
ytrim's own leakage rose from 6.6 to 7.6 nA at tt with ref_clk held low, and
the always-on logic leaks 33.2 nA at 70 C in power-down (29.1 nA before). A
ref_clk pulse that overlaps a cal_en edge is now cut short; ycal is in reset
at those moments, so the ytrim deck moves cal_en only while ref_clk is low.

4.4 ytrim deck through the top level
------------------------------------

The ytrim deck runs ``yamgate_rx`` with pd high. Its first version applied the
current check to vectors of the plot from before ``linearize``, so the check
never ran ("vector extra_na is not available"); it now linearises first, with
i(vvddd) among the vectors. It cost about 8 CPU-minutes at tt with 36 ref_clk
pulses and runs about 4 with 9. At a 0.1 us step cap the slow run stopped with
"timestep too small" on node pd at a ref_clk edge at 36.5 us; at 50 ns all
three corners pass. A trial with the cal_code bus reversed inside
``yamgate_rx`` gave 88 failures at fast.

4.5 ycal's gate-level netlist
-----------------------------

Yosys's ``check -assert`` first reported every output as undriven, because the
kit's cells were unknown to it; the synthesis script reads the typical Liberty
with ``read_liberty -lib``. The first macro run stopped in ycal's idle deck on
"unknown subckt sg13g2_and3_1": the sign-off netlist holds only the cells of
the listed blocks, so that deck includes the kit's whole cell netlist. ycal
synthesises to 287 cells (80 ``dfrbpq_1``) on 5813 um2 and idles at 48.5 nA at
tt, 3.8 nA at slow and 1.48 uA at fast and 70 C (30 us transient after the vddc
ramp, held in reset). Its cost is set by the supply ramp's points, about 100 s
at tt; a 0.2 us ramp did not shorten it.

4.6 Held code and a cal_en cut inside the strobe
------------------------------------------------

When cal_en fell in the ref_clk period in which cal_load was high, the latch
strobe closed, every latch input select moved from the gated code to trim_in
and ycal's reset began to clear cal_code, all on one edge, so each held bit
kept whichever change reached it first. In the ytrim deck at slow (schematic
ytrim, extracted core) code 212 was held as 253, with bits 0, 3 and 5 taken
from trim_in; in the calibration testbench, with the kit's zero-delay Verilog
models, the whole code came from trim_in (198 in place of the searched 108).
The strobe and the select took cal_en through paths of about the same delay.
The select is now cal_en through a kit latch (sg13g2_dllrq_1) that is
transparent only while the strobe is low and is cleared by rst_n, so the
latches close before their input moves and hold the searched code. The DAC
code gate still switches on cal_en, so the isolation of the vddc inputs is
unchanged; it turns to trim_out, which carries the same code, well before
ycal's reset clears cal_code two flop delays later. After the repair the
calibration testbench holds 108 and the ytrim deck holds 212 at tt, slow and
fast. The ytrim deck's step cap went from 50 ns to 20 ns, because at 50 ns
the repaired circuit stopped at slow on the trim_load edge.

4.7 ycal's leakage in power-down
--------------------------------

The power-down figures were taken with vddc on but with ycal replaced by its
reset levels, so ycal's leakage was in no figure, while the datasheet showed
vddc cut. With ycal's gate-level netlist in the pdcur deck it printed 205.6 nA
of vddc current at tt and 70 C, but the 500 us run took 1,379 s against 193 s
without it. The deck therefore keeps ycal's outputs as levels and states that
vddc is on, and its post script takes ycal's current in reset from a 30 us
transient of the gate-level netlist at the same corner.

5. Benches
==========

5.1 Macro bench run time
------------------------

The macro bench runs the trim search (four free-running runs of about 1 ms)
and about 3.9 ms of the whole macro at steps of at most 0.1 us. It takes 15 to 20
minutes, well over the 4 minutes aimed at, because the step cap of note 1.4
binds throughout the 3.9 ms and every step solves the whole macro with the
kit's PSP models. A profile of the first 0.4 ms (``rusage all``) put 87% of the
time in device evaluation, at 3.6 Newton iterations a step and 2410 circuit
equations. ytrim's standard cells hold 220 of the 386 named nodes of the macro.

Larger step caps were tried. At 0.25 us, run at tt only, the macro run
received the pattern with 0 bit errors in 10 minutes instead of 14. At 0.5 us,
run at all three corners, most macro, edge and free-running runs stopped with
"timestep too small" on din, pd or a code bit, also with 5 to 20 fF of
estimated wire load on the top-level pins. The KLU solver carried one failing
free-running run through, stopped on another, and took over 4 minutes for the
first 11 us of a macro run.

The stall was then traced in the debugger. A step that lands on a square-up,
XNOR or sampler edge sends the Newton iteration far outside the rails, because
the kit's PSP models in ngspice apply no voltage limiting. The iterate ends in
NaN, every shorter retry starts from it, and the run stops with "timestep too
small" on din or pd, which are merely the first nodes that ngspice checks, so
no change on the din node or its source can mend it. Free-running runs, whose
only fast edges are rx_clk's, now run at a 0.25 us cap and end at the last
edge they count (``.option autostop``), so their length follows the corner's
own period. At 0.5 us the run at code 255 and tt stopped on an rx_clk edge.
At 0.25 us the receive run at slow stopped the same way, so the receive
transients keep the 0.1 us cap.

The drawn core costs more again. Its extracted netlist holds about 1,270
parasitic capacitors, and a receive transient at tt on it took about
36 CPU-minutes against 15 to 20 on the schematic, judged from its first
168 us. A first CI run with the earlier time-outs stopped the tt macro
transient at 1800 s. The receive transients now have 70 minutes, the macro
bench 80 and the edge bench 60.

The first 500 us of the tt macro transient on the extracted core, run alone
with ``rusage all``, took 317 CPU-seconds in 11,172 time points: a mean step
of 45 ns against the 0.1 us cap, because the step control shortens the step
at every data and clock edge, 3.0 Newton iterations a point and 87% of the
time in device evaluation. The whole 3.8 ms transient therefore costs about
40 CPU-minutes. With ``reltol=1e-3`` in place of 1e-4 the same run stopped at
237 us with "timestep too small" on din, the NaN failure above, so the
tolerance stays. The same run on the schematic ycore without its former
estimated wire loads stopped the same way at 419 us; the sign-off simulates
the extracted core, which carries the real wiring.
With ``chgtol=1e-15`` the first 500 us ran through in 292 CPU-seconds
against 317, a saving of 8% that does not pay for the edges the looser charge
tolerance stopped on in note 1.4, so the tolerance stays at 1e-16.

The clean-clone CI run of commit 340e153, with the nine receive transients on
the extracted core, took 433 CPU-minutes and 5049 s on 8 cores, which it
shared for part of the run with other simulations; each macro bench took 61 to
66 minutes of wall time. The run of d5f4448, with the same circuits on an
otherwise idle machine, took 427 CPU-minutes and 3551 s.

5.2 rx_clk high while gate is low after a reset
-----------------------------------------------

The first edge bench failed at tt and slow with rx_clk high for 0.10 to
0.16 us after gate fell. A reset that arrives in a high phase of the clock
ends that phase only after the reset has passed the ring stage and the
clock's square-up chain, so the overlap is the intended behaviour of design
review finding R1, not a spurious edge. The check now excuses an overlap only
where rx_clk was already high as gate fell and falls within 1 us of it; a
clock that rises while gate is low still fails the bench.

5.3 Stage match moved with corner
---------------------------------

The first stage-match figure compared the delay stage with a sixth of the
free-running period. It gave 0.80, 0.68 and 0.61 at slow, tt and fast (match
deck, schematic), because the delay stage sees the sharp din_b edge while the
ring stages see each other's slow ramps, and the switching point of a starved
stage on a slow ramp moves with corner. The figure now compares the delay
stage's pull-down after din_b rises with ring stage 1's pull-down after gate
releases the ring. Both see a sharp edge, and the figure is 0.91 to 0.96 over
the corners on the schematic and 0.93 to 1.00 extracted. One mismatch sample
of the first version stopped with "timestep too small" on iin, fed by an ideal
current source with 10 fF on the node. With the 70 fF that the DAC array's
drains put there, the sample ran. On the drawn core, after the changes of
notes 3.10 and 6.5, sample 2 and then sample 7 at tt stopped the same way at
the 0.5 us step cap, about 9 us after the data edge; at a 0.1 us cap, as in
the receive runs, sample 7 gave 0.909 and the nominal run 0.9265 against
0.9264 at 0.5 us, so the match deck now caps its steps at 0.1 us.

5.4 Standby power
-----------------

The stretch row asks for 60 nW at tt. With the reset fight of note 3.6 gone
standby is 71.4 nW (standby bench, extracted core, 130-unit offset). A probe
of the device currents at tt put the rest at 9.3 nA in the reference, 19.6 nA
in the DAC master, 8.9 nA of DAC output into ymirror, 5.9 nA in the bits
steered to ground, 6.8 nA in the mirror legs and 6.7 nA of ytrim leakage.
Stopping the legs in standby would leave about 62 nW, but the square-up chains
and the delay stage would then need holding (note 3.1) and vbp3 and vbn3 would
take tens of microseconds to return. Opening ymirror's input would remove the
DAC output, but vbn would then recharge for about 40 us at slow on every exit.
Halving the DAC master current was then simulated, each trial with the
standby bench at tt and the pdrel deck (``signoff sim``, extracted core):

- master copy and master diode at half their fingers (2 and 26), release
  branch unchanged: standby 59.6 nW, but pd_release_dac 26.2% at slow
  (0.54% at tt, 0.70% at fast), because the gate line's tail after the
  release window decays with half the current;
- the same with the window capacitor at 10 um square instead of 7: 4.7% at
  slow;
- at 13 um square: 0.50% at slow, 1.21% at tt and 0.77% at fast,
  pd_release_period 0.21%, 0.38% and 0.71%.

The last variant meets standby_power by 0.6%, but it is not taken yet.
``sizing/size_ydac.py`` at a 10 nA master asks for 28 master fingers and a
162-finger release diode, not 26 and 153, and 28 fingers would lower every
code's current by about 7%, more than the 2.3% margin of
freq_high_slow_high_supply; the 20-sample dac deck, the ring deck and the range
bench have not been run on it. The row stays open with 71.4 nW.

5.5 Receive benches without the held path
------------------------------------------

In the first 500 us of the tt macro transient on the extracted core, ytrim's
latches, muxes, strobe and ref_clk gate (about 420 of the run's 770
transistors) took 57% of the time, though none of their nodes moves while data
is received; the kit's OSDI models get no device bypass. The receive benches
now hold every analog block with the sampler and the ring clock gate, the two
cells that switch on rx_clk, and present the held code to ydac as the levels
of ytrim's code gates through 10 kOhm. ytrim's static current comes from a
30 us transient of the whole ytrim holding the calibrated code, and is added
to the receive power beside ycal's idle current. The held path is simulated
on transistors at every corner by the ytrim deck, and ``make macro-whole``
keeps one receive run of the whole ``yamgate_rx``.

Without the static cells the receive transient runs at a 0.25 us step cap at
tt, slow and fast, where the whole receiver stalled at slow. The edge run at
fast on the extracted core of 84b18e9 took 357 CPU-s. It sampled the one-bit
zero 11.52% of a bit from its centre, where the whole receiver's waveforms of
the clean-clone CI run of 84b18e9 gave 11.5%, with din to ddin_b delays of
7.93 and 18.63 us against 7.9 and 18.6 us there. The macro run at slow and
+0.5% rate received the pattern with 0 errors at code 159, as before. A
larger truncation tolerance (``trtol=15``) stopped the same edge run at
428 us, so the default stays.

The receive benches no longer run the reference, DAC and core free at the
reset code and at the calibrated code, since the model bench states both
transistor errors, and their calibration fits the ring law from a third
free-running run in place of the edge run, whose edge times the search does
not use. The free-running runs measure two periods after one settling edge,
in place of four (bench.ring_frequency) and three (the model's runs): at
slow, code 109 ran at 8235.616 Hz against 8235.5 Hz in 62 CPU-s against 89,
and the core at the code-0 current at 4422.753 Hz against 4422.7 Hz in 59
CPU-s against 76. The model bench at fast then gave cal_error 0.328% and
model_agreement 0.060% against 0.327% and 0.058%, where a tenth of their
margins is 0.087% and 0.094%.

5.6 Run time of the plain decks
-------------------------------

The ring deck ran each of its 18 codes from reset to the sixth rising edge of
rx_clk and measured three periods from the third edge, in 986, 1149 and 803
CPU-s at tt, slow and fast (``signoff sim``, extracted ycore, other blocks
schematic). In that run the first period after the reset ran up to 0.5%
short, while the second was within 0.03% of the three after it. The deck now
measures the second period alone and ends at the third rising edge, in 519,
606 and 418 CPU-s. The largest step between adjacent codes moved by 0.0003
points at most, against a margin of 0.21 points at slow, and every frequency
by 0.025% or less. The 0.25 us step cap stays, because at 0.5 us the run at
code 255 and tt stopped on an rx_clk edge.

The pdrel deck ran 2.4 ms at its 0.1 us cap. From 300 us after the release
on, the DAC current stays within 0.16% of its 1.6 ms value, and the ring
period is settled from the first period after the 200 us mark. The settled
marks now sit 0.8 ms after the release and the run ends at its last measured
edge, which cut 310, 324 and 305 CPU-s to 151, 156 and 147. pd_release_dac
moved by 0.08 points at most (at slow, against a margin of 1.78) and
pd_release_period by 0.0004 at most. The reference in the startup deck holds
its 2.2 ms current within 0.01% from 400 us after the ramp, so its settled
values are taken at 1 ms, which cuts a run from about 14 to 8 CPU-s; the
error moved by less than 1e-4% in the twelve runs compared (both ramps at
every corner and two mismatch samples a corner). Standby has nothing
switching after the load pulse, so it averages from 200 to 300 us at a 1 us
step cap, which ran at all three corners, in 68 CPU-s against 172; the power
moved from 72.345 to 72.304 nW at tt.

In the dac deck's second mismatch sample at tt all 257 operating points went
through dynamic gmin stepping (138 CPU-s), while the first sample converged
directly (23 CPU-s), so the deck's cost depends on the sample. A DC sweep of
the code through B-sources needed gmin stepping at every point as well, and
the deck keeps one operating point a code.

5.7 Sign-off CPU time
---------------------

The clean-clone CI run of f317ff1 took 594 CPU-minutes and 5,406 s on an
idle 8-core machine, against the 200 CPU-minutes that fit CI's 120 minutes on
2 cores. Its nine receive transients on the whole ``yamgate_rx`` held it above
(about 40 CPU-minutes each), with a characterisation and two free-running runs
in every receive run.

The clean-clone run of 6d568f7 (receive benches of note 5.5, plain decks of
note 5.6, the core before note 3.11), with ``make model-fit``, ``make
crossed`` and ``make macro-whole`` sharing the machine for most of it, took
3,404 s and 248 CPU-minutes (user and system time of the run), of which the
per-run sampling of ``yamgate/cputime.py`` charged 245 to the benches of
``signoff/yamgate.toml`` and its planted faults: the six macro runs 80, ring
24.7, model 23.0, edge 21.9, the model's planted fault 20.9, dac 18.3,
the DAC fault's 20 samples 17.6, ytrim 14.5, pdrel 8.5 and the rest 18.
``signoff/ycore.toml`` did not run, because the tt macro run at -0.5% stalled
at 3.546 ms with "timestep too small" on din at the 0.25 us cap, and first_edge
missed at fast (11.5%, the old core). A stalled receive run is now run once
more at a 0.2 us cap (bench.run_receive).

Three more cuts were tried and not kept. The dac deck's operating points go
through dynamic gmin stepping in five of its twenty samples, at every code;
seeding every node with a converged solution did not avoid it, a larger
iteration limit made it slower, and ``noopiter`` saved only a quarter. The
ytrim deck at a 40 ns cap in place of 20 ns met every check at every corner
but saved only 7% of its time. Aiming the DAC MSB fault at the slow-silicon
range crossing, a one-run row, failed: with the MSB short the ring at code 255
runs slower than the free-running run's length allows, so the run ends in an
error, which is no catch, and the fault stays on dac_monotonic.

The clean-clone run of 1592cfd (balanced core, receive runs that hold pd
through the supply ramp and start their data at 220 us) ended in SIGNOFF PASS
for both configurations in 3,178 s and 301 CPU-minutes, with a plot script
and one edge run sharing the machine for part of it. The six macro runs took
104 CPU-minutes, 12.5 to 13.3 of each in the receive transient; the edge runs
29.6, the ring deck 29.4, the model bench 26.0 and its planted fault 23.1,
the dac deck and its fault 33.3, ytrim 14.2 and the match deck with its fault
10.8. Against the run of 6d568f7 the macro runs grew by 24 CPU-minutes and
the edge runs by 8: the split square-up stages add 27 transistors on the
most active nodes of every chain, and the data starts 100 us later. The
budget of 200 CPU-minutes is missed, so a 2-core machine would need about
150 minutes for the sign-off.

Ramped up with pd low, the bias lines came back only through the iin/4 legs,
and at slow the ring stayed starved until about 300 us: the edge run at slow
saw no ddin_b edge for the din edges at 120 and 220 us, so its first judged
run of zeros looked one bit long and was judged 8.5% off its centre. The
receive benches now hold pd while the supplies come up and release it at
5 us, as the SoC powers the macro up, so the release branch brings the lines
back, and data starts 215 us after the release, inside the 200 us that the
power-down release rows hold. The same edge run then gave 2.9%.

6. Layout of the timing core
============================

6.1 Folded resistors in LVS
---------------------------

The folded rhigh strips of ycore first extracted at 19.58 and 103.54 um
against the schematic's 18.4 and 100 um, because the extraction counts each
fold as two widths and the poly space. The segments of ``layout/ycore.py`` are
shortened so that the extracted length matches. The kit's ngspice model counts
a fold as about 0.68 um, so the drawn strips simulate 1.5 to 2.7% low.

6.2 DRC
-------

Neighbouring resistors 0.3 um apart broke EXTB.b and Sal.b, and are now 1 um
apart. The last tap contact of a strip sat too near its end (Cnt.c), and the
contact count is now taken from the strip's length.

6.3 Ring node wiring
--------------------

With routing tracks at a 0.5 um pitch the extracted wiring on o3 was 58 fF and
on o2 27 fF. Tracks at 0.8 or 1.2 um cut o3 to about 44 fF but made the cell
214 or 278 um tall. One free track on either side of the ring and delay nodes
gives 40 fF on o3 at 179 um. Placing each square-up chain under its source cut
ddly from 31.6 to 22.1 fF.

6.4 Planted layout fault
------------------------

The planted fault must add enough capacitance to ddly to move the stage match
past its limit. A narrow ddly spine at the cell edge added 21 fF, a wide strap
between vss and vdda 80 fF, and the strap outside vdda that the fault draws
adds 62 fF, which moves the stage match from 0.93, 0.94 and 1.00 to 1.09, 1.08
and 1.19 at tt, slow and fast (match deck, extracted).

6.5 Reset reaches rx_clk late on the drawn core
-----------------------------------------------

On the extracted core the edge bench stopped at tt and slow: where a reset
arrived in a high phase of rx_clk, rx_clk fell 1.75 to 1.78 us after gate,
against the 1 us that the bench allows for the reset to pass the ring stage
and the clock's square-up chain (0.10 to 0.16 us on the schematic, note 5.2).
Other resets in the same run ended the high phase within 0.13 to 0.23 us. No
rising edge of rx_clk occurred while gate was low. The cause was the first
stage of the clock's square-up chain: its pull-down is limited to half the
DAC current, and the layout put 23.8 fF on its output node, 5.5 fF of it
coupled to the next stage's output, which moves the other way.

Drawing each logic block's NMOS under its PMOS from a common edge, so that its
inner nets stay local, took that node only to 20.6 fF. The chain's hold input
now comes from gate_b instead of pd: gate_b is high while the ring is held,
and in power-down and standby as well, so the hold device pulls the first node
low at once and ends a high clock phase without waiting for the limited
pull-down. The ring stage still sets o3 high in reset, so the node stays low
when gate_b falls and the first rising edge of rx_clk comes half a period
after release as before. The bench's allowance stays at 1 us. With this
change the edge bench passes on the extracted core: the first sampling edge
lies within 5.5%, 6.0% and 6.6% of a bit at tt, slow and fast, at codes 108,
159 and 59 (``signoff sim signoff/yamgate.toml edge``, one run a corner). On
the schematic of the first build it had been within 3.1%; din now takes 8 to
10 us to reach ddin_b on a rising edge and 16 to 19 us on a falling one,
against 4.2 and 7.3 us there, with the wiring of the drawn data path.
Read from the waveforms of the CI run of e406551: where a reset meets a high
clock phase, rx_clk now falls 3 to 6 ns after gate, no rising edge of rx_clk
occurs while gate is low, and rx_clk rises 67 to 87 mV above the supply for a
few nanoseconds just before it falls. That kick comes through the output
stage's gate-drain capacitance as the hold device pulls the first node down
and the second node rises sharply; rx_clk is already high, so the sampler sees
no edge from it.

6.6 Gate coupling into the delay stage's bias
---------------------------------------------

The wider square-up blocks moved vbn3's spine to 0.7 um from gate's, which
gave 6.4 fF between them (1.7 fF with a 2 um rule). gate falls at every data
edge just as the delay stage starts to discharge on vbn3, so the delay
stage's falling delay grew by about 0.7 us and stage_match at fast went to
1.16 against its 1.06 limit (1.06 with only that capacitor removed from the
same extracted netlist). The layout script now keeps bias-line spines 2 um
from other nets' and vbn3's 10 um from gate's, as it already kept o3 apart
from rx_clk, and stage_match is 0.950, 0.958 and 1.032 at tt, slow and fast.
The delay stage still kicks vbn3 by 7 to 10 mV through its own limit device
at every din_b edge, so the row stays sensitive to capacitance that couples
into vbn3.

7. Model and calibration logic
==============================

7.1 DAC table from nine operating points
----------------------------------------

The model takes the DAC current at every code into the real ymirror input. With
ycore attached, each operating point went through gmin stepping and took about
3.5 s at tt, so 256 of them would cost about 15 minutes a corner, in every
model, macro and edge run. ``.option itl1=2000`` was slower, ``rshunt=1e12``
still stepped and moved the current by 0.15%, ``noopiter`` gained nothing, and
a DC sweep of the code through B-sources stalled past 10 minutes. A transient
that steps through all 256 codes took 4 min 50 s and agreed with the operating
points within 0.01%. The bench now takes nine operating points (code 0 and
each bit alone) and builds the table by superposition; it agrees with the
256-code transient within 0.04% and takes about 38 s. The agreement row
compares the model with the transistors at three codes through reference, DAC
and core, so a DAC that did not add up would show there.

7.2 Free-running core on a bench source
---------------------------------------

The free-running runs of the core alone stopped at slow with "timestep too
small" on iin at 463 us at the ring deck's earlier 0.5 us step cap, because
the bench's current source leaves that node without the DAC's capacitance.
They run at 0.25 us, as the ring deck does (72 s at slow). The edge run of the
characterisation stays at 0.1 us: at 0.25 us it gave the same figures within
0.06% and saved only a quarter of its time.

7.3 Model clock after an unknown code
-------------------------------------

In the first cut rx_clk stayed unknown after the code became known, because an
inverted x stays x. The ring now restarts from 0 when the code leaves x.

7.4 Run length of the model
---------------------------

A falling din edge takes about 15 us to reach ddin_b at tt, and the first
rising edge of rx_clk comes 0.555 of a period after release. That leaves about
33% of a bit for drift in a run of zeros, not the 44% of the budget in the
architecture. ``make run-length`` records the model's longest clean run
against the ring's frequency error and the rate offset (``doc/run_length.rst``):
at -1% ring error and exact rate the model is clean up to 28-bit runs and
loses a bit at 32, and 24-bit runs pass at +-0.5% ring error with a +-0.5% rate
offset.

7.5 Reset of ycal in Icarus
---------------------------

ycal's reset is asserted on the falling edge of cal_en. With cal_en low from
time 0 there is no edge, so ycal stayed unknown until the first ref_clk edge.
The benches now start every input at x and drive it at 1 ns, so cal_en falls
from x to 0 as a real level-sensitive reset would act. A vddc cut in cal_tb
forces ycal's registers to x; Icarus could not force an enum-typed state
register, so the states are plain constants. With a synchronous reset in
place of the asynchronous one, reset_tb counts 11 unknown outputs.

7.6 Count quantisation in the calibration bench
-----------------------------------------------

With a trial fit the search ended one code low, where the model's count at
that code was 1249.3: a real window counts 1249 or 1250 edges depending on
the phase of the ring against the window. cal_tb therefore also accepts a code
within one count of 1250 on either side of the boundary. With the fitted models
of the three corners the search ends exactly at the expected code (108, 159
and 59).

7.7 ycal's timeouts
-------------------

The ref_clk watchdog counts ring cycles between changes of a heartbeat, bit 4
of the window counter. A bit that toggles every ref_clk period can alias to a
constant at some ring frequencies. The dead-ring limit is 255 ref_clk periods
(about 7.8 ms) without a count-ready answer, and the stopped-ref_clk limit is
63 ring cycles without a heartbeat.

7.8 Receive benches on the model's code
---------------------------------------

The macro and edge benches take their code from the model's calibration at
their own corner in place of the transistor trim search, which ran the ring
at the reset code and its neighbours. Each run now pays about 6 minutes of
characterisation and two free-running runs (at 109 and at the code, for the
transistor errors before and after trim), about 3 CPU-minutes more than the
search's four runs. At tt, slow and fast the model's search ends at 108, 159
and 59, the codes that the transistor search found.

8. Jitter and drift
===================

8.1 Jitter deck
---------------

ngspice's ``noise`` needs an AC value on its input source, and its control
language has no ``sum`` of a vector, so the window integral is a mean times
the length. Variables do not cross plots, so each step keeps its results in
string variables. The estimate weights the short-circuit noise current of the
charging path, at its operating point with the output held at mid-rail, by the
window of one stage delay from 0.1 Hz up; flicker noise dominates it, since
shot noise alone (2qI at 20 nA) gives about 12 ns an edge against the 58 ns
found at tt.

8.2 Drift of a fixed code
-------------------------

``make drift`` ran the ring at a fixed code near 10 kHz with the supply and the
temperature moved. The frequency rises 3.6 to 3.8% per 10 K, because the beta
multiplier's current is PTAT (U_T rises and rhigh falls with temperature), and
falls 0.7 to 1.0% per 10 mV, because the starving current does not follow the
supply while the swing does. A code trimmed once therefore holds a 12-bit run
over only about 3.5 K or 15 to 20 mV. The specification has no row on it; the
finding is R20 of the design review and is not repaired.

9. Track
========

9.1 One LSB a second behind a 1 K/s ramp
----------------------------------------

The first cut of track stepped one LSB after each kept window, one window a
second. The drift bench gives 3.2, 3.6 and 5.5% per 10 K at tt, slow and fast,
so a 1 K/s ramp moves the ring 0.32 to 0.55% a second, as much as one LSB at
the calibrated codes (0.34 to 0.53%). The lag grew until a window lost to a
packet pushed the error past the limit: the track bench gave 1.261% at slow
and 1.223% at tt against 1.2% (drift terms of the earlier record). A count
more than 7 off now steps two LSB, at most 13.2 counts, so the code still lands
inside the dead band, and a discarded window is followed by one more 7.8 ms
later instead of a whole second later. With the fits of ``make model-fit``
the worst error over the ramp is 1.088% at fast, 0.92% at slow and 0.86% at
tt. A dead band of +-5 counts with two LSB beyond +-9 gave 1.008% but was not
kept, because +-6 counts is the band that the plan's hunting budget was worked
for.

9.2 Synchronisers after a wake-up
---------------------------------

ycal's stby and pd synchronisers sit behind the same clock gate as the rest of
the window logic, so they held the level they last saw when the clocks
stopped. A pd that ended during the gated interval then discarded the next,
clean window too (pd from 58.245 to 58.275 s, window at 59.125 s discarded in
the track bench at tt). The rx_data synchroniser was already masked for three
ref_clk periods after a wake-up; stby and pd are now masked with it.

9.3 ycal in the flow's core
---------------------------

With track, ycal grew from 287 to 511 cells (111 flip-flops, three clock
gates), and global placement stopped at 109% utilisation of the 100 um core.
The flow's core is now 130 um square inside a 170 um die; routed, it has no
violation and positive setup and hold slack at slow and fast.

9.4 ycal's track power
----------------------

A transient of ycal's whole gate-level netlist in ngspice, with ytrim's
ref_clk path in front, took about a CPU-minute for every clock edge at tt: the
run of a window had used 20 CPU-minutes without reaching its measured span
and was stopped. ycal's switching and internal power in track are therefore
read by OpenSTA from the activity of the same netlist in Icarus, with the
kit's Liberty at the corner's supply, and its leakage is the idle current from
the short ngspice transient that the macro bench already runs. At tt the
Liberty gives 169 nW in a window and 21 nW between windows, so held track adds
about 40 nW to the receive power, where the plan expected under 10 nW from
30 fJ a flip-flop a cycle. The Liberty's internal energy of a clocked
dfrbpq_1 is about 64 fJ a cycle, and between windows six flip-flops (the
slot timer's low nibble and the reference reset synchroniser) still see every
ref_clk edge and draw 15 of the 21 nW. Gating the reset synchroniser once it
has released, or a third level of the slot timer, would save about 5 nW; neither is built.

9.5 ycal's leakage with track
-----------------------------

Track took ycal from 287 to 511 cells (the slot timer, the synchronisers of
rx_data, stby, pd and the ring domain's wake-up, the step arithmetic and three
clock gates), and its idle current in reset rose from 48.5 to 80.5 nA at tt
(macro bench at tt and +0.5% by signoff sim on commit c6729a8). Receive power with ycal idle
is 240.6 nW against 300 nW, and 280.5 nW with track held, where the plan
expected under 250 nW. ycal's leakage counts only while vddc is on, so a
single track window every 8 s with vddc cut in between costs 148.2 nW.
