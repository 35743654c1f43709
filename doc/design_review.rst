.. ==============================================================================
.. design_review.rst : findings against the plan and the runs that cover them
.. ==============================================================================

=========================
chordcycle design review
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who reported only faults that they could
show with a failing case.  Each finding was fixed in the plan.  The table
below gives each finding with its severity, the fix, and the run of the
schematic that covers it.  Runs named "sign-off" are the whole
``signoff run signoff/chordcycle.toml`` recorded in section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - The comparators watched the amplifier outputs, which are in reset
       during tracking, so the first decision was always 0 and every input
       beyond 0.25 V in magnitude missed by 32 to 225 LSB.
     - serious
     - A selector passes vinp and vinn to both comparators during h10 and
       the amplifier outputs from h11 on.
     - convert at typ, sign-off: codes at -0.4682617 and +0.4692383 V
       (the nearest locked inputs to +-0.4692383) and at -0.2807617 V
       are within 3, 2 and 1 LSB of ideal.
   * - R2
     - A decision that changed at the strobe switched the amplifying
       bank's Cs with the loop still closed, about 28 mV of second residue.
     - serious
     - Each bank's DAC switches are enabled only during its early phase.
     - convert at typ, sign-off: codes at +0.1567383 and +0.2192383 V
       are both ideal.  The printed summing-node step across each
       strobe is at most 13.3 mV at typ and 16.7 mV over all corners,
       and those codes show no error from it.
   * - R3
     - Top-plate switches of 10 kohm added a loop pole that cost 6 to 14
       degrees at slow_cold and raised the noise.
     - serious
     - Every switch in or beside the loop, and the input switches too, is
       one transmission gate of at most 1 kohm at slow_cold.
     - make ron: 989 ohm worst case from 0.35 to 0.85 V at ss, 1.08 V,
       -20 C.  amp_loop, sign-off: dm_pm_deg at slow_cold is 71.7 degrees
       at -20 C and 73.0 degrees at 105 C with the real switches.
   * - R4
     - The amplifier, sized at typical, settled in about 63 ns at the slow
       corner and 105 C.
     - serious
     - Speed targets are set at the slow corner and 105 C.
     - settle, sign-off: error at 60 ns is 0.024 mV at slow_cold and
       105 C (0.116 mV at -20 C), against 0.5 mV.
   * - R5
     - A second-stage PMOS sized for 0.5 V of Vsg put 1 to 1.3 pF on the
       first-stage outputs and the pole pair at 2.7 times crossover.
     - serious
     - First-stage output common mode 0.45 to 0.55 V at slow_cold, small
       first-stage sense capacitors.
     - amp_loop, sign-off: first-stage common mode 0.562 V at slow_cold
       and -20 C, 12 mV above the window, since the wider second stage of
       the gain fix lowered its Vsg (design failures, section 1.12).
       dm_pm_deg is 71.0 to 73.0 degrees at every corner and both
       temperatures.
   * - R6
     - The CI estimate did not close: about 420 CPU minutes.
     - serious
     - rst presets the CMFB loops, convert starts at 0.4 us, a budget of
       200 CPU minutes checked against a timed run.
     - convert at typ, vin_diff = 0.1567383 V: 123 s on one thread
       (``signoff sim``, alone on the machine).  The whole CI run: 21 min
       4 s of wall time and 161 CPU minutes.
   * - R7
     - Holding the switched-capacitor nodes at fixed voltages put devices
       in triode in the AC bench.
     - serious
     - DC-only fixtures behind 1 GH inductors follow the live common mode;
       the bench prints both common modes and fails outside a 50 mV
       window.
     - amp_loop, sign-off: output common mode 0.590 to 0.605 V and
       first-stage common mode within 3.7 mV of vw_ref at every corner and
       both temperatures.
   * - R8
     - Both CMFB loops closed inside the amplifier cell, so their phase
       margin could not be measured.
     - serious
     - Each loop leaves the amplifier as a pin pair; the stage brings the
       pairs out and the top level joins them.
     - amp_loop, sign-off: cm_pm_deg, the worse of the two loops, is 65.2
       to 91.0 degrees at every corner and both temperatures.
   * - R9
     - An SNDR allowance set for a 0 dBFS sine, which an untrimmed offset
       clips.
     - moderate
     - The model's sine is at -1 dBFS, with 412 uV of allowance.
     - Not yet covered.  The model is not built; the error budget
       (budget package) carries the -1 dBFS allowance and its test.

2. Cases from the second review
===============================

A second reading of the plan raised three cases.  Each was checked by the
shortest run that would show it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Finding
     - Status
   * - S1
     - At power-up with rst high and every node at 0 V, the reset tie
       could hold the amplifier off for good.
     - Held. The first settle and convert runs latched exactly so, with
       the outputs at 0 V and the first-stage outputs at vdd.
     - Fixed.  The amplifier inputs sit on vcm during rst and two main
       phases after it.  Preset opens each CMFB sense tap from its node,
       holds the tap at the loop's reference and the gate line at its
       bias, so both loops start balanced (design failures, sections 1.2
       and 1.14).  startup, which leaves the converter tracking, gives
       7.5 mV at slow_cold and -20 C and 8.7 mV at fast_hot and 105 C.
       convert at slow_cold, which the diode preset lost at +-0.28 V by
       32 and 33 LSB, is within 1 LSB at all sixteen inputs.
   * - S2
     - A 10 kohm tracking switch would miss 56 dB SNDR near Nyquist, and
       neither the budget nor the model's sine would show it.
     - Held for the plan's 10 kohm.
     - Already handled in the circuit: the tracking switch is the 1 kohm
       transmission gate.  The model that must carry the switch's
       resistance against voltage and a coherent sine near 250 kHz is not
       built yet and is listed as pending.
   * - S3
     - Gain, phase margin and settling are judged on the schematic, not on
       the extracted amplifier.
     - Held.
     - Not built yet.  The amplifier layout is pending; from then on the
       extracted amplifier with its CMFB is placed in the stage for
       amp_loop and settle at every corner and both temperatures.

3. Runs
=======

The table below lists the runs that this review cites.  Each ran the
schematic of this release on ngspice 45 with the IHP SG13G2 kit in
``$PDK_ROOT``.

.. list-table::
   :header-rows: 1
   :widths: 18 37 45

   * - Run
     - Command
     - Result
   * - Sign-off
     - ``signoff run signoff/chordcycle.toml``
     - ``SIGNOFF OPEN``.  66 bench runs (amp_loop, settle and startup six
       each, convert 48), 19 min 18 s of wall time and 142.4 CPU minutes
       on eight cores.  Every row that the schematic can judge is met
       except dc_codes, which waits for the controller and stands on the
       pending list with its figure.
   * - Timed convert
     - ``signoff sim signoff/chordcycle.toml convert --corner typ
       --at vin_diff=0.1567383``
     - 123 s on one thread, code 672, its ideal.
   * - Switch resistance
     - ``make ron``
     - 989 ohm worst case from 0.35 to 0.85 V at ss, 1.08 V and -20 C.
   * - Over-range
     - ``make overrange``
     - Codes 0 and 1023 at -0.6 and +0.6 V at typ.  The rows that the
       command prints for these inputs miss, since they judge against
       ideal codes of -103 and 1126, so the target reads the codes.
   * - CI
     - ``bash .ci/run`` on a clean clone
     - ``SIGNOFF OPEN`` and 28 Python tests passed, with an empty HOME.
       21 min 4 s of wall time and 161 CPU minutes, within the budget of
       200.

The mismatch run, the extracted amplifier, the model and the controller
are not built, so no run here covers them.
