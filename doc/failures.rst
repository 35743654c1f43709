.. ==============================================================================
.. failures.rst : design failures met, with cause and fix
.. ==============================================================================

=======================
chordcycle design notes
=======================

1. Failures met during the first cut
====================================

Each failure below was seen in a simulation of the schematic at the typical
corner unless another corner is named.  Each entry gives the symptom, the
cause and the fix that is now in the design.

1.1 Switch netlists with five terminals
---------------------------------------

ngspice stopped with "Too many parameters" on every switch of the amplifier
and on the transmission gate.  The switches had been written as
``drain source gate bulk bulk``.  They now follow the kit's ``d g s b`` order.

1.2 Amplifier latched off after its reset
-----------------------------------------

In the first settle and convert runs the outputs sat at 0 V, the amplifier
inputs followed them through the reset tie and the first-stage outputs sat
at vdd, so every residue was lost.  With both CMFB gate lines held at their
bias during preset, the first-stage outputs and the amplifier outputs had no
common-mode control and drifted to the rails, and the sense capacitors
stored that wrong balance.  When the tie closed, the low outputs turned the
input pair off.  Preset now diode-connects the PMOS loads (through their
cascodes) and the output sinks, so both sensed nodes stay near their
operating points, and the amplifier inputs stay on vcm until two main
phases after rst.  The startup bench, which leaves the converter tracking,
covers the case.  The diode connections were later replaced (1.14).

1.3 Reference collapse from presetting the outputs
--------------------------------------------------

An intermediate fix tied the outputs to vcm and the first-stage outputs to
vw_ref during preset.  The stage's current imbalance then flowed into those
references, which have kilohms of source impedance, and pulled vcm to 30 mV
and vw_ref to 1.17 V, a second stable state.  The ties were removed in
favour of the diode connections of 1.2.

1.4 Gain of 66 dB at 105 C
--------------------------

amp_loop gave 66 dB at typical process and 105 C against the 70 dB row.  The
input pair's Vgs falls by about 0.1 V from cold to hot, so its source rose
while the NMOS cascode gate stayed put, and the pair entered triode.  The
NMOS cascode gate line now starts from a replica of the pair's source, and
the output sinks are 2 um long.  The figure rose to 71.3 dB at typical
process and 105 C.

1.5 Common-mode offsets of the switched-capacitor CMFB
------------------------------------------------------

The output common mode sat 20 to 33 mV below vcm, and startup missed its
10 mV row by a factor of two.  A switched-capacitor CMFB copies any
difference between its bias line and the gate voltage that the stage needs
into the common mode one to one, without the benefit of loop gain.  The
load reference came from a mirror at 0.7 V of Vds while the tail sits near
0.25 V, and the sink reference had neither the output's Vds nor the output
PMOS's current.  The load reference is now drawn by a tail unit under a
pair replica, and the sink diode is fed by a replica of the output PMOS
through a follower that holds its drain near 0.7 V.  The offsets fell to
a few millivolts.

1.6 Weak common-mode loops
--------------------------

With 100 fF sense capacitors against 3 pF of sink gates, the output CM loop
gain was about 2 and the refresh took microseconds to recover a preset.
The sense and refresh capacitors are now 200 fF on the outputs and 100 fF
on the first stage, with refresh capacitors equal to the sense capacitors,
so a balance error halves every half period.

1.7 amp_loop operating points
-----------------------------

Three faults of the bench itself were met.  With the fixtures' sense-
capacitor voltage started at 0 V, the operating point put the outputs at
0.18 V.  ngspice's transient stopped at its first steps with 1 GH
inductors in the circuit.  After the transient, the operating point found a
second solution with the first-stage outputs above vdd and the loads off.
The fixtures now start from the ideal balance of the refresh capacitors,
drop to 1 H and repeat their own nodes during the transient, and are
clamped to the supplies.

1.8 Convert run time
--------------------

One convert run took 8 minutes with the project's default tolerance, which
would have put the 48 runs of the sign-off at about 380 CPU minutes.  The
kit cells of the phases block make up more than half of the 800 devices,
and device evaluation takes over 90 % of the time.  convert and startup now
run with KLU and a relative tolerance of 1e-3, which brought a run to about
4 minutes.  That still put the 48 runs at about 200 CPU minutes.  ngspice
takes its largest time step from the print step when none is given, and
convert's print step of 0.2 ns forced short steps through the quiet part of
every phase.  With a print step of 1 ns a run at typical and
vin_diff = 0.1567383 V takes 95 s and gives the ideal code 672.  A print
step of 2 ns gave the same code and summing-node step, but saved only 6 %,
so 1 ns was kept.

1.9 Kit tie cell at slow_cold
-----------------------------

With sg13g2_tiehi in the phases block, the operating point failed at
slow_cold with every node at NaN, because the tie cell's inner nodes float.
The first hold register now takes rst_n as its data.

1.10 Strobe ahead of the top-plate PMOS
---------------------------------------

The strobe rose only 50 to 180 ps after the top-plate controls fell, less
than the delay of the switches' local inverters, so the comparators could
kick back onto a sampling bank whose top-plate PMOS was still on.  A short
delay cell now sits in each strobe term.

1.11 Operating point at -20 C
-----------------------------

Every convert run at slow_cold stopped before its transient.  ngspice found
a singular matrix at an internal node of an NMOS between series devices
that were all off (a four-input NAND of the phases block and the bank's
DAC switches), gmin and source stepping failed, and so did the transient
operating point.  settle reached its operating point at -20 C only through
the transient fallback.  Both decks now set ``rshunt=1e12``.  A 1 Tohm
shunt draws 0.6 pA at 0.6 V, which moves a 0.5 pF sample by about 2.4 uV
over 2 us, far below an LSB.

1.12 Gain of 60 dB at slow_cold and 105 C
-----------------------------------------

amp_loop gave 60.0 dB at slow_cold and 105 C.  The first-stage outputs sit
one Vsg of the second-stage PMOS below vdd, 0.54 V at 1.08 V, which left
the NMOS cascode 0.13 V of Vds against about 0.19 V of saturation voltage.
Three attempts were run, each on amp_loop at all three corners and both
temperatures.

