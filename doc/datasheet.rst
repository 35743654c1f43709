.. ==============================================================================
.. datasheet.rst : chordcycle, 10-bit 500 kS/s cyclic ADC
.. ==============================================================================

====================================================
chordcycle, 10-bit 500 kS/s cyclic ADC for SG13G2
====================================================

1. Description
==============

chordcycle is a 10-bit cyclic analog-to-digital converter of 500 kS/s for
IHP SG13G2 on sg13_lv devices. It converts the on-die voltage and
thermal-diode telemetry of an accelerator's power manager. One 1.5-bit
stage is reused for nine residues. Two capacitor banks take turns between
sampling and amplifying, and a fully differential two-stage residue
amplifier with cascode Miller compensation closes the loop. Each
compensation capacitor returns from an output to the source of the NMOS
cascode on the same side, so no nulling resistor is needed.

A controller in synthesisable SystemVerilog sequences the conversion,
records the comparator decisions and forms the code with the
redundant-bit correction. The analog blocks are hand-written SPICE on the
kit's devices, the clock phases are kit standard cells with a drawn delay,
and the amplifier with its CMFB and the capacitor bank are drawn by script
from the kit's PCells.

2. Operation
============

A conversion takes twenty half periods of the 5 MHz two-phase clock, h0 to
h19, 2 us in all. Bank A tracks the input from h0 to h10 and holds it as
its top plates open at the end of h10. The comparators see the input
during h10 and the amplifier output from h11 on. From h11 the banks take
turns: one amplifies its residue while the other samples the amplifier's
output, and each half period yields one residue.

With Cs equal to Cf each residue is r = 2x - d Vref, where Vref = vrefp -
vrefn = 0.5 V and d = hi + lo - 1 is the decision of the two comparators at
+125 mV and -125 mV. The controller forms

    code = (HI + LO + 1) >> 1

where HI and LO hold the ten hi and lo decisions with weight 2^(10 - i) for
decision i. A decision error of up to 125 mV on any residue is corrected
by the redundancy. Every code transition lies 0.25 LSB below its ideal
input, a fixed offset of the architecture, and inputs beyond full scale
give codes 0 and 1023.

rst holds the converter idle with bank A tracking and presets both CMFB
loops at their operating points. Since bank A has tracked the input
throughout rst, the first conversion after reset starts at h8, at the first
falling edge of clk2 after rst is released, and its code is ready 1.3 us
later. The phases block holds the amplifier's inputs on vcm for two main
phases after rst, until that conversion's h10 starts.

3. Pins
=======

The converter's pins are listed below. hi and lo pass from the analog
part to the controller, and track from the controller to the analog part.
In the benches the controller runs through ngspice's d_cosim.

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vddd, vss
     - supply
     - 1.08 to 1.32 V
     - analog supply, logic supply, ground
   * - vinp, vinn
     - input
     - 0.6 V +- 0.25 V
     - differential input, 1.0 Vpp full scale
   * - vrefp, vrefn
     - input
     - 0.85 V, 0.35 V
     - references, through 20 ohm with on-chip decoupling
   * - iref
     - input
     - 10 uA into the pin
     - bias reference
   * - clk1, clk2
     - input
     - logic, 5 MHz
     - non-overlapping two-phase clock
   * - rst
     - input
     - logic
     - idle and CMFB preset, asserted high
   * - code[9:0]
     - output
     - logic
     - corrected code
   * - valid
     - output
     - logic
     - high for one clock period when a new code is loaded
   * - hi, lo
     - internal
     - logic
     - comparator decisions to the controller
   * - track
     - internal
     - logic
     - bank A tracks, from the controller

4. Timing of a conversion
=========================

The events of one conversion are given below in half periods. clk1 is high
in the even ones and clk2 in the odd ones. Registers of the controller act
on falling clock edges.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Half period
     - Event
   * - h0 to h9
     - track is high, bank A tracks the input.  After reset the first
       conversion starts at h8.
   * - end of h9
     - track falls at the falling edge of clk2, ahead of the phases
       block's track latch, which is open while the main phase of h10 is
       high.
   * - end of h10
     - bank A's top plates open (the sampling instant) and decision 1 is
       strobed.
   * - end of h(9 + i)
     - decision i is strobed, i = 1 to 10.
   * - end of h(10 + i)
     - the controller records decision i at the falling clock edge, before
       the next strobe.
   * - end of h19
     - track rises, the next conversion starts tracking.
   * - end of h0 of the next conversion
     - decision 10 is recorded, code is loaded and valid rises for one
       clock period.

The benches hold rst for 250 ns. A shorter reset was not characterised: a
reset of 50 ns with the first conversion starting at 200 ns gave code 33
for 32 at slow_cold and -0.4682617 V.

