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
below gives each finding with its severity, the fix, and the run that
covers it.  Runs named "sign-off" are the whole
``signoff run signoff/chordcycle.toml`` of this release, recorded in
section 5.  In every sign-off run the amplifier is its extracted layout and
the other blocks are schematics, and from the drawn bank on (section 9)
both banks are their extracted layouts as well.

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
     - dc_codes, sign-off: the codes at -0.4682617, -0.2807617 and
       +0.4692383 V are within 1 LSB of ideal at every corner.
   * - R2
     - A decision that changed at the strobe switched the amplifying
       bank's Cs with the loop still closed, about 28 mV of second residue.
     - serious
     - Each bank's DAC switches are driven from decision registers loaded
       as its amplify phase starts, so a decision that changes at the
       strobe never reaches a bank that closes the loop.  Until the
       registers came in (section 3, P1), the early phase gated them.
     - dc_codes, sign-off: the codes at +0.1567383 and +0.2192383 V are
       within 1 LSB at every corner.  The printed summing-node step across
       each strobe is at most 0.47 mV.
   * - R3
     - Top-plate switches of 10 kohm added a loop pole that cost 6 to 14
       degrees at slow_cold and raised the noise.
     - serious
     - Every switch in or beside the loop, and the input switches too, is
       one transmission gate of at most 1 kohm at slow_cold.
     - make ron: 989 ohm worst case from 0.35 to 0.85 V at ss, 1.08 V,
       -20 C.  amp_loop, sign-off: dm_pm_deg at slow_cold is 66.7
       degrees at -20 C and 67.6 degrees at 105 C with the real
       switches.
   * - R4
     - The amplifier, sized at typical, settled in about 63 ns at the slow
       corner and 105 C.
     - serious
     - Speed targets are set at the slow corner and 105 C.
     - settle, sign-off: the worse of the errors 60 ns after the step and
       at the sampling instant is 0.038 mV at slow_cold and 105 C
       and 0.056 mV at worst, against 0.5 mV.
   * - R5
     - A second-stage PMOS sized for 0.5 V of Vsg put 1 to 1.3 pF on the
       first-stage outputs and the pole pair at 2.7 times crossover.
     - serious
     - First-stage output common mode 0.45 to 0.55 V at slow_cold, small
       first-stage sense capacitors, the pole pair at least 4 times the
       crossover.
     - amp_loop, sign-off: the first-stage common mode at slow_cold and
       -20 C is 0.563 V (design failures, section 2.6), and the printed
       pole_ratio there is 3.995, just under 4, and
       4.13 at 105 C.  dm_pm_deg is 62.6 degrees or more at every
       corner and both temperatures.  The shortfall is listed as pending.
   * - R6
     - The CI estimate did not close: about 420 CPU minutes.
     - serious
     - rst presets the CMFB loops, convert starts at 0.4 us, a budget of
       200 CPU minutes checked against a timed run.
     - Timed convert with the extracted amplifier, the controller and
       the model, and the CI run (section 5): 23 min 51 s of wall time
       and 176 CPU minutes, within the budget of 200.
   * - R7
     - Holding the switched-capacitor nodes at fixed voltages put devices
       in triode in the AC bench.
     - serious
     - DC-only fixtures behind 1 GH inductors follow the live common mode.
       The bench judges the common modes of a clocked transient against a
       50 mV window.
     - amp_loop, sign-off: output common mode within 6.6 mV of vcm
       and first-stage common mode within 4.8 mV of vw_ref in the
       clocked transient at every corner and both temperatures.
   * - R8
     - Both CMFB loops closed inside the amplifier cell, so their phase
       margin could not be measured.
     - serious
     - Each loop leaves the amplifier as a pin pair; the stage brings the
       pairs out and the top level joins them.
     - amp_loop, sign-off: cm_pm_deg, the worse of the two loops, is
       60.8 degrees or more at every corner and both temperatures.
   * - R9
     - An SNDR allowance set for a 0 dBFS sine, which an untrimmed offset
       clips.
     - moderate
     - The model's sine is at -1 dBFS, with 412 uV of allowance.
     - model, sign-off: a 4096-point coherent FFT of the model's codes for
       a -1 dBFS sine in bin 2039 gives 58.05 dB at worst (fast_hot,
       sample 8) against 56 dB, and the untrimmed offset of the model's
       samples is at most 6.7 LSB, which a 0 dBFS sine would clip.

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
       phases after it, and preset starts both CMFB loops balanced
       (design failures, sections 1.2 and 1.14).  startup, sign-off:
       8.2 mV at worst, against 10 mV.
   * - S2
     - A 10 kohm tracking switch would miss 56 dB SNDR near Nyquist, and
       neither the budget nor the model's sine would show it.
     - Held for the plan's 10 kohm.
     - Handled in the circuit: the tracking switch is the 1 kohm
       transmission gate.  The model delays each side's sample by its
       tracking time constant from the switch's resistance against level
       (the tracking bench at each corner), and its sine sits in bin 2039,
       248.9 kHz.  model, sign-off: 58.05 dB at worst.
   * - S3
     - Gain, phase margin and settling are judged on the schematic, not on
       the extracted amplifier.
     - Held.
     - Fixed.  signoff/chordcycle.toml gives the amplifier its layout
       key, so amp_loop, settle, startup and convert simulate its
       extraction at every corner and both temperatures.

3. Repairs after the first cut
==============================