1. The second-stage PMOS doubled to 60 um (replicas to match) gave 69.4 dB
   at slow_cold and 105 C.
2. At 90 um the figure rose to 71.8 dB, but fast_hot at 105 C fell to
   69.8 dB.  Its lower Vsg lifted the first-stage outputs into the PMOS
   cascode, which kept only 0.145 V of Vsd.  A smaller load drop (20 kohm
   in place of 25 kohm) lowered both figures.
3. At 90 um with the PMOS cascode and its bias diode twice as wide, every
   corner and temperature gave 72.9 dB or more, and the differential phase
   margin rose from 69.5 to 71.9 degrees, because the larger second-stage
   gm moves the output pole up.

The third is in the design.  Its first-stage output common mode is 0.562 V
at slow_cold and -20 C, 12 mV above the plan's window, which costs nothing
measurable in phase margin.

1.13 Output common mode at slow_cold and -20 C
----------------------------------------------

startup gave 12.8 mV at slow_cold and -20 C against the 10 mV row, and
amp_loop showed the same offset (+9.6 mV).  The sink reference's follower
held the replica's drain one Vgs above vbn_sink, near 0.95 V at the slow
corner and cold rather than at the output common mode, so the PMOS replica
had only 0.13 V of Vsd and carried less than a tenth of the output current.
The attempts below were each run on amp_loop at every corner and on startup
at the corner that bound.

1. A 20 kohm rppd from the replica drain to the diode, in place of the
   follower, gave -3.5 to -8.2 mV in amp_loop, all low, because the sink
   replica then sat at 0.4 V of Vds.
2. A long follower (40 um by 4 um, weak inversion near the long-channel
   threshold) gave 10.05 mV in startup at slow_cold and -20 C.
3. With the wider second-stage PMOS of 1.12 and a follower of 80 um by
   4 um, the spread over corners was +7.4 to -7.0 mV in amp_loop, and
   startup sits 2 to 3.6 mV above amp_loop.  A sink replica 5 % narrow
   overshot to 11.0 mV at fast_hot and 105 C.  At 2.5 % narrow startup gave
   7.6 mV at slow_cold and -20 C and 8.0 mV at fast_hot and 105 C.

The last is in the design.  With the preset of 1.14 the whole sign-off
gives 7.5 mV at slow_cold and -20 C and 8.7 mV at fast_hot and 105 C, so
the row holds with 1.3 mV to spare.  The reference still spans about 15 mV over the corners.  A
replica loop with its own amplifier, which holds the replica drain at vcm,
is the lasting fix.

1.14 Conversions lost at slow_cold after reset
----------------------------------------------

The first whole sign-off at every corner gave 32 and 33 LSB at slow_cold
for +0.2817383 and -0.2807617 V.  A saved convert run showed why.  The
diode preset of 1.2 left each sense capacitor with no voltage across it,
so the output common mode started near the sinks' Vgs, 0.45 V.  The sink
gates load the sense node with about 3 pF, so each refresh corrected only
a few percent of the error, and at slow_cold the common mode was still
0.53 V when the hold ended.  The reset tie then closed on an input common
mode that starved the tail, the outputs fell to 0.2 V, and after tracking
they jumped to 1.05 V.  The residues ran with the outputs near the rails,
and the comparators read them wrongly.  The other inputs passed by chance.

Preset now opens each sense tap from its output and holds the tap at the
loop's reference (vcm or vw_ref) while the gate line sits at its bias, so
the sense and refresh capacitors hold the balanced charge when preset
falls.  The outputs may sit at a rail during rst, since the inputs are on
vcm, and the loops pull them in at their own bandwidth.  With the 1 kohm
transmission gate of the banks as tap switch, the same convert run gave
code 800, its ideal, but the differential phase margin at slow_cold and
-20 C fell from 71.9 to 67.4 degrees, since the gate's channel hangs on the
first-stage outputs.  Tap switches of 2 um and 4 um by 0.3 um left 71.7
degrees and cost the first-stage common-mode loop 4.4 degrees (65.2).
The whole sign-off with these switches gave 0 LSB at +0.2817383 V and
1 LSB at -0.2807617 V at slow_cold, and at most 1 LSB there over all
sixteen inputs.  The tie of the outputs to vcm (1.3) was tried again on
the way and failed again, since the ladder's vcm tap rose to 1.0 V during
the supply ramp.

1.15 Time step at fast_hot
--------------------------

The whole sign-off after 1.14 lost one convert run: at fast_hot and
-0.2807617 V the transient stopped at 2.298 us, on the falling edge of
clk1, with a time step of 1e-21 s at vrefp.  The deck still printed a code
from reads past the end of the run.  The same run failed identically with
gear of order two, 50 iterations a step, gmin of 1e-11 and without KLU, and
passed with a truncation tolerance of 5 in place of 7, a voltage tolerance
of 10 uV, an absolute current tolerance of 10 pA or a charge tolerance of
1e-16 C, each with code 227 (3 LSB).  The deck now sets ``trtol=5``, the
one that tightens accuracy.  The whole sign-off took 142.4 CPU minutes with
it and 141.6 without.  The deck also checks where the transient stopped
and prints no figure when the run was cut short.

2. Failures met closing the corners
===================================

Each failure below was seen while the corners were closed and the
amplifier was drawn.  The runs of sections 2.1 to 2.3, 2.6 to 2.8 and 2.12
simulated the amplifier's schematic, and those of 2.4, 2.5 and 2.9 to 2.11
its extraction.

2.1 Residues sampled while the DAC switches opened
--------------------------------------------------