The latency from the sampling instant to valid is 1.0 us. The next strobe
follows the recording clock edge by 0.36 ns at fast_hot, 0.52 ns at typ
and 0.82 ns at slow_cold before the comparator's own delay, measured in
convert with the controller while the first conversion still started at
h0, on the previous release's phases block. The new block's strobe comes
0.2 to 0.4 ns later after its clock edge (``make phases``), so these
margins are larger now, and they were not measured again in convert. The
edges are the same for a conversion that starts at h8.

5. Electrical characteristics
=============================

The table below gives every row of the specification at the corners of
the sign-off: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs
passives) and fast_hot (ff, 1.32 V, 105 C, bcs passives), with the
amplifier rows at -20 C and 105 C at each corner. Each figure is the worst
over its runs and comes from the sign-off run named in section 9. The
source says whether the figure comes from the model, from the schematics
with the extracted amplifier and banks, or from a drawn block alone.

.. list-table::
   :header-rows: 1
   :widths: 30 13 12 18 27

   * - Parameter
     - Limit
     - Figure
     - Worst case
     - Source
   * - Amplifier DC differential gain
     - at least 70 dB
     - 72.9 dB
     - slow_cold, 105 C
     - amp_loop, extracted amplifier and banks in the stage
   * - Amplifier DC gain, stretch
     - at least 78 dB
     - 72.9 dB, missed
     - slow_cold, 105 C
     - amp_loop, extracted amplifier and banks in the stage
   * - Amplifier alone with its CMFB, DC gain
     - at least 70 dB
     - 73.2 dB
     - slow_cold, 105 C
     - ota_gain, extracted amplifier
   * - Differential-mode phase margin
     - at least 60 deg
     - 70.3 deg
     - fast_hot, -20 C
     - amp_loop, extracted amplifier and banks in the stage
   * - Common-mode phase margin, worse loop
     - at least 50 deg
     - 57.9 deg
     - slow_cold, -20 C
     - amp_loop, extracted amplifier and banks in the stage
   * - Residue error 60 ns after a full-scale step
     - at most 0.5 mV
     - 0.181 mV
     - slow_cold, 105 C
     - settle, whole converter, extracted amplifier and banks
   * - Output common-mode error 5 us after the supply ramp
     - at most 10 mV
     - 8.1 mV
     - slow_cold, 105 C
     - startup, whole converter, extracted amplifier and banks
   * - Sixteen DC inputs, typical corner
     - at most 4 LSB
     - 1 LSB
     - typ, 0.3442383 V
     - convert, transistors with the controller
   * - Sixteen DC inputs, every corner, with the controller
     - at most 4 LSB
     - 1 LSB
     - typ, 0.3442383 V
     - convert, transistors with the controller
   * - Supply power while converting
     - at most 2.0 mW
     - 0.643 mW
     - typ
     - convert, transistors, averaged over h10 to h19
   * - SNDR, -1 dBFS sine near 250 kHz, with mismatch
     - at least 56 dB
     - 59.48 dB
     - fast_hot, sample 2
     - model, parameters from block runs
   * - SNDR, stretch
     - at least 59 dB
     - 59.48 dB
     - fast_hot, sample 2
     - model, parameters from block runs
   * - Input-referred noise, estimate from .noise and kT/C
     - at most 300 uV
     - 173.6 uV
     - fast_hot
     - model, parameters from block runs
   * - Model against transistor codes, sixteen inputs
     - at most 2 LSB
     - 1 LSB
     - typ, 0.2817383 V
     - convert, transistors and model
   * - Controller bench mismatches
     - 0
     - 0
     - 146 cases
     - Icarus, RTL
   * - Controller outputs unknown after reset
     - 0
     - 0
     -
     - Icarus, RTL
   * - Controller setup slack, routed
     - at least 0 ns
     - 18.764 ns
     - slow Liberty
     - OpenROAD flow, routed and extracted
   * - Controller hold slack, routed
     - at least 0 ns
     - 0.174 ns
     - fast Liberty
     - OpenROAD flow, routed and extracted
   * - Controller detailed-route violations
     - 0
     - 0
     -
     - OpenROAD flow

The project's own rows are given below, with limits from the error budget,
for the first-stage margins from the gain's triode edge, and for the bank
from residue_error's last 0.04 mV, 0.01 % of a 0.375 V residue swing. The
two margin rows are missed at 1.08 V and 105 C, and the bank's row at
fast_hot and -20 C, where the extracted bank's stage gain error is
0.0098 % and the schematic bank's 0.0258 %. All three stand on the pending
list.