The review of the first cut measured the faults below on the landed
design.  Each is given with its severity, the fix and the run that covers
it.  P7 to P9 were met while making the repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - P1
     - The amplifying bank's DAC switches opened with its early phase, at
       the edge where the sampling bank's top plates opened, so the next
       bank sampled their kick: 7 to 11 mV of residue error at fast_hot,
       and dc_codes 5 LSB at -0.4682617 and +0.4692383 V.
     - serious
     - Decision registers a bank, loaded as its amplify phase starts, and
       DAC switches released with the main phase, about 3 ns after the
       sampling bank's top plates (design failures, section 2.1).
     - convert prints residue_error_mv, a row of the project's own
       configuration: 1.08 mV at worst against the budget's 0.85 mV,
       pending.  dc_codes, sign-off: 1 LSB at worst at every corner.
       settle now runs from the phases block and reads its error at the
       sampling instant as well as at 60 ns.
   * - P2
     - 2.9 dB of gain margin at fast_hot and 105 C before crossings,
       mismatch and layout.
     - moderate
     - Second-stage PMOS at 100 um by 0.35 um (design failures, section
       2.6).  Three attempts at more are recorded there.
     - amp_loop, sign-off: 73.1 dB at worst.  ota_gain on the drawn
       amplifier alone: 73.5 dB at worst.  Crossings (section 4).  The
       stretch row stays missed.
   * - P3
     - startup 8.7 mV against 10 mV at fast_hot and 105 C, and the output
       common-mode reference spread about 15 mV over the corners.
     - moderate
     - A replica drain amplifier holds the sink replica's drain at vcm
       (section 2.8), and the replica width centres the extracted
       amplifier's common mode (section 2.9).
     - startup, sign-off: 8.2 mV at worst, at slow_cold and 105 C.
   * - P4
     - First-stage common mode 0.562 V at slow_cold and -20 C, above the
       0.45 to 0.55 V window.
     - minor
     - amp_loop prints the ratio of the second-stage pole pair to the
       crossover (pole_ratio).
     - amp_loop, sign-off: 3.995 at slow_cold and -20 C, against 4,
       listed as pending, and 4.13 at 105 C.
   * - P5
     - convert ran at a relative tolerance of 1e-3 on the claim that it
       still resolves a tenth of an LSB.
     - minor
     - Shown by the run in section 5: the code is the same at 1e-3 and
       1e-4, and the residue error differs by 0.024 mV.
     - Tolerance comparison, section 5.
   * - P6
     - ``make demo`` ended with ``make: *** Error 1`` and printed each
       bench's raw figures.
     - minor
     - The target prints a table of input, code and ideal code and fails
       only when a conversion gave no code.
     - ``make demo``, section 5.
   * - P7
     - After P1 the residues sampled from the amplifier still had a gain
       of 1.995 against 2, up to 1.9 mV of error at typ.
     - serious
     - An equalizer shorts the amplifier inputs between the main phases
       (design failures, section 2.2).
     - convert, residue_error_mv as in P1.
   * - P8
     - The first drawn amplifier put its output common mode 47 to 51 mV
       below vcm at fast_hot, through clock coupling onto the CMFB nodes.
     - serious
     - Routing by net class with mirrored halves and clock trunks kept to
       the switch rows cut the coupling from 182 to 50 fF and the error to
       16.8 mV.  The sink replica width then centres the rest (design
       failures, section 2.9).
     - startup, sign-off, as in P3.
   * - P9
     - amp_loop on the extracted amplifier stopped with time steps of
       1e-21 s or found wrong operating points at fast_hot and slow_cold.
     - moderate
     - Nodesets, 1 kH fixtures and a common-mode pull in the transient,
       the transient at 1e-3 with KLU, and the AC analyses ahead of it
       (design failures, sections 2.4 and 2.10).
     - amp_loop, sign-off: every corner and temperature ran.

4. Crossings
============

``make crossings`` ran amp_loop, settle, startup and convert at the two
ends of the range once at each crossing of ``signoff/crossings.toml``,
outside CI, with the extracted amplifier.  The table below gives the worst
figure of each bench at each crossing, and the run ended ``SIGNOFF FAIL``
on the one row that it missed.  The crossings ran before the controller
came in, with the bench driving track, and startup then ran with a 0.5 ns
step ceiling (design failures, section 3.7).

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 12

   * - Crossing
     - Gain, dB
     - DM margin, deg
     - CM margin, deg
     - Settling, mV
     - Start-up, mV
     - Codes, LSB
     - Rows
   * - slow_cold_high (ss, 1.32 V, -20 C, wcs)
     - 83.4
     - 68.0
     - 86.5
     - 0.007
     - 3.0
     - 1
     - met
   * - fast_hot_low (ff, 1.08 V, 105 C, bcs)
     - 70.5
     - 62.5
     - 90.8
     - 0.057
     - 3.6
     - 0
     - met
   * - slow_hot_low (ss, 1.08 V, 105 C, wcs)
     - 73.1
     - 67.6
     - 84.6
     - 0.043
     - 8.2
     - 1
     - met
   * - fast_cold_high (ff, 1.32 V, -20 C, bcs)
     - 82.8
     - 62.6
     - 89.2
     - 0.009
     - 7.8
     - 1
     - met
   * - slow_bcs_cold (ss, 1.08 V, -20 C, bcs)
     - 79.2
     - 64.1
     - 59.4
     - 0.054
     - 1.1
     - 0
     - met
   * - slow_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - 71.6
     - 65.5
     - 82.7
     - 0.038
     - 10.25
     - 1
     - start-up missed
   * - fast_wcs_cold (ff, 1.32 V, -20 C, wcs)
     - 82.7
     - 65.2
     - 91.2
     - 0.007
     - 4.9
     - 1
     - met
   * - fast_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - 73.1
     - 65.0
     - 95.1
     - 0.011
     - 3.3
     - 1
     - met

The start-up row misses by 0.25 mV at slow_bcs_hot.  Its cause was not
looked into beyond the clock coupling of design failures, section 2.9,
and the miss is listed on the pending list.  The
gain at fast_hot_low keeps only 0.5 dB over the 70 dB row.  Two crossings
repeat a locked corner at one temperature (slow_hot_low is slow_cold at
105 C, fast_cold_high is fast_hot at -20 C), as the list of crossings
names them, and give the same figures.  The amp_loop runs of this table
judged the common modes by the bench's earlier window check, which
stopped a run outside 50 mV, and every run passed it.

5. Runs
=======

The table below lists the runs that this review cites.  Each ran on
ngspice 45 with the IHP SG13G2 kit in ``$PDK_ROOT``, with the extracted
amplifier of this release unless another source is named.

