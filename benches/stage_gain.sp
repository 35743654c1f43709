stage_gain : stage gain from the capacitor ratio
* ==============================================================================
* stage_gain.sp : residue gain of bank A by two amplify cycles
* ==============================================================================
* The bench drives the stage's switch controls itself.  Bank A samples
* -0.2 V and amplifies it with d = 0, then samples +0.2 V and amplifies it
* again.  The gain is the difference of the two residues over the
* difference of the two sampled inputs, so the amplifier's offset and the
* signal-independent charge injection drop out.  Each amplify phase lasts
* 200 ns, twice the converter's, so the residues are read settled.
* The amplify phases start 400 ns apart, so both reads fall in the same
* CMFB phase, as bank A always amplifies in the same clock phase in the
* converter.

.include $ROOT/cells/stage.spice

* A 1 Tohm shunt on every node, the models' internal nodes too, lets the
* operating point converge at -20 C, where the nodes between series
* switches that are all off are otherwise singular.
.option rshunt=1e12

* KLU and a relative tolerance of 1e-3 take 40 % off the run.  At typ the
* sigma of Cs/Cf over ten samples moved from 0.052 % to 0.051 %, and the
* nominal ratio error by 0.002 %.
.option klu reltol=1e-3

* The operating point never converges by plain Newton iteration here and
* goes on to gmin stepping after 100 iterations.  noopiter starts with the
* gmin stepping, and every figure stayed the same at the three corners.
.option noopiter

.param t0     = 800n
.param t1     = 1200n
.param level  = 0.2
.param vin_cm = 0.6
.csparam first_sample  = {t0}
.csparam second_sample = {t1}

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

XLAD   vrefp vrefn vcm thp thn 0 ladder
XBIAS  iref vbn_sink vbn_casc vbp_casc vbp_load vw_ref vcm vdd 0 bias

* ------------------------------------------------------------------------------
* Input, -0.2 V then +0.2 V
* ------------------------------------------------------------------------------
* The step falls inside the first amplify phase, while bank A is off the input.
Vinp   inp_src   0 pwl(0 {vin_cm - level/2} {t0+100n} {vin_cm - level/2} {t0+100.5n} {vin_cm + level/2})
Vinn   inn_src   0 pwl(0 {vin_cm + level/2} {t0+100n} {vin_cm + level/2} {t0+100.5n} {vin_cm - level/2})
Rinp   inp_src   inp 1k
Rinn   inn_src   inn 1k

* ------------------------------------------------------------------------------
* Switch controls, 0.5 ns edges through 100 ohm
* ------------------------------------------------------------------------------
* Preset ends at 200 ns and hold two main phases later, as after rst in the
* converter.  With hold only 50 ns after preset, one typ sample left both
* outputs near 0.05 V through the first reset tie.  Bank A tracks with the
* amplifier in its reset tie, its top plates open 3 ns ahead of the bottom
* plates, and it amplifies from 2 ns after.  Bank B samples the outputs
* throughout, as it does while bank A amplifies.
.param h = {vddd}
Vpre   s_pre  0 pwl(0 {h} 200n {h} 200.5n 0)
Vhold  s_hold 0 pwl(0 {h} 600n {h} 600.5n 0)
Vtie   s_tie  0 pwl(0 0 600.5n 0 601n {h} {t0} {h} {t0+0.5n} 0 {t0+200.5n} 0 {t0+201n} {h} {t1} {h} {t1+0.5n} 0)
Vatrk  s_atrk 0 pwl(0 {h} {t0} {h} {t0+0.5n} 0 {t0+200.5n} 0 {t0+201n} {h} {t1} {h} {t1+0.5n} 0)
Vatop  s_atop 0 pwl(0 {h} {t0-3n} {h} {t0-2.5n} 0 {t0+200.5n} 0 {t0+201n} {h} {t1-3n} {h} {t1-2.5n} 0)
Vaamp  s_aamp 0 pwl(0 0 {t0+2n} 0 {t0+2.5n} {h} {t0+200n} {h} {t0+200.5n} 0 {t1+2n} 0 {t1+2.5n} {h})
Vadz   s_adz  0 pwl(0 0 {t0+2n} 0 {t0+2.5n} {h} {t0+197n} {h} {t0+197.5n} 0 {t1+2n} 0 {t1+2.5n} {h})
Vph1   s_ph1  0 pulse(0 {h} 2n   0.5n 0.5n 95.5n 200n)
Vph2   s_ph2  0 pulse(0 {h} 102n 0.5n 0.5n 95.5n 200n)
Vhi    s_high 0 {h}
Rs01   s_pre  preset     100
Rs02   s_hold hold       100
Rs03   s_tie  tie        100
Rs04   s_atrk a_track    100
Rs05   s_atop a_topvcm   100
Rs06   s_aamp a_amplify  100
Rs07   s_aamp a_feedback 100
Rs08   s_adz  a_dacz     100
Rs09   s_high b_topvcm   100
Rs10   s_high b_sample   100
Rs11   s_high b_feedback 100
Rs12   0      b_amplify  100
Rs13   0      b_dacz     100
Rs14   s_ph1  phase1     100
Rs15   s_ph2  phase2     100
Rs16   0      a_sample   100
Rs17   0      a_dacp     100
Rs18   0      a_dacn     100
Rs19   0      b_dacp     100
Rs20   0      b_dacn     100
Rs21   0      strobe     100
Rs22   0      select     100
Rs23   0      equalize   100