dc_codes gave 5 LSB at fast_hot for -0.4682617 and +0.4692383 V.  A copy of
convert that printed each residue showed the residues sampled from the
amplifier 7 to 11 mV from 2r - d Vref at fast_hot and 1 to 6.5 mV at typ,
and 18 to 24 mV of differential error on the summing node 1 ns after the
clock fell whenever d was +1 or -1.  The amplifying bank's DAC selects fell
with its early phase, the same edge at which the sampling bank's top plates
opened, so the next bank sampled the kick of the opening DAC switches.
Each bank now loads hi and lo into two registers of its own as its amplify
phase starts, and its DAC switches open with the main phase, about 3 ns
after the sampling bank's top plates.  A decision that changes at the
strobe still never reaches a bank that closes the loop (design review R2).
convert at typ and -0.4682617 V then gave a summing-node step of 0.33 mV
in place of 13.3 mV and a code 1 LSB from ideal in place of 3, and at
fast_hot codes within 1 LSB at both ends of the range.

2.2 Charge left on the amplifier inputs between phases
------------------------------------------------------

After 2.1 the residues sampled from the amplifier still carried up to 1.9 mV
of error at typ, read on the settled output, and a fit over the nine
residues gave them a gain of 1.995 against 2.  The first residue, sampled
from the input, was within 0.25 mV.  In the gap between the main phases no
bank closes the loop.  The floating amplifier inputs took up 2.4 mV of
differential charge as the amplifying bank's top-plate switch opened and
drifted to 6 mV while the open-loop outputs swung, and the next bank carried
that charge on the inputs' own capacitance into its residue.  An equalizer
switch now shorts the two amplifier inputs while neither main phase is
high, and each bank closes its loop only once its main phase and a delayed
copy of it are both high, so the equalizer is open first.  The errors read
on the settled output fell to 0.33 mV at most.

2.3 Residues read during the top-plate edge
-------------------------------------------

The first residue_error_mv read each residue where the sampling bank's
top-plate control crossed half of vddd.  The output already rang there by
about 1 mV with the feedthrough of the edge itself, which the recursion
showed the sampled charge does not carry, and the figure was 1.1 mV at typ.
convert now reads where the control has fallen to 90 % of vddd, about where
the NMOS half of the gate stops conducting with the plates at vcm, and
takes the first residue's input from the source.  The figure at typ became
0.64 to 0.73 mV at the two ends of the range.

2.4 amp_loop on the extracted amplifier
---------------------------------------

With the extracted amplifier, amp_loop stopped at fast_hot with a time step
of 1e-21 s at vrefp at 1.5 ns, where the CMFB fixtures switched from their
target to repeating their own nodes.  Keeping the fixtures at their target
with 1 kH inductors through the clocked transient removed that stop, since
1 kH with 20 mV across it moves about 0.01 mV onto a sense node in 2 us.
The operating point then found a third solution, with the first-stage
outputs near 0.6 V and the outputs near vdd, which nodesets at the stage's
own operating point avoid.  A stop at 901 ns with the same time step at
vrefn went away with trtol=5, as in 1.15.

2.5 Tolerance of the operating point in convert
-----------------------------------------------

At the project's relative tolerance of 1e-4 the whole converter found no
operating point, neither by gmin or source stepping nor by the transient
operating point, with a singular matrix at an internal node of a comparator
resistor.  convert keeps 1e-3, at which the transient operating point
converges.  The comparison of the two tolerances in the design review
therefore starts both runs from zero with uic.

2.6 Gain at 105 C
-----------------

The review of the first cut asked for more margin over the 70 dB row than
the 72.9 dB at fast_hot and 105 C, aiming at the 78 dB of the stretch row.
Each attempt below was run on amp_loop at every corner and both
temperatures, on the schematic.

1. The second-stage PMOS at 100 um by 0.35 um and the sinks at 40 um by
   3 um gave 75.6 dB at worst, with 66.0 to 69.6 degrees of differential
   phase margin.  startup then latched at typ and 105 C (2.7).
2. The PMOS at 120 um by 0.5 um gave 76.3 dB at worst, but the larger gate
   load on the first-stage outputs cost 8 degrees, 57.8 degrees at
   fast_hot and -20 C against the 60-degree row.
3. The PMOS at 80 um by 0.35 um with the sinks at 80 um by 2 um and a
   longer NMOS cascode gave 72.2 dB at slow_cold and 105 C, and brought the
   first-stage common mode at slow_cold and -20 C to 0.551 V.

The design keeps the PMOS at 100 um by 0.35 um and the sinks at 80 um by
2 um, which gives 73.6 dB at slow_cold and 105 C.  The halo NMOS devices
hold gm/gds near 12 to 18 whatever their length at 105 C, the telescopic
stack at slow_cold and 105 C has 3 mV of Vds above saturation on the input
pair, and at fast_hot and 105 C the PMOS cascode has 0.14 V of Vsd against
about 0.19 V, so the remaining gain would have to come from the sinks.
The stretch row stays missed.  The first-stage common mode at slow_cold and
-20 C stays at 0.563 V, and amp_loop prints the ratio of the second-stage
pole pair to the crossover instead, 4.2 at slow_cold.

2.7 Start-up latch with long sinks
----------------------------------

With the 40 um by 3 um sinks of 2.6, startup gave 12.3 mV at typ and 105 C.
A saved run showed the output common mode falling to about 0 V after
preset and then cycling between the rails with a period of about 1.6 us,
passing near 0.6 V at the 6 us read by chance.  The long sinks run at a
gm/Id of 6.4 /V against 9.8 /V, so the output CMFB could not cut their
current fast enough once the reset tie closed near 0.36 V, and the input
common mode followed the outputs down and starved the tail.  60 um by 3 um
also latched for about 3 us.  The sinks stay 80 um by 2 um.

2.8 Spread of the sink reference
--------------------------------

The follower of 1.13 left the sink replica's drain between 0.49 and 0.77 V
over the corners against an output common mode of 0.6 V.  A five-device
amplifier with Miller compensation now drives the follower so that the
replica drain sits at vcm, 0.58 to 0.61 V at every corner.  A fixed offset
of 4 to 6 mV remained, because the first-stage loop leaves the output PMOS
gates about 3 mV below vw_ref, and a sink replica 5 % narrow removes it.
startup on the schematic then gave at most 2.9 mV at every corner and both
temperatures, against 8.7 mV before.

2.9 Output common mode of the drawn amplifier
---------------------------------------------