.. list-table::
   :header-rows: 1
   :widths: 18 37 45

   * - Run
     - Command
     - Result
   * - Sign-off
     - ``signoff run signoff/chordcycle.toml``, within ``.ci/run``
     - ``SIGNOFF OPEN``.  236 bench runs (amp_loop, settle and startup
       six each, convert 48, comparator_trip 45, amp_offset 60,
       stage_gain 30, model 33, controller and flow once each) and the
       planted faults' runs (six amp_loop, three model and one controller
       run).  Every row of the amplifier, the
       converter, the model and the controller is met except residue_error
       and the two stretch rows, which stand on the pending list.
   * - Drawn amplifier
     - ``signoff run signoff/ota.toml``
     - ``SIGNOFF PASS``: zero DRC errors, LVS match, the planted layout
       fault caught by LVS, and amp_dc_gain 73.5 dB at worst (slow_cold,
       105 C) on the amplifier alone.  The layout is 128.3 um by 286.5 um.
   * - Timed convert
     - the convert runs of the CI run below, timed from each run's header
       to its last log
     - 134 s of wall time at vin_diff = 0.1567383 V inside the CI run on
       eight cores, and 107 to 163 s (132 s on average) for the 48 convert
       runs there, each with the controller in d_cosim and the model's
       amp_offset run.  A run now ends at 1.71 us, since the first
       conversion after reset starts at h8 (design failures, section
       3.8).  Before that, with the conversion from h0 to 2.51 us, a run
       took 180 s on average inside CI.
   * - Tolerance comparison
     - convert at typ and vin_diff = 0.1567383 V, once at a relative
       tolerance of 1e-3 and once at 1e-4, both started from zero with
       uic, since at 1e-4 no operating point converges (design failures,
       section 2.5).  Run on the first drawn amplifier, before its
       rework.
     - Code 672, its ideal, at both.  Residue error 0.494 mV at 1e-3 and
       0.470 mV at 1e-4, summing-node step 0.065 and 0.068 mV, power
       0.4974 mW at both.  2.6 and 5.6 minutes.
   * - Mismatch
     - ``make mismatch``: convert with the controller at three seeds and
       at -0.4682617, 0.0317383 and 0.4692383 V at typ
     - Untrimmed offset and gain error from a line through each draw's
       three codes: +0.32 LSB and +0.102 % without mismatch, +11.65 LSB
       and +0.106 % for seed 1, -2.68 LSB and +0.102 % for seed 2, and
       -2.35 LSB and +0.106 % for seed 3.  Worst: 11.65 LSB of offset and
       0.106 % of gain error.  Seed 3 at 0.4692383 V stopped on its time
       step (design failures, section 3.9).  Its code, 990, comes from
       ``signoff sim`` of that input with three samples after the convert
       command learnt to make such a run again.
   * - Records
     - ``make records``: the model bench at every corner, nominal and ten
       mismatch samples each, then the model's records
     - SNDR from 58.04 dB (fast_hot, sample 8) to 59.37 dB.  Without
       mismatch, DNL at most 0.057 LSB and INL at most 0.089 LSB, offset
       +0.25 LSB and gain error at most +0.091 %.  With mismatch, DNL at
       most 0.154 LSB, INL at most 0.207 LSB, offset from -6.72 to +5.99
       LSB and gain error at most +0.093 %, and one step down of one code
       in the ramp of slow_cold, sample 5.  Noise 190 to 268 uV.
   * - Controller bench
     - ``make controller-bench``
     - 146 cases, 0 mismatches, 0 unknown outputs after reset.  The
       sixteen DC inputs all end with both last decisions low, so they
       alone would not catch a dropped rounding.  The random inputs and
       the cases with moved trip points (31 of them) catch it.
   * - Flow
     - ``make flow``
     - 255 cells, 37 of them registers.  Setup slack 18.764 ns (slow
       Liberty, set by the 20 ns bound on the reset release), hold slack
       0.174 ns (fast Liberty), no route violation.  66 s of wall time.
   * - Planted faults
     - the four ``[[fault]]`` entries of ``signoff/chordcycle.toml`` and
       ``signoff/ota.toml``, within the sign-off
     - All four caught.  compensation_crossed: dm_phase_margin -1.1
       degrees at fast_hot and 105 C.  sampling_capacitor_small: noise
       395 to 532 uV against 300 uV at the three corners.
       correction_rounding_dropped: controller_bench 31 mismatches.  The
       layout fault of the drawn amplifier: caught by LVS.
   * - Switch resistance
     - ``make ron``
     - 989 ohm worst case from 0.35 to 0.85 V at ss, 1.08 V and -20 C, on
       the schematic of the first cut.
   * - Over-range
     - ``make overrange``
     - Codes 0 and 1023 at -0.6 and +0.6 V at typ, from the controller.
       The rows that the command prints for these inputs miss, since they
       judge against ideal codes of -103 and 1126, so the target reads
       the codes.
   * - Demo
     - ``make demo``
     - A table of input, code and ideal code in 2 min 8 s of wall time
       and 10 CPU minutes, the controller and the model included, and no
       make error.  Codes 32, 288, 544, 801 and 993 at -0.4682617,
       -0.2182617, 0.0317383, 0.2817383 and 0.4692383 V, against ideal
       codes 32, 288, 544, 800 and 992.
   * - CI
     - ``bash .ci/run`` on a clean clone with an empty HOME, of the code
       of this release (commit c65d8e9, whose successors change only
       documents, plots, the reasons in ``signoff/pending`` and the
       imports of the model's bench)
     - ``SIGNOFF OPEN`` for the converter, ``SIGNOFF PASS`` for the drawn
       amplifier and 82 Python tests passed, with ``signoff/pending``
       printed.  23 min 51 s of wall time and 176 CPU minutes on eight
       cores, within the budget of 200.  No convert run stopped on its
       time step.  Earlier clean clones of this release's work took 31 min
       13 s and 236 CPU minutes and ended ``SIGNOFF FAIL`` on one convert
       run that stopped on its time step (design failures, section 3.9),
       then 29 min 34 s and 220 CPU minutes (section 3.8), then 24 min
       54 s and 184 CPU minutes, before convert learnt to make a stopped
       run again, with the same figures as the final run.

6. Controller and model
=======================

The controller and the model were checked against the cases below, each by
the run named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Finding
     - Status
   * - C1
     - track now falls at the falling edge of clk2 that ends h9, after the
       controller's 2 ns of bridge and d_cosim delay, ahead of the track
       registers' load at the rise of main1.
     - Held with margin.  The register's input settles 1.83 ns (typ),
       1.97 ns (slow_cold) and 1.85 ns (fast_hot) ahead of the load,
       against a Liberty setup time of at most 0.57 ns.
     - convert with probe lines at each corner, not committed, run while
       the first conversion still started at h0.  The edges are the same
       when it starts at h8.
   * - C2
     - The controller records each decision at the falling clock edge just
       before the next strobe, so its hold margin is the strobe's own
       delay.
     - The next strobe follows the recording edge by 0.36 ns (fast_hot),
       0.52 ns (typ) and 0.82 ns (slow_cold), before the comparator's
       delay, against a Liberty hold time under 0.07 ns.
     - Met in convert.  Any clock-tree delay of the controller comes out
       of this margin, and the flow's hold check covers only its own
       paths.
   * - C3
     - A model fitted to the converter's own residues would agree with the
       transistors by construction.
     - The convert bench gives the model the amplifier's offset from
       amp_offset and the stage gain and settling from stage_gain at the
       same corner and sample (the bank's drawn capacitors until section
       7.2, S3), and the reference and comparator thresholds averaged
       over the converting half of its own run, not its residues.
     - model_agreement, sign-off.
   * - C4
     - Mismatch seeds of the model and of the whole converter draw
       different devices, since the block benches hold other instances.
     - Held.  Seed 1 gives +11.65 LSB of offset on transistors and
       -5.35 LSB on the model at typ.
     - Offset and gain error are quoted from both records in the
       datasheet, section 6, without a seed-by-seed comparison.
   * - C5
     - With the controller and the model, CI took 236 CPU minutes against
       the budget of 200, most of it in convert.
     - Each convert run spent 1.1 us tracking after reset.  The first
       conversion after reset now starts at h8, since bank A tracks
       through reset (design failures, section 3.8).
     - CI run, section 5.
   * - C6
     - A convert run stopped on its time step at typ, 0.25 ns into a
       rising edge of clk1, and printed no figure: once in a CI run and
       once in ``make mismatch``.
     - The stop follows the truncation tolerance of 5, not the bridges.
       ngspice's own tolerance of 1 for XSPICE devices passes there.
     - The convert command makes such a run once more at that tolerance
       (design failures, section 3.9).  Mismatch, section 5.

7. Noise margin, residue curve and CI room
==========================================

The review of the drawn amplifier found thin margins where the drawn stage
will take more: noise of 268 uV at fast_hot against 300 uV, the stretch
SNDR at 58.05 dB against 59 dB, and CI at 199 of its 200 CPU minutes.
This section gives the noise table that guided the changes, then each
repair with the run that covers it.

7.1 Noise contributors
----------------------

The table below ranks the contributors to the residue noise as the other
bank holds it, from amp_offset's .noise at fast_hot on the schematic,
``make noise-contributors``.  Each group's share is the total less the
total with that group silenced, in power, since ngspice's per-device
totals are wrong for the kit's devices (kit notes, section 2).  The groups
add up to 99.4 % and 99.5 % of the two totals.  The first cut is the
landed design before this section's changes, run from its own tree.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Group
     - First cut, uV
     - Share, %
     - This release, uV
     - Share, %
   * - First-stage PMOS loads
     - 288.2
     - 45.4
     - 193.4
     - 41.7
   * - Input pair
     - 217.7
     - 25.9
     - 144.9
     - 23.4
   * - NMOS cascodes
     - 129.4
     - 9.2
     - 95.6
     - 10.2
   * - Second stage
     - 112.5
     - 6.9
     - 76.9
     - 6.6
   * - Bank B switches, its kT/C
     - 96.0
     - 5.0
     - 72.7
     - 5.9
   * - CMFB switches and preset
     - 78.5
     - 3.4
     - 66.4
     - 4.9
   * - Bank A top-plate switches
     - 62.7
     - 2.1
     - 63.0
     - 4.4
   * - Bank A Cf and d = 0 switches
     - 42.0
     - 0.9
     - 43.5
     - 2.1
   * - PMOS cascodes
     - 24.3
     - 0.3
     - 18.6
     - 0.4
   * - Other switches, comparators, bias and tail
     - 11.8
     - 0.1
     - 7.2
     - 0.1
   * - Total, held residue
     - 427.6
     - 100
     - 299.7
     - 100

A single-pole estimate of the closed loop, kT/(beta Cc) for each side, gives
about 170 uV for the first cut (gm1 near 0.7 mS, Cc 0.8 pF, feedback
factor 0.45) and about 115 uV for this release (Cc 1.6 pF, feedback factor
0.49 at fast_hot and 105 C from amp_loop).  The measured totals are 2.5
and 2.6 times these.  The loads and the cascodes, whose noise the estimate
leaves out, and the switches' kT/C make up the difference.  The switches
are not the main source, so the noise was bought in the first stage: its
widths and current doubled with Cc, which keeps the loop's bandwidth and
halves the first stage's noise power, and the bank's capacitors grew from
0.5 to 0.875 pF.  Design failures, section 4, gives the larger steps that
failed.

7.2 Repairs and findings
------------------------

The table below gives each repair of this release and the findings B2, B4
and B5 of the plan for the drawn stage, with the fix and the covering run.
Runs named "sign-off" are the CI run of section 7.4.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - CI took 199 CPU minutes, with no room for the drawn stage and the
       modes (about 55 CPU minutes more).
     - serious
     - convert's block runs, stage_gain and amp_offset, depend on the
       corner and the sample alone, so the sixteen inputs of a corner and
       sample share one run of each (a folder named by the deck's
       content, under a lock, inside the sign-off's own output).
       convert's step ceiling is 2 ns and its amp_offset run leaves out
       the noise analysis.  stage_gain takes a 5 ns ceiling and starts its
       operating point with gmin stepping.  No row, corner, temperature or
       sample was dropped.
     - CI, section 7.4: 198.9 CPU minutes in the final run, and 170.0,
       217.3 and 184.7 in three earlier runs of nearly the same code.
   * - S2
     - The stretch SNDR row stood pending with no attempt recorded.
     - moderate
     - The noise work of section 7.1.
     - sndr_stretch, sign-off: 59.18 dB (fast_hot, sample 7) at worst, met.
   * - S3, B2
     - convert took Cs/Cf from the netlist by matching one XCSP and one
       XCFP line, which a drawn bank or unit capacitors would not match.
     - serious
     - convert takes the stage gain and its settling fraction from the
       stage_gain run at the same corner and sample, as the model bench
       does.  The pattern is gone.
     - model_agreement, sign-off: 1 LSB (typ, 0.2817383 V) at worst.
   * - S4, B4
     - The model's residue transfer was one linear gain, blind to the
       amplifier's compression at full-scale residues.
     - moderate
     - The residue_curve bench reads the residue at eleven levels from
       -0.5 to +0.5 V for d = -1, 0 and +1, once a corner without mismatch
       (``make residue-curve``, committed with the sha256 of its sources,
       which a test checks).  The model interpolates the curve's departure
       from its own two-point line and scales it by each run's own gain
       from stage_gain, so the model's runs do not grow.  The departure is
       at most 35 uV at the input (fast_hot), so the compression does not
       set the SNDR.  The 1.10 mV of residue error that raised the
       question was not compression, and is now 0.81 mV at worst.
     - Tests: a planted cubic gives its third harmonic within 0.005 dB
       of the level derived by hand, a straight curve gives the linear
       model's SNDR within 0.1 dB, and a curve that is not monotonic or
       lacks a level stops the model.  sndr and noise, sign-off.
   * - S5
     - The error budget still carried the plan's 130 uV for the
       amplifier's share.
     - moderate
     - ``make budget`` now reads this release's measured inputs, the
       sampled noise and the first residue's noise at each corner from
       the model's runs.  Its shares add up as the model's do.
     - A test holds the budget's total to the model's at each corner.
       The budget gives 192.8 uV at fast_hot, as the model does.
   * - S6
     - ``make records`` drew with matplotlib, which nothing installed.
     - minor
     - ``make records`` and ``make ron`` install matplotlib 3.11.2 first.
     - ``make records``, section 7.3.
   * - B5
     - 59 dB at -1 dBFS needs 213 uV of noise, 205 uV with the model's
       other error, and speed could fall by only 1.29 times.
     - serious
     - The first stage's gm and Cc doubled together at constant bandwidth
       and the bank's capacitors grew to 0.875 pF.  The amplifier's share
       is 41 % of the first cut's noise power at fast_hot, against 45 %.
     - noise, sign-off: 192.8 uV (fast_hot) at worst, against 205 uV.
       residue_settling, sign-off: 0.105 mV (slow_cold, 105 C) at worst, against 0.25 mV.

amp_loop now prints the feedback factor, one over the amplifier's gain at
the loop's crossover, and the input pair's headroom, its Vds above the
saturation voltage that a copy of the pair at the same terminal voltages
reports.  At slow_cold and 1.08 V the feedback factor is 0.446 at
-20 C and 0.463 at 105 C, and the headroom 34 mV and
3.3 mV.  The headroom at 105 C is small, and it is the figure to
watch when the bank is drawn.

7.3 Crossings and records
-------------------------

``make crossings`` ran amp_loop, settle, startup and convert at the eight
crossings of ``signoff/crossings.toml`` on the drawn amplifier of this
release, outside CI.  The table below gives the worst figure of each bench
at each crossing.  The run ended ``SIGNOFF OPEN`` on the start-up row: 11.01
mV at slow_bcs_hot against 10 mV (10.25 mV before this release), and no
figure at slow_cold_high, where the supply ramp stopped on a time step of
6e-21 s at 0.39 us.  The same run with a 2.5 ns step ceiling in place of
5 ns gives 0.57 mV there in 318 CPU seconds, against 236 s for a run at
5 ns at the lock's slow_cold, so the bench keeps 5 ns within the CI
budget and the crossing stays pending.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11

   * - Crossing
     - Gain, dB
     - DM margin, deg
     - CM margin, deg
     - Settling, mV
     - Start-up, mV
     - Codes, LSB
   * - slow_cold_high
     - 83.4
     - 68.9
     - 81.1
     - 0.005
     - no figure
     - 1
   * - fast_hot_low
     - 70.5
     - 62.5
     - 87.9
     - 0.021
     - 5.4
     - 0
   * - slow_hot_low
     - 73.1
     - 67.9
     - 78.0
     - 0.105
     - 8.9
     - 1
   * - fast_cold_high
     - 82.8
     - 62.8
     - 85.7
     - 0.001
     - 2.9
     - 1
   * - slow_bcs_cold
     - 79.2
     - 63.4
     - 50.6
     - 0.019
     - 4.8
     - 0
   * - slow_bcs_hot
     - 71.6
     - 65.7
     - 75.8
     - 0.048
     - 11.0
     - 1
   * - fast_wcs_cold
     - 82.7
     - 65.4
     - 88.2
     - 0.001
     - 1.2
     - 1
   * - fast_wcs_hot
     - 73.1
     - 64.2
     - 93.2
     - 0.004
     - 0.5
     - 1

The common-mode margin at slow_bcs_cold, 50.6 degrees, is the thinnest
figure of the crossings.  ``make records`` ran the model bench at every
corner, nominal and with ten mismatch samples, on this release's stage
before the step ceilings of S1: SNDR from 59.18 dB (fast_hot, sample 7)
to 59.92 dB, DNL at most 0.154 LSB and INL at most 0.164 LSB, offset from
-3.96 to +4.57 LSB and gain error at most 0.094 %, and no step down in
any ramp.  The spectrum, residue and linearity plots of the datasheet come
from that run.  ``make mismatch`` on the final code, three inputs at three
seeds at typ on transistors with the controller, gave an untrimmed offset
of +0.32 LSB and a gain error of +0.102 % without mismatch, and at worst
+6.32 LSB (seed 3) and +0.106 % (seed 1) with it.

7.4 CI
------

``/usr/bin/time -v env HOME= bash .ci/run`` ran four times on clean
clones of this release's work with ../shared beside them, on eight cores.
The table below gives each run against the first cut's 199 CPU minutes and
the 185 that this release was to reach.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Run
     - User, s
     - System, s
     - CPU minutes
     - Wall time
     - Verdict
   * - First cut, as measured in its review
     - 11858
     - 64
     - 199
     - 27 min
     - ``SIGNOFF OPEN``
   * - Run 1, before the last fix of amp_loop
     - 10144
     - 54
     - 170.0
     - 23 min 57 s
     - ``SIGNOFF FAIL``
   * - Run 2, commit af36d60
     - 12971
     - 65
     - 217.3
     - 31 min 1 s
     - ``SIGNOFF PASS``
   * - Run 3, commit fc24a03
     - 11028
     - 56
     - 184.7
     - 26 min 5 s
     - ``SIGNOFF PASS``
   * - Run 4, commit 0a208c1
     - 11869
     - 66
     - 198.9
     - 28 min 18 s
     - ``SIGNOFF PASS``

Runs 2 to 4 simulate the same circuits and benches: fc24a03 changes
only documents, and 0a208c1 a helper of the convert command, the noise
ranking script, a comment of amp_loop and a test.  Every figure of runs 3
and 4 is the same.  Their CPU times differ by up to 18 %, so the host's
speed moves the measurement by more than the margin to 185 CPU minutes:
run 3 met it by 0.3 minutes, and runs 2 and 4 missed it, run 4 at 198.9
within the budget of 200.  Run 1 failed only on the planted compensation
fault, which read as an error at slow_cold and -20 C in place of a missed
margin (design failures, section 4.7).  Runs 2 to 4 ended with
``SIGNOFF PASS`` for the converter and the drawn amplifier, 92 Python tests
passed, and ``signoff/pending`` printed.  The sixteen convert runs of each
corner read one shared stage_gain and one shared amp_offset run, so the 48
convert runs made three of each.  In every run one stage_gain sample (typ,
sample 7) reached its operating point only by ngspice's transient
fallback, which the sign-off notes.  Its ratio error, -0.063 %, lies among
the other samples'.

8. Review repairs, merged extraction and CI room
================================================

The review of the noise work found runs shared between convert's inputs,
CI over its ceiling, an input pair near triode when hot, and a start-up
figure read at a clock edge.  The plan for the drawn bank added D1 to D5.
Runs named "sign-off" below are the CI run of section 8.5, on Magic's
extraction of the amplifier with its fingers merged and every other block
as a schematic.

8.1 Repairs and findings
------------------------

The table below gives each repair and the findings D1, D2, D4 and D5 with
the fix and the covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - V1
     - convert's stage_gain and amp_offset runs were shared between the
       sixteen inputs of a corner through a store keyed by the deck's
       content, so one run read what another had written.
     - serious
     - The store is gone.  Each convert run simulates stage_gain and
       amp_offset in folders of its own run, and nothing one run writes
       is read by another.  The committed residue curve, a generated file
       with its generator and a staleness test, stays.
     - Sign-off: 48 convert runs, each with its own stage_gain and
       amp_offset run (section 8.5).
   * - V2, D1
     - CI took 224.1 CPU minutes with the shared runs, over the ceiling of
       200, and left no room for the bank and the modes.
     - serious
     - The amplifier's extraction is merged finger by finger (V3, D2), and
       the phases block makes the same edges from 346 MOSFETs
       in place of 632 (section 8.4).  No row, corner, temperature or
       mismatch sample was dropped.
     - Sign-off: 140.8 CPU minutes, with the counts of section 8.5.
   * - V3, D2
     - Magic gives each finger its own device (278 MOSFETs in the
       amplifier against 117 in its schematic), and a netlist that keeps
       half of Magic's capacitance could drop the clock couplings that set
       the output common mode.
     - serious
     - ``make layout`` merges each device's fingers into one instance
       (summed w, ng the finger count, summed areas and perimeters, no m=)
       and keeps every extracted capacitor with both its nodes: 104
       instances.  The fringe that the kit's cards divide by ng is added
       back per merged device (design failures, section 5.1).
       signoff's ``extracted`` key points every configuration at it.
     - The merge test: total capacitance of every net and capacitance to
       each clock net within 0.5 % or 0.1 fF, total w per terminal set,
       the fringe per set, and no m=.  ota.toml, sign-off: ``SIGNOFF
       PASS`` on the merged netlist.  Section 8.2.
   * - V4
     - startup read its figure 2 ns after a clk2 edge, where it moved by
       0.1 to 0.5 mV with solver settings.
     - moderate
     - The figure is read 0.5 ns before clk2 falls, at the end of the half
       period, and the edge reading is printed beside it.
     - Section 8.3.
   * - D4
     - A solver change that cuts rejected steps moves figures by up to half
       of residue_error's margin.
     - serious
     - No solver change was made to save time.  startup now runs at the
       project's relative tolerance of 1e-4 in place of 1e-3, since the
       ramp stopped on a time step at some corners with the new phases
       block (design failures, section 5.5).  That moves toward the
       reference settings, and costs about twice the time of that bench.
     - Section 8.3 gives startup at both tolerances.
   * - D5
     - The NMOS cascode line's fixed drop left the input pair 3.3 mV above
       saturation at slow_cold and 105 C, and below it at slow_bcs_hot.
     - serious
     - Each cascode gate line takes its tap from an rppd divider across a
       replica of its span, so the split follows the span and the sheet
       cancels.  Three attempts are recorded in design failures, section
       5.4.  The pair and cascode margins are rows of the project's own,
       and stay pending below 40 mV at 1.08 V and 105 C.
     - pair_headroom and cascode_headroom, sign-off, and amp_loop at the
       three crossings: section 8.4.

8.2 Magic's netlist against the merged one
------------------------------------------

amp_loop and startup ran at the three corners and both temperatures, and
convert at the three corners for -0.4682617 V, the input of residue_error's
worst figure, once on Magic's netlist and once on the merged one.  Both
runs of each pair simulate the circuits and benches of a0806b7 (the previous
release's phases block), made with ``signoff sim`` and a copy of the configuration
without the ``extracted`` key.  The table below gives the largest shift of
each figure against a tenth of that row's remaining margin at the same
case.

.. list-table::
   :header-rows: 1
   :widths: 34 20 22 24

   * - Figure
     - Largest shift
     - Where
     - Tenth of the margin there
   * - amp_dc_gain
     - 0.0001 dB
     - typ, -20 C
     - 1.16 dB
   * - dm_phase_margin
     - 0.0014 deg
     - fast_hot, -20 C
     - 0.26 deg
   * - cm_phase_margin
     - 0.0024 deg
     - slow_cold, -20 C
     - 0.45 deg
   * - amp_output_common_mode
     - 0.014 mV
     - fast_hot, -20 C
     - 4.7 mV
   * - amp_first_common_mode
     - 0.008 mV
     - slow_cold, 105 C
     - 4.6 mV
   * - pair_headroom, cascode_headroom
     - 0.001 mV
     - typ, -20 C
     - below its row at slow_cold, 105 C
   * - startup
     - 0.0041 mV
     - fast_hot, 105 C
     - 0.93 mV
   * - residue_error
     - 0.0009 mV
     - typ
     - 0.0045 mV
   * - power
     - 0.0001 mW
     - typ
     - 0.136 mW
   * - code and model code
     - 0
     - every corner
     - 0.4 LSB

The analysis time fell from 335 to 164 s over the six amp_loop runs, from
2042 to 1705 s over the six startup runs and from 420 to 359 s over the
three convert runs with their block runs, on eight cores shared with other
work.  Before the fringe was added back, the merged netlist moved
dm_phase_margin by 0.8 degrees at typ, more than a tenth of its margin
(design failures, section 5.1).

8.3 Start-up readings
---------------------

startup now reads the output common-mode error 0.5 ns before clk2 falls,
where the outputs have settled over the half period and the converter
samples, and prints the reading 2 ns after that edge beside it.  The table
below gives both readings of the runs of section 8.2 on the merged
netlist (the previous release's phases block, relative tolerance 1e-3),
and of the sign-off's runs on this release's phases block at 1e-4.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Case
     - End of half period, section 8.2
     - 2 ns after the edge, section 8.2
     - End of half period, sign-off
     - 2 ns after the edge, sign-off
   * - typ, -20 C
     - 0.992 mV
     - 1.184 mV
     - 0.879 mV
     - 1.102 mV
   * - typ, 105 C
     - 4.606 mV
     - 5.913 mV
     - 4.528 mV
     - 5.862 mV
   * - slow_cold, -20 C
     - 3.424 mV
     - 4.308 mV
     - 3.360 mV
     - 4.570 mV
   * - slow_cold, 105 C
     - 7.404 mV
     - 9.536 mV
     - 7.252 mV
     - 9.682 mV
   * - fast_hot, -20 C
     - 2.450 mV
     - 2.558 mV
     - 2.545 mV
     - 2.672 mV
   * - fast_hot, 105 C
     - 0.700 mV
     - 1.497 mV
     - 0.648 mV
     - 1.432 mV

The reading at the end of the half period is 0.1 to 2.1 mV lower than the
edge reading, since the edge reading catches the charge that the clock
edge puts on the outputs.  On this release's phases block the runs at
1e-3 with trtol=5 that ran through moved the end-of-period reading by at
most 0.11 mV against 1e-4 (design failures, section 5.5), within a tenth
of the 2.7 mV of margin at slow_cold and 105 C.

8.4 Phases block and first-stage margins
----------------------------------------

The phases block now makes its main phases from one drawn delay a clock
(``cells/delay.spice``: a weak long PMOS charging a MIM capacitor and a
long restoring inverter, eight devices with its buffer) in place of seven
kit delay cells, keeps the track and decision values in kit latches in
place of flip-flops, and gates the main phases with the other phase's net
directly.  It holds 346 MOSFETs in place of 632.  ``make phases`` ran its
bench on the old and the new block.  The table below gives the edges that
the block's comments promise, in ns, old against new, each the worse of
the two phases or banks (the shorter hold and the later loop closure).

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Figure, old / new
     - typ
     - slow_cold, -20 C
     - slow_cold, 105 C
     - fast_hot, -20 C
     - fast_hot, 105 C
   * - Main phase held past its clock
     - 2.91 / 2.75
     - 3.94 / 3.69
     - 4.50 / 4.37
     - 2.04 / 1.90
     - 2.51 / 2.37
   * - Gap between the main phases
     - 1.41 / 2.17
     - 0.58 / 1.55
     - 0.20 / 1.05
     - 2.19 / 2.76
     - 1.71 / 2.46
   * - Strobe width
     - 2.49 / 2.11
     - 3.30 / 2.69
     - 3.81 / 3.34
     - 1.75 / 1.45
     - 2.21 / 1.89
   * - Strobe after the top plates open
     - 0.03 / 0.26
     - 0.09 / 0.44
     - 0.05 / 0.41
     - 0.01 / 0.17
     - -0.00 / 0.18
   * - Loop closed after the equalizer opens
     - 0.44 / 0.79
     - 0.60 / 1.05
     - 0.69 / 1.27
     - 0.30 / 0.55
     - 0.37 / 0.74
   * - DAC released after the other bank's top plates
     - 2.79 / 2.58
     - 3.74 / 3.41
     - 4.33 / 4.11
     - 1.96 / 1.78
     - 2.45 / 2.25

Every non-overlap is longer than before, and the old block's strobe came
level with the top-plate edge at fast_hot and 105 C.  The strobe is 0.3 to
0.6 ns shorter, which the sixteen inputs of dc_codes at every corner
cover.

The margins of the input pair and of the NMOS cascode above saturation
are given below in mV, with the PMOS cascode's and the load's, from
amp_loop on the merged netlist at the corners and on Magic's netlist at
the crossings (section 8.2 shows the two agree within 0.001 mV).  The
first column is the previous release's fixed drop.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Case
     - Pair, fixed drop
     - Pair / NMOS cascode
     - PMOS cascode / load
     - Gain, dB
   * - typ, -20 C
     - 40.2
     - 103.8 / 143.5
     - 109.9 / 82.8
     - 81.63
   * - typ, 105 C
     - 10.7
     - 59.4 / 82.0
     - 13.4 / 13.7
     - 75.70
   * - slow_cold, -20 C
     - 34.4
     - 60.8 / 70.8
     - 150.5 / 88.5
     - 80.26
   * - slow_cold, 105 C
     - 3.3
     - 13.3 / 10.7
     - 52.8 / 21.1
     - 72.89
   * - fast_hot, -20 C
     - 43.8
     - 149.9 / 219.1
     - 70.5 / 74.3
     - 82.73
   * - fast_hot, 105 C
     - 15.8
     - 109.0 / 156.9
     - -24.3 / 2.8
     - 74.87
   * - slow_bcs_cold
     - 12.7
     - 59.8 / 71.4
     - 161.1 / 78.2
     - 80.22
   * - slow_bcs_hot
     - -20.6
     - 11.6 / 11.3
     - 65.1 / 9.4
     - 72.72
   * - fast_hot_low
     - -9.7
     - 11.3 / 17.5
     - -10.2 / -14.4
     - 70.56

At 1.08 V and 105 C the pair and the cascode share about 30 mV of room,
so the 40 mV rows stay pending (design failures, section 5.4).  The
crossings were run with ``signoff sim signoff/crossings.toml amp_loop``
at the three crossings, not with the whole ``make crossings``.

8.5 CI
------

``env HOME= /usr/bin/time -v bash .ci/run`` ran on a clean clone of
c250fbf with ../shared beside it, on eight cores that one other
simulation job shared.  It took 8,386.9 s of user and 58.8 s of system
time, 140.8 CPU minutes, and 23 min 59 s of wall time, against 224.1 CPU
minutes and 32 min 38 s measured in the review of the noise work.  The
converter ended ``SIGNOFF OPEN`` with only the rows of ``signoff/pending``
failing (pair_headroom and cascode_headroom), the drawn amplifier
``SIGNOFF PASS``, the three planted faults of the converter and the one of
the amplifier were caught, and 121 Python tests passed.  Commits after
c250fbf change documents, the Makefile's two reporting targets and the
column title of the count script.

The table below gives each bench of that run from ``make counts``: its
ngspice runs, their elapsed analysis time, their Newton iterations and the
MOSFET instances of its largest circuit.  The elapsed times add up to more
than the run's CPU time, since ngspice reports elapsed time and the runs
shared the cores.  The iteration and instance counts do not move with the
host.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 18 14 16

   * - Bench
     - Runs
     - Elapsed, s
     - Newton iterations
     - MOSFETs
     - Share of elapsed
   * - convert (with its stage_gain and amp_offset runs)
     - 144
     - 5,035
     - 1,145,788
     - 706
     - 52 %
   * - startup
     - 6
     - 2,000
     - 487,941
     - 706
     - 21 %
   * - model (comparator_trip, amp_offset, tracking, stage_gain)
     - 132
     - 761
     - 814,403
     - 360
     - 8 %
   * - settle
     - 6
     - 414
     - 83,077
     - 706
     - 4 %
   * - comparator_trip
     - 45
     - 315
     - 824,578
     - 68
     - 3 %
   * - stage_gain
     - 30
     - 307
     - 148,715
     - 360
     - 3 %
   * - compensation_crossed fault (amp_loop)
     - 6
     - 273
     - 159,154
     - 364
     - 3 %
   * - amp_loop
     - 6
     - 215
     - 92,065
     - 364
     - 2 %
   * - amp_offset
     - 60
     - 174
     - 69,212
     - 360
     - 2 %
   * - sampling_capacitor_small fault (model)
     - 12
     - 47
     - 75,906
     - 360
     - 0.5 %
   * - ota_gain (drawn amplifier alone)
     - 6
     - 5
     - 5,372
     - 128
     - 0.1 %

The whole converter held 1,163 MOSFET instances in the review of the noise
work, with Magic's 278 amplifier fingers and 632 devices in the phases
block, and holds 706 now: 104 in the merged amplifier and 346 in the
phases block.  A convert run's transient averaged 18,751 iterations and
93 s of elapsed analysis time, against 21,349 iterations and 175 s at typ
in that review, so the time fell with the instances and not with the
iterations.  Four of the 48 convert runs stopped on their time step at
xtrtol=5 and were made again by the command with xtrtol=1 (design
failures, section 5.7); their stopped attempts quit before their rusage
line and are not in the table.  startup now runs at a relative tolerance
of 1e-4 (section 8.1, D4), which doubled its iterations per run against 1e-3.
The counts of the faults' runs come from their logs, whose decks included
a copy of the project that the sign-off had removed, so their instances
are those of the benches that they rerun.

9. Drawn bank
=============

The bank is drawn by one KLayout script, signed off alone, and simulated
as Magic's merged extraction in every converter bench, with the amplifier
as before.  Each figure of this section comes from the CI run of section
9.4, on the extracted amplifier and banks, unless another run is named.

9.1 Repairs and findings
------------------------

The table below gives what this release met, with the finding D3, the fix
and the covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - D3
     - Units of 125 fF left the ratio row's sigma at its limit, and a
       bank row with a budget limit near 0.08 % would pass a layout that
       fails residue_error, which has 0.04 mV (0.01 % of a 0.375 V
       residue swing) left.  Cs's bottom plate reaches five switches and
       Cf's two, so mirrored routes alone do not cancel the top plate's
       coupling to them.
     - serious
     - Units of 218.75 fF, four a capacitor as repeated instances.  The
       top plates run inside the array over a grounded Metal5 sheet.  The
       bank's own row holds the layout's share of the stage gain error to
       0.01 % beyond the schematic bank's, and section 9.2 prints Magic's
       coupling from each top plate to its Cs and Cf nets.
     - bank.toml's bank_gain row: 0.0160 % at fast_hot and -20 C, missed
       and pending (design failures, section 6.4).  Magic's couplings,
       section 9.2.
   * - W1
     - The bank was a schematic with estimated wire loads.
     - serious
     - ``layout/bank.py`` draws it: a 4 by 4 common-centroid array of the
       sixteen units, each capacitor's units symmetric about the centre
       and the sides mirrored, a ring of twenty dummies tied to vss, the
       eighteen switches in one row in the order of their nets, substrate
       and well ties, every port labelled.  The merge joins 252 fingers
       into 72 instances and keeps each of the 36 cap_cmim units.
     - bank.toml: DRC no violation, LVS 88 devices and 19 ports match,
       19,608 um2, 989 fF of wiring.  The merge test on the bank's
       netlist.
   * - W2
     - On the extracted bank the converter's residue error rose to 1.14 to
       1.19 mV at typ against the 0.85 mV row, a stage gain about 0.17 %
       high.  The 4.13 fF across each open amplify switch, from its top
       plate to its summing node, acts through the equalizer between the
       main phases (design failures, section 6.2).
     - serious
     - A drawn coupling of the same size from each top plate to the other
       side's summing node (4.25 and 4.23 fF against 4.28 and 4.29 fF).
       Three trials of the phases block's release order changed nothing
       and were not kept.
     - Sign-off: residue_error 0.82 mV at worst, at fast_hot and
       +0.1567383 V, against 0.85 mV.
   * - W3
     - The pole pair sat at 3.22 times the crossover at fast_hot and 105 C
       with 0.875 pF capacitors, with 60.93 degrees of differential margin.
     - moderate
     - Miller capacitors of 36.7 um squares (2.03 pF, labelled 2.2 pF in
       the schematic) in place of 31.3 um, the third of three attempts
       (design failures, section 6.1).
     - Sign-off: pole ratio 4.12 at fast_hot and 105 C at worst,
       differential margin 70.3 degrees at worst.
   * - W4
     - settle stopped on its time step at the reference pins in one or two
       of six cases, whichever tolerance it ran at.
     - moderate
     - 1 pF of bond pad and ESD load on each reference pin, and trtol 5
       (design failures, section 6.3).  The figures did not move.
     - Sign-off: settle, six cases, 0.181 mV at worst.
   * - W5
     - No planted fault reached the bank's layout, and the small-capacitor
       fault of the noise row patched a schematic that no converter bench
       simulates any more.
     - moderate
     - A Cf unit of the p side written as a Cs unit in the array, so Cs
       has five units and Cf three (``bank_unit_on_sampling_net``), and
       the small-capacitor fault drawn in the layout as well.
     - bank.toml's fault fails lvs; the converter's fault fails noise.

9.2 Top-plate couplings
-----------------------

The table below gives Magic's capacitance from each top plate to the
bottom-plate nets of both sides, to the summing nodes and to the other
top plate, read from the extraction that ``make layout`` writes
(``build/extracted/bank.spice``), in fF.  The Cs and Cf couplings of a top
plate differ by 0.06 fF, 0.007 % of a capacitor.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Top plate
     - Own Cs
     - Own Cf
     - Other Cs
     - Other Cf
     - Own summing node
     - Other summing node
   * - top_p
     - 4.608
     - 4.548
     - 0.350
     - 0.385
     - 4.275
     - 4.246
   * - top_n
     - 4.614
     - 4.563
     - 0.355
     - 0.400
     - 4.292
     - 4.229

The two top plates couple to each other through 7.06 fF, and each has
41.7 and 42.3 fF to vss.  Each couples to the gates of its own top-plate
switches, its own disable nets and the amplify and topvcm controls, about
12 fF in all, matched between the sides.

9.3 Crossings
-------------

``make crossings`` ran amp_loop, settle, startup and convert at the eight
crossings of ``signoff/crossings.toml`` on the extracted amplifier and
banks of f4b3942, outside CI.  The table below gives the worst figure of
each bench at each crossing, with the first-stage margins above saturation.
The run ended ``SIGNOFF FAIL``.  The start-up row is met at every crossing
now, 8.4 mV at worst at slow_bcs_hot against 10 mV, so it left the pending
list.  The margin rows miss as at the locked corners.  settle stopped on
its time step at fast_wcs_cold, and the plain convert deck of the
crossings, which has no retry, at two of the sixteen runs.  Those three
stand on the pending list without a figure.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 11 11 11 10 11

   * - Crossing
     - Gain, dB
     - DM margin, deg
     - CM margin, deg
     - Pair margin, mV
     - Cascode margin, mV
     - Settling, mV
     - Start-up, mV
     - Codes, LSB
   * - slow_cold_high
     - 83.2
     - 74.2
     - 84.7
     - 151.2
     - 216.7
     - 0.009
     - 1.5
     - 1
   * - fast_hot_low
     - 70.6
     - 69.4
     - 87.3
     - 11.3
     - 17.5
     - 0.017
     - 7.0
     - 1
   * - slow_hot_low
     - 72.9
     - 72.8
     - 82.0
     - 13.3
     - 10.7
     - 0.181
     - 8.1
     - 1
   * - fast_cold_high
     - 82.7
     - 70.3
     - 87.1
     - 149.9
     - 219.1
     - 0.001
     - 1.1
     - 0, one run no figure
   * - slow_bcs_cold
     - 80.2
     - 68.3
     - 55.2
     - 59.8
     - 71.4
     - 0.033
     - 4.6
     - 0
   * - slow_bcs_hot
     - 72.7
     - 70.7
     - 79.8
     - 11.6
     - 11.3
     - 0.074
     - 8.4
     - 1
   * - fast_wcs_cold
     - 82.7
     - 72.5
     - 89.6
     - 151.3
     - 218.2
     - no figure
     - 0.5
     - 0
   * - fast_wcs_hot
     - 74.8
     - 72.5
     - 92.2
     - 111.1
     - 156.0
     - 0.002
     - 2.3
     - 1, one run no figure

9.4 CI
------

``env HOME= /usr/bin/time -v bash .ci/run`` ran on a clean clone of
3f78a03 with ../shared beside it, on eight cores with no other job.  It
took 12,467.3 s of user and 92.2 s of system time, 209.3 CPU minutes, and
30 min 36 s of wall time.  That is over the 175 CPU minutes that finding
D1 sets with the drawn bank and over the project's 200, and the figure
stands on the pending list.  The converter ended ``SIGNOFF OPEN`` with
only pair_headroom and cascode_headroom failing, the bank ``SIGNOFF OPEN``
with only its gain row failing, and the amplifier ``SIGNOFF PASS``.  The
three planted faults of the converter and one each of the bank and the
amplifier were caught, and 124 Python tests passed.  A first run on
f4b3942, with make crossings and single trials on the same cores, took
246.1 CPU minutes and failed on the convert case of design failures 6.5.

The table below gives each bench of the sign-offs of that run from ``make
counts``: its ngspice runs, their elapsed analysis time, their Newton
iterations and the MOSFET instances of its largest circuit.  The faults'
runs are not in it.  The iterations of each bench are within 2 % of those
of section 8.5, and the whole converter still holds 706 MOSFET instances,
since the merged banks hold the schematic's 72 each.  The analysis time
per iteration rose by 8 % in convert, 43 % in startup, 21 % in settle and
35 % in amp_loop, with the extracted banks' wiring in every run, and the
bank's own row adds 12 runs.  Five convert runs stopped on their time step
at xtrtol=5 and one found no operating point with KLU, and each was made
again by the command; the failed attempts are not in the table.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 18 14 16

   * - Bench
     - Runs
     - Elapsed, s
     - Newton iterations
     - MOSFETs
     - Share of elapsed
   * - convert (with its stage_gain and amp_offset runs)
     - 144
     - 5,519
     - 1,163,420
     - 706
     - 50 %
   * - startup
     - 6
     - 2,892
     - 492,669
     - 706
     - 26 %
   * - model (comparator_trip, amp_offset, tracking, stage_gain)
     - 132
     - 668
     - 807,979
     - 360
     - 6 %
   * - settle
     - 6
     - 531
     - 88,311
     - 706
     - 5 %
   * - comparator_trip
     - 45
     - 321
     - 825,929
     - 68
     - 3 %
   * - stage_gain
     - 30
     - 318
     - 142,977
     - 360
     - 3 %
   * - amp_loop
     - 6
     - 291
     - 91,972
     - 364
     - 3 %
   * - bank_gain (drawn bank alone)
     - 12
     - 291
     - 103,139
     - 344
     - 3 %
   * - amp_offset
     - 60
     - 148
     - 68,048
     - 360
     - 1 %
