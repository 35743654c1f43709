* ==============================================================================
* chordcycle.spice : top level of the cyclic converter
* ==============================================================================
* Every break pair of the stage is joined here with a wire.

.subckt chordcycle vinp vinn vrefp vrefn iref clk1 clk2 track rst hi lo vdd vddd vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XLADDER vrefp vrefn vcm thp thn vss ladder
XBIAS   iref vbn_sink vbn_casc vbp_casc vbp_load vw_ref vcm vdd vss bias
XPHASES clk1 clk2 track rst hi lo
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz
+ b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz
+ tie hold equalize preset strobe select phase1 phase2 vddd vss phases
XSTAGE  vinp vinn vrefp vrefn vcm thp thn vw_ref iref vbn_sink vbn_casc vbp_casc vbp_load
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz
+ b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz
+ tie hold equalize preset strobe select phase1 phase2 hi lo
+ amp_inp amp_inn outp outn outp outn gate_out gate_out gate_first gate_first
+ vdd vddd vss stage

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
XCDA vdd  vss cap_cmim w=80.7u l=80.7u  $ 10 pF analog
XCDD vddd vss cap_cmim w=56.8u l=56.8u  $ 5 pF logic
.ends chordcycle