With the first drawn amplifier, startup gave 51.0 mV at fast_hot and -20 C
and 47.4 mV at 105 C, the outputs low, against 8.8 mV for the schematic at
105 C.  The script had ordered each channel's tracks alphabetically, so
phase1 ran beside outp and preset_b beside sense_first for about 100 um at
0.5 um pitch, and the p and n nets sat at different track heights.  A
clock edge that lands while a refresh switch opens is trapped on the
200 fF or 100 fF CMFB capacitors, so a few femtofarads of coupling shift
the balance by tens of millivolts.  The layout now orders each channel by
net class (clocks, then the row's rail as a shield, then bias, then
signals), mirrors the halves exactly, keeps the clock trunks to the switch
rows and runs the loop lines up the axis.  The clock coupling onto
sensitive nodes fell from 182 to 50 fF and the error to 16.8 and 16.5 mV.
Removing the remaining phase coupling onto the first-stage loop's taps and
sense node in a copy of the extracted netlist gave 7.6 mV, so that coupling
carries most of what is left.

The sink replica, 5 % narrow to centre the schematic, then left the
extracted outputs 4 to 17 mV low at every corner.  At 5 % wide the errors
ran from -6.4 mV (fast_hot, -20 C) to +10.2 mV (slow_cold, 105 C), and a
replica 3.5 % wide, interpolated between the two, centres that spread.  The
sign-off gives at most 8.2 mV, at slow_cold and 105 C.  Shielding the first-stage loop's
taps from the clock tracks is the lasting fix.

2.10 amp_loop operating points on the drawn amplifier
------------------------------------------------------

After 2.4 and the layout rework, the sign-off still lost amp_loop at
slow_cold and 105 C.  The transient's own operating point found the state
of 1.2, with the outputs, the inputs and the tail near ground, which plain
inductors from each output to the opposite input allow.  Applying the
transient's common-mode correction to the fixtures moved the operating
point for AC to a solution 90 mV low at fast_hot, and a fixture that
returned the outputs' difference around vcm in place of the inductors left
that operating point unsolved at slow_cold and -20 C.  The bench now runs
its operating point and AC analyses first, with the plain inductors and
the fixtures at the ideal balance.  The clocked transient follows, with
the inductors at 1 kH, a 1 kohm pull of each input toward vcm plus half
the output difference, and a relative tolerance of 1e-3 with KLU.  It only
judges the common modes against their windows.

2.11 Layout script
------------------

Three faults of the first layout script were met.  Short one-channel
Metal4 trunks failed the kit's minimum area (M4.d), so trunks and tracks
now have a minimum length.  A net used by both halves had its trunk on one
side only, so its track ran beside the n track alone, for example 9.8 fF
from oa_n_bot to gate_out with nothing on the p side.  Such nets now have
mirrored trunk pairs.  The clock inverters' gate taps faced a sense_first
strip and coupled 1.30 fF of phase1 against 0.56 fF of phase1_b, so they
now face outwards.  ota_gain, the bench of the amplifier alone, found a
second operating point with the outputs and inputs near ground at
fast_hot with plain inductors as DM fixtures, and returns the outputs'
difference around vcm instead.

2.12 stage_gain start-up
------------------------

A first version of stage_gain ended preset at 100 ns and hold at 150 ns.
In one typical sample both outputs sat near 0.05 V through the first reset
tie and recovered only by about 1.2 us, and the sigma of Cs/Cf at
slow_cold read 0.108 %.  The reset tie had closed before the CMFB loops
balanced.  The bench now holds preset to 200 ns and hold to 600 ns, as the
converter does after rst, and prints no figure when the output common
mode is more than 50 mV off at a read.  The sigma fell to 0.055 %.

3. Failures met building the model, controller and flow
========================================================

3.1 Noise analysis with no AC input
-----------------------------------

The first .noise added to amp_offset stopped with "Too many iterations
without convergence" and left no noise plot, although the operating point
just before it had converged.  The input source named in the analysis had
no AC value.  Vinp now carries ``ac 1``, and the analysis runs in about a
second.

3.2 Leakage noise of the floating summing node
----------------------------------------------

Integrated from 1 kHz, the residue noise between the outputs read 392 uV
at typ and 846 uV at fast_hot, and the model's noise row missed at
fast_hot with 506 uV.  The spectrum fell as 1/f from 22.8 uV per root hertz
at 1 kHz: in the amplify state the summing node floats, and the leakage of
the off switches charges it without limit toward DC.  The converter ties
that node every conversion, so the analysis now starts at the conversion
rate, 500 kHz, and reads the charge that the sampling bank holds rather
than the outputs, which includes that bank's own switches.  The residue
noise at fast_hot is 420 uV and the noise row gives 268 uV.

3.3 Time-step tolerance under XSPICE
------------------------------------

With the controller in convert through d_cosim, ngspice logged "Reducing
trtol to 1 for xspice 'A' devices".  That would drop the trtol of 5 that
fixed the time step at fast_hot (section 1.15).  The control section sets
``xtrtol=5``, and the log then says "Override trtol to 5".

3.4 Clock-tree nets without parasitics
--------------------------------------

The routed controller's timing read 81 warnings on its SPEF, and three
drivers had no parasitics and twelve only part of them.  The clock-tree
builder named its buffers and nets after the clock port's bus bit
(``clkbuf_0_inputs[2]``) without escaping the brackets, so the SPEF reader
matched none of them.  The flow renames those brackets to underscores
right after the tree is built, and the timing script fails when any
connected driver lacks parasitics.

3.5 A make comment inside a value
---------------------------------

The clock-tree log showed ``-hold_margin "0.1             "``.  make keeps
the blanks ahead of a trailing comment as part of a variable's value.  The
comments of the flow's configuration stand on the lines above.

3.6 Unknown test in Icarus
--------------------------

In the controller's bench, ``$isunknown`` returned 1 for a concatenation
of known values that ``$sscanf`` had just read into a task's local
variables.  The benches test for unknowns with ``(^x) === 1'bx``.

3.7 Step ceilings and tolerances of the long benches
----------------------------------------------------