.. list-table::
   :header-rows: 1
   :widths: 30 13 12 18 27

   * - Parameter
     - Limit
     - Figure
     - Worst case
     - Source
   * - Stage gain error of the drawn bank beyond its schematic's
     - at most 0.01 %
     - 0.016 %, missed
     - fast_hot, -20 C
     - bank_gain, extracted bank and amplifier alone
   * - Residue error at the sampling instant, sixteen inputs
     - at most 0.85 mV
     - 0.82 mV
     - fast_hot, 0.1567383 V
     - convert, transistors with the controller
   * - Amplifier output common mode in the clocked stage
     - within 50 mV
     - 5.7 mV
     - every corner
     - amp_loop, extracted amplifier and banks in the stage
   * - Amplifier first-stage common mode in the clocked stage
     - within 50 mV
     - 3.9 mV
     - every corner
     - amp_loop, extracted amplifier and banks in the stage
   * - Comparator trip point error, +125 mV, three sigma
     - within 45 mV
     - 34.8 mV
     - slow_cold
     - comparator_trip, 15 samples, schematic
   * - Comparator trip point error, -125 mV, three sigma
     - within 45 mV
     - -39.1 mV
     - slow_cold
     - comparator_trip, 15 samples, schematic
   * - Amplifier input-referred offset, three sigma
     - within 10 mV
     - -4.6 mV
     - slow_cold
     - amp_offset, 20 samples, extracted amplifier and banks in the stage
   * - Cs/Cf ratio error, one sigma
     - at most 0.0775 %
     - 0.031 %
     - fast_hot
     - stage_gain, 10 samples, extracted banks
   * - Input pair's Vds above saturation in the stage
     - at least 40 mV
     - 13.3 mV, missed
     - slow_cold, 105 C
     - amp_loop, extracted amplifier and banks in the stage
   * - NMOS cascode's Vds above saturation in the stage
     - at least 40 mV
     - 10.7 mV, missed
     - slow_cold, 105 C
     - amp_loop, extracted amplifier and banks in the stage

6. Offset and gain error
========================

Offset and gain error are quoted untrimmed, with mismatch. The foreground
calibration of the capacitor ratio is not part of this release.

The table below gives both figures from the transistors and from the
model, from the previous release's circuits (section 9). On transistors, ``make mismatch`` converted three inputs at three
seeds at typ. On the model, ``make records`` fitted the transitions of a
slow ramp at each corner, nominal and for ten samples. The seeds of the two
records do not draw the same devices, because the model's block benches
hold other instances than the whole converter.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Record
     - Offset, worst
     - Gain error, worst
     - Source
   * - Without mismatch, typ
     - +0.32 LSB
     - +0.102 %
     - transistors, ``make mismatch``
   * - Three seeds, typ
     - +6.32 LSB
     - +0.106 %
     - transistors, ``make mismatch``
   * - Without mismatch, every corner
     - +0.25 LSB
     - +0.093 %
     - model, ``make records``
   * - Ten samples at each corner
     - +4.57 LSB
     - +0.094 %
     - model, ``make records``

The offset of 0.25 LSB without mismatch is the fixed offset of the
architecture. Most of the model's gain error comes from the reference at
the DAC, which sits 0.4 mV (0.08 %) below 0.5 V after the 20 ohm source
resistance.

7. Noise and dynamic performance
================================

The noise figures are estimates from .noise plus kT/C, since ngspice has
no periodic noise analysis and its devices are silent in a transient. Two
.noise runs give them at each corner. The sampled noise of the input is
the noise of the charge that bank A holds when tracking through its
switches and the 1 kohm source, which is kT/C with the switches included.
The noise of each residue is the noise of the charge that the other bank
holds while the amplifier drives it, integrated from the conversion rate
of 500 kHz to 100 GHz. Below 500 kHz the floating summing node shows
leakage noise that rises without limit toward DC, which the converter
clears every conversion.

The table below gives the parts at each corner and the input-referred
total, in which each residue's noise counts over its gain from the input,
from the model bench's nominal runs in the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Sampled input, rms
     - Each residue, rms
     - Input-referred total
   * - typ
     - 70 uV
     - 213 uV
     - 141 uV
   * - slow_cold
     - 68 uV
     - 175 uV
     - 122 uV
   * - fast_hot
     - 82 uV
     - 265 uV
     - 174 uV

