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
covers the case.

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