startup ran with a 0.5 ns step ceiling over 6 us, about 300 to 400 s a run,
and settle with 0.5 ns as well.  A ceiling of 5 ns took about a fifth off
startup and moved its error by under 0.01 mV at the two worst corners
(slow_cold at 105 C, fast_hot at -20 C).  A ceiling of 2 ns took about a
quarter off settle and moved its errors at slow_cold and -20 C by 0.002 mV.
stage_gain gained KLU and a relative tolerance of 1e-3, 40 % faster, with
the sigma of Cs/Cf over ten samples at typ at 0.051 % against 0.052 %.  The
same changes in convert saved nothing or cost accuracy: a 2 ns ceiling ran
as long (172 s against 169 s), a charge tolerance of 1e-13 moved the
summing-node step from 0.17 to 2.4 mV, and a relative tolerance of 2e-3
moved the residue error by 0.09 mV.  convert keeps 1 ns and 1e-3.

3.8 CI over its budget
----------------------

The first CI with the controller and the model took 31 min 13 s and 236
CPU minutes against the budget of 200.  convert took 144 of them, 180 s a
run, and 1.1 us of each run was the converter tracking its input from h0 to
h10 after reset, with nothing to judge.  Bank A already tracks the input
throughout rst, and the phases block holds the amplifier's inputs for two
main phases after rst, until h10 of a conversion that starts at h8.  The
controller's reset now leaves its count in period 3, so the first
conversion after reset starts at h8, and convert simulates 1.71 us in
place of 2.51 us.  At -0.4682617 V the codes stayed 32 at every corner and
the residue error moved by 0.002 to 0.025 mV.  Power is now averaged over
h10 to h19, 0.4949 mW at typ against 0.4952 mW over a whole conversion.
That CI took 29 min 34 s and 220 CPU minutes, since the tracking phase had
been the cheap part of each run (148 s a run against 180 s).  The step
ceilings and tolerances of 3.7 and a convert bench that takes the model's
reference and thresholds from its own run, leaving amp_offset as its one
block run, take the rest.  A reset of 50 ns with the first conversion at
200 ns was tried as well and rejected: at slow_cold and -0.4682617 V it
gave code 33 for 32 and 1.23 mV of residue error.

3.9 Time step in convert runs at typ
------------------------------------

In that CI run convert stopped at 1.102 us at typ and 0.3442383 V with a
time step of 1.25e-21 s, 0.24 ns into a rising edge of clk1, and printed no
figure.  The same input converts with the shorter run of 3.8 (code 865
against an ideal 864).  ``make mismatch`` then met the same stop at typ,
0.4692383 V and seed 3, at 1.202 us, again 0.25 ns into a rising clk1 edge.
Taking the controller's clocks from the sources ahead of their 100 ohm
changed nothing, so the bridges' events are not the cause.  Without
``xtrtol=5``, at ngspice's own trtol of 1 for XSPICE devices, the run
passes but takes about 40 % longer.  The convert command now makes a run
that stops short once more at that tolerance and keeps the stopped
attempt beside it (run_stopped.sp and run_stopped.log).

4. Failures met buying noise margin
===================================

The first stage was scaled to lower the held residue's noise, which was
427.6 uV at fast_hot with the amplifier and its in-loop switches as its
main part (design review, section 7).  Each entry gives the run's source,
the schematic or the extracted amplifier, and its corner.

4.1 A four and a three times first stage
----------------------------------------

With every first-stage width and Cc scaled by four (bias voltages as they
were), the held residue's noise fell to 278 uV, but settle missed by
17 mV at slow_cold and -20 C, both on the schematic.  At three times, with
the bank's capacitors at 0.75 pF, settle on the schematic printed no
figure at slow_cold and -20 C, since the held residue was 0.03 V in place
of 0.47 V, and the model's stage_gain run on the schematic
exited with an error at fast_hot.  Twice the first stage is the largest
that every corner settles with.

4.2 Output common mode lost in the reset tie
--------------------------------------------

With the first stage doubled, the second stage and its sinks at 1.5 times,
and all five switches on the summing nodes at a quarter size, settle on
the schematic printed no figure at slow_cold and -20 C.  During the reset tie, which the
bench stretches by 400 ns, the output common mode fell from 0.68 to 0.12 V
and took the amplifier's inputs and the tail with it, and the residue that
followed was lost.  The hold switches back at full size did not help.  The
wider sinks hang more gate capacitance on the output CMFB's sense node,
and with the CMFB capacitors scaled by 1.5 as well the common-mode margin
on the schematic fell to 47.4 degrees there.
The second stage is now 1.2 times with its CMFB capacitors 1.2 times.
The reset tie and the equalizer take the quarter-size gate, the hold
switches stay full size.

4.3 Differential margin with 1 pF capacitors
--------------------------------------------

Cs and Cf of 1 pF each brought the model's noise to 188.9 uV at fast_hot,
with the extracted amplifier, but its differential margin fell to 60.3 degrees at fast_hot
and 105 C, and the pole pair to 2.9 times the crossover.  The bank B load
of Cs + Cf on each output sets the second-stage pole.  The capacitors are
0.875 pF each.

4.4 amp_loop's operating point under KLU
----------------------------------------

On the extracted amplifier at slow_cold and -20 C the operating point for
AC reached a state with the outputs at 1.06 V, the first-stage outputs at
63 mV and the tail at 54 mV, and the differential gain read -69 dB, so no
margin was printed.  ngspice's gmin and source stepping failed under KLU
and its transient operating point found that state, with or without
nodesets on every first-stage node.  The sparse solver's gmin stepping
converges to the stage's own operating point.  amp_loop now runs its
operating point and AC analyses on the sparse solver and switches to KLU
for its clocked transient, which stops on the sparse solver at fast_hot
and 105 C.

4.5 First-stage common-mode margin
----------------------------------