The SNDR comes from a 4096-point coherent FFT of the model's codes for a
-1 dBFS sine in bin 2039, 248.9 kHz at 500 kS/s. The level of -1 dBFS
keeps the sine clear of the untrimmed offset. The model draws the noise
above from seeded generators and delays each side's sample by its tracking
time constant, which follows the tracking switch's resistance against
level, so a moving input near Nyquist is sampled late by an amount that
depends on its level. The stage's residue follows its measured curve
(``make residue-curve``), whose departure from a straight line is at most
35 uV at the input. The SNDR is 59.84 dB at typ, 59.92 dB at slow_cold and
59.24 dB at fast_hot without mismatch (``make records`` on the previous
release's stage, not run again on this one). The sign-off's model bench
gave 60.00, 59.95 and 59.57 dB without mismatch at the three corners, and
at least 59.48 dB over the thirty samples.

The amplifier's first stage is twice the first cut's, the bank's
capacitors grew in this release from 0.79 pF to 0.875 pF each, four
218.75 fF units, and the Miller capacitors from 31.3 um to 36.7 um squares, 1.47 to
2.03 pF on the kit's density. The
model's noise at fast_hot fell from 268 uV in the first cut's sign-off to
192 uV in the previous release's and 174 uV in this one's, each with the
extracted amplifier. The design
review, section 7.1, ranks the contributors on the schematic.

.. figure:: plots/spectrum.png

   Spectrum of the model's codes at each corner, without mismatch.

8. Linearity
============

The model's INL and DNL come from the transitions of a slow noiseless ramp
of 65536 points across full scale, 0.016 LSB a point, with the parameters
of each corner, from ``make records`` on the previous release's circuits. Without mismatch the worst DNL is
0.089 LSB (fast_hot) and the worst INL 0.083 LSB (slow_cold). With mismatch
they are at most 0.154 LSB (fast_hot, sample 7) and 0.164 LSB (slow_cold,
sample 7), and no ramp steps down. Full linearity on transistors is not
run: one conversion takes more than two minutes of CPU.

.. figure:: plots/linearity.png

   DNL and INL on the model at each corner, without mismatch.

.. figure:: plots/residue.png

   First residue against the input on the model, the 1.5-bit transfer with
   the comparators' trip points of each corner.

9. Runs
=======

Every figure above comes from one of the runs below. Each ran on ngspice
45 with the IHP SG13G2 kit, with the amplifier and both banks as Magic's
extraction of their layouts in every converter bench, each device's
fingers merged into one instance, and the other blocks as schematics with
junction areas and estimated wire loads. ``make records`` and ``make
mismatch`` were not run again on this release, so sections 6 to 8 give the
previous release's figures, from the schematic bank of 0.79 pF capacitors
and the 1.6 pF Miller capacitors, and are marked so.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Run
     - Command
     - What it gives
   * - Sign-off
     - ``signoff run signoff/chordcycle.toml`` within ``.ci/run`` on a clean clone of 3f78a03, which ended ``SIGNOFF OPEN`` with only the two pending margin rows failing
     - every row of section 5, the controller and flow rows included
   * - Drawn bank
     - ``signoff run signoff/bank.toml`` within the same CI run, which ended ``SIGNOFF OPEN`` on its pending gain row
     - the bank alone, DRC, LVS, its gain against its schematic
   * - Drawn amplifier
     - ``signoff run signoff/ota.toml`` within the same CI run
     - the amplifier alone, DRC, LVS
   * - Records
     - ``make records``
     - sections 6 to 8 on the model, and the plots
   * - Mismatch
     - ``make mismatch``
     - section 6 on transistors, with the controller
   * - Residue curve
     - ``make residue-curve``
     - the stage's residue against its input, which the model follows

10. Layout
==========

Two blocks are drawn, each by one KLayout script from the kit's PCells,
and each is signed off alone with zero DRC errors and an LVS match (the
runs of section 9). Every converter bench simulates Magic's extraction of
both, with each device's fingers merged into one instance and every
extracted capacitor kept. The kit's model cards divide a device's gate
fringe by its finger count, so the merge adds the fringe of the joined
fingers back as fixed capacitors, and the merged amplifier simulates within
0.003 degrees, 0.0001 dB and 0.014 mV of Magic's netlist (design review,
section 8.2).

The amplifier with its CMFB is drawn by ``layout/ota.py``. The input pair
is common-centroid in two rows with dummies at both ends, and the
compensation and CMFB capacitors are mirrored about the axis of symmetry.
The cell measures 131.0 um by 306.1 um. Magic gives 278 MOSFET fingers,
merged into 104 instances.

.. figure:: plots/ota_layout.png

   The drawn amplifier with its CMFB.

The capacitor bank is drawn by ``layout/bank.py``. Each of its four
capacitors is four cap_cmim units of 218.75 fF, and the sixteen units lie
in a 4 by 4 common-centroid array inside a ring of twenty dummy units tied
to vss. The two sides mirror each other about the array's axis. The top
plates run on TopMetal1 in the gaps between units, over a vss Metal5 sheet
that fills every gap, and the eighteen switches sit in one row below the
array in the order of their nets. Each amplify switch couples its top
plate to its summing node through about 4.3 fF of its own source and drain
strips, and a drawn coupling of the same size from each top plate to the
other side's summing node cancels it (design failures, section 6.2). The
cell measures 147.2 um by 133.2 um. Magic gives 252 MOSFET fingers, merged
into 72 instances.

.. figure:: plots/bank_layout.png

   The drawn capacitor bank, with its switch row below the array.