* ------------------------------------------------------------------------------
* Stage, every break pair joined
* ------------------------------------------------------------------------------
XS inp inn vrefp vrefn vcm thp thn vw_ref iref vbn_sink vbn_casc vbp_casc vbp_load
+ a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz
+ b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz
+ tie hold equalize preset strobe select phase1 phase2 hi lo
+ amp_inp amp_inn outp outn outp outn gate_out gate_out gate_first gate_first
+ vdd vddd 0 stage

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vcm)
* Most steps sat at the print step's 1 ns ceiling through the quiet parts
* of each phase.  A ceiling of 5 ns takes about a third off the run.  The
* nominal ratio error moved by at most 0.0025 % at the three corners, as
* much as KLU at 1e-3 moved it against 1e-4.  Over ten samples a corner,
* one sample's ratio error moved by up to 0.008 %, as a 2 ns ceiling also
* moved it, and the sigma by at most 0.0016 %.
tran 1n 1400n 0 5n

* ------------------------------------------------------------------------------
* Residues and sampled inputs
* ------------------------------------------------------------------------------
let residue  = v(outp) - v(outn)
let input    = v(inp) - v(inn)
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
let first_input_at   = first_sample - 5e-9
let second_input_at  = second_sample - 5e-9
let first_residue_at  = first_sample + 195e-9
let second_residue_at = second_sample + 195e-9
meas tran first_input   find input    at=$&first_input_at
meas tran second_input  find input    at=$&second_input_at
meas tran first_residue  find residue  at=$&first_residue_at
meas tran second_residue find residue  at=$&second_residue_at
meas tran first_cm_error  find cm_error at=$&first_residue_at
meas tran second_cm_error find cm_error at=$&second_residue_at
let first_cm_error_mv  = 1000*first_cm_error
let second_cm_error_mv = 1000*second_cm_error
print first_cm_error_mv second_cm_error_mv

* A stage away from its operating point gives no figure, as in amp_loop.
if abs(first_cm_error) > 0.05 or abs(second_cm_error) > 0.05
  echo "output common mode outside vcm +- 50 mV at a read"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* ratio_error_pct is the error of the effective Cs/Cf in the gain 1 + Cs/Cf.
let gain            = (second_residue - first_residue)/(second_input - first_input)
let gain_error_pct  = 100*(gain/2 - 1)
let ratio_error_pct = 100*(gain - 2)
print first_input second_input first_residue second_residue gain gain_error_pct ratio_error_pct

* ------------------------------------------------------------------------------
* Residue error at the sampling instant
* ------------------------------------------------------------------------------
* In the converter the other bank's top plates open about 95 ns after the
* amplify phase starts.  The error there, over the whole step from the
* reset tie, is the share of the residue step that the model leaves
* unsettled.
let start_at    = first_sample + 2e-9
let sampling_at = first_sample + 97.5e-9
meas tran start_residue    find residue at=$&start_at
meas tran sampled_residue  find residue at=$&sampling_at
let settling_fraction = (first_residue - sampled_residue)/(first_residue - start_residue)
print settling_fraction

* run counts for the CI table
rusage time totiter
.endc
.end
