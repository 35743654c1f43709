amp_offset : input-referred offset of the residue amplifier
* ==============================================================================
* amp_offset.sp : amplifier offset in the stage, amplify state
* ==============================================================================
* The stage and its DC fixtures are those of amp_loop.  At the operating
* point the 1 GH inductors tie each output to the opposite input, so the
* voltage between the amplifier inputs is the input-referred offset.  The
* clocked transient that amp_loop runs for the sense-capacitor voltages
* moves the common modes by under 0.4 mV at typ, so this bench leaves it out
* and its CMFB fixtures hold the ideal balance.  The same state gives the
* residue noise that the model draws.

.include $ROOT/cells/stage.spice

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd    vdd       0 {vdd}
Vddd   vddd      0 {vddd}
Vrefp  refp_src  0 0.85
Vrefn  refn_src  0 0.35
Rrefp  refp_src  vrefp 20
Rrefn  refn_src  vrefn 20
Iref   0         iref  10u
Rirf   iref      0     10meg
Vinp   inp_src   0 dc 0.6 ac 1
Vinn   inn_src   0 0.6
Rinp   inp_src   inp   1k
Rinn   inn_src   inn   1k

XLAD   vrefp vrefn vcm thp thn 0 ladder
XBIAS  iref vbn_sink vbn_casc vbp_casc vbp_load vw_ref vcm vdd 0 bias

* ------------------------------------------------------------------------------
* Controls, amplify state
* ------------------------------------------------------------------------------
Vhi    high 0 {vddd}
Rc01   high a_feedback 100
Rc02   high a_amplify  100
Rc03   high a_dacz     100
Rc04   high b_topvcm   100
Rc05   high b_sample   100
Rc06   high b_feedback 100
Rc07   0    a_track    100
Rc08   0    a_topvcm   100
Rc09   0    a_sample   100
Rc10   0    a_dacp     100
Rc11   0    a_dacn     100
Rc12   0    b_amplify  100
Rc13   0    b_dacp     100
Rc14   0    b_dacn     100
Rc15   0    b_dacz     100
Rc16   0    tie        100
Rc17   0    hold       100
Rc18   0    preset     100
Rc19   0    strobe     100
Rc20   0    select     100
Rc21   0    equalize   100
Rph1   0    phase1     100
Rph2   high phase2     100

* ------------------------------------------------------------------------------
* Stage, every break pair joined
* ------------------------------------------------------------------------------
XS inp inn vrefp vrefn vcm thp thn vw_ref iref vbn_sink vbn_casc vbp_casc vbp_load
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz
+ b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz
+ tie hold equalize preset strobe select phase1 phase2 hi lo
+ amp_inp amp_inn outp outn outp outn gate_out gate_out gate_first gate_first
+ vdd vddd 0 stage

* ------------------------------------------------------------------------------
* DC fixtures
* ------------------------------------------------------------------------------
* The fixtures are clamped to the supplies, which rules out a second DC
* solution with the first-stage outputs above vdd and the loads off.
Bfo    fix_out    0 v = min(max((v(outp) + v(outn))/2 + v(vbn_sink) - v(vcm), 0), v(vdd))
Bff    fix_first  0 v = min(max((v(xs.xota.x1p) + v(xs.xota.x1n))/2 + v(vbp_load) - v(vw_ref), 0), v(vdd))
Lfp    outp       amp_inn     1g
Lfn    outn       amp_inp     1g
Lfo    fix_out    gate_out    1g
Lff    fix_first  gate_first  1g

* Charge that bank B would trap, each side over Cs + Cf, Cs equal to Cf
Bheld  held 0 v = ((v(xs.xbb.cs_p) + v(xs.xbb.cf_p))/2 - v(xs.xbb.top_p)) - ((v(xs.xbb.cs_n) + v(xs.xbb.cf_n))/2 - v(xs.xbb.top_n))

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point and common-mode windows
* ------------------------------------------------------------------------------
op
let cm_out   = (v(outp) + v(outn))/2
let cm_first = (v(xs.xota.x1p) + v(xs.xota.x1n))/2
let cm_out_error   = cm_out - v(vcm)
let cm_first_error = cm_first - v(vw_ref)
if abs(cm_out_error) > 0.05
  echo "output common mode outside vcm +- 50 mV"
  quit 1
end
if abs(cm_first_error) > 0.05
  echo "first-stage common mode outside vw_ref +- 50 mV"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Positive when amp_inp must sit above amp_inn to balance the outputs.
let amp_offset_mv = 1000*(v(amp_inp) - v(amp_inn))
let first_offset_mv = 1000*(v(xs.xota.x1p) - v(xs.xota.x1n))
print amp_offset_mv first_offset_mv cm_out cm_first

* ------------------------------------------------------------------------------
* Residue noise, amplify state
* ------------------------------------------------------------------------------
* The noise of the residue as bank B holds it, from the amplifier, the
* switches in the loop and bank B's own switches, for the model.  The
* fixtures' inductors are open at every frequency of the sweep, so the loop
* closes through the banks.  The sweep starts at the conversion rate, since
* the summing node floats in this state and its leakage noise rises without
* limit toward DC, while the converter ties it every conversion.  ngspice
* has no periodic noise analysis, so this is an estimate.
noise v(held) vinp dec 20 500k 100g
setplot noise2
let amp_noise_uv = 1e6*onoise_total
print amp_noise_uv

* run counts for the CI table
rusage time totiter
.endc
.end
