* ==============================================================================
* stage.spice : the 1.5-bit stage with amplifier, banks and comparators
* ==============================================================================
* The DM break (amp_outp, amp_outn against outp, outn) and both CMFB pin
* pairs leave the stage, so a bench can splice probes into them.  The top
* level joins each pair with a wire.  The amplifier inputs are pins too,
* for the DC fixture that closes the DM loop in an AC bench.

.subckt stage inp inn vrefp vrefn vcm thp thn vw_ref vbn vbn_sink vbn_casc vbp_casc vbp_load
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz
+ b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz
+ tie hold equalize preset strobe select phase1 phase2 hi lo
+ amp_inp amp_inn amp_outp amp_outn outp outn sense_out gate_out sense_first gate_first
+ vdd vddd vss

* ------------------------------------------------------------------------------
* Residue amplifier
* ------------------------------------------------------------------------------
XOTA amp_inp amp_inn amp_outp amp_outn sense_out gate_out sense_first gate_first
+ vcm vw_ref vbn vbn_sink vbn_casc vbp_casc vbp_load phase1 phase2 preset vdd vss ota

* ------------------------------------------------------------------------------
* Banks
* ------------------------------------------------------------------------------
* Bank B never tracks: its input switches stay open on vcm.
XBA inp inn outp outn amp_inn amp_inp vrefp vrefn vcm
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz vddd vss bank
XBB vcm vcm outp outn amp_inn amp_inp vrefp vrefn vcm
+ vss     b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz vddd vss bank

* ------------------------------------------------------------------------------
* Amplifier reset, hold and equalizer
* ------------------------------------------------------------------------------
* The equalizer clears the differential charge on the amplifier inputs in
* the gap between the main phases, where no bank closes the loop.
XR1 outp    amp_inn tie      vddd vss tgate_small
XR2 outn    amp_inp tie      vddd vss tgate_small
XH1 amp_inp vcm     hold     vddd vss tgate
XH2 amp_inn vcm     hold     vddd vss tgate
XE1 amp_inp amp_inn equalize vddd vss tgate_small

* ------------------------------------------------------------------------------
* Comparator selector
* ------------------------------------------------------------------------------
XS1 inp  compare_p select   vddd vss tgate
XS2 inn  compare_n select   vddd vss tgate
XS3 outp compare_p select_b vddd vss tgate
XS4 outn compare_n select_b vddd vss tgate
XSIN select_b select vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two switch inverters
XSIP select_b select vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ balanced edges

* ------------------------------------------------------------------------------
* Comparators, +125 mV and -125 mV
* ------------------------------------------------------------------------------
XCH compare_p compare_n thp thn strobe hi hi_b vdd vss comparator
XCL compare_p compare_n thn thp strobe lo lo_b vdd vss comparator

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XW1 amp_inp   vss cparasitic c=20f
XW2 amp_inn   vss cparasitic c=20f
XW3 outp      vss cparasitic c=30f
XW4 outn      vss cparasitic c=30f
XW5 compare_p vss cparasitic c=10f
XW6 compare_n vss cparasitic c=10f
XW7 select_b  vss cparasitic c=5f
.ends stage
