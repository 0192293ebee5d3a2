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
third stage and reset devices without cut devices.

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
first 11 us of a macro run. The cap stays at 0.1 us.

The bench time-outs were 20 minutes for the macro, 15 for edge and 10 for range,
and a whole sign-off run on 8 cores brought the tt macro run to 19 minutes, too
close to its time-out. They are now 40, 30 and 20 minutes. The whole CI run
takes about 35 minutes on 8 cores.

5.2 rx_clk high while gate is low after a reset
-----------------------------------------------

The first edge bench failed at tt and slow with rx_clk high for 0.10 to
0.16 us after gate fell. A reset that arrives in a high phase of the clock
ends that phase only after the reset has passed the ring stage and the
clock's square-up chain, so the overlap is the intended behaviour of design
review finding R1, not a spurious edge. The check now excuses an overlap only
where rx_clk was already high as gate fell and falls within 1 us of it; a
clock that rises while gate is low still fails the bench.
