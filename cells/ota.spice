* ==============================================================================
* ota.spice : two-stage residue amplifier with cascode Miller compensation
* ==============================================================================
* Telescopic NMOS cascode first stage, common-source PMOS second stage.  Each
* Cc returns from an output to the source of the NMOS cascode on the side
* whose first-stage output drives that output's PMOS, so no nulling resistor
* is needed.  Two switched-capacitor CMFB loops set the common modes: the
* output loop drives the NMOS sinks (reference vcm), the first-stage loop
* drives the PMOS loads (reference vw_ref, the second-stage replica).  Each
* loop leaves the cell as a pin pair, sense node and gate line, which the
* level above joins with a wire.

.subckt ota inp inn outp outn sense_out gate_out sense_first gate_first
+ vcm vw_ref vbn vbn_sink vbn_casc vbp_casc vbp_load phase1 phase2 preset vdd vss

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
XMT   tail vbn        vss  vss sg13_lv_nmos w=48u l=1u    ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u  $ 120 uA, twelve reference units
XM1P  s1p  inp        tail vss sg13_lv_nmos w=40u l=0.5u  ng=8  as=9.1p  ad=7.6p  ps=53.6u pd=43u    $ near weak inversion, gm for noise
XM1N  s1n  inn        tail vss sg13_lv_nmos w=40u l=0.5u  ng=8  as=9.1p  ad=7.6p  ps=53.6u pd=43u    $ matched pair
XM3P  x1p  vbn_casc   s1p  vss sg13_lv_nmos w=30u l=1u    ng=6  as=7.2p  ad=5.7p  ps=42.9u pd=32.3u  $ long for output resistance
XM3N  x1n  vbn_casc   s1n  vss sg13_lv_nmos w=30u l=1u    ng=6  as=7.2p  ad=5.7p  ps=42.9u pd=32.3u  $ six bias-diode fingers
XM5P  x1p  vbp_casc   d5p  vdd sg13_lv_pmos w=36u l=0.3u  ng=12 as=7.74p ad=6.84p ps=47.2u pd=40.6u  $ six bias-diode units
XM5N  x1n  vbp_casc   d5n  vdd sg13_lv_pmos w=36u l=0.3u  ng=12 as=7.74p ad=6.84p ps=47.2u pd=40.6u  $ wide for Vsd at fast_hot
XM7P  d5p  gate_first vdd  vdd sg13_lv_pmos w=60u l=1u    ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u  $ 60 uA at 0.25 V Vds
XM7N  d5n  gate_first vdd  vdd sg13_lv_pmos w=60u l=1u    ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u  $ six load-reference units

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------
* A 40 um by 3 um sink halves its gds and adds 2.5 dB of gain, but its lower
* gm/Id leaves the output CMFB too weak to pull the outputs back after
* preset, and startup latched at typical and 105 C.  The sinks stay wide.
XM6P  outp x1p        vdd  vdd sg13_lv_pmos w=120u l=0.35u ng=24 as=24.3p ad=22.8p ps=140u pd=129u $ 120 uA, Vsg low for headroom, 0.35 um for gds
XM6N  outn x1n        vdd  vdd sg13_lv_pmos w=120u l=0.35u ng=24 as=24.3p ad=22.8p ps=140u pd=129u $ matched
XM8P  outp gate_out   vss  vss sg13_lv_nmos w=96u l=2u    ng=24 as=19.4p ad=18.2p ps=114u pd=105u  $ 120 uA, long for second-stage gain
XM8N  outn gate_out   vss  vss sg13_lv_nmos w=96u l=2u    ng=24 as=19.4p ad=18.2p ps=114u pd=105u  $ twelve sink-diode units
XCCP  s1p  outp       cap_cmim w=36.7u l=36.7u                                                    $ 2.2 pF, pole pair over 4 times the crossover
XCCN  s1n  outn       cap_cmim w=36.7u l=36.7u                                                    $ matched