With the loads doubled, their gates hang twice the capacitance on the
first-stage CMFB, and its margin fell to 48.1 degrees at slow_cold and
-20 C on the extracted amplifier.  Sense and refresh capacitors of 200 fF
in place of 100 fF raised it to 57.3 degrees, but the taps on the
first-stage outputs then took the differential margin to 59.87 degrees
at fast_hot and 105 C.  The second stage at 1.2 times (4.2) brought it
back to 62.1 degrees with the common-mode margin at 53.9 degrees.

4.6 startup's time step at slow_cold
------------------------------------

On the new stage, startup stopped at 0.466 us at slow_cold and -20 C with a
time step of 6e-21 s at vrefp.  The 1 Tohm shunt that convert and settle
already carry lets it run, and the error there is 4.8 mV.

4.7 The planted compensation fault read as an error
---------------------------------------------------

In the first CI run of the new stage, the planted fault that crosses the
compensation capacitors gave a differential margin of -3.0 degrees at
slow_cold and -20 C, so the loop had no -180 degree crossing above its
crossover.  The measure of the pole pair failed, the ratio that uses it
could not be formed, and the run gave no figure, so the sign-off took the
fault for an error rather than a caught miss.  The pair's frequency now
starts at 0, its measure may fail, and pole_ratio prints 0 for such a
loop.

4.8 startup at the slow, high-supply crossing
---------------------------------------------

``make crossings`` on the new stage stopped startup at ss, 1.32 V and -20 C
at 0.39 us of the supply ramp, with a time step of 6e-21 s at vrefp, even
with the 1 Tohm shunt.  A gmin of 1e-11, a shunt of 10 Gohm, itl4 of 50 or
the default sparse solver stopped at the same point.  trtol=5 or a 2.5 ns
step ceiling run through, at 0.58 and 0.57 mV, in 353 and 318 CPU seconds
against 236 s for a 5 ns run at the lock's slow_cold.  The bench keeps
5 ns for CI's sake, and the crossing stays on the pending list.

5. Failures met in the review repairs
=====================================

Each entry below was met while removing the shared block runs, merging the
extracted amplifier's fingers, moving the cascode gate lines and cutting
the phases cell's devices.  Each gives the run's source and corner.

5.1 Fringe capacitance lost by merged fingers
---------------------------------------------

With Magic's fingers merged into one instance each, amp_loop at typ moved
the differential margin from 66.47 to 67.29 degrees at -20 C and from
65.02 to 65.79 degrees at 105 C, and the common-mode margin by 0.7 to
0.8 degrees, while the gain stayed within 0.001 dB.  The kit's LV model
cards divide the outer fringe (cfrw, 2e-16 F/um for the NMOS and 1e-16 F/um
for the PMOS) by ng, so a device of n fingers carries one finger's fringe
where Magic's n separate fingers carry one each.  Over the amplifier the
merge lost about 226 fF of gate-drain and gate-source capacitance.  The
merge script now adds the lost (n - 1) fingers' fringe back as one
capacitor from gate to drain and one from gate to source of each merged
device.  PSP's fringe is bias-free, so a fixed capacitor is exact, and a
trial run with them gave 65.017 degrees against Magic's 65.016.  The
schematic's ng devices carry the reduced fringe as the kit's cards give it.

5.2 Magic's netlist overwritten by the extraction command
---------------------------------------------------------

Once ota.toml named the merged netlist as its extraction, ``signoff
extract`` wrote that netlist in place of Magic's, and on a clean build it
failed for want of the file that it was to make.  ``make layout`` now
extracts through a copy of the configuration without the key, written to
``build/``, and merges from Magic's netlist there.

5.3 The planted LVS fault read as a build error
-----------------------------------------------

With the extraction inside ``make layout``, the planted fault that crosses
the cascode's gate in the drawn amplifier stopped at the extraction's own
match, before the sign-off's lvs check could judge it.  The fault now
builds the drawing alone (``make drawing``), and lvs catches it as before.

5.4 NMOS cascode line
---------------------

The NMOS cascode line set the input pair's Vds as a fixed drop of 10 uA
across 14 kohm of rppd above a replica of the pair's source.  At 1.08 V and
105 C the pair sat 3.3 mV above saturation at slow_cold, and 20.6 mV below
it at the crossing slow_bcs_hot (amp_loop, extracted amplifier).  The
aim was at least 40 mV for both the pair and the NMOS cascode at every
corner, both temperatures and the crossings slow_bcs_hot, slow_bcs_cold and
fast_hot_low.  The span from the tail to the first-stage output is flat in
temperature but moves with the supply (366, 487 and 612 mV at 1.08, 1.2
and 1.32 V), while the pair's and the cascode's saturation voltages rise
about 47 and 58 mV from -20 to 105 C.  Three attempts were made, each run
on amp_loop at the three corners, both temperatures and the three
crossings.

1. A longer fixed drop (the rppd swept from 20 to 50 um of length).  At
   35 um the pair had 35 mV at slow_cold and 105 C but the cascode was
   13 mV inside triode, and the gain fell to 71.6 dB.  No drop that ignores
   the supply serves both 1.08 and 1.2 V at 105 C, and a delta-Vgs over R
   drop that tracks the saturation voltage has the same fault, since at
   105 C typ needs the pair's drain at least 199 mV above the tail and
   slow_cold at most 143 mV.
2. A tap on an rppd divider across a replica of the span, from a copy of
   vw_ref down to the replica of the pair's source, with the cascode's
   bias diode on the tap.  The split follows the span, and the sheet
   cancels in the ratio.  The pair's margin at slow_cold and 105 C rose to
   13.3 mV and the cascode's fell from 22.2 to 10.7 mV, 11.6 and 11.3 mV
   at slow_bcs_hot and 11.3 and 17.5 mV at fast_hot_low, all other cases
   59 mV or more (extracted amplifier).  A quarter-size bias diode at
   2.5 uA, tried first to shrink the tap's offset, sat 25 mV above the
   cascode's fingers and left the cascode 14 mV inside triode.  The design
   keeps this attempt.
3. The NMOS cascode shorter, at 30 um by 0.5 um and at 40 um by 0.5 um,
   with lengths from 0.4 to 1.3 um screened at slow_cold and 105 C (the
   schematic).  The shorter cascode found 20 to 25 mV more room at best
   (21.0 and 28.1 mV at 0.4 um), but its own gm/gds falls from 13.3 to
   11.5, so the worst gain fell from 72.89 to 72.29 dB.  The bias diode
   sets the cascode's source through its own Vgs, so a cascode that needs
   less Vgs than the diode hands its room to the pair.  Not kept.

At fast_hot_low the four stacked devices of one side share 5 mV of room
(vdd less the tail is 739 mV against 731 mV of saturation voltages), so
the room is missing from the stack, not from its split.  The rows stay on
the pending list with their best figures.  The PMOS line was moved onto a
divider tap across a replica of its own span in the same way, with its
bias diode at the cascode's own current density.  A diode at half that
density left the load 7 to 21 mV short of balance at 105 C from its
n kT/q ln 2 offset.  At fast_hot and 105 C the PMOS cascode's Vsd is still
24 mV below its saturation voltage (45 mV before the change), since the
load and the cascode there have 31 mV less room than their two saturation
voltages.

5.5 startup's time step with the new phases block
-------------------------------------------------

With the phases block drawn from fewer devices, startup stopped on a time
step of 6e-21 s near a clock edge at two of the six corner and
temperature cases (typ at 105 C and fast_hot at -20 C), at vrefp, vrefn,
iref or vinp, and at other cases after each change of the block.  The run
was at KLU and a relative tolerance of 1e-3 with a 5 ns step ceiling.  A
2.5 ns ceiling stopped at fast_hot and -20 C, which had run through at
5 ns, trtol=5 stopped there too, and the default sparse solver stopped at
typ and 105 C.  A second run inside the deck after a stop gave a figure,
but the sign-off reads a stopped analysis in the log as a failed run.  At
the project's relative tolerance of 1e-4 every case ran through, at about
twice the time of the bench.  The figures moved by at most 0.11 mV against
runs at 1e-3 with trtol=5 where those ran through.

5.6 Residue error with the first cut of the new phases block
------------------------------------------------------------

The first cut of the new phases block gave 0.869 mV of residue error at
typ and -0.4682617 V on convert, against 0.85 mV (0.804 mV with the kit
cells).  Its main phases started about 0.5 ns later after the other's
fall than before, and a kit delay cell sat between the drawn delay and
each main gate to sharpen its edge.  A two-stage buffer in place of that
delay cell brings the main phase's fall 0.3 ns earlier, and the residue
error to 0.762 mV there and 0.783 mV at worst over nine more inputs and
corners.

5.7 convert runs stopped on their time step
-------------------------------------------

In the CI run of this release four of the 48 convert runs stopped on a
time step at xtrtol=5 (fast_hot at -0.0932617 and +0.0942383 V, typ at
+0.2817383 and +0.4067383 V), at 0.2 to 1.4 us, where two such stops had
been seen in all earlier runs (section 3.9).  The command made each once
more with xtrtol=1, as it does for any stop, and all four gave their
figures.  The cause is not found.  The new phases block's edges are the
likely change, since the stops came with it, and the retries cost about
6 CPU minutes of that run.

6. Failures met with the drawn bank
===================================

Each entry below was met once the bank's capacitors grew to four 218.75 fF
units each.  Each gives the run's source and corner.

6.1 Pole pair with 0.875 pF capacitors
--------------------------------------

With 0.875 pF capacitors the second-stage pole pair sat at 3.22 times the
loop crossover at fast_hot and 105 C on the extracted amplifier, with a
differential margin of 60.93 degrees against the 60-degree row.  The design
plan asks for 4 times.  On the schematic amplifier the same case gave 3.46
times and 64.76 degrees, the worst of the six corner and temperature cases.
Three attempts were made, each run on amp_loop and settle at the three
corners and both temperatures, on the schematic amplifier and the
schematic bank.

1. Miller capacitors of 2.0 pF in place of 1.6 pF (35 um sides).  At
   fast_hot and 105 C the crossover fell from 44.6 to 36.6 MHz while the
   pair moved from 154 to 152 MHz, so the ratio rose to 4.16 and the margin
   to 71.3 degrees, 4.19 and 71.0 degrees at -20 C.  The gain moved by
   under 0.02 dB, the common-mode margin rose to 59.9 degrees at slow_cold
   and -20 C, and settle gave 0.060 mV at slow_cold and 105 C against
   0.045 mV.  On the extracted amplifier the ratio was 3.81 at fast_hot and
   105 C, still short of 4.  Not kept.
2. The second stage at 1.25 times, the drivers at 150 um and the sinks at
   120 um in 30 fingers each, with the output CMFB's capacitors at 300 fF.
   This adds 60 uA of supply current.  The pair rose only from 154 to
   161 MHz at fast_hot and 105 C, since the drivers' gate and drain
   capacitance grows with their gm, and the ratio to 3.61 with 66.9
   degrees.  The common-mode margin fell from 57.4 to 55.2 degrees at
   slow_cold and -20 C.  Not kept.
3. Miller capacitors of 2.2 pF (36.7 um sides).  At fast_hot and 105 C the
   ratio rose to 4.53 and the margin to 73.6 degrees on the schematic, and
   to 4.13 and 70.6 degrees on the extracted amplifier (4.19 and 70.5
   degrees at -20 C).  The gain moved by at most 0.03 dB, and the extracted
   amplifier's common-mode margin is 57.0 degrees at slow_cold and -20 C.
   settle gave 0.073 mV at slow_cold and 105 C on the schematic, and
   0.157 mV on the extracted amplifier against 0.104 mV with 1.6 pF.  The
   design keeps this attempt.