* ------------------------------------------------------------------------------
* Output CMFB, sense and refresh capacitors
* ------------------------------------------------------------------------------
XCSOP out_tap_p   sense_out   cap_cmim w=11.6u l=11.6u  $ 240 fF, a third of the sink gates
XCSON out_tap_n   sense_out   cap_cmim w=11.6u l=11.6u  $ matched
XCOAP oa_p_top    oa_p_bot    cap_cmim w=11.6u l=11.6u  $ 240 fF, equal to the sense
XCOAN oa_n_top    oa_n_bot    cap_cmim w=11.6u l=11.6u  $ 240 fF, equal to the sense
XCOBP ob_p_top    ob_p_bot    cap_cmim w=11.6u l=11.6u  $ 240 fF, equal to the sense
XCOBN ob_n_top    ob_n_bot    cap_cmim w=11.6u l=11.6u  $ 240 fF, equal to the sense

* ------------------------------------------------------------------------------
* First-stage CMFB, sense and refresh capacitors
* ------------------------------------------------------------------------------
XCSFP first_tap_p sense_first cap_cmim w=10.2u l=10.2u  $ 200 fF, CM margin against the loads' gates
XCSFN first_tap_n sense_first cap_cmim w=10.2u l=10.2u  $ matched
XCFAP fa_p_top    fa_p_bot    cap_cmim w=10.2u l=10.2u  $ 200 fF, equal to the sense
XCFAN fa_n_top    fa_n_bot    cap_cmim w=10.2u l=10.2u  $ 200 fF, equal to the sense
XCFBP fb_p_top    fb_p_bot    cap_cmim w=10.2u l=10.2u  $ 200 fF, equal to the sense
XCFBN fb_n_top    fb_n_bot    cap_cmim w=10.2u l=10.2u  $ 200 fF, equal to the sense

* ------------------------------------------------------------------------------
* Refresh switches, output loop
* ------------------------------------------------------------------------------
* Set A charges to (vcm, vbn_sink) in phase1 and joins the sense capacitors in
* phase2; set B does the reverse, so the loop is refreshed every half period.
* Each refresh removes only a few percent of a balance error, since the
* sink gates hang about 3 pF on the sense node, so preset sets the balance.
XSO01N oa_p_top    phase1   vcm         vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 240 fF in 100 ns
XSO01P oa_p_top    phase1_b vcm         vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mobility ratio
XSO02N oa_p_bot    phase1   vbn_sink    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO02P oa_p_bot    phase1_b vbn_sink    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO03N oa_p_top    phase2   out_tap_p   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO03P oa_p_top    phase2_b out_tap_p   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO04N oa_p_bot    phase2   sense_out   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO04P oa_p_bot    phase2_b sense_out   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO05N oa_n_top    phase1   vcm         vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO05P oa_n_top    phase1_b vcm         vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO06N oa_n_bot    phase1   vbn_sink    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO06P oa_n_bot    phase1_b vbn_sink    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO07N oa_n_top    phase2   out_tap_n   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO07P oa_n_top    phase2_b out_tap_n   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO08N oa_n_bot    phase2   sense_out   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO08P oa_n_bot    phase2_b sense_out   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO09N ob_p_top    phase2   vcm         vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO09P ob_p_top    phase2_b vcm         vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO10N ob_p_bot    phase2   vbn_sink    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO10P ob_p_bot    phase2_b vbn_sink    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO11N ob_p_top    phase1   out_tap_p   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO11P ob_p_top    phase1_b out_tap_p   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO12N ob_p_bot    phase1   sense_out   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO12P ob_p_bot    phase1_b sense_out   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO13N ob_n_top    phase2   vcm         vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO13P ob_n_top    phase2_b vcm         vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO14N ob_n_bot    phase2   vbn_sink    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO14P ob_n_bot    phase2_b vbn_sink    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO15N ob_n_top    phase1   out_tap_n   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO15P ob_n_top    phase1_b out_tap_n   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSO16N ob_n_bot    phase1   sense_out   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSO16P ob_n_bot    phase1_b sense_out   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch

* ------------------------------------------------------------------------------
* Refresh switches, first-stage loop
* ------------------------------------------------------------------------------
XSF01N fa_p_top    phase1   vw_ref      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 200 fF in 100 ns
XSF01P fa_p_top    phase1_b vw_ref      vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mobility ratio
XSF02N fa_p_bot    phase1   vbp_load    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF02P fa_p_bot    phase1_b vbp_load    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF03N fa_p_top    phase2   first_tap_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF03P fa_p_top    phase2_b first_tap_p vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF04N fa_p_bot    phase2   sense_first vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF04P fa_p_bot    phase2_b sense_first vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF05N fa_n_top    phase1   vw_ref      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF05P fa_n_top    phase1_b vw_ref      vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF06N fa_n_bot    phase1   vbp_load    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF06P fa_n_bot    phase1_b vbp_load    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF07N fa_n_top    phase2   first_tap_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF07P fa_n_top    phase2_b first_tap_n vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF08N fa_n_bot    phase2   sense_first vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF08P fa_n_bot    phase2_b sense_first vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF09N fb_p_top    phase2   vw_ref      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF09P fb_p_top    phase2_b vw_ref      vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF10N fb_p_bot    phase2   vbp_load    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF10P fb_p_bot    phase2_b vbp_load    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF11N fb_p_top    phase1   first_tap_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF11P fb_p_top    phase1_b first_tap_p vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF12N fb_p_bot    phase1   sense_first vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF12P fb_p_bot    phase1_b sense_first vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF13N fb_n_top    phase2   vw_ref      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF13P fb_n_top    phase2_b vw_ref      vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF14N fb_n_bot    phase2   vbp_load    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF14P fb_n_bot    phase2_b vbp_load    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF15N fb_n_top    phase1   first_tap_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF15P fb_n_top    phase1_b first_tap_n vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch
XSF16N fb_n_bot    phase1   sense_first vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ refresh switch
XSF16P fb_n_bot    phase1_b sense_first vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ refresh switch

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------
* preset opens each sense tap from its output, holds the tap at the loop's
* reference and the gate line at its bias.  Sense and refresh capacitors then
* carry the balanced charge when preset falls, and the loop pulls the outputs
* to vcm at its own bandwidth.  Diode-connecting the sinks and loads instead
* left the outputs near 0.45 V for about ten half periods, and at slow_cold
* the reset tie closed on an input common mode that starved the tail.
* Holding the outputs at vcm drew the second stage's imbalance from the
* ladder's 12 kohm tap, which rose to 1.0 V during the supply ramp.
XST1N outp        preset_b out_tap_p   vss sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 400 fF tap, pole near 100 MHz
XST1P outp        preset   out_tap_p   vdd sg13_lv_pmos w=4u   l=0.3u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ mobility ratio
XST2N outn        preset_b out_tap_n   vss sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 400 fF tap, pole near 100 MHz
XST2P outn        preset   out_tap_n   vdd sg13_lv_pmos w=4u   l=0.3u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ mobility ratio
XST3N x1p         preset_b first_tap_p vss sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small on the first-stage output
XST3P x1p         preset   first_tap_p vdd sg13_lv_pmos w=4u   l=0.3u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ mobility ratio
XST4N x1n         preset_b first_tap_n vss sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small on the first-stage output
XST4P x1n         preset   first_tap_n vdd sg13_lv_pmos w=4u   l=0.3u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ mobility ratio
XSP1N out_tap_p   preset   vcm      vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 240 fF in rst
XSP1P out_tap_p   preset_b vcm      vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mobility ratio
XSP2N out_tap_n   preset   vcm      vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 240 fF in rst
XSP2P out_tap_n   preset_b vcm      vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mobility ratio
XSP3N first_tap_p preset   vw_ref   vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 200 fF in rst
XSP3P first_tap_p preset_b vw_ref   vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mobility ratio
XSP4N first_tap_n preset   vw_ref   vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 200 fF in rst
XSP4P first_tap_n preset_b vw_ref   vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mobility ratio
XSP5N gate_out    preset   vbn_sink vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ sink gates in rst
XSP5P gate_out    preset_b vbn_sink vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mobility ratio
XSP6N gate_first  preset   vbp_load vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ load gates in rst
XSP6P gate_first  preset_b vbp_load vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mobility ratio

* ------------------------------------------------------------------------------
* Local inverters
* ------------------------------------------------------------------------------
XI1N  phase1_b phase1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 16 small gates
XI1P  phase1_b phase1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ balanced edges
XI2N  phase2_b phase2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 16 small gates
XI2P  phase2_b phase2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ balanced edges
XI3N  preset_b preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ ten preset gates
XI3P  preset_b preset vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ balanced edges

.ends ota