The pair stays near 150 MHz at 105 C whatever the Miller capacitors, so
the ratio is bought with a crossover about 25 % lower and a slower
residue, which settle still holds to a third of its 0.5 mV row.  The
larger capacitors also lower the held residue's kT over beta Cc noise.
The capacitances above follow the schematic's labels.  On the kit's
1.5 fF/um2 and 40 aF/um the 31.3, 35 and 36.7 um squares are 1.47, 1.84
and 2.03 pF.  settle stopped on a time step of 2.5e-21 s at vrefp in some cases, as in
5.5 and 5.7.  With 1.6 pF the extracted amplifier stopped at typ and at
fast_hot, both at -20 C, and with 2.2 pF at fast_hot and -20 C.  On the
schematic the second attempt stopped at fast_hot and -20 C and the third
at typ and -20 C.  Each such case ran through in another attempt, so the
stops follow small changes of the netlist rather than a settling fault.

6.2 Residue error on the extracted bank
---------------------------------------

With the converter on the extracted bank, convert at typ gave a residue
error of 1.14 mV at -0.4682617 V, 1.19 mV at +0.4692383 V and 1.06 mV at
+0.4067383 V against the 0.85 mV row, where the bank's schematic gave 0.89,
0.78 and 0.76 mV (1.6 pF Miller capacitors in both).  The error of each
residue followed the residue before it, about 0.17 % of it, so the stage
gained about 0.17 % more in the converter than its design, while stage_gain
saw the extracted and the schematic bank within 0.002 % at typ.

The extracted wiring was added piece by piece to the schematic bank,
devices unchanged, with convert at typ and -0.4682617 V.  All of it gave
1.26 mV, the couplings of the top plates and the summing nodes alone
1.63 mV, those of the bottom plates alone 0.77 mV and the rest 0.76 mV.
The 4.13 fF across each open amplify switch, from its top plate to its
summing node, gave 1.85 mV alone.  With the equalizer held open it made no
difference (4.72 mV against 4.88 mV on the schematic, both without the
equalizer), so the coupling acts through the equalizer, which shorts the
summing nodes between the main phases while a top plate that sits across
the open switch can carry a charge that depends on the signal.  stage_gain
holds its equalizer open and never lets bank B amplify, so it does not see
this.  The coupling lies in the switch's own interleaved source and drain
strips and risers, about 4.1 fF across every switch of the bank.

Three attempts on the phases block's release order, each on convert at typ
and -0.4682617 V with the extracted bank, changed nothing.

1. The amplifying bank's loop released a dlygate4sd1 cell after its main
   phase fell, so the sampling bank's bottom plates opened first: 1.14 mV.
2. Its feedback switches opened with the main phase and only its top
   plates a cell later, so its top plate kept the virtual ground: 1.14 mV.
3. As in 2, with each bank's bottom plates meeting the input or the
   outputs only a cell after its main phase rose, so the equalizer opened
   first: 1.13 mV.

A neutralizing coupling of the same 4.13 fF from each top plate to the
other side's summing node, added to the trial with the amplify-switch
coupling alone, brought the error back to 0.79 mV.  The schematic bank
without its former wire loads gave 0.89 mV at -0.4682617 V and 0.77 mV
with them, and without them 0.72 and 0.78 mV at the two ends of full scale
once the Miller capacitors of 6.1 were in, so the figure moves by about
0.1 mV with small parasitics of the top plates.  The drawn bank now carries that coupling as metal beside each
amplify switch, 4.25 and 4.23 fF against the switches' own 4.28 and
4.29 fF, and convert at typ gave 0.69, 0.65 and 0.66 mV at -0.4682617,
+0.4692383 and +0.4067383 V on its extraction.  In the sign-off the worst
residue error is 0.82 mV, at fast_hot and +0.1567383 V.

6.3 settle's time step with the drawn bank
------------------------------------------

With the bank's capacitors at 0.875 pF settle stopped on a time step of
2.5e-21 s at vrefp or vrefn, at typ and 105 C and at fast_hot and -20 C
first, and at other cases after each change.  ngspice lowers trtol to 1
when XSPICE devices are present unless xtrtol is set, and trtol of 5 or 7,
a 1 ns step ceiling or a 10 Gohm shunt each cured one case and stopped
another.  On the extracted bank the fast_hot case at 105 C stopped at
0.5001 us at trtol 1, 5 and 7 alike, as the DAC switches opened.  The
reference pins had only their 20 ohm and a few fF of the bank's wiring, a
time constant under a picosecond.  settle now gives each reference pin
1 pF of bond pad and ESD load and sets trtol and xtrtol to 5, as convert
does.  All six cases ran through, and the figures were those of the runs
without the pad load to the last printed digit (0.1806 mV at slow_cold and
105 C, 0.0333 mV at slow_cold and -20 C).  convert and startup keep their
pins as they were.

6.4 Gain of the extracted bank against its schematic
----------------------------------------------------

bank_gain gave 0.0112 % at fast_hot and -20 C against the 0.01 % row
(0.0003 to 0.0040 % in the other five cases), the extracted bank's gain
below its schematic's.  A relative tolerance of 1e-5 gave 0.0117 %, and a
4 ns step ceiling moved it by 0.0003 %, so the figure is not numerical.
The extracted wiring was added in parts to the schematic bank at that
corner.  The couplings of the top plates and summing nodes raised the gain
by 0.007 % and those of the bottom plates lowered it by 0.013 %, the
devices alone by 0.002 %.  The bottom plates' couplings made with the p
side mirrored onto the n side gave the same figure, so the p and n
asymmetry of the four bottom-plate buses is not the cause.  Magic's
coupling from each top plate to its Cs net and to its Cf net differs by
0.06 fF (4.608 and 4.548 fF on the p side), 0.007 % of a capacitor.  No
change of the drawing has been tried yet, and the row stays pending with
this figure.

6.5 convert's operating point at slow_cold
------------------------------------------

In the first CI run on the extracted banks, convert at slow_cold and
-0.2807617 V found no operating point with KLU, neither by gmin or source
stepping nor by the transient operating point, and printed no code, so
dc_codes, model_agreement and residue_error had no figure there.  The
same run with ngspice's own sparse solver found the operating point and
gave the ideal code, 0.40 mV of residue error and no model difference, as
did a 10 Gohm shunt in place of 1 Tohm.  The convert command now makes such
a run once more without KLU and keeps the failed attempt beside it, as it
keeps a run that stopped on its time step.  The other 47 runs keep KLU and
their figures.
